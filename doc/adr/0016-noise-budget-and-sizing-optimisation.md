# ADR 0016: the noise budget per device, and the sizing code as the optimisation

Status: accepted; its chosen point revised by 0017 (no floor current I_0 below the lv NMOS's off-current, the gate current a floor at ff, 85 C, the charge-gain factor at least 0.935)

## Context
The channel's ENC (196.5 e- pre-layout, 207.5 e- post-layout at typical; 285.7 e-
post-layout at ff, wcs/wcs, 85 C, 1.08 V) held the 300 e- row by 5 % at its worst
point. The only split by source was the sizing code's, and no ngspice run showed
the same split device by device. The sizing code fixed the ENC and minimised the
power; the request asks it to optimise the input W/L and current for a 5 pF
detector ("Request from the analog platform group", Requirements, item 1).

## Decisions
- **One noise model, in `necsa/sizing/budget.py`.** Each device is characterized
  by ngspice from the kit's PSP models at its operating point (white level,
  flicker coefficient, gm, C_gg, gate current; in weak, moderate and strong
  inversion) and each source is referred to the input by one transfer written in
  the module: series at the input through C_t (M1, R2, the booster through
  g_a1/gm1, the output leg and the bias tap through gm1 x split), R_c at the CSA
  output through C_f, parallel at `in` (MF, M0, M1's gate current) and at x over
  n_pz^2 (MI, the I_os sink, R_f2), and the shaper amplifier's input noise through
  the inverting CR-RC's noise gain closed around a two-pole amplifier model. The
  as-drawn hand analysis (`hand.py` -> `as_drawn.json`), the optimisation and the
  per-device table all use it.
- **The per-device table from ngspice** (`necsa/benches/noise_budget.py`): the
  device lines of the `.noise` bench's `print all` (each device once; its parts
  only for the input device's split, each line once), fingers of an extracted
  device in quadrature, ENC = V rms / (gain q) as the ENC row. At typical and at
  each stage's worst-ENC point of the short set, pre and post.
- **Factor 1.5, floor 10 %.** A source agrees when the sizing figure is within a
  factor of 1.5 of ngspice's either way, or both are under a tenth of the total
  (they move the total by under 0.5 %). The model leaves out PSP's induced gate
  noise (igig) and the parasitic C beyond the input device's; the ratios it shows
  run from 0.71 to 1.14 (below). A source off by 2 in ENC fails. The per-device
  sum in quadrature against the bench's total is an independent check (1 %).
- **The reset's weak-inversion devices at typical and 27 C.** MF and M0 carry pA
  to nA in weak inversion, where the channel noise is shot noise set by the
  current. The lone PSP bench reads up to 14 x 2 q I for MF at ff, 85 C with
  V_GS ~ 0, which MF in the channel's own `.noise` at the same current does not
  show (its ENC there is 1.4 x the pure shot figure); so these two are
  characterized at their current at the point, on the typical corner at 27 C.
  A PSP behaviour forced this; it stays until the reason is found.
- **The characterization bench sets its temperature in the V_GS sweep too.** The
  sweep that finds V_GS for the current ran at 27 C while the noise point ran at
  the point's temperature, so at 85 C the device sat at another current (M1: gm
  1.91 mS against 1.28 mS in the channel at ff, 85 C, 1.08 V). Fixed; it moved
  no figure at 27 C.
- **The optimisation** (`necsa/sizing/optimise.py`) evaluates every combination of
  the input device (W 100-3200 um, L 0.25-1 um, I_D 100-250 uA, 5 um fingers) and
  the other sources' sizes (I_out 5 or 10 uA, I_0 60-120 pA, n_pz 50 or 100, the
  booster 10-40 uA, the shaper pair 5-20 uA a side), each device at its density.
  Constraints: the worst PVT power (the as-drawn channel's measured typical power
  plus VDD times the added current, times its measured worst/typical ratio 1.499
  from `doc/reports/pvt.json`) within 90 % of 0.6 mW; eta1 >= 0.65; gm/gds >= 10;
  gate current <= 0.1 nA; the reset's time constant <= 60 us. The chosen point is
  written to `sizing/design.json`, the target of channel v3; the netlist does not
  follow it here.

## Figures (made by `make flow BUILD=build/ci4` at commit c9b5b03, NECSA_JOBS=6; its `build/ci4/report.md`)
Sizing code against ngspice, ENC (e-) per source:

| source | typ pre ngspice | typ sizing | typ post ngspice | worst pre ngspice | worst sizing | worst post ngspice |
|---|---|---|---|---|---|---|
| M1 | 125.2 | 124.9 | 127.2 | 139.3 | 144.2 | 141.6 |
| output leg | 68.0 | 70.7 | 72.7 | 83.9 | 95.7 | 89.5 |
| bias reference | 65.0 | 53.4 | 69.5 | 79.9 | 70.5 | 85.2 |
| shaper amplifier | 76.7 | 58.3 | 82.6 | 87.5 | 68.5 | 94.1 |
| MF | 50.8 | 51.4 | 53.7 | 134.8 | 122.8 | 141.4 |
| R_c | 43.2 | 40.2 | 44.7 | 49.5 | 50.9 | 51.1 |
| M0 | 42.0 | 33.4 | 45.0 | 95.3 | 78.9 | 98.8 |
| I_os sink | 22.4 | 21.5 | 22.8 | 25.8 | 22.1 | 26.3 |
| R2 leg | 21.6 | 20.4 | 22.9 | 25.9 | 27.3 | 27.3 |
| R_f2 | 21.7 | 20.7 | 22.3 | 25.1 | 21.4 | 25.7 |
| booster | 19.7 | 20.3 | 20.9 | 24.3 | 26.6 | 25.8 |
| MI | 7.4 | 7.3 | 7.9 | 19.7 | 17.4 | 20.8 |
| not modelled | 10.6 | - | 32.0 (wiring R 30.8) | 30.2 | - | 43.6 |
| total | 196.5 | 184.3 | 207.5 | 272.1 | 257.3 | 285.7 |

The worst point is ff.wcs-wcs.85C.1.08V in both stages. At typical, pre-layout:
ENC against C_det 114.3, 123.1, 137.2, 196.5, 315.6, 565.3 e- at 0, 1, 2, 5, 10,
20 pF, slope 21.6 e-/pF over 1-10 pF; the gain moves +6.7 % at 1 pF and -7.3 % at
10 pF against 5 pF; ENC 196.5, 209.0, 253.8, 301.8, 382.7, 568.5 e- at 0, 0.1,
0.5, 1, 2, 5 nA of leakage.

The chosen point: sg13_lv_nmos 1600/0.25 um (320 fingers) at 150 uA (gm/I_D
29.1 /V, C_gg 1.79 pF), I_out 5 uA, I_0 90 pA, n_pz 100 (C_z a 100 um square,
R_c 99 kohm), booster 40 uA, shaper pair 20 uA a side. Predicted ENC 119.1 e- at
typical (the as-drawn channel by the same model: 184.5 e-) and 206.6 e- at
ff.wcs-wcs.85C.1.08V (as drawn: 270.5 e-); power 0.349 mW at typical and 0.523
mW at the worst PVT point by the power model above.

## What the next channel must cut to reach 100 e- post-layout
At the chosen point the model still gives M1 68, MF 58, M0 40, the shaper
amplifier 39, R_c 30, the booster 26, the output leg 24 and the bias reference 19
e-, and the layout adds ~12 e- at typical (wiring R 31 e- and parasitic C in
quadrature, 207.5 against 196.5 e-). Under the power row, 100 e- needs:
- the reset's shot noise: MF and M0 together are 70 e- at I_0 = 90 pA; the floor
  current sets it (I_0 and I_G both pass MF), so the reset's time constant limit
  (60 us here) must be traded for a lower I_0, or the floor taken from the
  leakage alone;
- the input device's flicker: L = 0.25 um halves K_f/Cox^2 against 1 um; C_gg
  near C_det/3 leaves M1 at ~68 e- whatever the current;
- the shaper amplifier's wide-band noise: its noise gain stays ~1 up to its
  unity-gain frequency (42 MHz), so a band limit after the CR-RC (a second
  integrator, or a lower f_u) cuts most of its 39 e-;
- the rest (R_c through n_pz, the booster, the output leg, the bias tap) each
  under 30 e-.

The reset's floor is the hard part. With the reset's time constant left free
(`optimise.TAU_F_MAX = 1.0`, I_0 down to 15 pA, n_pz up to 200; run with
`python -c` on `necsa.sizing.optimise.optimise` at commit 6d8cccb, into
`build/ci4/channel/sizing_x`) the same model reaches 96.6 e- at typical
pre-layout: I_0 = 15 pA (time constant 209 us), n_pz = 200, MF 28.5 and M0 16.3
e-, the rest as the chosen point. Holding R_f C_f, as the next issue asks, needs
C_f and I_0 lowered together, and C_f is held at 152 fF by the full-scale swing
(20 fC in 200 mV of room): so 100 e- post-layout needs more room at the CSA
output, or a longer R_f C_f, or a floor current without its own shot noise.
