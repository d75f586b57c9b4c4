# ADR 0013: The channel on the bias block's PTAT current: a wider output leg, C_f2 re-centred

Status: accepted; revises M4's W/L of ADR 0010 (b)

## Context
- **The system bench.** From issue 7 on, the channel's benches run with the bias
  block feeding `ibias` (ADR 0012): the reference is no longer 10 uA at every
  point but 8.45 uA at typical, PTAT over rppd: about 5.9 uA at -40 C on wcs and
  11.1 uA at 85 C on bcs.
- **The gain window was full.** Before, the gain's worst entries cleared 17 and
  23 mV/fC by 1 % and 0.04 % (issue 6's note): C_f's +/-10 % cmim corner takes most
  of the +/-15 %, temperature and supply about +/-2 %, the extraction -3 %.
- **What the PTAT current did.** On the system bench the worst entries were, at
  1 nA of leakage, 23.02 mV/fC (pre-layout, fs wcs/bcs -40 C 1.32 V: less current
  when cold raises the CSA's open-loop gain) and 16.99 mV/fC (post-layout, sf
  bcs/wcs 85 C 1.08 V): out of the window on both sides.
- **Why the hot side lost most.** With 1 nA the CSA output rises by about 0.1 V at
  85 C (the reset's V_SG grows by n U_T ln(I/I_0), ADR 0009), and the output leg
  M4 (W/L 16), carrying the bias block's 11 uA instead of 10, kept 71 mV over
  V_dsat there: its output conductance rose, and the 1 nA point lost 1.3 % of gain
  against 0 nA.

## Decision
1. **MB2 and M4 at W/L 32** (64/2 um in 8 fingers; the mirror ratio is unchanged):
   V_dsat falls, M4 keeps 95 mV at that point with 1 nA, and the 1 nA loss there
   falls from 1.3 % to 0.6 %. The high side moves by +0.04 %.
2. **C_f2 from 23.45 to 23.58 um square** (+1.1 % of area): the gain falls by about
   0.5 %, which centres the window between the cold pre-layout extreme and the
   hot post-layout one.

## Consequences
- Measured in the main job (the short set of the new sweep): the gain's extremes
  are 22.92 mV/fC (pre-layout, ff wcs/bcs -40 C 1.32 V, 1 nA) and 17.19 mV/fC
  (post-layout, ss bcs/wcs 85 C 1.08 V; 17.20 with 1 nA): 0.35 % and 1.1 % inside
  the window. The gain row stays the channel's tightest; the next lever is the
  extraction's -3 % (the parasitic C on `in` and `csa`) or a trim.
- The wider PMOS pair adds current noise at the CSA output: ENC +1 to +2 e- at the
  short-set points; the worst is 290 e- post-layout at ff wcs/wcs 85 C 1.08 V.
- The channel tolerates the tap window [5, 13] uA as before (the window bench):
  the upper edge is still M7's headroom at ss wcs/wcs 85 C 1.08 V.
