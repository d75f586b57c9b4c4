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

`make` runs the main job (`python -m necsa.flow all`) into `build/`:

1. **sizing**: hand analysis as code (`necsa/sizing/hand.py`). It characterizes
   sg13_lv_nmos and sg13_lv_pmos with ngspice (gm, C_gg, K_f/Cox^2, gate
   leakage), integrates v_e^2 = 8kT/(3gm) + K_f/(Cox^2 W L f) through the CR-RC
   shaper, and picks the input W/L and current, C_f and the shaper's ratio.
2. **netlist**: `necsa/netlist/channel.py` writes both the simulation subcircuit
   and the LVS schematic (CDL) from one device list.
3. **pre**: the bench suite at the typical corner and two extreme corners
   (cornerMOSlv x cornerRES x cornerCAP), plus a 40-run fixed-seed Monte Carlo.
   - step-charge transient: 80 nA x 40 ns into 5 pF, giving gain, peaking time
     and power;
   - `.noise` integrated to ENC;
   - an INL sweep from 0.2 to 20 fC;
   - stretch figures: ENC slope and PSRR.
4. **layout**: a klayout.db generator (`necsa/layout/`) using the kit's SG13_dev
   PCells and our own channel router. Hand-drawn substrate and well ties, pin
   labels on Metal3, and the CSA input and the shaper's summing node shielded
   between supply tracks.
5. **signoff**: the kit's DRC deck (block level, `--no_density`: density and fill
   belong to a finished tile) gated on zero items. The kit's LVS deck in deep
   mode, with the verdict read from the .lvsdb and every device's parameters
   compared.
   - The kit's extractor reports a bent rppd's l differently from its own PCell
     and model (IHP-Open-PDK #468/#746). For such a resistor, the schematic LVS
     view carries the l that the extractor reads on the kit PCell drawn at the
     schematic's size, measured on a separate probe layout. Every such mapping
     is printed in the report, and a resistor drawn at another l still fails.
6. **pex**: RC extraction with klayout-pex (2.5D, RC, cmim kept as a device,
   TICER-reduced below 1 ns).
7. **post**: the same benches on the extracted netlist at the same three corners.
8. **report**: `build/report.md`. It holds the figures table (pre and post side by
   side), the ONE unmet list, the independent checks and the sign-off verdicts.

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
`python -m necsa.spec.check build/figures.clean.json` prints the figures table
and ONE unmet list:
- the binding rows not met, or not measured, at some corner and stage;
- before the release, the list is printed and does not fail;
- once `released = true`, any row on it fails CI.

Stretch rows are printed and gate nothing.

## Make targets
- `make flow`: the main job.
- `make test`: pytest. The main job runs once into `build/ci`, the tests hold its
  outputs to the gates, and the terminal summary prints `build/ci/report.md`.
- `make signoff`: layout, DRC, LVS and extraction.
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
