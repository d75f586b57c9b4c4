# ADR 0009: Leakage-adaptive continuous reset with pole-zero cancellation

Status: accepted; supersedes 0003; revised by 0017 (the floor sink M0 is removed: the input device's gate current is the reset's floor; n_pz stays 50)

## Context
The v1 reset (ADR 0003) was an NMOS Mf, 0.15/40 um, in triode. It sat behind the
level-shift follower MSF, and replicas set its gate. Pre-layout, design-time
simulation gave:
- **Leakage range.** Mf's weak-inversion current limit was about 0.1 nA. The gain
  row was first missed at 0.125 nA of leakage (bisection 0.122-0.127 nA). From
  0.5 nA the CSA output sat at VDD, and there was no pulse.
- **Hot corners.** At 85 C on ff and fs, V(csa) fell to 0.38-0.43 V. M3 and the
  shaper's cascode left saturation, and the gain fell to 5.7-8.9 mV/fC.
- **Uncancelled pole.** R_f C_f (about 24 us) was not cancelled. The undershoot and
  the gain therefore moved with R_f.
- **Gate current.** M1's gate current also has to leave through the reset. It runs
  from 1.3 pA (ss, -40 C) to 185 pA (ff, 85 C).

## Decision
- **Reset device.** The reset follows De Geronimo's self-adaptable continuous reset
  (NIM A 421 (1999) 322). MF is a PMOS, one 0.5/4 um finger, in weak-inversion
  saturation. Its source and n-well are at csa, its drain at in, and its gate at vg.
  MF carries the leakage. Its small-signal conductance is g = I/(n U_T), so
  tau_f = C_f n U_T / I follows the leakage.
- **Pole-zero copy.** MI is n_pz = 50 fingers of MF, drawn as 5 x 10. It has MF's
  source, gate and well, and its drain is at the shaper's input node x.
  C_z = 50 C_f, both cmim. The side is chosen from the area and edge densities:
  50 x 151.6 fF (10 um side) = 7580 fF, and a 71 um side gives 7573 fF (kit
  typical). Why the pole cancels:
  1. MF and MI have the same V_SG and both are saturated, so I(MI) = 50 I(MF) at any
     vg. C_z = 50 C_f hangs from the same node, csa.
  2. The loop holds `in`, so by KCL there I(C_f) + I(MF) = I_det, the detector
     current plus I_0 and M1's gate current.
  3. The current into x is therefore 50 I_det - s C_z v(x) = 50 I_det / (1 + s R_c C_z).
     Neither the CSA pole C_f n U_T / I nor vg appears in it, at any leakage. The
     gate node's own noise and motion cancel with it.
- **Ratio over corners.** MF and MI are the same device type, with the same L and
  finger width. They share the gate and the source, so V_GS is the same. The C
  ratio is an area-plus-edge ratio on one layer. The only residual is the drain
  voltage: MF runs at V_SD of about 0.58 V, MI at about 0.4 V.
- **Gate bias.** vg comes from a replica stack hung from VDD:
  - MR1 (0.2/12 um PMOS diode) sets VDD - V(csa), about 0.37 V at typical.
  - Below it, MR2 (20 fingers of MF) carries I_r. I_r is about 2.8 nA from the nA
    rail (MB9 into the diode MB13), and MR3 mirrors it.
  - MR2 at I_r has the V_SG of MF at I_r/20 = 0.14 nA. So V(csa) = VDD - V_SG(MR1)
    when MF carries I_r/20. With more current, V(csa) rises by n U_T ln(I / I_0'),
    where I_0' = I_r/20.
  - vg follows VDD through the stack, so CVG (20 um cmim) decouples it to VDD.
- **Floor current.** M0 (0.15/100 um NMOS on vnr) draws I_0 from `in`: about 90 pA
  at typical, 13-370 pA over corners. It has two jobs:
  - It keeps MF conducting where M1's gate current is small.
  - It absorbs the reset devices' own gate currents. Without it, the CSA railed at
    the ff corners in simulation.
- **Removed.** MSF, its sink, Mf, CFB and the v1 replicas (MB7, MB8, MB10) go.
- **Polarity.** The reset is unipolar: MF only delivers current into `in`. A
  current pushed into `in`, above I_0 plus M1's gate current, has no path out. A
  biased CdZnTe pixel's dark current flows in the signal's direction. The spec's
  -1 nA leakage point went with v1's bipolar reset (spec/channel.toml `[leakage]`).

## Consequences
- **Baseline.** The shaper is DC-coupled to the leakage. n_pz I_leak flows through
  R_c and R_f2, so the output's rest level moves down by n_pz I_leak R_f2. That is
  about -85 mV/nA at typical (by hand: 50 x 1.64 MOhm = 82 mV/nA, with R_f2 from
  the kit at typical).
- **Output room under leakage.** By hand: at typical the output rests about 0.71 V
  above ground (ADR 0010), and a 20 fC pulse takes 0.40 V of it. That leaves
  (0.71 - 0.40) / 0.083 = 3.7 nA of leakage before the bottom of a 20 fC pulse
  reaches ground, less the output leg's saturation voltage.
- **Test charge.** The leakage table measures gain at the bench's test charge,
  80 nA x 40 ns (about 3.2 fC). A baseline holder is the request's phase 2.
- **Noise.** MF's noise grows with its current, on top of the leakage's own 2 q I.
  The spec prints ENC against leakage as a stretch table.

## Measured (pre-layout, the main job's benches at the typical point)
Figures from `make flow` (build/report.md: the leakage table and the independent
checks); ENC includes the leakage's own shot noise 2 q I.

| leakage | gain pre / post | peaking time pre / post | baseline V(out) | ENC | of which MF | undershoot (40 us) | R_f sim / n U_T/I |
|---|---|---|---|---|---|---|---|
| 0 nA | 20.16 / 19.50 mV/fC | 1.488 / 1.517 us | 0.712 V | 193 e- | 59 e- | 0 % | 292 / 315 Mohm |
| 0.1 nA | 20.15 / 19.48 mV/fC | 1.489 / 1.518 us | 0.704 V | 205 e- | 82 e- | - | 151 / 163 Mohm |
| 0.5 nA | 20.14 / 19.46 mV/fC | 1.494 / 1.522 us | 0.671 V | 251 e- | 143 e- | - | 51.8 / 55.4 Mohm |
| 1 nA | 20.16 / 19.46 mV/fC | 1.500 / 1.526 us | 0.630 V | 299 e- | 195 e- | 0.014 % | 28.8 / 30.4 Mohm |
| 2 nA | 20.19 / 19.47 mV/fC | 1.509 / 1.533 us | 0.547 V | 380 e- | 274 e- | - | 15.6 / 16.0 Mohm |
| 5 nA | 20.25 / 19.51 mV/fC | 1.522 / 1.545 us | 0.299 V | 566 e- | 443 e- | 0.017 % | 6.91 / 6.59 Mohm |

- **What the reset adds to the ENC.** MF's own contribution is 59, 195 and 445 e-
  at 0, 1 and 5 nA (.noise, per device); at 0 nA it carries the floor I_0 plus
  M1's gate current (~110 pA), and M0 adds 49 e-. In quadrature with the rest the
  channel goes from 193 e- (0 nA) to 299 e- (1 nA) and 566 e- (5 nA); the sizing
  code's enc_at_leakage predicts 168, 289 and 551 e-.
- **Baseline.** -83 mV/nA (0.712 V at 0 nA, 0.299 V at 5 nA).
- **Copy ratio.** The DC ratio I(MI)/I(MF) was 49.5-49.8 at 0, 1 and 5 nA (design
  50) in the design-time simulation.
- **A mis-sized copy.** MI with 40 fingers for C_z = 50 C_f crosses the baseline by
  1.2 % (0 nA) and 2.1 % (1 nA) on the 40 us transient: the undershoot check fails
  it (tests/test_pole_zero.py). 45 fingers gave 0.4-0.5 %.
