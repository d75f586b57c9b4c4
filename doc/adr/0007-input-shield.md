# ADR 0007: the CSA input and the shaper's summing node are routed between supply tracks

Status: accepted

## Context
The first extracted layout put `in` on tracks and a spine next to `out`: 12 fF of
coupling, ordered by net name. The shaper output is inverted and about 3x larger
than the CSA output, so that 12 fF worked as negative feedback capacitance: it
raised the charge gain by 9 % and the peaking time by 14 % post-layout.

A second effect: 24 fF from `out` to `sin` sat in parallel with C_f2 (1 pF),
moving the post-layout peaking time by +3 %. That is a large share of the
+/-20 % window, which the RC corners already nearly fill (ADR 0006).

## Decision
The router takes a `shield` list; `necsa/flow.py` passes `in` and `sin`.
- In every channel a shielded net uses, both supplies get a track, and the
  shielded nets sit between the supply tracks.
- The shielded nets' spines sit between the supply spines.

## Measured (kpex 2.5D)
- in-out: below the extraction's report threshold.
- in-csa 1.4 fF; out-sin 3.1 fF; in-sin 7.9 fF. The CSA input moves only about
  1/130 of the CSA output, so this is harmless.
- in-vss 37 fF, in-vdd 22 fF: AC ground, so input capacitance, not feedback.
- Post-layout shifts at the typical corner: gain -3.5 %, peaking time +2 %.
