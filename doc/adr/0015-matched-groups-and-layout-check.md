# ADR 0015: matched groups as data, the layout check, and the matched placement

Status: accepted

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

4. **The placement** (`necsa.layout.matched`, one macro per group). Each group's
   netlist entry carries its placement: rows of unit slots, bottom row first, each
   slot a device name, the first and last of every row a dummy. Every device of a
   group is drawn as `m` units of one size (MN2 as 8 units of MN1, M1 as 4 units of
   25/1 um, MI and MR2 as 50 and 20 single fingers of MF's 0.5/4 um, ...), so the
   simulated netlist and the LVS schematic carry the same units and the kit's
   mismatch model sees the split (its delvto scales with sqrt(m W L)). Dummies are
   devices of the netlist: a unit of the group with every terminal on its rail
   (vss for NMOS, vdd for PMOS; in the reset group csa beside MF and MI and r1
   beside MR2, the wells they sit in), so LVS pairs them like any device.
   The macro draws all units with one set of column widths (one outline whatever
   the nets), rows at one pitch (the deepest channel of the group), each row centred;
   above each row one Metal3 track per net, stubs and Via2 from the pins, the tracks
   running right to an export field of one Metal2 column per net that ends on the
   macro's top edge, where the block's own router picks it up like a device pin.
   The guard ring is a closed 0.6 um tap ring with a contact row and Metal1 over it,
   reached by the ring net's export column through Via1: p+ (pSD) to vss around
   NMOS; n+ in NWell to vdd around PMOS, the NWell shared with the units when they
   all sit on vdd, otherwise an annulus 2.2 um from the units' own wells (NW_b1).
   Patterns: bias NMOS pair 3 x 3 with MN1 at the centre; bias PMOS mirror 3 x 4,
   two units per device at point-mirrored slots; channel input M1 x 4 in one row;
   shaper pair ABBA over BAAB; shaper mirror ABBA; nmos mirrors MB0 MB1 M5T M8
   mirrored about the row's centre; PMOS rail ABBA over BAAB; reset: MR2's 20 units
   in the bottom and top rows, MI's 50 in the five rows between, MF's one unit at
   the centre. MOS (W/L 1/22, a 1/90 ratio to the mirror unit) and MB11 (1/10) are
   not made of the mirror's unit and stay outside the NMOS mirror group.
5. **Floorplan as data** (`Subckt.floorplan`): rows of devices and group macros,
   bottom first. The channel: the input ring with C_f and M0 at the bottom edge
   (`in` labelled on its lowest track), the reset array with the cascode, then
   C_z and the resistors, the mirrors, the shaper pair, and the output stage at the
   top edge (`out` labelled on its top-most track, `Subckt.pin_top`). The bias: the
   NMOS pair beside R_B and the start-up sense devices, the PMOS mirror, MS1.
6. **Planted faults** of the check in both blocks' faults.json: first drawn by the
   generator on a flag, now (the faults-on-copies issue) damage done to copies of
   the run's GDS by tests/faults (spec/faults.toml): two units swapped in their
   wiring with their labels moved along (bias nmos_pair, channel reset) or left in
   place, a ring removed, cut open, left floating or without contacts (bias
   nmos_pair, channel input), a row's dummies removed; each must fail its own term
   while the clean layout passes.

7. **The NMOS mirror unit keeps its finger width** (a change forced by the PSP
   models). The first split drew MB0, MB1, M5T and M8 (8/2 um, one finger) as two
   4/2 um units: at 13 uA of reference, ss wcs/wcs, 85 C, 1.08 V the shaper's
   output stage M7 lost its 50 mV headroom (54 mV to 0 mV on the window bench),
   because the narrower fingers move V_GS(MB0), which sets the current of MOS
   (W/L 1/22, not a copy of the unit) and with it the output's rest level. Restoring
   8/2 um gave 54.7 mV back; halving the fingers of M6A/M6B (4/1 to 2/1 um) moved
   nothing. The mirrors are now two parallel units of 8/4 um each: the same W/L and
   finger width (window bench: M7 off the tightest three, M5T 87 mV the tightest).
8. **The sensitive nets stay shielded inside the groups.** With `in` beside `csa`
   in the reset array's channels the extracted in-csa coupling rose from 2.3 to
   7.3 fF (C_f is about 150 fF: -3.4 % post-layout gain at ss bcs/wcs 85 C, below
   the 17 mV/fC floor). Inside a group a shielded net (`in`, `sin`) runs between two
   tracks of the ring's net and leaves between two of its columns: in-csa 1.7 fF.

## Consequences
- Both blocks pass the check: every group's centroid offset 0.000 um, dummies at
  both ends of every row, a closed ring; DRC clean (with the latch-up rules) and
  LVS match with the dummies paired. Bias 100.0 x 116.5 um (0.0117 mm2, 31 % of it
  devices; before 104 x 115 um, 17 %); channel 215.8 x 265.2 um (0.0572 mm2, 18 %;
  before 217 x 281 um, 14 %). The planted faults: a permuted centroid (bias
  nmos_pair 21.4 um off, channel reset 40.4 um off) and a removed ring (bias
  pmos_mirror, channel input) each fail their term on their group only.
- The units change the schematic too (diffusion areas of the split devices, the
  dummies' junctions, the mirrors' 8/4 um units) and the layout's parasitics: the
  figure reference of the run-time test was made again after this change.
- The labels are on the kit's TEXT layer; the LVS deck reads it only for its device
  patterns ("well", "sub!", "SVaricap", ...), which a unit name never matches.

## Before the placement
- Measured on the layouts before it (packed into rows by kind): bias nmos_pair
  24.2 um between the centroids, pmos_mirror 42.9 um; channel shaper_pair 75.6 um,
  reset 63.3 um, nmos_mirrors 79.0 um; no dummies, no rings; bias 104 x 115 um with
  17 % devices, channel 217 x 281 um with 14 %.

## The check reads the wiring (the layout-check-from-wiring issue)

Faults planted on copies of CI's layouts passed this check: two units of a group
swapped in their wiring with their labels left where the generator wrote them (the
check learnt a unit's device from that label), a ring cut off from its supply or
stripped of its contacts (it looked at the ring's shape and counted contacts over the
whole block), and two ports swapped in the schematic's `.SUBCKT` line (LVS pairs pins
by name). Now:

1. **Units from their wiring.** Every MOS unit (an Activ polygon under gate poly) gets
   its gate net and source/drain nets from the contacts on it, each probed in the
   sign-off's LVS database and named by its cross-reference; the unit is the
   schematic device of its kind with those nets (dummies on one rail told apart by
   their drawn W and L within 5 %). The label is compared with that: a unit whose
   label names another device, a unit without a label, or a label on no unit is an
   error naming the unit (the labels term). The sign-off step runs LVS before the
   check; the fault harness runs LVS on each copy it checks.
2. **Rings that reach their supply.** Closed in diffusion and Metal1, of the right
   implant, contacts counted on the ring's own diffusion, and its Metal1 on the net
   of its supply pin by metal and vias (`necsa/signoff/wiring.py`: no substrate, no
   diffusion conducts). The check prints each ring's net and contact count.
3. **Port order.** LVS's pin gate fails a schematic whose `.SUBCKT` ports are not in
   the order of the spec's pin list (`pins` of each spec table), naming the pins.

Each term has faults on both sides in spec/faults.toml: units swapped with labels
left, labels swapped with the wiring kept, a ring's last Via1 removed and one with a
single Via1 left (which passes), a ring without contacts, ports swapped and swapped
back (which passes).
