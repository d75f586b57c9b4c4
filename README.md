# necsa

```sh
make         # installs everything (scripts/setup.sh), then runs the main job on the default design
make test    # runs the tests (installs first if needed); .ci/run calls this
```

necsa is a low-noise charge-readout channel for CdZnTe detector ASICs, delivered
as IP on IHP SG13G2 at 1.2 V. It has a charge-sensitive amplifier (CSA) with an
NMOS input and a split-leg cascode core, followed by a CR-RC shaper with a
1.5 us peaking time. It ports the 0.35 um front end of the reference paper; the
request is `../shared/reference/brief.txt`.

The channel (v2, `necsa/netlist/channel.py`):
- **reset**: a leakage-adaptive continuous reset after De Geronimo: a PMOS in
  weak-inversion saturation carries the detector leakage, so its resistance
  n U_T / I follows it; a copy of 50 of its fingers with C_z = 50 C_f feeds the
  shaper, so the CSA's pole cancels at every leakage (`doc/adr/0009`). The reset
  is unipolar, and the shaper's baseline moves with the leakage (about -85 mV/nA).
- **headroom**: a regulated cascode, the CSA output held near VDD - 0.37 V by a
  replica stack, and a two-stage shaper amplifier whose input and output rest
  levels come from ground: every device that must be saturated keeps 50 mV over
  V_dsat at all 225 PVT points (`doc/adr/0010`).
- **pins**: `vdd vss ibias in csa out`; `ibias` takes the reference current a
  bias tap sources into the channel (10 uA).

`make` runs the main job (`python -m necsa.flow all`) into `build/`. The tests run
the very same command, `make flow BUILD=build/ci`, and hold its outputs.

1. **sizing**: hand analysis as code (`necsa/sizing/hand.py`). It characterizes
   sg13_lv_nmos and sg13_lv_pmos with ngspice (gm, C_gg, K_f/Cox^2, gate
   leakage), integrates v_e^2 = 8kT/(3gm) + K_f/(Cox^2 W L f) through the CR-RC
   shaper, and picks the input W/L and current, C_f and the shaper's ratio.
2. **netlist**: `necsa/netlist/channel.py` writes both the simulation subcircuit
   and the LVS schematic (CDL) from one device list.
3. **pre**: the benches at CI's points (see "PVT, leakage and RC corners" below),
   plus a 40-run fixed-seed Monte Carlo.
   - step-charge transient: 80 nA x 40 ns into 5 pF, giving gain, peaking time,
     power and the DC levels of `out` and `csa`;
   - `.noise` integrated to ENC (with the detector leakage's shot noise at the
     leakage points);
   - an INL sweep from 0.2 to 20 fC;
   - stretch figures at typical: ENC slope and PSRR;
   - headroom (`necsa/benches/headroom.py`): |V_DS| - |V_DSsat| of every MOS at
     every short-set point, the three tightest printed per point, gated at
     `[headroom].min_margin_mV` (diode-connected devices listed, not gated).
4. **layout**: a klayout.db generator (`necsa/layout/`) using the kit's SG13_dev
   PCells and our own channel router. Hand-drawn substrate and well ties, pin
   labels on Metal3, and the CSA input and the shaper's summing node shielded
   between supply tracks.
5. **signoff**: the kit's DRC deck at block level with the antenna rules
   (`--antenna`) and without density (density and fill belong to a finished
   tile), gated on zero items. The kit's LVS deck in deep mode, with the verdict
   read from the .lvsdb, every device's parameters compared, and the project's
   **pin gate**: the kit pairs top-level pins by topology, not by name
   (IHP-Open-PDK #443, #484), so `necsa/signoff/lvs.py` fails LVS unless every
   schematic pin pairs with a layout pin of its own name, no pin is unpaired or
   extra, and every pin label sits on the metal of its layer. The pin table is
   printed in the report.
   - The kit's extractor reports a bent rppd's l differently from its own PCell
     and model (IHP-Open-PDK #468/#746). For such a resistor, the schematic LVS
     view carries the l that the extractor reads on the kit PCell drawn at the
     schematic's size, measured on a separate probe layout. Every such mapping
     is printed in the report, and a resistor drawn at another l still fails.
6. **pex**: RC extraction with klayout-pex (2.5D, RC, cmim kept as a device,
   TICER-reduced below 1 ns), then one netlist per wire-RC corner.
7. **post**: the short set of PVT points on the extracted netlist, each point
   with its wire-RC corner, and the headroom bench on it.
8. **report**: `build/report.md`. It holds the figures (every point pre and post),
   the ONE unmet list, the leakage table (gain, peaking, baseline V(out), V(csa),
   ENC), the independent checks (among them the pole-zero undershoot at 0, 1 and
   5 nA on a 40 us transient, and the reset's resistance against n U_T / I), the
   headroom tables and the sign-off verdicts with the LVS pin table.

`make pvt` runs the full PVT grid (below) pre-layout and writes
`doc/reports/pvt.md` and `pvt.json` (committed).

## PVT, leakage and RC corners
All of it is data in `spec/channel.toml`; `tests/test_conditions.py` reads the
decks the main job ran and holds them to it.
- **PVT point**: one MOS corner (tt, ss, ff, sf, fs), one RES/CAP pairing (typ/typ,
  wcs/wcs, bcs/bcs, wcs/bcs, bcs/wcs), one temperature (-40, 27, 85 C) and one
  supply (1.08, 1.2, 1.32 V): 225 points, named like `ff.bcs-bcs.85C.1.08V`.
  Every binding row is required at every point.
- **Full sweep** (`make pvt`, about a minute on 8 cores): gain, peaking, ENC, INL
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
| spec table (data) and its checker | `spec/channel.toml`, `necsa/spec/` |
| sizing (hand analysis) | `necsa/sizing/` |
| netlists | `necsa/netlist/` |
| benches, analytic and independent checks | `necsa/benches/` |
| layout generator and router | `necsa/layout/` |
| sign-off: DRC, LVS, extraction | `necsa/signoff/` |
| decisions forced by 1.2 V and the PSP models | `doc/adr/` |
| tests; test inputs we wrote; files from elsewhere | `tests/`, `tests/cases/`, `tests/fixtures/` |

## The spec and the unmet list
`spec/channel.toml` carries every binding and stretch row of the brief, with its
figure, sense, the limit in force and a `released` flag (false until the first
release). `tests/test_spec.py` parses the brief and fails on any difference.
`python -m necsa.spec.check build/figures.clean.json` prints the rows, the
figures (one line per point and stage) and ONE unmet list:
- the binding rows not met, or not measured, at some point and stage CI runs: a
  row missed at 85 C or at 1 nA of leakage is listed like one missed at 27 C;
- a miss that an ADR's hand analysis shows no design of its kind can avoid (the
  peaking time at the stacked RC corners, `doc/adr/0011`; `explained` in the row)
  stays on the list, annotated with that ADR: nothing is waived;
- before the release, the list is printed and does not fail;
- once `released = true`, any row on it fails CI.

Stretch rows are printed and gate nothing.

## Make targets
- `make flow`: the main job (`BUILD=dir` picks the build folder, default `build`).
- `make test`: pytest. The test session runs `make flow BUILD=build/ci` once,
  streams its output, holds its outputs to the gates, and prints
  `build/ci/report.md` at the end.
- `make signoff`: layout, DRC, LVS and extraction.
- `make pvt`: the full PVT sweep into `doc/reports/` (commit the result; re-pick
  `[pvt.short]` from it).
- `make mc MC_RUNS=200`: a longer fixed-seed Monte Carlo.

Parallel ngspice runs: set `NECSA_JOBS` (CI uses 2). Each run has its own folder
and one thread.

## Packages
- Python 3.11 venv: numpy, scipy, pytest, spicelib (reads ngspice's .raw files),
  klayout.
- klayout-pex in its own Python 3.12 venv (`scripts/install_pex.sh`).
- Every package the brief names is served by the registries, so no substitute is
  used.
- ngspice 45, KLayout, Magic and the IHP kit (`$PDK_ROOT/ihp-sg13g2`) come with
  the machine. A missing one fails with `nokit`; it never skips.
