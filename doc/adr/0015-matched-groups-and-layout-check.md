# ADR 0015: matched groups as data, and the layout check before the layout

Status: accepted (the check and the groups); the matched placement is still to come

## Context
The request ("Request from the analog platform group", Requirements, item 4) asks for
mirror and input units in common-centroid order with dummies and a guard ring, and
its Acceptance section for a layout check that rejects a permuted centroid order and
a removed guard ring, "because extraction cannot see either fault". The generator
packs units into rows by kind: the groups whose ratios set the figures are spread
over the block, and there is no dummy and no ring anywhere.

## Decision
1. **Groups as data.** Each block's netlist generator names its matched groups
   (`match_groups()`, `necsa.netlist.model.MatchGroup`: kind, members, the pattern
   asked for, the ratio it protects, its dummy devices). Bias: the NMOS pair 1:8 and
   the PMOS mirror with its four taps. Channel: the input device M1 alone, the
   shaper pair M5A/M5B and its load M6A/M6B, the reset MF with MI and MR2, the NMOS
   mirrors fed from `ibias` (MB0, MB1, M5T, M8, MOS), the PMOS rail MB2/M4.
2. **The check reads what was drawn** (`necsa.signoff.matching`, klayout.db): every
   MOS unit carries `<device>#<copy>` on TEXT 63/0 at its centre, and a unit is the
   Activ polygon under its text. A group passes when every member's centroid lies
   within 0.1 um of the common one, every row of its units starts and ends with one
   of its dummies, and a closed tap ring of its kind (p+ outside NWell for nmos, n+
   in NWell for pmos) and a closed Metal1 ring with contacts hold all its units.
   The sign-off step writes `build/<block>/matching.json` and the report prints the
   check with the block's area and device fraction.
3. **The check first.** Its terms and planted faults are proven on toy layouts
   (`tests/cases/matched_toy.py`, `tests/test_matching.py`): a permuted ABBA, a unit
   moved just past and just inside the tolerance, a gap in the ring's diffusion or
   in its Metal1, a missing dummy, each on one group of two while the other passes.

## Consequences
- Measured on today's layouts: bias nmos_pair 24.2 um between the centroids,
  pmos_mirror 42.9 um; channel shaper_pair 75.6 um, reset 63.3 um, nmos_mirrors
  79.0 um; no dummies, no rings; bias 104 x 115 um with 17 % devices, channel
  217 x 281 um with 14 %. The items of the request for centroid, dummies, rings,
  the layout check and its two planted faults stay on the unmet list until the
  generator draws the groups (unit devices of one size, MN2 as 8 units of MN1's
  size, dummies in the netlists, rings routed to vss and vdd) and the check passes.
- The labels are on the kit's TEXT layer; the LVS deck reads it only for its device
  patterns ("well", "sub!", "SVaricap", ...), which a unit name never matches.
