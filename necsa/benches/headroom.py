"""Headroom bench: |V_DS| - |V_DSsat| of every MOS at a point's operating point,
read from the PSP model (vds, vdss) by ngspice's .op, for the schematic netlist or
an extracted one (whose devices come per finger: the finger with the least margin
stands for its device).

The rule ([headroom] of spec/channel.toml, doc/adr/0010): every MOS that must be
saturated -- every MOS but the diode-connected ones, whose V_DS = V_GS by
construction -- keeps at least min_margin_mV at every point the flow runs. Diodes
are listed with their margin and not gated.

    margins(dut, cell, run_dir, corner, cond) -> {device: margin V}
    tightest(m, diodes, k=3)                 -> [(device, margin V)] of the gated devices
"""
import re
from dataclasses import replace
from pathlib import Path

from .. import spice

_MOS = re.compile(r"^(X\S+)\s.*\s(sg13_lv_[np]mos)\b", re.M | re.I)


def devices_of(dut_file) -> dict:
    """{instance (lower case): (device name, model)} of every MOS line of the netlist:
    `X<name>` in the generated netlist; `XM<name>[__f<k>]` in the extracted one
    (the CDL prefix M, one line per finger)."""
    from .channel import channel_file
    text = channel_file(dut_file).read_text()
    extracted = bool(re.search(r"^XR\S+\s.*\brppd\b.*postsim", text, re.M | re.I))
    out = {}
    for inst, model in _MOS.findall(text):
        name = re.sub(r"__f\d+$", "", inst[2:] if extracted else inst[1:], flags=re.I)
        out[inst.lower()] = (name.upper(), model.lower())
    return out


def margins(dut_file, cell, run_dir, corner="typical", cond=None) -> dict:
    """{device: min over its fingers of |vds| - |vdss|} (V) at the op point."""
    from .channel import _frame, Conditions, mos_vec
    devs = devices_of(dut_file)
    body = []
    for k, (inst, (name, model)) in enumerate(sorted(devs.items())):
        body.append(spice.echo(f"{k}", f"abs({mos_vec(inst, model, 'vds')})-abs({mos_vec(inst, model, 'vdss')})"))
    deck = _frame(dut_file, cell, corner, cond or Conditions(), "") + \
        ".control\nop\n" + "\n".join(body) + "\n.endc\n.end\n"
    r = spice.run(deck, Path(run_dir), "headroom")
    out = {}
    for k, (inst, (name, _)) in enumerate(sorted(devs.items())):
        if str(k) not in r:
            raise spice.SpiceError(f"headroom: no vds/vdss for {inst} in {run_dir}")
        out[name] = min(out.get(name, float("inf")), r[str(k)])
    return out


def diodes(subckt) -> set:
    """Names of the diode-connected MOS (drain = gate) of the schematic."""
    return {d.name.upper() for d in subckt.devices if d.kind in ("nmos", "pmos") and d.nodes[0] == d.nodes[1]}


def tightest(m: dict, diode_names: set, k: int = 3) -> list:
    """The k gated devices with the least margin, tightest first."""
    return sorted(((n, v) for n, v in m.items() if n not in diode_names), key=lambda x: x[1])[:k]


def judge(m: dict, diode_names: set, min_v: float) -> tuple:
    """(ok, failures): every gated device at or above min_v."""
    bad = [(n, v) for n, v in m.items() if n not in diode_names and not v >= min_v]
    return not bad, sorted(bad, key=lambda x: x[1])


def run_points(dut_for, cell, table, points, stage, run_root, subckt, i_ref=None, op_root=None) -> dict:
    """Margins at each point (in parallel): {point: {"margins": {..}, "tightest": [..],
    "ok": bool, "failures": [..]}}. i_ref: the ideal reference of a DUT without the
    bias block; op_root: the run root where the point's benches solved its op (its
    op.nodeset, necsa.benches.suite.run_points), default run_root."""
    from concurrent.futures import ThreadPoolExecutor
    from dataclasses import replace
    from .suite import jobs, nodeset_of, point_conditions
    dio = diodes(subckt)
    lim = table.headroom_min_V

    def one(pt):
        cond = point_conditions(table, pt, klu=stage == "post", i_ref=i_ref)    # KLU on an extracted DUT
        cond = replace(cond, nodeset=nodeset_of(op_root or run_root, stage, pt.name))
        m = margins(dut_for(pt), cell, Path(run_root) / stage / pt.name / "headroom", pt.sections, cond)
        ok, bad = judge(m, dio, lim)
        return pt.name, {"margins": m, "tightest": tightest(m, dio), "ok": ok, "failures": bad,
                         "diodes": {n: m[n] for n in sorted(dio) if n in m}}

    with ThreadPoolExecutor(jobs()) as ex:
        return dict(ex.map(one, points))


def report_lines(res: dict, stage: str, min_v: float) -> list:
    """One line per point: the three tightest gated devices and their margins."""
    w = max([len(n) for n in res] + [5])
    lines = [f"headroom ({stage}): |V_DS| - |V_DSsat| of the three tightest devices per point "
             f"(limit {min_v * 1e3:.0f} mV; diodes not gated)"]
    for name, r in res.items():
        t = ", ".join(f"{d} {v * 1e3:.0f} mV" for d, v in r["tightest"])
        lines.append(f"  {name:{w}s}  {t}  {'ok' if r['ok'] else 'FAIL: ' + ', '.join(d for d, _ in r['failures'])}")
    return lines


def vds_cross(dut_file, cell, run_dir, subckt, names, corner="typical", cond=None) -> dict:
    """An independent reading of V_DS for the named devices of the schematic
    netlist: the model's own |vds| and |v(d) - v(s)| from the node voltages of the
    same .op, {device: (model V, nodes V)} -- a swapped terminal, a wrong device or
    a sign slip shows as a disagreement."""
    from .channel import _frame, Conditions, mos_vec
    node = lambda n: f"v({n})" if n in subckt.pins else f"v(x1.{n})"
    body = []
    for k, n in enumerate(names):
        d = subckt.device(n)
        body.append(spice.echo(f"m{k}", f"abs({mos_vec('X' + n, d.model, 'vds')})"))
        body.append(spice.echo(f"n{k}", f"abs({node(d.nodes[0])}-{node(d.nodes[2])})"))
    deck = _frame(dut_file, cell, corner, cond or Conditions(), "") + \
        ".control\nop\n" + "\n".join(body) + "\n.endc\n.end\n"
    r = spice.run(deck, Path(run_dir), "vds")
    return {n: (r[f"m{k}"], r[f"n{k}"]) for k, n in enumerate(names)}
