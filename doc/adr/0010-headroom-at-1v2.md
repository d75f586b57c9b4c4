# ADR 0010: Headroom over -40..85 C at 1.2 V: the level plan

Status: accepted; partly supersedes 0002 and 0005 (see the last section); M4's W/L revised by 0013

## Context
- **The grid.** spec/channel.toml `[pvt]` has 225 PVT points: 5 MOS corners x
  5 RES/CAP pairings x -40/27/85 C x 1.08/1.2/1.32 V. At 1.08 V, the CSA stack
  (M1, M3, M4), the reset's levels and the shaper's input and output levels all
  compete for the same room.
- **v1 on the grid.** At 85 C on ff and fs, V(csa) fell to 0.38-0.43 V. M3 and the
  shaper's cascode then left saturation (ADR 0009).

## Rule
- **Margin.** Every device that must be saturated keeps V_DS - V_dsat >= 50 mV at
  every one of the 225 points. V_dsat is the PSP model's vdss. The limit is in
  spec/channel.toml `[headroom]`.
- **Diodes.** Diode-connected devices are listed but not gated, since their
  V_DS = V_GS by construction.
- **MB13.** The nA diode MB13 runs in weak inversion at V_DS of about 80 mV. Its
  current carries the factor 1 - exp(-V_DS/U_T); its mirrors MR3 and M0 sit at a
  larger V_DS and do not. At 27 C that costs the I_r/I_0 mirror
  1/(1 - exp(-80/25.9)) = 1.05, a few %.
- **Bench.** necsa/benches/headroom.py prints the three tightest devices at each
  point. Its test fails any margin below 50 mV at CI's points.

## Decision
Each item below is forced by 1.2 V.

- **(a) Regulated cascode.** MBST (NMOS, 30/1 um at about 40 uA: a little denser
  than M1, so a1 sits at or above V_GS(M1) and M1 keeps its margin at ff 85 C)
  holds a1 and drives M3's gate (vcn).
  - **Load.** Its load is an rppd resistor, RBL (about 40 uA), not a PMOS mirror:
    a PMOS load would carry the vbp rail's noise into a1.
  - **Why.** With the plain cascode, the CSA open-loop gain was 167 (r_o1 || R2 =
    6.4 kOhm under the cascode; r_o4 = 0.56 MOhm). The charge left on C_t = 5.3 pF
    was C_t/(A C_f), about 21 %. It came back over tau_f as a slow tail of the
    same polarity.
  - **Result.** With the booster the charge gain rose 15 %, and the tail at 30 us
    went from -0.8 % to -0.1 %.
  - **No third device.** MBST and RBL form a separate branch, so no third device
    is stacked under M4.
- **(b) CSA output level.** The CSA output rests at VDD - V_SG(MR1), about
  VDD - 0.37 V (ADR 0009). From there:
  - M4 (PMOS, W/L = 16 at 10 uA) keeps its margin through the 20 fC swing:
    Q/C_f = 0.13 V with C_f = 0.15 pF.
  - MI keeps V_SD >= V_dsat + 50 mV down to the shaper input.
  - **With leakage.** V(csa) rises by n U_T ln(I/I_f0) with leakage, about 75 mV
    at 1 nA and 85 C. With the CSA output at VDD - 0.34 V, M4 kept 38 mV at 1 nA on
    sf bcs/bcs 85 C 1.08 V: its output conductance rose 2.5x and the charge gain
    fell 3 % (pre), 17.25 mV/fC, and with the extraction's -3 % it missed the gain
    row post-layout (16.6 mV/fC at sf bcs/wcs 85 C 1.08 V, 1 nA). The level moved
    to VDD - 0.37 V (MR1 0.2/12 um), and sin with it to about 0.49 V (MB6 6.6/2 um,
    the pair widened to 128/1 um so its tail keeps room); with 1 nA at every one
    of the 225 points no margin is then below 66 mV (M0), and at 0 nA none below
    66 mV (MI, M0).
- **(c) Shaper amplifier.** The shaper is a two-stage amplifier:
  - an NMOS input pair M5A/M5B, with tail M5T;
  - a PMOS mirror load, M6A/M6B;
  - a PMOS output stage, M7, with the NMOS output leg M8;
  - a Miller C, CCM, with a nulling rppd, RZ.

  The pair (128/1 um, weak inversion) holds sin at vrs, about 0.49 V, which comes
  from a resistor-fed NMOS diode (R3 into MB6).
  - **Why not v1's core.** The v1 core, a single PMOS stage with a cascode, rests
    its input at VDD - V_SG(M5). That level spreads 0.41-0.56 V over PVT. It could
    not leave room for both MI's drain and the output's 0.4 V swing: the window
    closed to about 0 between ff 85 C and ss -40 C, at 1.08 V.
  - **Output rest level.** The output now rests at V(sin) + I_os R_f2, about
    0.71 V, referenced to ground. MOS (1.0/22 um NMOS on the ibias rail) sinks
    I_os, about 140 nA, at x.
- **(d) Mirror units.** The NMOS mirror unit became 8/2 um, and the PMOS rail unit
  32/2 um (4 fingers). Both changes lower V_dsat and flicker noise.

## Measured (pre-layout, `make pvt`, all 225 points)
The least margin of each device that appears among the three tightest at some point,
from the report made at e613d1a (the design of that commit):

| device | worst margin | point |
|---|---|---|
| MI | 66 mV | ss.bcs-bcs.85C.1.08V |
| M0 | 66 mV | ff.wcs-wcs.85C.1.08V |
| M5T | 68 mV | ss.wcs-wcs.-40C.1.08V |
| M1 | 80 mV | ff.wcs-wcs.85C.1.08V |
| M5B | 98 mV | ss.bcs-bcs.85C.1.08V |
| M4 | 141 mV | ff.bcs-bcs.85C.1.08V |
| M7 | 153 mV | ss.wcs-wcs.27C.1.08V |
| M3 | 188 mV | ss.bcs-bcs.-40C.1.08V |

No point is below 50 mV. The main job repeats the bench at CI's short set pre- and
post-layout (build/report.md, section Headroom).

The report made again at 07a7c5c (`make pvt`, doc/reports/pvt.md; the matched
layout's mirror units of ADR 0015 in the schematic) gives M0 66 mV
(ff.wcs-wcs.85C.1.08V), MI 68 mV (ss.bcs-bcs.85C.1.08V), M1 81 mV, M5T 96 mV, M5B 97 mV,
M4 168 mV, M3 224 mV; M7 is no longer among the three tightest at any point. No
point is below 50 mV.

- **Output swing.** At the worst point, the 20 fC swing leaves the output at least
  0.19 V above ground.
- **Leakage.** The grid has no leakage axis. Leakage raises V(csa), which takes room
  from M4, and lowers the output's rest level (ADR 0009). At the leakage points,
  the gain and peaking rows hold this.

## What this supersedes
- **ADR 0002.** Superseded:
  - the PMOS-input split-leg core (M5 PMOS input, M6 NMOS leg, M7 PMOS cascode,
    M8 NMOS output leg);
  - its rest level, VDD - V_SG(M5) = 0.73 V.

  Kept: the output falls, the pulse is negative-going, and the gain is reported as
  a magnitude.
- **ADR 0005.** Superseded:
  - the decision "Open-loop gain is not pushed further": the booster (a) does not
    stack;
  - C_f = 102 fF: C_f is now a 10 um cmim, about 0.15 pF, 0.13 V for 20 fC;
  - with it, the v1 gain split C_c/C_f2: the coupling C is now C_z = 50 C_f
    (ADR 0009).

  Kept: the Context and the charge-gain expression (1/C_f) / (1 + C_t/(A C_f)).
- **ADR 0004.** The vcn source (R3 into the diode MB4) is replaced by MBST and RBL,
  and R3 now feeds vrs. The reason, no PMOS mirror noise on these nodes, still holds.
