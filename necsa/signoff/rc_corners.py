"""Wire-RC corners for the post-layout benches, derived from the kit's OpenRCX tables.

    derive_factors(kit_dir=None, layers=ROUTER_LAYERS, min_spacing_um=0.21) -> dict
    rc_corners(factors=None) -> {name: {"r", "c_ground", "c_coupling"}}
    spec_toml(factors=None) -> str          # [extraction.rc_corners]
    scale_netlist(pex_spice, out_spice, r, c_ground, c_coupling, ground_nets=("vss",)) -> dict

The kit has one analog RC corner (typical: libs.tech/parasitics/itf/sg13g2_typ.itf, which
klayout-pex's 2.5D engine uses). The spread of wire R and C is given only by the OpenRCX
tables libs.tech/librelane/openrcx/ihp-sg13g2.{min,nom,max}.magic.rules. They are read here
every time; no factor is typed into this file.

File format (OpenRCX extraction rules, read as OpenRCX's extDistRC::readRC reads them):
a block header `Metal <m> <context>` (context `RESOVER <n>`, `OVER <n>`, `UNDER <n>`,
`OVER <n> UNDER <k>`, `DIAGUNDER <n>`; n = 0 is the substrate), then
`DIST count <N> width <w_um>` and N rows `dist coupling fringe res`, then `END DIST`:
  dist      edge spacing to the neighbour wires, um (the first row is the layer's minimum
            spacing: 0.18 on Metal 1, 0.21 on Metal 2..5);
  coupling  lateral coupling C per unit length to the two neighbours at that spacing
            (0 at the last, "isolated" row);
  fringe    C per unit length to the plane(s) of the context (for OVER 0: to substrate);
  res       R per unit length (RESOVER: ohm/nm; its rows are `s1 s2 0 res`).
Metal 1..7 are Metal1..Metal5, TopMetal1, TopMetal2 (LayerCount 7; the table widths
0.16/0.2/1.64/2.0 um are those layers' minimum widths).

The three files were generated from Magic's extraction variants (ihp-sg13g2-extract.tech:
`()` typical, `hrhc` for max, `lrlc` for min). derive_factors reads that file too, as an
independent check of the reading above (its sheet-resistance and sidewall-coefficient
ratios must equal the table ratios) and for the via resistances, which the OpenRCX files
do not give. Via factors are reported, not applied (see doc/adr/0008-rc-corners.md).

Factors are corner over nom, row by row. The summary takes, for each quantity, the extreme
over the layers the router uses (Metal2..Metal4) and the spacings it uses (>= 0.21 um):
  r           RESOVER 0 res column;
  c_ground    OVER 0 fringe column (wire to substrate, which the layout ties to vss);
  c_coupling  coupling column, every non-diagonal context.

scale_netlist rewrites a post-layout netlist of necsa.signoff.pex: `Rpar_<k> n1 n2 v` is
scaled by r, `Cpar_<k> n1 n2 v` by c_ground when a node belongs to a ground net (the net
of a node is its name up to the first '.', e.g. `vss.n3.Metal2`; SPICE node 0 is ground),
else by c_coupling. Every other line is written back byte for byte.
"""
from __future__ import annotations

import re
import statistics
import sys
from pathlib import Path

from necsa.kit import KIT_NAME, NoKit, need
from necsa.kit import kit_dir as _kit_dir
from necsa.signoff.pex import spice_num

CORNERS = ("min", "nom", "max")
RULES = ("libs.tech", "librelane", "openrcx")
MAGIC_TECH = ("libs.tech", "magic", f"{KIT_NAME}-extract.tech")
# OpenRCX metal index -> kit layer (LayerCount 7)
LAYER_NAMES = {1: "Metal1", 2: "Metal2", 3: "Metal3", 4: "Metal4", 5: "Metal5",
               6: "TopMetal1", 7: "TopMetal2"}
ROUTER_LAYERS = ("Metal2", "Metal3", "Metal4")
QUANTITIES = ("r", "c_ground", "c_coupling")
# Magic variants behind the OpenRCX files: max = high R + high C, min = low R + low C
MAGIC_VARIANT = {"nom": "", "max": "hrhc", "min": "lrlc"}
# Magic cut layer -> kit layer
MAGIC_VIAS = {"via1": "Via1", "via2": "Via2", "via3": "Via3", "via4": "Via4",
              "via5": "TopVia1", "via6": "TopVia2", "alldiffcont": "Cont(Activ)",
              "pc": "Cont(GatPoly)"}

# RC corners as data: name -> (corner of the wire R, corner of the wire C)
RC_CORNER_DEFS = {
    "nom": ("nom", "nom"),
    "max": ("max", "max"),
    "min": ("min", "min"),
    "rmax_cmin": ("max", "min"),
    "rmin_cmax": ("min", "max"),
}
class RcRulesError(ValueError):
    """The OpenRCX corner tables do not read as expected, or contradict the physics
    (a min above nom, a max below it: e.g. the min and max files swapped)."""


# --------------------------------------------------------------------------- reading
_HEAD = re.compile(r"^Metal (\d+) ((?:RESOVER|OVER|UNDER|DIAGUNDER) \d+(?: UNDER \d+)?)$")
_DIST = re.compile(r"^DIST count (\d+) width ([0-9.eE+-]+)")


def rules_paths(kit: Path) -> dict:
    """{corner: path of ihp-sg13g2.<corner>.magic.rules}; NoKit if one is missing."""
    base = Path(kit).joinpath(*RULES)
    return {c: need(base / f"{KIT_NAME}.{c}.magic.rules") for c in CORNERS}


def parse_rules(path: Path) -> dict:
    """{(metal, context, width_um): [(dist, coupling, fringe, res), ...]} of one file.
    Empty tables (`DIST count 0`) are left out."""
    tables, head = {}, None
    lines = Path(path).read_text().splitlines()
    layer_count = None
    i = 0
    while i < len(lines):
        s = lines[i].strip()
        if s.startswith("LayerCount"):
            layer_count = int(s.split()[1])
        m = _HEAD.match(s)
        if m:
            head = (int(m.group(1)), m.group(2))
        d = _DIST.match(s)
        if d:
            if head is None:
                raise RcRulesError(f"{path}:{i + 1}: DIST before any 'Metal <m> <context>' header")
            count, width = int(d.group(1)), float(d.group(2))
            rows = []
            i += 1
            while i < len(lines) and lines[i].strip() != "END DIST":
                tok = lines[i].split()
                if len(tok) != 4:
                    raise RcRulesError(f"{path}:{i + 1}: expected 'dist coupling fringe res', got {lines[i]!r}")
                rows.append(tuple(float(t) for t in tok))
                i += 1
            if len(rows) != count:
                raise RcRulesError(f"{path}: {head} width {width}: DIST count {count} but {len(rows)} rows")
            if rows:
                key = (head[0], head[1], width)
                if key in tables:
                    raise RcRulesError(f"{path}: table {key} appears twice")
                tables[key] = rows
        i += 1
    if layer_count != len(LAYER_NAMES):
        raise RcRulesError(f"{path}: LayerCount {layer_count}, expected {len(LAYER_NAMES)}")
    bad = {k[0] for k in tables} - set(LAYER_NAMES)
    if bad:
        raise RcRulesError(f"{path}: metal index {sorted(bad)} outside 1..{len(LAYER_NAMES)}")
    return tables


def parse_magic_extract(path: Path) -> dict:
    """Per Magic variant ('' typical, 'hrhc', 'lrlc', ...): sheet resistance
    (mOhm/sq) of allm<n>, contact resistance (mOhm per cut) and sidewall coefficient
    (aF/um, offset um) of allm<n>, from the `extract` section."""
    out = {}
    active = set()
    inside, styles = False, 0
    for raw in Path(path).read_text().splitlines():
        s = raw.split("#", 1)[0].strip()
        if not s:
            continue
        tok = s.split()
        if tok[0] == "extract":
            inside = True
            continue
        if inside and tok[0] == "end":
            inside = False
            continue
        if not inside:
            continue
        if tok[0] == "style":
            if styles:          # the first extraction style only (the kit has one)
                break
            styles += 1
            continue
        if tok[0] == "variants":
            spec = "".join(tok[1:])
            active = {"*"} if spec == "*" else {v.strip("()") for v in spec.split(",")}
            continue
        targets = active if "*" not in active else {"*"}
        for v in targets:
            rec = out.setdefault(v, {"resist": {}, "contact": {}, "sidewall": {}})
            m = re.match(r"^\(allm(\d)\)/metal\d$", tok[1]) if tok[0] == "resist" and len(tok) >= 3 else None
            if m:
                rec["resist"][int(m.group(1))] = float(tok[2])
            elif tok[0] == "contact" and len(tok) >= 3:
                rec["contact"][tok[1]] = float(tok[2])
            elif tok[0] == "defaultsidewall" and len(tok) >= 4:
                m = re.match(r"^allm(\d)$", tok[1])
                if m:
                    off = float(tok[4]) if len(tok) >= 5 else 0.0
                    rec["sidewall"][int(m.group(1))] = (float(tok[3]), off)
    return out


# --------------------------------------------------------------------------- factors
def _ratios(tables: dict, metal: int, col: int, contexts, min_dist: float, need_pos=False):
    """[(context, dist, min/nom, max/nom)] of column col over the tables of `metal`
    whose context passes `contexts` (a predicate), rows with dist >= min_dist."""
    out = []
    for key, nom in tables["nom"].items():
        m, ctx, w = key
        if m != metal or not contexts(ctx):
            continue
        lo, hi = tables["min"].get(key), tables["max"].get(key)
        if lo is None or hi is None or len(lo) != len(nom) or len(hi) != len(nom):
            raise RcRulesError(f"table Metal {m} {ctx} width {w}: not the same in min/nom/max")
        for a, b, c in zip(lo, nom, hi):
            if not (a[0] == b[0] == c[0]):
                raise RcRulesError(f"table Metal {m} {ctx}: spacings differ between corners")
            if b[0] + 1e-9 < min_dist:
                continue
            if b[col] <= 0:
                # an empty entry (e.g. no coupling at the isolated row) must be empty in
                # every corner; a resistance is never empty
                if need_pos or b[col] < 0 or a[col] != 0 or c[col] != 0:
                    raise RcRulesError(f"table Metal {m} {ctx} dist {b[0]}: nom {b[col]} "
                                       f"with min {a[col]}, max {c[col]}")
                continue
            out.append((ctx, b[0], a[col] / b[col], c[col] / b[col]))
    return out


def _summ(rows, what, layer):
    if not rows:
        raise RcRulesError(f"{layer}: no {what} entries in the tables")
    lo = [r[2] for r in rows]
    hi = [r[3] for r in rows]
    return {"min": min(lo), "max": max(hi),                 # the extremes (used)
            "min_least": max(lo), "max_least": min(hi),     # the mildest rows
            "min_median": statistics.median(lo), "max_median": statistics.median(hi),
            "rows": len(rows)}


def _is_res(ctx):
    return ctx == "RESOVER 0"


def _is_sub(ctx):
    return ctx == "OVER 0"


def _is_lateral(ctx):
    return not ctx.startswith("RESOVER") and not ctx.startswith("DIAGUNDER")


def _is_plate(ctx):
    return _is_lateral(ctx) and ctx != "OVER 0"


def _check_physics(layer: str, q: str, s: dict):
    """min below nom and max above it on every row used: otherwise the files are
    swapped or broken."""
    if not (s["min_least"] < 1.0 < s["max_least"]):
        raise RcRulesError(
            f"{layer} {q}: min/nom in [{s['min']:.4f}, {s['min_least']:.4f}], max/nom in "
            f"[{s['max_least']:.4f}, {s['max']:.4f}]; expected min < 1 < max on every row "
            f"(min and max rules swapped?)")


def derive_factors(kit_dir=None, layers=ROUTER_LAYERS, min_spacing_um: float = 0.21) -> dict:
    """Wire R / ground C / coupling C factors of the min and max OpenRCX corners over nom.

    Returns {"min": {"r", "c_ground", "c_coupling"}, "nom": {... 1.0}, "max": {...},
    "layers": per-layer detail, "vias": Magic's via/contact factors (not applied),
    "magic_check": the same ratios from Magic's extraction variants, "rule", "files"}.
    The summary is the extreme over `layers` at spacings >= min_spacing_um.
    Raises NoKit when the kit or a file is missing, RcRulesError when the tables
    contradict min < nom < max."""
    kit = Path(kit_dir) if kit_dir is not None else _kit_dir()
    if not (kit / "libs.tech").is_dir():
        raise NoKit(f"{kit} has no libs.tech")
    paths = rules_paths(kit)
    magic_path = need(kit.joinpath(*MAGIC_TECH))
    tables = {c: parse_rules(p) for c, p in paths.items()}
    if not (set(tables["min"]) == set(tables["nom"]) == set(tables["max"])):
        raise RcRulesError("the min/nom/max rules do not hold the same tables")
    unknown = set(layers) - set(LAYER_NAMES.values())
    if unknown:
        raise ValueError(f"unknown layers {sorted(unknown)}")

    detail = {}
    for metal, name in LAYER_NAMES.items():
        widths = sorted({k[2] for k in tables["nom"] if k[0] == metal})
        sp = min_spacing_um if name in layers else 0.0
        d = {"width_um": widths[0] if len(widths) == 1 else widths,
             "r": _summ(_ratios(tables, metal, 3, _is_res, 0.0, need_pos=True), "RESOVER", name),
             "c_ground": _summ(_ratios(tables, metal, 2, _is_sub, sp), "OVER 0 fringe", name),
             "c_coupling": _summ(_ratios(tables, metal, 1, _is_lateral, sp), "coupling", name)}
        plate = _ratios(tables, metal, 2, _is_plate, sp)
        d["c_plate"] = _summ(plate, "plate", name) if plate else None
        # nominal sheet resistance implied by RESOVER (ohm/nm x 1000 x width_um)
        res_nom = tables["nom"][(metal, "RESOVER 0", widths[0])][0][3]
        d["rsheet_nom_ohm_sq"] = res_nom * 1000.0 * widths[0]
        for q in QUANTITIES + ("c_plate",):
            if d[q] is not None:
                _check_physics(name, q, d[q])
        detail[name] = d

    summary = {"nom": {q: 1.0 for q in QUANTITIES}}
    summary["min"] = {q: min(detail[l][q]["min"] for l in layers) for q in QUANTITIES}
    summary["max"] = {q: max(detail[l][q]["max"] for l in layers) for q in QUANTITIES}

    # Magic's variants: the same ratios independently, and the via/contact spreads
    mg = parse_magic_extract(magic_path)
    missing = [v for v in MAGIC_VARIANT.values() if v not in mg]
    if missing:
        raise RcRulesError(f"{magic_path}: no extraction variants {missing}")
    nom_v = mg[MAGIC_VARIANT["nom"]]
    check = {}
    for metal, name in LAYER_NAMES.items():
        c = {}
        if metal in nom_v["resist"]:
            c["rsheet_nom_ohm_sq"] = nom_v["resist"][metal] / 1000.0
            for corner in ("min", "max"):
                c[f"r_{corner}"] = mg[MAGIC_VARIANT[corner]]["resist"][metal] / nom_v["resist"][metal]
        if metal in nom_v["sidewall"]:
            c["sidewall_nom"] = nom_v["sidewall"][metal]
            for corner in ("min", "max"):
                c[f"c_coupling_{corner}"] = (mg[MAGIC_VARIANT[corner]]["sidewall"][metal][0]
                                             / nom_v["sidewall"][metal][0])
        check[name] = c
    vias = {}
    for cut, kitname in MAGIC_VIAS.items():
        if cut in nom_v["contact"]:
            n = nom_v["contact"][cut]
            vias[kitname] = {"magic": cut, "nom_ohm": n / 1000.0,
                             "min": mg[MAGIC_VARIANT["min"]]["contact"][cut] / n,
                             "max": mg[MAGIC_VARIANT["max"]]["contact"][cut] / n}

    return {**summary, "layers": detail, "vias": vias, "magic_check": check,
            "rule": (f"extreme over {', '.join(layers)}, spacing >= {min_spacing_um:g} um: "
                     "r from RESOVER 0 res; c_ground from OVER 0 fringe; c_coupling from the "
                     "coupling column of every non-diagonal context"),
            "router_layers": list(layers), "min_spacing_um": min_spacing_um,
            "files": {**{c: str(p) for c, p in paths.items()}, "magic": str(magic_path)}}


# --------------------------------------------------------------------------- corners
def rc_corners(factors: dict | None = None, decimals: int | None = None) -> dict:
    """{corner name: {"r", "c_ground", "c_coupling"}} from RC_CORNER_DEFS: r from the
    corner's R side, both C factors from its C side."""
    f = factors or derive_factors()
    out = {}
    for name, (rc, cc) in RC_CORNER_DEFS.items():
        v = {"r": f[rc]["r"], "c_ground": f[cc]["c_ground"], "c_coupling": f[cc]["c_coupling"]}
        out[name] = {k: (round(x, decimals) if decimals is not None else x) for k, x in v.items()}
    return out


def spec_toml(factors: dict | None = None, decimals: int = 3) -> str:
    """The [extraction.rc_corners] section for spec/channel.toml (the pairing of RES/CAP
    corners with RC corners, [extraction.rc_pairs], is written only in the spec)."""
    corners = rc_corners(factors, decimals)
    lines = ["[extraction.rc_corners]   # necsa.signoff.rc_corners.derive_factors (doc/adr/0008)"]
    for name, v in corners.items():
        body = ", ".join(f"{k} = {v[k]:.{decimals}f}" for k in QUANTITIES)
        lines.append(f"{name} = {{{body}}}")
    return "\n".join(lines) + "\n"


# --------------------------------------------------------------------------- netlist
def node_net(node: str) -> str:
    """Net of a node of a necsa.signoff.pex netlist: the name up to the first '.'."""
    return node.replace("\\", "").split(".", 1)[0]


def _is_ground(node: str, ground: set) -> bool:
    return node == "0" or node_net(node).lower() in ground


def scale_netlist(pex_spice: Path, out_spice: Path, r: float, c_ground: float, c_coupling: float,
                  ground_nets=("vss",)) -> dict:
    """Write `pex_spice` to `out_spice` with every Rpar_* times r, every Cpar_* with a node
    on a ground net times c_ground and every other Cpar_* times c_coupling. Other lines are
    kept byte for byte. Returns counts and totals (ohm, F) before and after."""
    for k, v in (("r", r), ("c_ground", c_ground), ("c_coupling", c_coupling)):
        if not (isinstance(v, (int, float)) and v > 0):
            raise ValueError(f"{k} must be a positive number, got {v!r}")
    ground = {g.lower() for g in ground_nets}
    if not ground:
        raise ValueError("ground_nets is empty")
    text = Path(pex_spice).read_text()
    lines = text.split("\n")
    out = []
    tot = {"before": {"r_ohm": 0.0, "c_ground_F": 0.0, "c_coupling_F": 0.0},
           "after": {"r_ohm": 0.0, "c_ground_F": 0.0, "c_coupling_F": 0.0}}
    n = {"r": 0, "c_ground": 0, "c_coupling": 0, "other_lines": 0}
    depth, last_par = 0, False
    for i, line in enumerate(lines):
        s = line.strip()
        tok = s.split()
        low = tok[0].lower() if tok else ""
        if s.startswith("+") and last_par:
            raise ValueError(f"{pex_spice}:{i + 1}: continuation of a parasitic line is not supported")
        last_par = False
        if low == ".subckt":
            depth += 1
        elif low == ".ends":
            depth -= 1
        is_r, is_c = low.startswith("rpar_"), low.startswith("cpar_")
        if not (is_r or is_c):
            out.append(line)
            if s:
                n["other_lines"] += 1
            continue
        if depth < 1:
            raise ValueError(f"{pex_spice}:{i + 1}: parasitic outside a .SUBCKT: {s}")
        if len(tok) != 4 or "=" in s:
            raise ValueError(f"{pex_spice}:{i + 1}: expected '<name> <n1> <n2> <value>', got {s!r}")
        name, a, b, val = tok
        v = spice_num(val)
        if v < 0:
            raise ValueError(f"{pex_spice}:{i + 1}: negative value {val}")
        if is_r:
            k, f = "r", r
            tot["before"]["r_ohm"] += v
        elif _is_ground(a, ground) or _is_ground(b, ground):
            k, f = "c_ground", c_ground
            tot["before"]["c_ground_F"] += v
        else:
            k, f = "c_coupling", c_coupling
            tot["before"]["c_coupling_F"] += v
        nv = v * f
        txt = repr(float(nv))
        tot["after"]["r_ohm" if k == "r" else f"{k}_F"] += float(txt)
        n[k] += 1
        lead = line[:len(line) - len(line.lstrip())]
        tail = "\r" if line.endswith("\r") else ""
        out.append(f"{lead}{name} {a} {b} {txt}{tail}")
        last_par = True
    if depth != 0:
        raise ValueError(f"{pex_spice}: unbalanced .SUBCKT/.ENDS")
    out_spice = Path(out_spice)
    out_spice.parent.mkdir(parents=True, exist_ok=True)
    out_spice.write_text("\n".join(out))
    return {"source": str(pex_spice), "out": str(out_spice),
            "factors": {"r": r, "c_ground": c_ground, "c_coupling": c_coupling},
            "ground_nets": list(ground_nets),
            "n_r": n["r"], "n_c_ground": n["c_ground"], "n_c_coupling": n["c_coupling"],
            "n_other_lines": n["other_lines"], **tot}


# --------------------------------------------------------------------------- CLI
def _table(f: dict) -> str:
    rows = ["| layer | width um | r min | r max | c_ground min | c_ground max | "
            "c_coupling min | c_coupling max |", "|---|---|---|---|---|---|---|---|"]
    for name, d in f["layers"].items():
        mark = " (router)" if name in f["router_layers"] else ""
        rows.append(f"| {name}{mark} | {d['width_um']:g} | {d['r']['min']:.4f} | {d['r']['max']:.4f} | "
                    f"{d['c_ground']['min']:.4f} | {d['c_ground']['max']:.4f} | "
                    f"{d['c_coupling']['min']:.4f} | {d['c_coupling']['max']:.4f} |")
    for c in ("min", "max"):
        rows.append(f"| **{c}** | | {f[c]['r']:.4f} | | {f[c]['c_ground']:.4f} | | {f[c]['c_coupling']:.4f} | |"
                    if c == "min" else
                    f"| **{c}** | | | {f[c]['r']:.4f} | | {f[c]['c_ground']:.4f} | | {f[c]['c_coupling']:.4f} |")
    return "\n".join(rows)


def main(argv=None) -> int:
    f = derive_factors()
    print(_table(f))
    print()
    print("vias (Magic variants, not applied):",
          ", ".join(f"{k} {v['min']:.3f}/{v['max']:.3f}" for k, v in f["vias"].items()))
    print()
    print(spec_toml(f), end="")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
