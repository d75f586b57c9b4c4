# ADR 0012: The bias block: a beta multiplier on rppd in weak inversion, its start-up, four taps

Status: accepted

## Context
- **The request.** The request's third requirement: "a constant-gm or beta-multiplier
  reference on rppd with a start-up circuit, distributed as currents to four channel
  taps through mirrors". Until now the channel took an ideal 10 uA on `ibias`.
- **What a tap drives.** The channel's `ibias` sinks the reference into the NMOS
  diode MB0 (8/2 um); its gate (the pin) sits at MB0's V_GS, about 0.45-0.6 V over
  PVT. A tap must therefore *source* its current, and hold it anywhere from 0.3 to
  0.8 V: at VDD = 1.08 V that leaves 0.28 V across the tap.
- **1.2 V.** Below the PMOS mirror's diode (V_SG about 0.5 V) the NMOS pair, the
  resistor's drop and a cascode do not all fit at 1.08 V.
- **PSP.** The rppd model carries TC1 = +170 ppm/K (kit facts; cornerRES: +/-10 %).

## Decision
1. **Topology: an NMOS beta multiplier (a constant-gm reference).**
   - Branch A: MPA (PMOS) into the NMOS diode MN1 (one unit, 40/2 um in 4 fingers).
   - Branch B: the PMOS diode MPB over MN2 (K = 8 units, gate on MN1's) with
     R_B, an rppd of 1 x 36 um (9.32 kOhm alone at 27 C), from MN2's source to vss.
   - The taps MT0..MT3 are copies of MPB (32/4 um, W/L 8): 1:1, each sources the core
     current. W/L 8 keeps |V_GS| near 0.5 V and the tap saturated at 0.28 V
     (V_dsat ~ 2 I/g_m = 0.18 V at typical, 98 mV of margin).
   - NMOS pair, PMOS mirror: the taps must source (PMOS), and the pair whose V_GS
     difference sets the current is the quieter NMOS (ADR 0001).
2. **Weak-to-moderate inversion (g_m/I_d of MN1: 23 /V of a peak ~31).** The current
   then rests on U_T and R_B, not on mu C_ox or V_T:
   - the five MOS corners move it by 3-4 % at a fixed R and temperature (strong
     inversion, I = 2/(mu C_ox (W/L) R^2)(1 - 1/sqrt K)^2, would add mu C_ox's spread);
   - by hand, I n R_B = V_GS1(I) - V_GS2(I) (MN2's source at I R_B lifts its
     threshold by (n - 1) I R_B; MN2's body is at vss, there is no isolated p-well):
     with V_GS read from the sizing code's characterization of lone devices,
     7.65 uA against 8.44 uA simulated (necsa/benches/bias_checks.py). The
     deep-weak-inversion limit U_T ln K / R_B = 5.77 uA shows how far from it MN1 sits.
   - The hand analysis (necsa/sizing/bias.py) gives R_B = 8.45 kOhm (32.5 um) for
     8.5 uA; the netlist's 36 um is the simulated trim of that 10 % model gap.
3. **The rppd value, its temperature coefficient, and the channel's gm.**
   - The current goes as T / R_B(T): PTAT over a resistor that rises 170 ppm/K.
     Drift (I(125 C) - I(-40 C)) / (I(27 C) 165 K): +3460 ppm/K simulated, +3134 ppm/K
     by hand (T / R_B(T), R_B simulated alone at -40, 27 and 125 C). At typical the
     tap runs 6.58 uA at -40 C, 8.45 at 27 C, 10.16 at 85 C and 11.41 at 125 C.
   - The rppd corner moves it by about -/+10 % (wcs/bcs); over the grid and 0.3..0.8 V
     the taps span 5.45 to 11.97 uA (ss wcs/wcs -40 C 1.08 V to ff bcs/bcs 85 C 1.32 V).
   - The channel's gm: an NMOS of the channel that MB0's chain biases in weak
     inversion has g_m = I / (n U_T), proportional to 1 / R_B(T): -170 ppm/K, the
     constant-gm property. The channel's gain and peaking rest on R and C ratios and
     loop gains (ADR 0005, 0006, 0010): from 5 to 13 uA of ideal reference the gain
     moves under 0.5 % and the peaking time under 4 % at every short-set point.
   - What moves with the tap current is the shaper's output rest level (I_os R_f2,
     I_os mirrored from ibias) and the CSA output level (V_SG of MR1 at I_r, also
     from ibias); the PTAT current lifts both when hot.
4. **The tap-current window, [5, 13] uA (spec/bias.toml), set from what the channel
   tolerates.** The window bench (necsa/benches/window.py) runs the channel alone on
   an ideal reference at 5 and 13 uA at every short-set point: every binding row met
   (or missed only where ADR 0011 explains it) and 50 mV of headroom.
   - The upper edge is the channel's: at 13 uA the shaper's output stage M7 keeps
     54 mV at ss wcs/wcs 85 C 1.08 V (the rest level rides on ibias); at 14.5 uA it
     keeps 13 mV. The reset's copy MI keeps 61 mV at ss bcs/bcs 85 C 1.08 V.
   - The lower edge leaves 8 % under the bias block's lowest tap; the channel meets
     its rows down to 4 uA.
   - The core is centred at 8.45 uA, not 10: its PVT span (x/÷ 1.49) fits the window
     only there. The channel is unchanged; its system bench runs at the bias block's
     current.
5. **Start-up.** MS1 (PMOS 0.15/80 um, gate at vss) pulls node sx up; MS2 (NMOS 10/1,
   gate on vn) pulls it down once the core conducts; MS3 (NMOS 2/1, gate sx) injects
   current from vp into vn while sx is high.
   - Started, sx sits at about 1 mV and MS3 has V_GS = -0.13 to -0.29 V: it leaks
     fA when cold, 0.26 nA at most over the grid (85 C), 2 nA at ff 125 C: under
     0.03 % of a tap. The residual is MS1's current through MS2: 37-131 nA over the
     grid (71 nA at typical), 0.15 % of the block's supply.
   - From the zero-current state (vp at VDD, vn at 0, VDD up) every tap is within 2 %
     in about 1 us at every corner and temperature; after a 1 us ramp within 0.9
     ramp times; 100 us and 10 ms ramps settle before the ramp ends (the taps follow
     VDD). Without MS1..MS3 the core leaves the zero state on leakage only: 4.9 us
     at 27 C, over 20 us at -40 C (30-190 us in a longer run): the start-up row's
     5 us catches it.
6. **No cascode.** MN2's V_DS follows VDD (vp = VDD - V_SG of MPB), and in weak
   inversion its DIBL sets the supply sensitivity: 24-33 %/V, +/-3.5 % over
   1.08..1.32 V. A cascode under MPB does not fit at 1.08 V with MN2's V_DS and
   I R_B; the window has the room. Spec: 40 %/V.
7. **Noise.** The tap's and the core's current noise reach the channel with MB0's
   own: fed by the bias block at 8.45 uA the channel's ENC at typical is 202 e-
   (with ADR 0013's wider output leg), against 182-190 e- on an ideal 5-8.5 uA
   reference. The core's positive loop (MPB's noise, mirrored) is the larger part.
   The sizing code's ENC (169 e-) leaves the bias block out: the check against it
   now reads 1.20 of its 1.30 tolerance.

## Consequences
- The channel's benches run on the system bench from now on: the channel fed
  through t0, the other three taps loaded as a channel loads them, both blocks
  schematic pre-layout and both extracted post-layout. The channel's power row is its
  own supply current plus a quarter of the bias block's (61 uW at typical, 95 uW at
  ff bcs/bcs 85 C 1.32 V).
- The tap spread under mismatch is 0.23 % (40 runs; Pelgrom for one 32 x 4 um tap:
  0.22 %). No common-centroid placement yet (the generic generator packs the taps in
  a row): a later layout issue.
- A supply-independent reference (a cascoded core, or a V_GS-referred current added
  to the PTAT one to flatten the drift) would widen the channel's room; the window
  says the channel does not need it today.
