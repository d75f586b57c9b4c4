# ADR 0002: complementary (PMOS-input) split-leg core for the shaper

Status: accepted; partly superseded by 0010 (the v2 shaper is a two-stage amplifier with an NMOS input pair; the PMOS split-leg core and its 0.73 V rest level are gone)

## Context
The request wants a shaper core "of the same topology" as the CSA. For the electron
charge of a CdZnTe anode, the CSA output rises. The CR-RC shaper core inverts, so
its output falls. An NMOS-input core biases its output at V_GS (~0.3 V at 1.2 V),
which leaves no room to fall 400 mV (20 fC at 20 mV/fC).

## Decision
The shaper core is the same split-leg cascode, mirrored: PMOS input M5, NMOS
high-current leg M6, PMOS cascode M7, NMOS output leg M8. Its output then rests
at VDD - V_SG(M5) = 0.73 V (typ) and falls toward ground. The channel's output
pulse is negative-going; gain is reported as a magnitude.

## Consequences
The PMOS input's higher flicker noise does not matter here: after the CSA's gain
the shaper's noise is under 10 % of the total (.noise: M5 0.09 mV of 0.61 mV).
