# ADR 0011: No untrimmed RC shaper on rppd and cmim holds +/-20 % at the stacked RC corners

Status: accepted

## Context
- **t_p scales with RC.** The shaper has two time constants:
  - tau1 = R_c C_z = 177.0 kOhm x 7.573 pF = 1.340 us;
  - tau2 = R_f2 C_f2 = 1.643 MOhm x 0.839 pF = 1.379 us.

  These are the drawn devices in ngspice at res_typ/cap_typ, 27 C. For a CR-RC,
  t_p = tau1 tau2 ln(tau1/tau2) / (tau1 - tau2). For any RC shaper, of any order,
  t_p = k R C, with k set by ratios of R's and of C's. All the R's are rppd and all
  the C's are cmim. A RES corner, a CAP corner or a temperature therefore moves
  every R, or every C, by the same factor. k does not change, and t_p moves with
  R C.
- **The window.** 1.5 us +/-20 % is 1.2-1.8 us: a ratio of 1.8/1.2 = 1.5.
- **rppd sheet resistance.** rsh_rppd is 234 / 260 / 286 Ohm/sq in res_bcs /
  res_typ / res_wcs (cornerRES.lib).
- **rppd temperature coefficients.** tc1 = 170e-6 /K, which confirms the +170 ppm/K
  in the project's notes, and tc2 = 0.4e-6 /K^2 (resistors_mod.lib, model
  res_rppd). Both apply around 27 C. ngspice gives R(85 C)/R(27 C) = 1.0112 =
  1 + tc1 x 58 + tc2 x 58^2.
- **cmim capacitance.** cap_carea is 0.9 x 1.5 / 1.5 / 1.1 x 1.5 fF/um^2 in
  cap_bcs / cap_typ / cap_wcs (cornerCAP.lib). The edge term is CJSW = 40 aF/um,
  and the corner does not scale it. TC1 = 3.6e-6 /K and TC2 = 2e-9 /K^2
  (capacitors_mod.lib, model cmim_core).
- **ADR 0006.** It computed x1.21 / x0.81 at 27 C only. The PVT grid adds -40 C
  and 85 C.

## Hand analysis
Stacked slow: res_wcs + cap_wcs at 85 C, where rppd's R rises. Stacked fast:
res_bcs + cap_bcs at -40 C. Taking 85 - 27 = 58 K and 27 - (-40) = 67 K:

| factor | arithmetic | value |
|---|---|---|
| R | 286 / 234 | 1.2222 |
| C | 1.1 / 0.9 | 1.2222 |
| temperature (tc1) | (1 + 170e-6 x 58) / (1 - 170e-6 x 67) = 1.00986 / 0.98861 | 1.0215 |
| total | 1.2222 x 1.2222 x 1.0215 = 1.4938 x 1.0215 | **1.5259** |

- **Total against the window.** 1.5259 > 1.5. The RC product spans 1.73 % more than
  the window (1.5259 / 1.5 = 1.0173). Whatever the nominal, at least one stacked
  extreme misses.
  - RES and CAP alone (1.4938) would fit, with 0.4 % to spare. rppd's temperature
    coefficient makes the difference.
- **Terms left out.** The terms the table leaves out move the total by less than
  0.1 %:
  - tc2 brings it to 1.5252;
  - the unscaled cmim edge makes the C factor 1.2212 (C_f2) and 1.2219 (C_z)
    instead of 1.2222;
  - cmim's TC adds x1.00045.

  ngspice on the drawn devices gives 1.5245 for tau2 and 1.5250 for tau1. All of
  these are above 1.5.
- **Best centring.** Relative to typical at 27 C:
  - the slow extreme is 1.1 x 1.1 x 1.00986 = 1.2219, and the fast one
    0.9 x 0.9 x 0.98861 = 0.8008;
  - meeting both would need t_p(typ) <= 1.8 / 1.2219 = 1.473 us and
    t_p(typ) >= 1.2 / 0.8008 = 1.499 us, and no nominal satisfies both;
  - the best centring puts the geometric mean of the two extremes on the window's,
    sqrt(1.8 x 1.2) = 1.470 us: t_p(typ) = sqrt(1.8 x 1.2 / (1.2219 x 0.8008)) =
    1.486 us;
  - the slow extreme is then 1.486 x 1.2219 = 1.816 us, and the fast one
    1.486 x 0.8008 = 1.190 us;
  - both miss by sqrt(1.5259 / 1.5) - 1 = 0.86 %, about 1 %.
- **Other resistor layers.** The kit's other resistors spread wider.
  - rhigh: 1020 / 1360 / 1700 Ohm/sq (x1.667), tc1 = -2300e-6 /K.
  - rsil: 6.02 / 7.0 / 7.98 Ohm/sq (x1.326), tc1 = +3100e-6 /K.
  - Mixing in rhigh would offset rppd's TC, but it widens the corner term.

## Decision
- **Unmet row.** The peaking row stays on the unmet list at the stacked points until
  the peaking-time trim is in place: the request's stretch row "trimmable from 1 to
  3 us", a later issue.
- **What a trim removes.** A trim set per die removes the RES and CAP terms, which
  are fixed on a die. The temperature term that is left is x1.0215 (2.1 %).
- **Limit.** The limit is the request's figure, +/-20 %: limits never change.
- **Nominal.** The typical t_p stays at the best centring: 1.489 us measured
  (the PVT report made at e613d1a), against 1.486 us computed. Extraction adds about
  2 % (about 1.52 us post-layout). The report made again at 07a7c5c (`make pvt`,
  doc/reports/pvt.md) gives 1.505 us at the typical point and 28 misses of 225, all
  at the stacked pairings: res_wcs/cap_wcs at 85 C (15) and 27 C (10), res_bcs/cap_bcs
  at -40 C (3), 1.199 to 1.859 us.

## Measured (pre-layout, design-time simulation, 225-point sweep)
- **Misses.** Peaking misses only at the stacked pairings, 30 of 225 points:
  - res_wcs/cap_wcs at 85 C: 15 points, 1.816-1.839 us, 0.9-2.2 % over 1.8 us;
  - res_bcs/cap_bcs at -40 C: 15 points, 1.184-1.199 us, 0.1-1.3 % under 1.2 us.
- **Passes.** None misses at the other pairings (1.43-1.54 us), nor at the stacked
  pairings' other temperatures.
- **MOS and supply spread.** Each group of 15 is the 5 MOS corners at 3 supplies, so
  R and C are fixed within it. The 1.4 % spread inside each group comes from the
  MOS corners and the supply. The measured extremes' ratio,
  1.839 / 1.184 = 1.553, includes that spread on top of the RC product's 1.525.
