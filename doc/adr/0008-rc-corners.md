# ADR 0008: wire-RC corners for the post-layout benches, from the kit's OpenRCX tables

Status: accepted (the values are in `spec/channel.toml` `[extraction]`; `tests/test_conditions.py`
holds them to `derive_factors()` and to the netlists the post stage ran)

## Context
- **One analog RC corner.** klayout-pex's 2.5D engine extracts at the kit's only
  analog corner, the typical one (`libs.tech/parasitics/itf/sg13g2_typ.itf`). The
  post-layout benches run at the device corners, so the wire R and C also need a
  spread.
- **Where the spread is.** The kit gives it only in the OpenRCX tables
  `libs.tech/librelane/openrcx/ihp-sg13g2.{min,nom,max}.magic.rules`, which LibreLane
  leaves commented out.
- **File format.** This is OpenRCX's extraction-rules format. Each table is a header
  `Metal <m> <context>` (`RESOVER n`, `OVER n`, `UNDER n`, `OVER n UNDER k`,
  `DIAGUNDER n`, where n = 0 is the substrate), then `DIST count N width w` and N
  rows of `dist coupling fringe res`. OpenRCX's `extDistRC::readRC` reads those
  four columns in that order. Metal 1..7 are Metal1..Metal5, TopMetal1 and
  TopMetal2: the table widths 0.16/0.2/1.64/2.0 um are those layers' minimum widths,
  and the first `dist` is their minimum spacing. Three checks against the kit's other
  sources confirm this reading:
  - **The source.** The files were made from Magic's extraction variants
    (`magic/ihp-sg13g2-extract.tech`: `()` typical, `hrhc` max, `lrlc` min).
  - **R.** The `res` ratios equal Magic's sheet-resistance ratios exactly (Metal2-5:
    73/88/103 mOhm/sq). `res` x width gives the nominal sheet resistance within 1.1 %
    of the ITF's RPSQ (0.0889 against 0.088 Ohm/sq). So `res` is in Ohm/nm.
  - **Coupling.** The `coupling` ratios equal Magic's sidewall-coefficient ratios
    (Metal2-4, to 1e-4). The values follow 2 x sidewall/(d + offset), within 6 %:
    the lateral C to both neighbours, per unit length.
  - **Confidence.** High for the column identities and the ratios. Medium for the
    absolute C unit (pF/um), which the factors do not use.
  - **Unexplained, unused.** In the OVER/UNDER tables `res` is exactly half the
    RESOVER value. The ratio is the same, and these values are not used.

## Decision
- **Computation.** `necsa.signoff.rc_corners.derive_factors()` reads the three files,
  plus Magic's tech file as a check, every time it runs. It takes the corner/nom
  ratio of each row:
  - **r:** the `RESOVER 0` res column;
  - **c_ground:** the `OVER 0` fringe column (wire to substrate; the layout ties the
    substrate to vss);
  - **c_coupling:** the coupling column of every non-diagonal context.
- **One factor per quantity.** The summary takes the **extreme** over the layers the
  router uses (Metal2, Metal3, Metal4) at spacings >= 0.21 um. The netlist no longer
  knows a parasitic's layer (TICER merges elements), so one factor has to bound them
  all. This is a sign-off margin, so the bound is the extreme rather than the median.
  The medians are kept in the per-layer detail.
- **Checks.** Any row whose min/nom is not below 1, or whose max/nom is not above 1,
  is an error. That also catches min and max files swapped.

| layer | r min / max | c_ground min / max | c_coupling min / max |
|---|---|---|---|
| Metal1 | 0.773 / 1.227 | 0.880 / 1.121 | 0.891 / 1.111 |
| **Metal2** | 0.830 / 1.170 | 0.856 / 1.149 | 0.894 / 1.106 |
| **Metal3** | 0.830 / 1.170 | 0.846 / 1.162 | 0.868 / 1.108 |
| **Metal4** | 0.830 / 1.170 | 0.841 / 1.173 | 0.896 / 1.105 |
| Metal5 | 0.830 / 1.170 | 0.839 / 1.177 | 0.900 / 1.104 |
| TopMetal1 | 0.833 / 1.167 | 0.859 / 1.147 | 0.898 / 1.103 |
| TopMetal2 | 0.636 / 1.364 | 0.878 / 1.126 | 0.929 / 1.209 |
| **used (Metal2-4)** | **0.830 / 1.170** | **0.841 / 1.173** | **0.868 / 1.108** |

- **Vias.** The OpenRCX files give no via resistance. Magic's variants do: Via1-4
  9 Ohm (x0.556 / x2.222), TopVia1 2.2 Ohm (x0.455 / x1.818), TopVia2 1.1 Ohm
  (x0.455 / x2.0), contacts x0.47-0.53 / x1.29-1.33. `derive_factors` reports them
  but does not apply them (see Consequences).

**Corners as data** (name -> corner of the wire R, corner of the wire C):

| corner | r | c_ground | c_coupling | Magic variant |
|---|---|---|---|---|
| nom | 1.000 | 1.000 | 1.000 | () |
| max | 1.170 | 1.173 | 1.108 | hrhc |
| min | 0.830 | 0.841 | 0.868 | lrlc |
| rmax_cmin | 1.170 | 0.841 | 0.868 | hrlc |
| rmin_cmax | 0.830 | 1.173 | 1.108 | lrhc |

**Pairing: the wire R follows cornerRES, the wire C follows cornerCAP.**
typ/typ -> nom, wcs/wcs -> max, bcs/bcs -> min, wcs/bcs -> rmax_cmin,
bcs/wcs -> rmin_cmax. The mixed corners are the kit's own `hrlc`/`lrhc` variants.
- **Not a correlation.** rppd is poly, cmim has its own MIM dielectric, and the wires
  are the metal and inter-metal oxides. Nothing ties them together physically. The
  pairing is a choice of stacking for margin.
- **What C does here.** Wire R hardly matters: the channel's resistors are
  160 kOhm-1.4 MOhm, and all metal Rpar together are about 4 kOhm. The effects go
  through C. The extraction at typical moved the gain by -3.5 % and the peaking time
  by +2 % (ADR 0007), so more wire C lowers the gain and lengthens t_p.
- **CAP wcs moves the same way.** A larger C_f lowers the gain, and larger C_c and
  C_f2 lengthen t_p. Letting C follow CAP therefore stacks the parasitic shift on
  the device shift, on both sides of the gain and peaking windows, at every pairing.
  Those are the rows whose margin is thin (peaking 1-2 %, ADR 0006).
- **ENC** (max sense) wants more C everywhere. The `in` net has 79 fF of wire C
  (37 fF to vss, 22 fF to vdd, the rest coupling). Its spread is about +/-11 fF on
  an input of about 6 pF: roughly 0.2 % of ENC, under 1 e-. So the C-min corners
  understate ENC by that much at the cap_bcs pairings. That is accepted, and smaller
  than the 2.5D engine's own error (below).

Spec section (`python -m necsa.signoff.rc_corners` prints it):
```toml
[extraction.rc_corners]
nom = {r = 1.000, c_ground = 1.000, c_coupling = 1.000}
max = {r = 1.170, c_ground = 1.173, c_coupling = 1.108}
min = {r = 0.830, c_ground = 0.841, c_coupling = 0.868}
rmax_cmin = {r = 1.170, c_ground = 0.841, c_coupling = 0.868}
rmin_cmax = {r = 0.830, c_ground = 1.173, c_coupling = 1.108}

[extraction.rc_pairs]
"typ/typ" = "nom"
"wcs/wcs" = "max"
"bcs/bcs" = "min"
"wcs/bcs" = "rmax_cmin"
"bcs/wcs" = "rmin_cmax"
```

**Applying a corner.** `scale_netlist(pex_spice, out_spice, r, c_ground, c_coupling,
ground_nets=("vss",))` rewrites a `necsa.signoff.pex` netlist:
- every `Rpar_*` is scaled by r;
- every `Cpar_*` with a node on a ground net is scaled by c_ground. A node's net is
  its name up to the first `.`, and node 0 counts as ground;
- every other `Cpar_*` is scaled by c_coupling;
- all other lines are written back unchanged. Values are written as plain floats.

## Consequences
- **What the corners cover.** The BEOL wire spread of the kit's corner tables, as a
  bounding box over Metal2-4. They are more pessimistic than any single physical
  corner. Real R and lateral C are anti-correlated through metal thickness; the
  tables treat them as independent.
- **What they do not cover:**
  - **The engine's error.** The 2.5D engine's own error against a field solver:
    kpex and Magic differed by about 10 % on coupling caps (kit facts). That is the
    same size as the corner spread, and no corner stands in for it.
  - **Device-level parasitics.** Junction, overlap and gate fringe C, and diffusion
    resistance, belong to the models and the MOS corners.
  - **Poly, diffusion and via R.** kpex's Rpar include GatPoly and S/D resistance:
    on the last extracted layout (build/channel), about 257 kOhm of the 261 kOhm
    summed over all Rpar; metal is about 4 kOhm. Those Rpar are scaled by the metal
    factor as a proxy. Via and contact R move x0.46-x2.2 in Magic's variants and
    are not scaled separately. None of this sits on a signal path that sets a
    figure here (gate and S/D strap resistance against MOhm resistors and
    1 pF-scale capacitors). A design where wire R matters would need a layer-aware
    scaling first.
  - **Width.** The tables are at minimum width only (0.2 um). The router's tracks
    are 0.3-0.5 um; their larger area share spreads less (Magic area cap x1.084 on
    Metal3), so the factors overstate the C spread slightly.
  - **Metal TCR.** Temperature dependence of the wire R is not included.
  - **Mixed factors on merged elements.** TICER mixes ground and coupling C in its
    merged elements. Split factors (c_ground != c_coupling) are therefore an
    approximation on those; a uniform factor is exact.
- **The ground bin.** The ground bin also holds caps to vss metal above, below and
  beside the wire. Those spread up to x0.833 / x1.181 (plate contexts) or
  x0.868 / x1.108 (lateral), against the x0.841 / x1.173 applied: a difference under
  1 % of a factor. Caps to vdd are AC ground but are scaled as coupling
  (`ground_nets` can add vdd).
- **Post-layout runs.** The flow's pex step writes `necsa_channel_pex_<corner>.spice`
  for every RC corner that a short-set point pairs with, and the post stage runs each
  point on its own. The report's figures print the corner beside every post line.
- **The factors follow the kit.** A kit update that changes the tables changes them.
  A kit whose tables invert min and max fails `derive_factors` (RcRulesError), and
  a missing kit fails with `nokit`.
- **TopMetal2 oddity.** Magic's own TopMetal2 sidewall coefficients are not ordered
  (hc below typical), while its OpenRCX ratios are. TopMetal2 is not routed here.
