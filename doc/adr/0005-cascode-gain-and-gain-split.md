# ADR 0005: cascode open-loop gain at 1.2 V, and where the gain is made

Status: accepted; partly superseded by 0010 (the cascode is regulated; C_f is 0.15 pF and the gain is split by the pole-zero ratio C_z/C_f = 50)

## Context
- **Open-loop gain.** The sg13_lv devices give g_m/g_ds of only 20 to 28 at
  L = 1 to 2 um and the V_DS the 1.2 V stack leaves. The CSA's open-loop gain is
  about 280 at DC.
- **R_c load.** Above 1/(2 pi R_c C_c), the shaper's input resistor R_c loads the
  CSA output, and the gain falls to about 130 for the charge step.
- **Gain loss.** The charge gain is then (1/C_f) / (1 + C_t/(A C_f)), with
  C_t = C_det + C_in + C_f = 5.7 pF, which is only about 0.7 of Q/C_f.

## Decision
- **C_f.** C_f = 102 fF (8.2 um cmim), set by the CSA's output room: 0.3 V for
  20 fC, with 1.5x margin.
- **Shaper gain.** The shaper makes up the rest of the 20 mV/fC: C_c/C_f2 = 7.9,
  with C_f2 = 1.0 pF and C_c = 7.9 pF (72.7 um square, under the MIM.g
  5625 um^2 limit).
- **Open-loop gain is not pushed further.** A cascoded output leg or gain boosting
  would need a third stacked device, and the 1.2 V rail has no room for it.

## Measured
- Charge gain 19.9 mV/fC (tt), 18.8 (ss corner set), 21.2 (ff).
- The hand figure from op-point gm/gds and lone-passive R, C agrees within 5 %
  (necsa/benches/analytic.py).
