# ADR 0004: the high-current leg is an rppd resistor, not a mirrored PMOS

Status: accepted

## Context
The split-leg core feeds M1 from two legs: a high-current leg at its drain and a
low-current cascode output leg. A mirrored PMOS high-current leg (18:1 from the
10 uA reference) was simulated first.
- **Noise.** It gave an ENC of 605 e- at 5 pF (limit 300). The .noise table put
  1.0 mV of the 1.9 mV output on each of the reference devices MB0, MB1 and MB2:
  a mirror copies its reference's current noise times the ratio.
- **Filtering.** An RC filter on the leg's gate needs R > 300 MOhm to work at
  30 kHz with a few pF. But the 144 um^2 PMOS gate leaks 0.56 nA (PSP gate
  tunnelling), which would turn into more than 150 mV of bias error.

## Decision
- The high-current leg is R2, an rppd from VDD to a1 (11.4 kOhm, 80 uA). Its noise
  current 4kT/R2 is under 15 % of M1's channel noise.
- The cascode bias vcn comes from a resistor-fed diode (R3, about 40 uA) for the
  same reason: vcn noise reaches the output through g_ds(M1) + 1/R2.

## Consequences
- **ENC.** 190 e- at 5 pF (tt); sizing estimate 172 e-.
- **Current split.** R2 takes part of M1's signal current, which the cascode does
  not pass on. Output-node noise is therefore referred by gm1 times the split
  (about 0.55); the sizing code models this (`split` in necsa/sizing/hand.py).
- **PSRR.** Supply ripple goes through R2 straight into a1. PSRR at 10 kHz is
  about -3 dB (stretch row, no figure in the request). A regulated or filtered
  analog supply for R2 is the remedy; it is left for the bias issue.
- **Next noise item.** The output leg (M4 plus the MB0/MB1/MB2 chain, 10 uA) is
  now second after M1, at about 110 e-. Degenerating it is the path to the
  150 e- stretch row.
