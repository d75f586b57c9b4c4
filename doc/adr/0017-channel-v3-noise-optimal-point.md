# ADR 0017: Channel v3: the noise-optimal point as built, and what the sizing code's point could not keep

Status: accepted; revises ADR 0009 (the reset's floor sink M0 is removed) and
ADR 0016's chosen point

## Context
ADR 0016's optimisation chose, for 5 pF and 1.5 us, an input device of
1600/0.25 um at 150 uA, the reset's floor I_0 = 90 pA, n_pz = 100, the CSA output
leg at 5 uA, the booster at 40 uA and the shaper pair at 20 uA a side: 119 e- at
typical by its model, 96.6 e- with the reset's time constant left free. The v2
channel measured 196.5 e- pre-layout and 207.5 e- post-layout at typical, 285.7 e-
post-layout at its worst point (ff, wcs/wcs, 85 C, 1.08 V).

Before the netlist changed, the candidate sizes were simulated on the system
bench (the channel on the bias block, tran, .noise with its per-device lines, the
headroom bench) at typical and at the corners that bound the gain, the headroom
and the ENC. Those runs were exploratory, on the working tree between f90f4f0 and 07e5647;
they are not kept. The figures below that decided a change come from them and
are marked "(exploratory)"; every other figure names its run.

## What the sizing code's point could not keep, and the correction
1. **No floor sink at pA in this kit (forced by the PSP models).** M0, the NMOS
   that sank I_0 from `in`, is an sg13_lv_nmos of 0.15/100 um. With its gate at
   its source it still conducts 7.5 pA at tt 27 C, 0.26 nA at ff 85 C and 0.02 pA
   at ss -40 C (a lone-device op at V_DS = 0.12 V, exploratory): the floor cannot
   be held near 15-90 pA over PVT, and at ff, 85 C v2's M0 carried 0.40 nA
   (95 e- of ENC by itself, 135 e- more in MF, which carries it). Its V_DS is
   V(in) = V_GS(M1): with the sizing code's input device, 0.10-0.12 V at ff, 85 C,
   1.08 V, under its V_DSsat (headroom -37 to -12 mV, exploratory).
   **Decision:** M0 is removed. The reset's floor is the input device's own gate
   current I_G (14.6 pA at typical by the sizing code's bench), which flows out of
   `in` and through MF; its shot noise was counted already (M1's "gate leakage").
   The csa level follows from the replica at I_r / n_rep near I_G (MR3 at
   0.8/8 um, a fifth of v2's I_r).
2. **The gate current must be a floor at every corner (the PSP models).** In
   weak inversion at a low V_GS and V_DG ~ -0.3 V, the gate-drain tunnelling of
   a wide or short device pushes current into `in`: at ff, 85 C, V_DS 0.3 V the
   sizing code's gate bench reads +8.8 pA (out of `in`) for 800/0.5 um at 170 uA
   and -39 pA for 1600/0.5, -37 pA for 1600/0.25 (into `in`). In the channel the
   1600 um devices lose their operating point there: csa falls to 0.24 V and the
   gain to 5 mV/fC (exploratory). **Correction to the sizing code:** a candidate's
   signed gate current at ff, 85 C (V_DS = V(a1)) must be at least 1 pA out of
   `in` (`optimise.MIN_FLOOR`, `characterize.gate_current`); I_0 is no longer a
   choice.
3. **n_pz 100 (and 70) widen the gain spread past the window.** R_c loads the
   CSA's output, whose closed-loop impedance is about C_t / (g_m1 C_f): at
   n_pz = 100 the charge gain lost 9 % at typical, and the loss moves with g_m1
   over temperature (weak inversion: g_m ~ I / T). The window is 23/17 = 1.353;
   it has to hold the pre-layout cold extreme (ff, wcs/bcs, -40 C, 1.32 V, and the
   window bench's 13 uA reference), the post-layout hot one (ss, bcs/wcs, 85 C,
   1.08 V with 1 nA) and the extraction's shift (-4 %, most of it 4 fF from `in`
   to `csa` beside C_f's 151.6 fF). Max/min before the extraction, exploratory:
   1.324 at n_pz 100, 1.309 at 70, 1.297 at 50; with C_m at 54 um the window
   bench's 5 uA reference (a slower shaper amplifier) took the low extreme to
   -4.5 %. **Decision:** n_pz = 50 (v2's; C_z one 71 um plate), C_m 40 um.
   **Correction:** ETA_MIN from 0.65 to 0.935 (this model gives the drawn n_pz 100,
   70 and 50 0.907, 0.92 and 0.941), n_pz in {50, 70, 100}.
4. **The output leg at 5 uA keeps W/L 32, and the csa level has room for the
   leakage.** Longer devices (48/8 um) cut its noise by 2 e-, but with 1 nA of
   leakage at ss, bcs/wcs, 85 C, 1.08 V the csa level rises by
   n U_T ln(1 nA / I_G) ~ 0.15 V (v2: 0.1 V, its floor was higher) and M4 left
   saturation (-45 mV; at W/L 32, 34 mV and 1 % of gain lost). **Decision:** W/L 32
   (M4 two units of the PMOS rail's four, the matched group ABA in two rows); the
   vrs diode MB6 1.5 x as wide (V(sin), so V(x), lower) gives MI room below csa,
   so the replica sets csa lower (MR3 1.2/8 um): M4 keeps 72 mV with 1 nA there and
   the 1 nA point loses no gain; the shaper's tail M5T keeps 79 mV on the window
   bench's 13 uA reference (twice as wide, 74 mV less room: M5T at 50 mV there;
   exploratory).
5. **The shaper's mirror at 8/2 um, not 8/4.** At 8/4 M5B's margin at ss,
   bcs/wcs, 85 C, 1.08 V was -12 mV (exploratory).

## Decisions, in the netlist (necsa/netlist/channel.py)
- M1 800/0.5 um (160 fingers of 5 um, four units), 170 uA (R2 21 squares):
  C_gg 1.45 pF, g_m 4.69 mS (the sizing code's bench);
- no M0; MR3 0.8/8 um;
- n_pz 50, C_z one 71 um plate; R_c 8 x 42.1 um, R_f2 43 x 71.1 um, C_f2
  23.78 um square (the gain centred between the cold pre-layout and the hot
  post-layout extremes, as ADR 0013);
- the CSA output leg 5 uA (M4 two units of 16/2 um);
- the booster 60/2 um (its flicker noise moves a1);
- the shaper: pair 256/2 um, mirror 8/2 um, Miller C_m 40 um square (f_u ~9 MHz,
  v2's ~42 MHz: the CR-RC's noise gain stays ~1 up to f_u, so the pair's
  wide-band noise falls as 1 / C_m; at 54 um the window bench's 5 uA reference
  slowed the shaper out of the gain window), the vrs diode MB6 13.2/2 um;
- the shaper's output stage M7 48/1 um in four fingers: its g_m refers its own and
  M8's noise to the amplifier's input (-1.4 e-, exploratory).

## Decisions, in the layout (necsa/layout)
The extracted wiring between the `in` pin and M1's gates, and between the `vss`
pin and M1's sources, is series noise like M1's own (M1's white level is that of
135 ohm). In the first v3 layout the resistance from the pin to all 160 gates
together was 61 ohm and to the sources 40 ohm (a DC solve of the kpex netlist
before TICER reduction, exploratory): 26 and 30 e- of ENC at typical. Kpex gives
each cut of Via1-Via4 9 ohm, Metal2-5 88 mohm/sq.
- `in` is a wide net of the channel (`Channel.wide`): 1 um tracks and spine, 0.6 um
  device columns, the gate bar of a wide gate column 0.6 um tall;
- inside a matched group a wide net's tracks and export column are 1 um, so their
  junction takes a 2 x 2 Via2 array instead of one cut;
- the input device in two rows of two units (its tracks half as long);
- `a1` is a wide net too: it carries M1's 165 uA from R2 to the drains, and on
  300 nm tracks with single vias the drains sat 27 mV below the booster's sense
  point post-layout (M1's headroom 48 mV at ff, wcs/wcs, 85 C, 1.08 V);
- the `in` and `vss` labels (the extraction's ports) above the input group's
  terminals (`Subckt.pin_at`), not at the middle of the track.
Together, on the layout of the figures below: 14.4 ohm to the gates and 11.8 ohm
to the sources (the same solve); the wiring's ENC at typical is 21 e- (the
post-layout budget).
- the channel order of the router: the wide shielded net (`in`) last, above a
  supply, and the narrow one (`sin`) first, below one. Wide spines of `in` and
  `sin` side by side had coupled 54 fF, a path from the shaper's summing node
  back into the CSA input that cost 1.5 % of the gain and 4 % of the peaking time
  post-layout; other nets' stubs crossing under the wide `in` track, in the router's
  channels and in the reset group's (its units' `csa` and `x` stubs), coupled `in`
  to `csa`, in parallel with C_f (151.6 fF): 3.9-6.8 fF in the trial layouts, 2.4 fF
  in the final one (C_f's own plates give 1.1 fF of it). In a matched group that
  carries `in`, it too runs at the top of its channel between two ring-net tracks.
  The gain's post-layout shift is -2.9 % at typical.

## The sizing code's model (necsa/sizing/budget.py)
With C_m at 54 um the amplifier's Miller resistor R_z (14 e- by ngspice) and the
booster's charge through M1's C_gd (C_gd / C_t ~ 0.05 against g_a1 / g_m1 ~ 0.06)
were left out and put the shaper amplifier and the booster outside the factor 1.5
post-layout (0.66 and 0.63). Both are modelled now: R_z's noise in series with C_m
as a current into the first stage's output, and the C_gd term in quadrature with
the current term (C_gd from the AC drain current of the characterization bench).

## PSRR at 10 kHz
Not reached: the stretch row measures +2.0 dB at typical (v2: -1.9 dB). The
supply's path into `out` was split by superposition on the schematic system at
typical, 10 kHz (each device's VDD terminal on its own AC source, the bias block's
supply on another; the parts add to the bench's figure; exploratory, on the v3
netlist before the layout changes): R2 1.20 V/V, RBL 0.34, R3 0.22 (vrs), the
mirror pairs MB2/M4 0.84/0.85 and M6A/M6B 0.53/0.48 in antiphase (their sums under
0.05), the bias block 0.04, the replica stack under 0.001; in total 0.77 V/V.
R2's share is the supply current it injects into a1, which the CSA refers to its
input as dV_DD / (R2 g_m1) and amplifies by C_t / C_f. 40 dB needs R2, RBL and R3
on a supply that is quiet at 10 kHz: a high-impedance PMOS source for the
high-current leg (its noise at 165 uA is 2.8 to 9 x R2's, and its gate needs a
filter at ~1 kHz that the kit's passives cannot give in this area) or a regulator
for the CSA's legs. Neither is in v3; the row stays printed.

## Figures
Made by `make flow BUILD=build/v3f2` (NECSA_JOBS=7) at commit ca02b88, its report
step run again at fd03c3c (the INL check's floor; no figure moves), and by
`make pvt` at 07e5647 (doc/reports/pvt.md). Typical is tt, typ/typ, 27 C, 1.2 V.

| | v2 (ADR 0016, c9b5b03) | v3 |
|---|---|---|
| ENC at 5 pF, typical, pre / post | 196.5 / 207.5 e- | 106.4 / 112.8 e- |
| ENC, worst of the 225-point grid (pre) | 272.1 e- at ff.wcs-wcs.85C.1.08V (make pvt at 07a7c5c) | 129.1 e- at ff.bcs-wcs.85C.1.08V |
| ENC, worst of the short set, post | 285.7 e- | 136.4 e- at ff.bcs-wcs.85C.1.08V |
| ENC slope over 1-10 pF | 21.6 e-/pF | 8.13 e-/pF |
| gain at 1 / 10 pF against 5 pF | +6.7 / -7.3 % | +2.8 / -3.3 % |
| power with the bias share, typical / worst | 0.253 / 0.380 mW | 0.362 / 0.5315 mW (ff.bcs-bcs.85C.1.32V) |
| PSRR at 10 kHz, typical | -1.9 dB | +2.0 dB |
| points meeting every binding row | 197 of 225 | 180 of 225: the 45 misses are every wcs/wcs point's peaking time (ADR 0011) |
| least headroom over the grid | 66 mV (M0) | 74 mV (M1 at ff.wcs-wcs.85C.1.08V) |
| gain over the short set, pre and post | - | 17.24 (post, ss.bcs-wcs.85C.1.08V) - 22.80 (pre, ff.wcs-bcs.-40C.1.32V with 1 nA) mV/fC |

Noise budget at typical, ENC (e-) per source, ngspice against the sizing code:

| source | pre ngspice | sizing | post ngspice |
|---|---|---|---|
| M1 (1/f 48.1, thermal 47.0, gate current 16.1) | 69.1 | 69.8 | 71.5 |
| shaper amplifier | 43.4 | 37.9 | 45.6 |
| R_c | 40.6 | 39.8 | 41.9 |
| output leg | 23.1 | 20.2 | 25.5 |
| MF | 21.7 | 22.4 | 21.9 |
| booster | 21.5 | 19.0 | 23.3 |
| bias reference | 21.0 | 17.5 | 21.7 |
| I_os sink | 21.0 | 21.4 | 21.6 |
| R_f2 | 20.9 | 21.4 | 21.6 |
| R2 leg | 13.6 | 11.8 | 15.0 |
| MI | 3.1 | 3.2 | 3.2 |
| not modelled | 4.5 (M3) | - | 21.6 (wiring R 21.0) |
| total | 106.4 | 102.6 | 112.8 |

Every source is within the factor of 1.5 at the four tables (ratios 0.79 to 1.04).
ENC against leakage at typical: 106.4, 127.2, 189.8, 247.9, 337.6, 530.1 e- at 0,
0.1, 0.5, 1, 2, 5 nA; the baseline moves by -78 mV/nA (0.60 V at 0, 0.21 V at 5 nA).

## What the issue asked and what v3 reaches
- ENC at most 150 e- at every point of the grid: yes (129.1 e-).
- ENC at most 100 e- post-layout at typical: **no**, 112.8 e-. Within the power row
  the input device is at its floor (M1 69 e-: at C_gg ~ C_det/3 its 1/f part does not
  fall with current, and more current costs the worst point's power, 0.53 of
  0.6 mW); the gain window holds n_pz at 50 (R_c 41 e-) and C_m at 40 um (the shaper
  amplifier 43 e-); the extraction adds 21 e- of wiring resistance (M1's gate and
  source paths, 14 and 12 ohm). The corrected sizing code's own optimum is 102.3 e-
  pre-layout at typical by its model (800/0.25 um at 200 uA, n_pz 70, booster 10 uA)
  against 105.1 e- for the channel as drawn: its n_pz 70 is the one the measured gain
  spread rejects (the model's charge-gain factor 0.937 passes ETA_MIN; the spread
  also holds the extraction's shift and the tap window, which the model does not
  see), and its 10 uA booster is 38 e- by itself.
- PSRR 40 dB at 10 kHz: **no** (above).

