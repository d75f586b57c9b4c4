# necsa

```sh
make         # installs everything (scripts/setup.sh), then runs the main job on the default design
make test    # runs the tests (installs first if needed); .ci/run calls this
```

necsa is a low-noise charge-readout channel for CdZnTe detector ASICs, with the
bias that feeds it, delivered as IP on IHP SG13G2 at 1.2 V. The channel has a
charge-sensitive amplifier (CSA) with an NMOS input and a split-leg cascode core,
followed by a CR-RC shaper with a 1.5 us peaking time. It ports the 0.35 um front
end of the source design (Gan et al. 2013, "Design of a Low-Noise Front-End Readout
Circuit for CdZnTe Detectors"). The specification's source is the "Request from the
analog platform group" (`../shared/reference/INDEX.md` lists the reference documents;
`[request].path` of each spec table says where the flow reads it).

Two blocks, one flow (`necsa/blocks/`), built in this order:

**bias** (`necsa/netlist/bias.py`, `spec/bias.toml`, `doc/adr/0012`): a beta
multiplier on rppd (NMOS pair of 1 and 8 units in weak-to-moderate inversion,
R_B = 1 x 36 um of rppd, PMOS mirror), a start-up (a weak pull-up sensed by the
core and an injector that is off once it runs), and four PMOS taps, each sourcing
about 8.5 uA into a channel's `ibias` anywhere from 0.3 to 0.8 V.
- **pins**: `vdd vss t0 t1 t2 t3`.
- **tap window** [5, 13] uA: the channel meets every binding row and its headroom
  rule on an ideal reference at both edges (the window bench); the taps span 5.5 to
  12 uA over the grid (PTAT over rppd: about +3500 ppm/K).
- **start-up**: VDD ramps of 1 us, 100 us and 10 ms at every MOS corner and -40, 27,
  125 C, and two starts with VDD up (from the zero-current state, from all nodes at
  0 V): every tap within 2 % of its DC value within five ramp times after the ramp
  (5 us for the starts). The residual of the start-up is MS1's tens of nA.

**channel** (v3, `necsa/netlist/channel.py`, `spec/channel.toml`):
- **reset**: a leakage-adaptive continuous reset after De Geronimo: a PMOS in
  weak-inversion saturation carries the detector leakage, so its resistance
  n U_T / I follows it; a copy of 70 of its fingers with C_z = 70 C_f feeds the
  shaper, so the CSA's pole cancels at every leakage (`doc/adr/0009`). With no
  leakage it carries the input device's gate current, the reset's floor (v3 has
  no floor sink, `doc/adr/0017`). The reset is unipolar, and the shaper's baseline
  moves with the leakage (-78 mV/nA at typical in `make flow BUILD=build/v3f2` at
  ca02b88).
- **v3's figures** (`doc/adr/0017`; `make flow BUILD=build/v3f2` at ca02b88 and
  `make pvt` at 07e5647): ENC at 5 pF 106.4 e- pre-layout and 112.8 e- post-layout
  at typical, at most 129.1 e- over the 225-point grid; power with the bias share
  0.362 mW at typical, at most 0.5315 mW; 180 of 225 points meet every binding row,
  the 45 misses being the wcs/wcs peaking time (`doc/adr/0011`). Not reached: the
  100 e- post-layout target at typical and 40 dB of PSRR at 10 kHz (+2.0 dB).
- **headroom**: a regulated cascode, the CSA output held near VDD - 0.36 V by a
  replica stack, and a two-stage shaper amplifier whose input and output rest
  levels come from ground: every device that must be saturated keeps 50 mV over
  V_dsat at all 225 PVT points (`doc/adr/0010`).
- **pins**: `vdd vss ibias in csa out`; `ibias` takes the reference current a
  bias tap sources into the channel.
- **system bench**: the channel's benches run with the bias block feeding `ibias`
  through tap t0, the other three taps loaded as a channel loads them
  (`necsa/benches/channel.py`, `System`): both schematic pre-layout, both extracted
  at the point's RC corner post-layout. Its power row is the channel's own supply
  current plus a quarter of the bias block's.

`make` runs the main job (`python -m necsa.flow all --block all`) into `build/`;
`make BLOCK=bias` (or `BLOCK=channel`) runs one block, and
`python -m necsa.flow STEPS --block channel|bias|all` any steps (channel by default).
Each block names its matched groups (`match_groups()` in its netlist generator) with
their placement: rows of unit devices of one size in common-centroid order, a dummy
(a unit with its gate tied off, a device of the netlist) at both ends of every row.
The generator draws each group as one macro with a closed guard ring
(`necsa/layout/matched.py`: p+ to vss around NMOS, n+ in NWell to vdd around PMOS)
and places the blocks' rows from their floorplan (`Subckt.floorplan`): the channel
from `in` on its bottom edge to `out` on its top edge. The sign-off step's layout
check (`necsa/signoff/matching.py`, `doc/adr/0015`) reads the GDS for every group's
units, centroids, dummies and ring into `build/<block>/matching.json`. It finds
which device each MOS unit is from its wiring: the nets its contacts reach in the
sign-off's LVS database, named by LVS's cross-reference, against the schematic's
devices; the unit labels the generator writes (TEXT 63/0) are only compared with
that, and a label that disagrees is an error naming the unit. A ring passes when it
is closed, of the right implant, has contacts of its own and its Metal1 reaches its
supply pin's net through metal and vias (`necsa/signoff/wiring.py`, never through
the substrate); the check prints each ring's net and contact count. The faults step
plants, on copies of the layout, a permuted centroid and a removed ring in each
block, which it must reject (with the rest of the fixed list of faults below).
The channel's benches need the bias block's netlists: a channel-only run writes
them, and extracts the bias block first when its post-layout netlists are missing.
The tests run the very same command as `make`, `make flow BUILD=build/ci`, and hold
its outputs. Every block's files are in `build/<block>/` (`necsa_<block>.spice`,
`.cdl`, `.gds`, `figures.json`, `signoff.json`, `ran.json`, `pex/`, `runs/`); the
report is `build/report.md`. The steps, per block:

1. **sizing**: hand analysis as code. The channel's: `necsa/sizing/hand.py`
   derives the channel as drawn (C_f, the pole-zero ratio, the shaper's C_f2 from
   the gain row) and predicts its ENC -> `sizing/as_drawn.json`; the noise model
   is `necsa/sizing/budget.py` (each device characterized by ngspice from the
   kit's PSP models: gm, C_gg, K_f/Cox^2, white level, gate leakage, in weak,
   moderate and strong inversion; each source referred to the input by its own
   transfer, v_e^2 = 8kT/(3gm) + K_f/(Cox^2 W L f) for the input device).
   `necsa/sizing/optimise.py` is the request's optimisation (Requirements, item
   1): the input W, L and current and the other sources' sizes (output-leg
   current, n_pz with R_c, booster, R2, the shaper's input pair) that minimise ENC
   at 5 pF and 1.5 us with the power row held with 10 % margin at the worst PVT
   point, the input device's gate current a floor for the reset at ff, 85 C, and
   the CSA's charge-gain factor at least 0.935; it prints the budget per source and
   ENC against W and I_D, and writes the chosen point to `sizing/design.json`
   beside the channel as drawn (`doc/adr/0016`, `doc/adr/0017`).
   The bias block's (`necsa/sizing/bias.py`) reads the pair's V_GS from the same
   characterization and gives R_B, the taps' V_dsat budget at 1.08 V, the Pelgrom
   sigma of a tap and the start-up residual.
2. **netlist**: `necsa/netlist/<block>.py` writes both the simulation subcircuit
   and the LVS schematic (CDL) from one device list.
3. **pre**: the benches at CI's points (see "PVT, leakage and RC corners" below),
   plus a 40-run fixed-seed Monte Carlo. For the bias block
   (`necsa/benches/bias.py`): the DC bench at every one of the 225 grid points
   (every tap at 0.3, 0.55 and 0.8 V, supply sensitivity over 1.08..1.32 V, power,
   the start-up residual), the 75 start-up runs, the drift temperatures
   (-40..125 C) and its Monte Carlo (the tap spread). For the channel:
   - step-charge transient: 80 nA x 40 ns into 5 pF, giving gain, peaking time,
     power and the DC levels of `out` and `csa`;
   - `.noise` integrated to ENC (with the detector leakage's shot noise at the
     leakage points);
   - an INL sweep from 0.2 to 20 fC;
   - stretch figures at typical: ENC and gain against C_det (0, 1, 2, 5, 10 and
     20 pF; the ENC slope row is the least-squares slope over 1-10 pF), ENC
     against detector leakage (the leakage points, 0 to 5 nA), and PSRR;
   - headroom (`necsa/benches/headroom.py`): |V_DS| - |V_DSsat| of every MOS at
     every short-set point, the three tightest printed per point, gated at
     `[headroom].min_margin_mV` (diode-connected devices listed, not gated);
   - the window bench (`necsa/benches/window.py`): the channel alone on an ideal
     reference at each edge of the bias block's tap window, every binding row and
     the headroom rule at every short-set point (a gate of the report);
   - ENC over peaking time (`necsa/benches/enc_fit.py`, on the system bench): R_c
     and R_f2 scaled together (tau_p 0.8 to 2.8 us), fitted to sqrt(a/tau_p + b)
     within 5 % ("Request from the analog platform group", Acceptance, item 1) ->
     `enc_fit.json`;
   - the sizing's chosen point and the channel as drawn, by the same model, at the
     ENC row's worst PVT point of `doc/reports/pvt.json` (into `design.json`).
4. **layout**: a klayout.db generator (`necsa/layout/`) using the kit's SG13_dev
   PCells and our own channel router, the same for every block. Hand-drawn
   substrate and well ties, pin labels on Metal3, and (the channel's recipe) the
   CSA input and the shaper's summing node shielded between supply tracks.
5. **signoff**: the kit's DRC deck at block level with the antenna rules
   (`--antenna`) and without density (density and fill belong to a finished
   tile), gated on zero items. The kit's LVS deck in deep mode, with the verdict
   read from the .lvsdb, every device's parameters compared, and the project's
   **pin gate**: the kit pairs top-level pins by topology, not by name
   (IHP-Open-PDK #443, #484), so `necsa/signoff/lvs.py` fails LVS unless every
   schematic pin pairs with a layout pin of its own name, no pin is unpaired or
   extra, every pin label sits on the metal of its layer, and the schematic's
   `.SUBCKT` ports stand in the order of the spec's pin list (`pins` of
   `spec/<block>.toml`: LVS pairs pins by name and cannot see two ports swapped
   there, but every bench instantiates the blocks by position, and so will the
   symbol and the LEF; the extracted netlists keep that order). The pin table is
   printed in the report.
   - **Tolerance of the compare**: the kit deck sets none for MOS, rppd or cmim
     (only for inductors, 5 %, and diodes, 1 %), so KLayout's default holds: MOS
     W and L, rppd w, l, b and ps, cmim area and perimeter equal to a relative
     1e-6. One 5 nm step in one unit's W (100.025 against 100 um of M1) or L
     (4.005 against 4 um of MB0) fails LVS (the planted faults unit_w_step,
     unit_l_step). The rppd body check below has its own tolerance.
   - The kit's extractor reports a bent rppd's l differently from its own PCell
     and model (IHP-Open-PDK #468/#746). For such a resistor, the schematic LVS
     view carries the l that the extractor reads on the kit PCell drawn at the
     schematic's size, measured on a separate probe layout. Every such mapping
     is printed in the report, and a resistor drawn at another l still fails.
     That l reads only the body edges next to the ports, so the **rppd body
     check** also measures every rppd's drawn body (area / w², in squares),
     paired with its schematic resistor through the LVS cross-reference, against
     the same measure of the kit PCell drawn at the schematic's w, l, b, ps on
     the probe. A body off by more than one 5 nm grid step per stripe end (at
     most 0.5 %), e.g. inner stripes drawn longer, fails LVS naming the
     resistor; the body table is printed after the pin table and kept in
     `signoff.json`.
   - **faults**: the fixed list of planted faults (`spec/faults.toml`, 25 on the
     channel, 20 on the bias block), each damaging a copy of this run's GDS, CDL
     or SPICE and going through its gate beside the clean case (the clean
     layout's gates are this run's sign-off and layout check), into
     `faults.json` and `faults.txt`. The faults live in `tests/faults/`, one
     file per kind, each opening with a line that says it is a deliberate test
     bug; they find their targets by pin label, net name (the wiring read back
     with klayout.db), unit label or device name, never by coordinates. The
     product has no fault switch: the flow runs the harness as its own process
     (`python -m tests.faults --build DIR --block NAME`). The request's faults
     must be caught, or the report fails: C_f doubled -> the gain row, C_z cut to
     a quarter -> the peaking row, the feedback net opened, in and csa shorted,
     M1 mis-sized (in a copy of the CDL) -> LVS, a Metal3 spacing cut -> DRC, and
     per block a permuted centroid (two units swapped in their wiring, with their
     labels moved along or left in place) and a removed guard ring -> the layout
     check. The others (pin labels, the pole-zero copy, the start-up removed, one
     MOS unit 5 nm off in W or L, an rppd body just past and just inside its
     tolerance, ring gap, floating ring, ring with one via left, ring without
     contacts, a row's dummies, two units' labels swapped, two ports swapped in
     the `.SUBCKT` line and swapped back) each stand on the unmet list, with the
     reason, whenever their gate misses them. A fault's other gates must pass the copy (LVS alone for the size
     and port faults, the layout check alone for the swapped units and rings).
6. **pex**: RC extraction with klayout-pex (2.5D, RC, cmim kept as a device,
   TICER-reduced below 1 ns), then one netlist per wire-RC corner. The extraction
   fails on a schematic device not extracted, a layout device paired with none, a
   geometry that differs from the schematic's, a parasitic of zero or less, a line
   that klayout.db's NetlistSpiceReader (the reader of the extracted netlists)
   rejects, or a value that a second reading by necsa's own reader gives otherwise,
   element by element (`necsa/signoff/pex.py`, `read_extracted`, `library_check`). kpex's own LVS verdict is recorded
   but gates nothing: its deck compares without combining fingers and reports a
   mismatch on every clean block; the sign-off's kit LVS is the gate.
7. **post**: the short set of PVT points on the extracted netlist, each point
   with its wire-RC corner (the channel: its headroom bench too; the bias block:
   its start-up runs and drift temperatures too). Then the channel's noise budget
   per device (`necsa/benches/noise_budget.py` -> `noise_budget.json` and
   `figures.json`): at typical and at each stage's worst-ENC point of the short
   set, pre and post, every device's `.noise` contribution as ENC beside the
   sizing code's figure for its source (within a factor of 1.5, or both under a
   tenth of the total), the per-device sum against the bench's total ENC (1 %,
   an independent check), and what no source of the model holds.
8. **report**: `build/report.md`. It holds every block's figures (every point pre
   and post), the items of the request with what this run built, and ONE unmet
   list over the blocks and the items, then a section per block. The
   channel's: the leakage table (gain, peaking, baseline V(out), V(csa), ENC), the
   headroom tables, the power with the bias share, the noise budget per device,
   the sweeps against C_det and leakage, the sizing code's chosen point, the ENC
   fit, the planted faults, the window bench. The bias
   block's: the tap currents at the short set, every start-up run, the drift, and
   whether its short set holds this run's worst grid points. Each block's
   independent checks (the channel's: the pole-zero undershoot at 0, 1 and 5 nA
   on a 40 us transient, the reset's resistance against n U_T / I, the bias share
   against the bias block's own bench; the bias block's: the tap current against
   the beta multiplier by hand, the drift's sign and size against T / R_B(T), the
   tap spread against Pelgrom, the power against six branches, the supply
   sensitivity against an AC run, each start-up's settling time read twice; their
   rows in `checks.json`) and sign-off verdicts with the LVS pin and body tables.

`make pvt` runs the channel's full PVT grid (below) on the system bench pre-layout
and writes `doc/reports/pvt.md` and `pvt.json` (committed).

## PVT, leakage and RC corners
All of it is data in `spec/channel.toml` (and, the same grid and RC corners, in
`spec/bias.toml`); `tests/test_conditions.py` reads the decks the main job ran and
holds them to it. The bias block runs its DC bench at every grid point in CI (it is
small) and its own short set post-layout: the worst grid point of each of its rows,
which the report checks against each run (`[pvt.short]` of `spec/bias.toml`); its
drift row runs the typical corners from -40 to 125 C (`[drift]`), its start-up rows
the runs of `[startup]`.
- **PVT point**: one MOS corner (tt, ss, ff, sf, fs), one RES/CAP pairing (typ/typ,
  wcs/wcs, bcs/bcs, wcs/bcs, bcs/wcs), one temperature (-40, 27, 85 C) and one
  supply (1.08, 1.2, 1.32 V): 225 points, named like `ff.bcs-bcs.85C.1.08V`.
  Every binding row is required at every point.
- **Full sweep** (`make pvt`: 65 s on 8 parallel ngspice runs at 07e5647, `doc/reports/pvt.md`): gain, peaking, ENC, INL
  (on 0.2, 2, 10 and 20 fC) and power at all 225 points. Its report gives, per
  row, the worst point on each side, and lists every miss.
- **Short set** (`[pvt.short]`): the typical point plus those worst points. CI
  runs it pre- and post-layout; `tests/test_pvt.py` fails if the short set lacks
  a worst point of the committed sweep.
- **Detector leakage** (`[leakage]`): a DC current drawn from `in` in the signal's
  polarity, 0 to 5 nA at the typical point, and 1 nA at every short-set point.
  Gain and peaking are required there; ENC vs leakage (with the leakage's shot
  noise) is printed as a stretch table. The reset is unipolar: a biased pixel's
  dark current flows in the signal's direction (`doc/adr/0009`).
- **Pole-zero** (`[pole_zero]`): the undershoot limit (1 %) and the leakages it is
  held at (0, 1, 5 nA).
- **Headroom** (`[headroom]`): 50 mV over V_dsat at every point the flow runs;
  `make pvt` prints the three tightest devices at all 225 points.
- **RC corners** (`[extraction]`, `doc/adr/0008-rc-corners.md`): factors on wire R,
  C to ground and coupling C, derived from the kit's OpenRCX min/nom/max tables
  by `necsa/signoff/rc_corners.py`. Wire R follows the point's RES corner and wire
  C its CAP corner.

## Where things are
| concern | folder |
|---|---|
| the blocks: each one's benches, sections, checks | `necsa/blocks/` |
| spec tables (data, one per block), the items of the request, the checker | `spec/channel.toml`, `spec/bias.toml`, `spec/deliverables.toml`, `necsa/spec/` |
| sizing (hand analysis) | `necsa/sizing/` |
| netlists | `necsa/netlist/` |
| benches, analytic and independent checks | `necsa/benches/` |
| layout generator and router | `necsa/layout/` |
| sign-off: DRC, LVS, extraction | `necsa/signoff/` |
| decisions forced by 1.2 V and the PSP models | `doc/adr/` |
| tests; test inputs we wrote; files from elsewhere | `tests/`, `tests/cases/`, `tests/fixtures/` |

## The spec and the unmet list
`spec/channel.toml` and `spec/bias.toml` together carry every binding and stretch
row of the request (each in one table: the tap spread and the reference drift are the
bias block's), with its figure, sense and a `released` flag (false until the first
release). **Limits never change**: a row's limit is its figure, the request's own
(`tests/test_spec.py` parses the request, "Binding rows" and "Stretch rows", and
fails on any row whose figure or tolerance differs), and a table that carries a
limit or a revision of its own (`limit`, `limit_tolerance`, `revised_reason`) is
refused. The request writes no binding row for the bias block; its binding rows
(tap-current window, supply sensitivity, start-up, power) are the block's own
(`source = "block"`), each with its reason, and keep the figure they were first given.

`spec/deliverables.toml` lists every item of the request (`necsa/spec/deliverables.py`):
each requirement, binding and stretch row, acceptance item, phase-2 item and the
rules of its closing paragraphs, each citing its section of the request by title
("Requirements, item 4", "Acceptance, item 3", "Phase 2") and naming its evidence: a
file, a gate's verdict or a figure that one run of the main job wrote (a layout's
`signoff.json`, `faults.json`, `checks.json`, the spec rows' records), or, for the
items about the project itself, a test or a tracked file. "Built" is computed from
that evidence, never typed: an output missing, older than the run (`run.json`), or
with its gate failed leaves the item unbuilt. Three items the request asks only of
kinds of block necsa has none of (memories, SDC, Liberty) are printed as not applicable.

`python -m necsa.spec.check build/figures.clean.json` (the report step runs it with
`--build build`) prints, per block, the rows and the figures (one line per point and
stage, or per group: the grid, the start-up runs), the items of the request with
which of them the run built, and then ONE unmet list:
- the binding rows not met, or not measured, at some point and stage CI runs, each
  named by its block: a row missed at 85 C or at 1 nA of leakage is listed like one
  missed at 27 C;
- a miss that an ADR's hand analysis shows no design of its kind can avoid (the
  peaking time at the stacked RC corners, `doc/adr/0011`; `explained` in the row)
  stays on the list, annotated with that ADR: nothing is waived;
- every item of the request not built in this run, with its section (`not built:
  [Requirements, item 4] common_centroid_channel: ...`);
- before the release, the list is printed and does not fail;
- a table with `released = true` is refused (the check exits 1) while the list holds
  an entry, a missed figure or an item not built.

Stretch rows are printed and gate nothing.

**A gate that cannot run fails.** A missing, empty or truncated record (the
sign-off, the layout check, headroom per stage and point, the ENC fit, the window
bench, the planted faults, the benches' raw record), a result database that does not
load, a tool that exits otherwise than its verdict, a point, stage, Monte Carlo run or
start-up run a check expects and does not find: each fails its gate with the name of
what is missing, and every gate reaches the main job's exit status. The tests plant
these on copies of the run's outputs (`tests/test_gates_closed.py`), hold every
worst, least or greatest value on unequal inputs in both orders (`tests/test_orders.py`)
and every gate edge with a case just past it on each side (`tests/test_edges.py`).

## Make targets
- `make flow`: the main job (`BUILD=dir` picks the build folder, default `build`).
- `BLOCK=bias` or `BLOCK=channel` on any target: that block only (default `all`).
- `make test` (`scripts/test.sh`): runs `make flow BUILD=build/ci` once, its output
  streamed and kept in `build/ci.log`, and beside it the tests that do not read its
  outputs (pytest `-m "not mainjob"`, their output in `build/tests-beside.log`,
  printed after); then the tests of its outputs (`-m mainjob`: every test that asks
  for the `flow_run` or `bias_run` fixture), which print `build/ci/report.md` and
  the step table at the end. `pytest tests` alone runs the main job itself.
- `make signoff`: layout, DRC, LVS and extraction.
- `make pvt`: the full PVT sweep into `doc/reports/` (commit the result; re-pick
  `[pvt.short]` from it).
- `make mc MC_RUNS=200`: a longer fixed-seed Monte Carlo (the channel's figures and the bias
  block's tap spread).

Parallel ngspice runs: set `NECSA_JOBS` (CI uses 2). Each run has its own folder
and one thread.

## Run time
The main job logs every tool run (each ngspice deck by its bench name, the kit's DRC
and LVS, kpex) under its block and step (`necsa/timing.py`) and folds the log into
`build/timing.json`: per step its wall time, its runs per bench and their summed
time. The report ends with that table and CI prints it after the report.
`tests/test_timing.py` holds the count of simulator runs per step and bench to what
the spec's points, benches and Monte Carlo ask (no run is dropped to save time) and
every figure CI reports, pre- and post-layout, point by point, to a reference made
before the run-time levers (`tests/fixtures/figures_reference.json`). The levers and
what each saved are in `doc/adr/0014-run-time-levers.md`: KLU on the extracted
netlists (not for `.noise`), no second operating point before `.noise`, INL
transients stopped after the peak, kpex without its parasitics table in the log and
with its extraction summary computed once, each point's operating point solved once
and given to its benches as `.nodeset`, a point's INL transients in one ngspice run,
the AC impulse check on 20 points a decade, coupling capacitances under 10 aF to
ground, the kit DRC in KLayout's flat mode, the bias block's start-up runs sharing
their DC op and its DC points of a corner in one run, and the tests that need no
main job run beside it, and, with the matched layout (ADR 0015), KLU on the bias
block's extracted start-up runs and the dummies left out of the extracted netlists'
simulation. CI, pinned to 2 cores: 744 s with the matched layout, 601 s before it
(the same work before it took 866 to 1005 s on a slower day of the same machine).

## Packages
- Python 3.11 venv: numpy, scipy, pytest, spicelib (reads ngspice's .raw files),
  klayout; uv installs them and klayout-pex (pip's own install of the same took a
  minute longer).
- klayout-pex in its own Python 3.12 venv (`scripts/install_pex.sh`).
- Every package the request names is served by the registries, so no substitute is
  used.
- ngspice 45, KLayout, Magic and the IHP kit (`$PDK_ROOT/ihp-sg13g2`) come with
  the machine. A missing one fails with `nokit`; it never skips.
