# ADR 0006: the shaper's coupling R and C, and the peaking-time spread

Status: accepted

## Context
- **Source shaper.** The source used C_c = 7 pF, R_c = 100 kOhm and C_f = 0.5 pF,
  with a PMOS feedback resistor to adjust the shaping time.
- **MOS resistor at 1.2 V.** A triode MOS resistor here gets at most about 0.45 V
  of overdrive while up to 400 mV of signal sits across it: its R would move by
  tens of % over the pulse.
- **rppd corners.** rppd is linear but spreads 234/260/286 Ohm/sq (cornerRES.lib).
  cmim spreads x0.9/x1.1 (cornerCAP.lib). At the stacked extremes (res_wcs with
  cap_wcs, res_bcs with cap_bcs), tau = RC moves x1.21 / x0.81 — computed by
  `necsa.sizing.hand.corner_rc_spread()` from the kit files.

## Decision
- **Passives.** Both shaper resistors are rppd, bent: R_f2 of about 1.4 MOhm
  (b = 47) and R_c of about 160 kOhm (b = 9). tau1 = R_c C_c and tau2 = R_f2 C_f2
  are both about 1.3 us.
- **Centering.** The peaking time is centred on the post-layout figure. Extraction
  adds about 3 % (out-sin coupling on C_f2).
- **Limit.** The peaking-time limit is the request's +/-20 % (limits never
  change). The hand analysis shows the RC product alone spans +/-21 % at the
  stacked corners. The measured spread is smaller (+19 % / -17 % pre-layout),
  because part of t_p does not scale with RC, but the margin is about 1 to 2 %.
- **Trim.** A peaking-time trim (the 1 to 3 us stretch row) is the designed
  remedy. It is left for a later issue.
