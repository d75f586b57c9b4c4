# ADR 0014: run-time levers of the main job

Status: accepted

## Context
Every block still to come adds runs to CI (the matched layout, the trim, the views,
the Verilog-A comparison, the tile), and the request gives CI 60 minutes. The main
job now logs every tool run by block, step and bench (`necsa/timing.py`,
`build/timing.json`, printed by the report and by CI), so each lever below was
measured, and a lever is taken only when every figure CI reports stays within its
tolerance of the reference made before the levers (`tests/test_timing.py`,
`tests/fixtures/figures_reference.json`: 0.5 % on gain, peaking time, power and tap
currents, 1 % on ENC, 2 % on INL). No point, bench, corner, RC corner, Monte Carlo
run, independent check or planted fault is dropped: a test holds the count of
simulator runs per step and bench to what the spec asks.

Where the time went (2 cores, `NECSA_JOBS=2`, before the levers): the channel's
post-layout benches (95 transients and 9 `.noise` on the extracted netlist, 13,479
parasitic C), the report's independent checks on the same netlist (46 AC impulse
responses), and the two extractions, each one single-threaded kpex process that
left the other core idle.

On the extracted channel, the operating point dominates a run: with ngspice's
default solver it needs dynamic gmin stepping, 8.4 s per op.

## Decisions (each measured on this machine, one core each, typical point)
- **KLU on the extracted netlists** (`Conditions.klu`, `.options klu` in the deck):
  post-layout transient 29.7 -> 18.9 s, AC impulse 39.8 -> 18.1 s, power op
  9.1 -> 4.7 s, headroom op 9.4 -> 4.8 s; the op alone 8.2 -> 3.7 s. Gain and
  peaking the same to 1e-6, power and the headroom margins to every printed digit.
  Taken for every post-layout deck of the channel but `.noise`, which ngspice
  refuses to run with KLU. Not taken on the schematic (1.5 s -> 1.7 s). The bias
  block's extracted start-up transients first ran as fast either way (2.8 s on a
  ramp, 3.5 -> 3.1 s from a held state); with the matched layout (ADR 0015: 3697
  parasitic C for 1969, 100 device fingers for 64) SPARSE's factoring became the
  larger part of a run and KLU pays: 2.7 -> 1.5 s on a 1 us ramp, 2.7 -> 1.5 s on
  a 10 ms ramp, 3.5 -> 2.2 s from the held zero state, 3.2 -> 2.1 s from all zero,
  every measured time and end current the same to the printed digit. Taken for
  the extracted bias block's start-up runs (`necsa.benches.bias.extracted`).
- **No second operating point before `.noise`**: the noise deck solved an `op` for
  a supply current nothing read, then `.noise` solved its own. Dropping it halves a
  post-layout `.noise` (two ops of 8.4 s, then a sweep of under 1 s); `onoise_total`
  comes from the noise analysis's own op, unchanged. Work done twice.
- **The transients' largest time step 20 ns instead of 10 ns**
  (`Conditions.t_max_step`): 1/60 of the shortest peaking time at the corners; the
  pulse edges are breakpoints either way. Post-layout transient 21.5 -> 12.6 s with
  KLU; gain and peaking moved by 2e-5 and 4e-5, INL by 0.1 %. 40 ns moved INL by
  2 % and peaking by 0.3 %: not taken.
- **INL transients stop 3.5 us after the pulse** (`INL_AFTER_PULSE_S`) instead of 6 us:
  INL takes the amplitude only; the latest peak CI sees is 1.92 us after the charge
  (post-layout, ss wcs/wcs 85 C). The run up to the stop is the same, so is the
  amplitude.
- **kpex without its parasitics table in the log** (`--log-level warning`): 148 ->
  121 s on the bias block, the same reduced netlist to the byte.
- **Extraction beside the benches** (`necsa.flow.order`): each block's kpex starts
  right after its layout in a background worker, and the post-layout benches of
  every block wait until all blocks' earlier steps ran. The extraction's single
  core no longer waits for the sign-off, the faults and the other block's benches.

## Levers measured and not taken
- **kpex threads**: the 2.5D engine ran 143 s on 2 threads and 142 s on 1 (its
  threads serve FastCap/FasterCap); one thread.
- **TICER tau**: raising it from 1 ns to 10 ns removed no element of the channel's
  netlist and took as long (the kit-facts note); it stays at 1 ns, far below the
  40 ns pulse and the 1.5 us peaking time.
- **Fewer `.noise` points** (20 -> 10 per decade): no time saved (the sweep is under
  1 s of a post-layout run) and ENC moved by 0.4 %.
- **The independent checks' op points**: the hand model's op is solved once per
  point and stage on the schematic (60 ops, 33 s summed): small, left as it is.

## Second round: CI in under 15 minutes on 2 cores
Measured on this machine before the round (commit 0db2cfd, 2 cores, `NECSA_JOBS=2`):
the main job 1381 s, then the tests 392 s on one core while the other idled, after
72 s of installation: about 1850 s. The tool runs summed 2873 s, so the round had to
cut work, not only reorder it. Taken (each figure change below is also held by the
reference test at every point CI runs):
- **Each point's operating point solved once** (`channel.run_op`): the op of a point
  with several benches is solved first, the same frame, solver and gmin stepping as
  its benches, and written as `.nodeset` lines (every node, from `op.raw` read by
  spicelib); each bench of the point includes them and its op converges in 4
  iterations instead of 838. Extracted channel, typical, one core: transient 9.2 ->
  6.9 s, `.noise` 15.1 -> 4.5 s; the 3.2 fC amplitude moved by 3e-5, the 0.2 fC one
  by 5e-4 (2 uV of baseline), ENC by 5e-4. The same lever for the headroom ops and
  the independent checks' AC, power and undershoot runs (they read the point's
  `op.nodeset`). A point with one bench solves its own op.
- **A point's INL transients in one ngspice run** (`channel.inl_deck`): the pulse
  source is altered between the charges, so the deck is read, and the op started,
  once; every analysis is still logged as one transient. Schematic, typical: 8
  transients in 1.8 s instead of 4.8 s, amplitudes equal to 8e-7.
- **The AC impulse check on 20 points a decade** (`analytic.AC_PTS_DEC`), Re Z
  carried onto the transform's 400 a decade by a cubic spline in log f: against
  ngspice's 400 points, gain within 2 ppm and the same peak time at all 46 points
  CI ran (`tests/fixtures/ac_zin_post_ss_wcs_85C_400dec.txt` holds one); the report
  step 333 -> 95 s.
- **kpex with its extraction summary computed once** (`necsa/signoff/kpex_once.py`):
  klayout-pex 0.6.12 computes the same `ExtractionResults.summarize()` three times
  (its CSV, the netlist expansion, its netlist check), 95 of 137 s in a profiled run
  on the channel. Each caller now gets a deep copy of the first: channel 118 -> 82 s,
  the CSV, extracted and reduced netlists the same to the byte but the date line.
- **Coupling capacitances under 10 aF to ground** (`pex.DECOUPLE_BELOW_F`) at both
  of their nodes, where neither net is ground: 1e-4 of C_f (150 fF), the smallest
  designed capacitance whose ratio sets a figure. On the channel 6,233 of 13,479
  capacitances, 14 of 1,280 fF; the matrix 53,873 -> 41,071 non-zeros, a transient's
  analysis 3.5 -> 2.7 s, the gain at typical +2e-4. Every node keeps its total
  capacitance (tests/test_pex.py).
- **The kit DRC in KLayout's flat mode** (`drc.DRC_RUN_MODE`): a block is one level
  of PCell instances; the channel 34 -> 18 s with the same 893 rules and the same
  items (0 clean, the spacing fault caught). The antenna-edge tests run the kit's
  antenna rules alone (`--antenna_only`, 20 -> 4 s); the sign-off runs them all.
- **The bias block's start-up runs share their DC op**: the five runs at a corner
  and temperature read the same band centre; 75 -> 15 op runs.
- **uv installs the venvs** (scripts/setup.sh): 72 -> 16 s.
- **The tests that need no main job run beside it** (`make test`, scripts/test.sh;
  the `mainjob` marker): the tests are one process, which left a core idle for
  392 s after the job. Started beside it at a lower priority (`nice`) they were
  starved and still ran alone at the end (CI 1264 s): same priority.
- **The blocks' independent checks side by side** in the report step: the bias
  block's are serial hand-model runs.

- **The bias block's DC points of one corner in one ngspice run**
  (`bias.run_dc_group`): the nine temperatures and supplies of a corner set their
  temperature (`option temp`) and VDD before their analyses, so the models are read
  once: 272 runs in 31 s instead of 98 s, every figure equal to the last digit.

- **A point's step-charge transient stops where its INL transients do** (3.5 us
  after the pulse, not 6 us): its figures are all read by then, and the run up to
  the stop is the same run (the first step and the largest step do not depend on
  the stop time), so the figures are the same; tests/test_conditions.py holds every
  stop past its peak.

Result (2 cores, `NECSA_JOBS=2`, fresh clone, `HOME=$(mktemp -d) bash .ci/run`):
CI 866 s wall (setup 25 s, the main job 830 s with 1248 tests beside it, then 83
tests of its outputs in 18 s), 1667 CPU-seconds; before the round the same work took
about 1850 s. Against the reference, 4474 figures, none past its tolerance; the
largest move is INL at ff wcs/bcs -40 C 1.32 V post-layout, 0.1034 -> 0.1026 %
(0.41 of its tolerance), then a peaking time (6e-4), ENC (5e-4) and a gain (2e-4).
The machine's own speed moves this: an hour later the same commit took 984 s
(1816 CPU-seconds) with nothing else running, when one extracted transient that had
taken 3.5 s of analysis took 5.8 s. The margin under 900 s is therefore thin.

Measured and not taken:
- **A 4x larger time step for the bias block's start-up runs** (ramp/25; 50 ns from
  a held state): 2.7 -> 1.1 s a run, but the settling times from the all-zero state
  moved by 15 % (0.44 -> 0.38 us) and the 1 us ramp ratios by 4 %. The 20 ns step's
  own figures are therefore not converged in the step either: a bench matter, left
  for the bias block's next revision, not a run-time lever.
- **Shorting wiring under a resistance** (nodes joined by parasitic R under 20 ohm
  merged, fingers on the same nodes combined): transient 2x faster, but power +0.2 %
  (supply-rail IR drop gone) and, under 100 ohm, gain +0.9 %. It drops drawn
  wiring; TICER keeps every device terminal, so a larger tau removes nothing.
- **Source stepping instead of gmin stepping** for the op (`gminsteps=0`): 40 %
  faster, but a different op (v(vg) 0.27 mV, v(csa) 0.2 mV away) and the gain
  +0.85 %; tighter abstol (1e-15) or reltol (1e-4) does not bring the two together.
  The extracted channel's op is loose along the reset's floor-current nodes, which
  carry pA: the nodeset lever keeps the gmin-path op for that reason.

## Third round: the matched layout (ADR 0015)
The matched placement grew both extracted netlists (bias: 100 device fingers for 64,
3697 parasitic C for 1969; channel: 290 fingers, 70 of them dummies' fingers) and CI
from 601 s to 795 s on 2 cores (main job 575 -> 774 s: bias post 64 -> 159 s, channel
kpex 64 -> 171 s, channel post 165 -> 254 s). Two levers, same figures:
- **KLU for the extracted bias block's start-up runs** (measured above: 2.7 -> 1.5 s a
  run); the schematic's runs keep the default solver.
- **Dummies left out of the extracted netlists** (`necsa.signoff.pex`: a MOS whose
  four terminals are one net is paired and listed, not simulated): one extracted
  channel transient 4.32 -> 3.67 s with both blocks' dummies out, charge, centroid,
  baseline and amplitude the same to every printed digit.

## Consequences
- The step table of every run says where the time goes; a new block shows its cost
  at once.
- The reference of figures is fixed at the commit before the levers; a later
  change of design moves figures on purpose and makes a new reference, said in
  its commit.
