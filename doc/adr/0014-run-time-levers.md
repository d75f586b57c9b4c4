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
  refuses to run with KLU. Not taken on the schematic (1.5 s -> 1.7 s) nor for the
  bias block's start-up transients (2.8 s either way on a ramp, 3.5 -> 3.1 s from a
  held state): no gain worth a second solver in its validated Gear start-up.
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

## Consequences
- The step table of every run says where the time goes; a new block shows its cost
  at once.
- The reference of figures is fixed at the commit before the levers; a later
  change of design moves figures on purpose and makes a new reference, said in
  its commit.
