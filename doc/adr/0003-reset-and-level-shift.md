# ADR 0003: MOS reset through a level shifter, biased by replicas

Status: superseded by 0009

## Context
- **Headroom.** With the reset straight across the CSA, V(csa) = V(in) = V_GS(M1),
  about 0.29 V at 1.2 V. That leaves M1 and the cascode M3 under 0.15 V each. The
  PSP devices then gave g_m/g_ds < 20 and a charge gain 35 % low.
- **Gate leakage.** The PSP models show thin-oxide gate tunnelling: 17 pA at tt
  (45 pA at ff) into M1's 100 um^2 gate. The reset must sink it with a V_DS of a
  few mV. The 0.35 um source had no such current.
- **Resistor value.** A MOS resistor for continuous reset must be 100 MOhm or more
  (parallel noise), which only weak inversion gives. There, R depends exponentially
  on V_GS.

## Decision
- **Level shift.** The DC reset path goes through an NMOS source follower MSF
  (1 uA). This holds V(csa) = V(in) + V_GS(MSF), about 0.55 V: M1's V_DS is 0.30 V
  and M3's 0.25 V. C_f still closes the signal loop straight from csa; the follower
  sits only in the reset path.
- **Reset device.** Mf is an NMOS, W/L = 0.15/40 um. Its gate is set by two
  replicas: MB8 copies M1's current density, so V(vrep) tracks V(in) over corners,
  and MB10, made of 10 fingers of Mf's own 0.15 um width, is fed with about 3 nA.
  The same finger width keeps the narrow-width V_th shift the same on both devices.
  With different widths, the ratio moved 4x over corners.
- **Nanoamp current.** A 1/10 NMOS unit feeds a PMOS diode, and a 0.15/40 um PMOS
  on that rail gives the few nA without a 1000:1 mirror.
- **Decoupling.** vfb gets a 0.49 pF cmim to ground. Otherwise Mf's gate (about
  76 fF) would sit across C_f.

## Measured
- R_f = 1/g_ds(Mf) = 240 MOhm (tt), 260 (ss), 190 (ff).
- V_DS(Mf) = 2 to 8 mV with the gate leakage flowing.
- The reset's share of the ENC is about 65 e- (.noise).
- INL over 0.2 to 20 fC: 0.06 to 0.11 %.
