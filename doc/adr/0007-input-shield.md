# ADR 0007: the CSA input is routed between supply tracks

Status: accepted

## Context
The first extracted layout put `in` on tracks and a spine next to `out`: 12 fF of
coupling, ordered by net name. The shaper output is inverted and about 3x larger
than the CSA output, so that 12 fF worked as negative feedback capacitance: it
raised the charge gain by 9 % and the peaking time by 14 % post-layout.

## Decision
The router takes a `shield` list (`necsa/flow.py` passes `in`). In every channel
the shielded net uses, both supplies get a track, one on each side of it. Its
spine sits between the supply spines.

## Measured
- Coupling after the change: in-out below the extraction's report threshold;
  in-csa 1.4 fF; in-vss 45 fF and in-vdd 22 fF (AC ground: input capacitance,
  not feedback).
- Post-layout shifts after the change: gain -4 %, peaking time +3 %.
