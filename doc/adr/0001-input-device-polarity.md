# ADR 0001: NMOS input device, K_f argument redone for sg13_lv

Status: accepted (first milestone, hand analysis)

## Context
The source (0.35 um) chose an NMOS input because its K_f was 3.5x lower than the
PMOS's, and because a grounded-source PMOS input would need split supplies. The
request asks for that argument to be redone for sg13_lv_nmos against sg13_lv_pmos.

## Measured (necsa.sizing.characterize, the kit's PSP models, W/L = 100/1 um, 100 uA, V_DS = 0.28 V)
- K_f/Cox^2: NMOS 2.13e-10 V^2 um^2, PMOS 6.64e-10 V^2 um^2 (PMOS/NMOS = 3.1).
- White noise over 8kT/(3 gm): NMOS 1.08, PMOS 2.14.
- Cox = 12.7 fF/um^2 (10 x 10 um device, strong inversion, AC gate current).

## Decision
Keep the NMOS input. Both of its noise terms are lower: flicker by 3.1x and white
by 2x at equal gm. The single 1.2 V supply removes the split-supply option anyway.
The sizing (`python -m necsa.sizing.hand`) picks W/L = 100/1 um at 100 uA: the ENC
is flicker-limited (M1 1/f 99 e-, thermal 72 e-), so more current buys little.
Minimum-L devices are left out because their g_m/g_ds < 20.
