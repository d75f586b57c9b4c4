"""RC extraction with klayout-pex (kpex), written as a netlist ngspice can re-simulate.

    extract(gds, cell, schematic_cdl, run_dir) -> Path

runs kpex's 2.5D engine in RC mode on `cell` of `gds`, then rewrites its SPICE netlist as
`<run_dir>/<cell>_pex.spice`:

* `.SUBCKT <cell>` with exactly the pin order of the schematic CDL's `.SUBCKT` line;
* kit devices as kit subcircuit instances with SPICE-number geometry in metres
  (`X.. d g s b sg13_lv_nmos w= l= ng= m=`, `X.. p n b rppd w= l= b= m=`,
  `X.. t b cap_cmim w= l= m=`), named `X<schematic name>`;
* the parasitics as ideal elements named `Rpar_<k>` / `Cpar_<k>`; a coupling under
  DECOUPLE_BELOW_F between two nets neither of which is ground goes to ground at
  both of its nodes (`Cpar_dec<k>`, one per node).

Beside it, `<cell>_pex.summary.json` (read it with `load_summary`) holds the parasitic
counts, the total parasitic C per net (to all other nets and to ground), the device map
and the kpex run (command line, seconds, its own LVS verdict).

MOS fingers: kpex's LVS runs without device combination, so a transistor with ng fingers
comes back as ng devices of W/ng each, with explicit as/ad/ps/pd and no ng. Written like
that (ng=1 each), the PSP model would see ng separate transistors and put the outer gate
fringe on every finger (facts file: 800 um as ng=160 gave 0.81 pF of gate cap, as 160
fingers 1.12 pF; on a w=20u ng=10 device here: 90.6 fF as ng=10, 97.7 fF as 10 x ng=1).
So the fingers are matched to the schematic device (model, L, gate, bulk and the {d, s}
nets, mapped as under Nets below) and each finger k is written as
`X<name>__f<k> d_k g_k s_k b sg13_lv_nmos w=<W> l=<L> ng=<ng> m=<W_k/W>`, W and ng of the
schematic device: the fingers add up to the schematic device exactly (checked in ngspice:
op current and gate cap equal to one ng-finger instance), and each finger stays on its own
terminal nodes of the RC network (Monte Carlo with the _mismatch sections: the Pelgrom
terms scale with 1/sqrt(w*l*m) and come out right; the per-instance dW/dL terms are drawn
per finger and so average down by sqrt(ng)). The extracted as/ad/ps/pd are dropped for matched
devices (the model computes them for ng from the PCell's S/D geometry). A MOS whose drain,
gate, source and bulk are one net (a matched group's dummy) carries no current and all its
capacitance runs from that net to itself: it is paired but left out of the simulation
netlist (summary `inert_left_out`). A layout device
that matches no schematic device is kept as extracted (ng=1, its as/ad/ps/pd) and listed
in the summary under `unmatched_layout`.

Nets: a layout net whose label is a schematic pin is that pin; the other nets are paired
by a KLayout NetlistComparer run on the device topology with the fingers combined (kpex's
own LVS runs without combining and then often pairs no internal net), falling back to
kpex's LVS cross-reference. The substrate (`sub!`, when no tap ties it) is never paired
implicitly: pass tie={'sub!': 'VSS'}. Flat cells only (kit devices, no X instances).

The extracted netlist is read by klayout.db's NetlistSpiceReader (read_extracted: its
names take back the case they have in the file), and a second time by this module's
own reader (parse_subckt, which reads the schematic CDL): every R, C and kit-device
value must agree in file order (library_check). extract() fails on a line either
reader rejects, on any disagreement, a geometry mismatch, a device missing on one side
or a parasitic of zero or less.

Resistors and MIM caps are matched one to one (model, nets, w); the extracted geometry is
written, and a length/area that differs from the schematic is listed under
`geometry_mismatch` in the summary (as are MOS whose finger W does not add up). rppd's
`ps` comes from the schematic if it gives one, else the model default (kpex writes ps=0
for b=0, where it does not matter). Resistors get `postsim=1`: the kit's rsil/rhigh/rppd models then
drop the head contact resistance (rqrc/w per head, 9 ohm at w=0.5u) and part of the head
capacitance, which the extraction adds as Rpar/Cpar (kpex: about 6.7 ohm per rppd head).
"""
from __future__ import annotations

import json
import os
import re
import shutil
import subprocess
import time
from collections import defaultdict
from pathlib import Path

from necsa import ROOT, timing
from necsa.kit import KIT_NAME, NoKit, have_tool, kit_dir, tool_env

class PexError(RuntimeError):
    """The extraction cannot stand as a post-layout netlist: its pieces do not add up."""


MOS_MODELS = {"sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos"}
RES_MODELS = {"rppd", "rhigh", "rsil"}
CAP_MODELS = {"cap_cmim"}
SUBSTRATE_NAMES = {"sub!", "vsubs"}

_SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
           "p": 1e-12, "f": 1e-15, "a": 1e-18}
_NUM = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?)(meg|[tgkmunpfa])?[a-z]*$", re.I)


# --------------------------------------------------------------------------- numbers
def spice_num(text) -> float:
    """Parse a SPICE number: '2u', '1e-06', '0.5', '100p', '1.2meg', "'2u'" ."""
    t = str(text).strip().strip("'\"{}")
    m = _NUM.match(t)
    if not m:
        raise ValueError(f"not a SPICE number: {text!r}")
    v = float(m.group(1))
    if m.group(2):
        v *= _SUFFIX[m.group(2).lower()]
    return v


def metres(text) -> float:
    """A length from a netlist, in metres. Kit netlists give metres ('2e-06' or '2u');
    a bare value of 1 mm or more cannot be a device dimension here and is read as um."""
    v = spice_num(text)
    if abs(v) >= 1e-3:
        v *= 1e-6
    return v


def su(v_m: float) -> str:
    """Metres as a SPICE number in um form: 2e-06 -> '2u' (6 significant digits)."""
    return f"{v_m * 1e6:.6g}u"


def _fmt(v: float) -> str:
    return f"{v:.10g}"


# --------------------------------------------------------------------------- parsing
def _logical_lines(text: str):
    """SPICE lines with '+' continuations joined, comments and blanks dropped."""
    out = []
    for raw in text.splitlines():
        line = raw.rstrip()
        s = line.strip()
        if not s or s.startswith("*"):
            continue
        if s.startswith("+"):
            if out:
                out[-1] += " " + s[1:].strip()
            continue
        out.append(s)
    return out


def _split_device(tokens):
    """name, nodes, model, params from the tokens of an instance line."""
    name = tokens[0]
    pos, params = [], {}
    for tok in tokens[1:]:
        if "=" in tok:
            k, v = tok.split("=", 1)
            params[k.lower()] = v
        else:
            pos.append(tok)
    if not pos:
        raise ValueError(f"device line without nodes/model: {' '.join(tokens)}")
    return name, pos[:-1], pos[-1], params


def _tokens(line: str):
    # 'key = value' -> 'key=value'
    line = re.sub(r"\s*=\s*", "=", line)
    return line.split()


def parse_subckt(text: str, cell: str):
    """Return (pins, devices, elements) of `.SUBCKT cell` in a SPICE/CDL text.

    devices: list of dicts {name, nodes, model, params} for instance lines (M/R/C with a
    model, or X); elements: list of (name, n1, n2, value_text) for plain R/C elements
    (a value and no model).
    """
    pins, devices, elements = None, [], []
    inside = False
    for line in _logical_lines(text):
        tok = _tokens(line)
        head = tok[0].lower()
        if head == ".subckt":
            if tok[1].lower() == cell.lower():
                pins = [p for p in tok[2:] if "=" not in p]
                inside = True
            continue
        if head == ".ends":
            if inside:
                break
            continue
        if not inside or head.startswith("."):
            continue
        c = head[0]
        if c in "rc" and len(tok) == 4 and "=" not in tok[3]:
            try:
                spice_num(tok[3])
            except ValueError:
                raise ValueError(f"unparsable value in .SUBCKT {cell}: {line}") from None
            elements.append((tok[0], tok[1], tok[2], tok[3]))
            continue
        if c in "mrcxd":
            name, nodes, model, params = _split_device(tok)
            devices.append({"name": name, "nodes": nodes, "model": model.lower(), "params": params})
        else:
            raise ValueError(f"unsupported line in .SUBCKT {cell}: {line}")
    if pins is None:
        raise ValueError(f"no .SUBCKT {cell} found")
    return pins, devices, elements


def read_extracted(netlist: Path, cell: str):
    """(pins, devices, elements) of `.SUBCKT cell` in an extracted netlist, read by
    klayout.db's NetlistSpiceReader (line continuations, comments, sub-circuit scope,
    numbers with their SPICE suffixes, parameters): devices are the kit-device calls
    (X lines of a kit model), dicts {name, nodes, model, params}; elements the parasitic
    R and C (name, node, node, value). KLayout upper-cases names; each name takes back
    its case from the line it stands on (ngspice reads names either way; the case
    only keeps the schematic's net names as written). A line the reader rejects, an
    element of another kind, a call of a sub-circuit that is no kit device, or a
    missing `.SUBCKT cell` is an error."""
    import klayout.db as kdb
    kit = {m.upper() for m in MOS_MODELS | RES_MODELS | CAP_MODELS}
    case, devices, elements, bad = {}, [], [], []

    class Delegate(kdb.NetlistSpiceReaderDelegate):
        def wants_subcircuit(self, name):
            return name.upper() in kit

        def parse_element(self, s, element):
            d = super().parse_element(s, element)
            for tok in s.split():      # as KLayout names it: upper case, escapes resolved
                plain = _unescape(tok)
                case.setdefault(plain.upper(), plain)
            return d

        def element(self, circuit, el, name, model, value, nets, params):
            if circuit.name.upper() != cell.upper():
                return True
            nodes = [case.get(n.name, n.name) for n in nets]
            if el.upper() == "X" and model.upper() in kit:
                devices.append({"name": "X" + name, "nodes": nodes, "model": case.get(model, model).lower(),
                                "params": {k.lower(): format(v, ".12g") for k, v in dict(params).items()}})
            elif el.upper() in ("R", "C") and not model and len(nodes) == 2:
                elements.append((el.upper() + name, nodes[0], nodes[1], format(value, ".12g")))
            else:
                bad.append(f"{el}{name} {' '.join(nodes)} {model}")
            return True

    nl = kdb.Netlist()
    try:
        nl.read(str(netlist), kdb.NetlistSpiceReader(Delegate()))
    except Exception as e:
        raise PexError(f"klayout.db cannot read {netlist}: {e}") from None
    c = nl.circuit_by_name(cell.upper()) or nl.circuit_by_name(cell)
    if c is None:
        raise PexError(f"no .SUBCKT {cell} in {netlist}")
    bad += [f"call of {sc.circuit_ref().name}" for sc in c.each_subcircuit()]
    if bad:
        raise PexError(f"{netlist}: elements that are no kit device nor parasitic R or C: {'; '.join(bad[:3])}")
    pins = [case.get(p.name(), p.name()) for p in c.each_pin()]
    return pins, devices, elements


def cdl_to_spice(cdl_text: str) -> str:
    """Schematic CDL (M/R/C device lines, the LVS form) -> simulation form (X lines with
    the kit subcircuits). Other lines are kept."""
    out = []
    for raw in cdl_text.splitlines():
        s = raw.strip()
        if s and s[0] in "MRCmrc":
            tok = _tokens(s)
            try:
                _, _, model, _ = _split_device(tok)
            except ValueError:
                model = ""
            if model.lower() in MOS_MODELS | RES_MODELS | CAP_MODELS:
                out.append("X" + s)
                continue
        out.append(raw)
    return "\n".join(out) + "\n"


# --------------------------------------------------------------------------- kpex run
def kpex_exe() -> str:
    """The kpex command: $NECSA_KPEX, else <repo>/.venv-pex/bin/kpex, else PATH."""
    cands = [os.environ.get("NECSA_KPEX"), str(ROOT / ".venv-pex" / "bin" / "kpex"), shutil.which("kpex")]
    for c in cands:
        if c and Path(c).is_file() and os.access(c, os.X_OK):
            return c
    raise NoKit("kpex (klayout-pex) not installed: run scripts/install_pex.sh")


# TICER reduction: nodes whose time constant is under 1 ns are eliminated (kpex's
# own pass). The channel's fastest signal is the ~40 ns charge pulse, so the
# error sits far above its band; an unreduced netlist (6k R, 13k C) makes every
# post-layout transient ~10x slower. tests/test_pex.py holds the two against each other.
REDUCE_TAU = "1n"


# kpex's options for run time (doc/adr/0014): --log-level warning leaves out the
# log's table of every parasitic (25k lines on the bias block, 2 MB): 121 s instead
# of 148 s, the same netlist to the byte; --threads: 2.5D extraction ran as long on
# 2 threads as on 1 (143 s, 142 s), so one thread.
KPEX_RUN_OPTIONS = ("--threads", "1", "--log-level", "warning")


def kpex_launcher(exe: str) -> list:
    """kpex through necsa/signoff/kpex_once.py (its extraction summary computed once,
    the same netlists) in kpex's own venv, where the kpex script lies beside its
    Python; else the kpex command itself."""
    py = Path(exe).parent / "python"
    return [str(py), str(Path(__file__).with_name("kpex_once.py"))] if py.exists() else [exe]


def kpex_command(gds: Path, cell: str, schematic_cdl: Path, out_dir: Path, reduce: bool = True) -> list:
    cmd = [*kpex_launcher(kpex_exe()), "extract", "--pdk", KIT_NAME, "--2.5D", "--mode", "RC",
           "--blackbox", "true", "--gds", str(gds), "--schematic", str(schematic_cdl),
           "--cell", cell, "--out-dir", str(out_dir), *KPEX_RUN_OPTIONS]
    return cmd + (["--reduce", "ticer", "--reduce-tau", REDUCE_TAU] if reduce else [])


def run_kpex(gds: Path, cell: str, schematic_cdl: Path, run_dir: Path, reduce: bool = True) -> dict:
    """Run kpex; return {'netlist', 'lvsdb', 'cmd', 'seconds', 'log', 'lvs_match'}
    (netlist: the TICER-reduced one when reduce, else the full one)."""
    kit_dir()
    have_tool("klayout")  # kpex runs the klayout binary for its LVS
    gds, schematic_cdl, run_dir = Path(gds).resolve(), Path(schematic_cdl).resolve(), Path(run_dir).resolve()
    for p in (gds, schematic_cdl):
        if not p.is_file():
            raise FileNotFoundError(p)
    out_dir = run_dir / "kpex"
    out_dir.mkdir(parents=True, exist_ok=True)
    cmd = kpex_command(gds, cell, schematic_cdl, out_dir, reduce)
    log = run_dir / "kpex.log"
    env = tool_env()
    env.setdefault("COLUMNS", "200")
    t0 = time.monotonic()
    with open(log, "w") as fh:
        proc = subprocess.run(cmd, stdout=fh, stderr=subprocess.STDOUT, env=env, cwd=run_dir)
    seconds = time.monotonic() - t0
    timing.record("kpex", seconds)
    text = log.read_text(errors="replace")
    if proc.returncode != 0:
        raise RuntimeError(f"kpex failed (exit {proc.returncode}), log {log}:\n" + text[-3000:])
    found = sorted(out_dir.glob(f"**/{cell}_k25d_pex_netlist.spice"), key=lambda p: p.stat().st_mtime)
    if not found:
        raise RuntimeError(f"kpex wrote no {cell}_k25d_pex_netlist.spice under {out_dir}; log {log}:\n" + text[-3000:])
    netlist = found[-1]
    if reduce:
        netlist = netlist.with_name(f"{cell}_k25d_pex_netlist_reduced.spice")
        if not netlist.exists():
            raise RuntimeError(f"kpex wrote no reduced netlist {netlist}; log {log}")
    lvsdb = netlist.parent / f"{cell}.lvsdb.gz"
    lvs_log = netlist.parent / f"{cell}_lvs.log"
    lvs_text = lvs_log.read_text(errors="replace") if lvs_log.exists() else ""
    lvs_match = None
    if "Netlists don't match" in lvs_text:
        lvs_match = False
    elif "Netlists match" in lvs_text:
        lvs_match = True
    return {"netlist": netlist, "lvsdb": lvsdb if lvsdb.exists() else None, "cmd": cmd,
            "seconds": round(seconds, 2), "log": log, "lvs_match": lvs_match}


def lvs_net_map(lvsdb: Path | None, cell: str) -> dict:
    """Layout net name -> schematic net name from kpex's LVS cross-reference (nets are
    paired even when kpex's own LVS reports a mismatch). Empty if unavailable."""
    if not lvsdb:
        return {}
    try:
        import klayout.db as kdb
    except ImportError:
        return {}
    lvs = kdb.LayoutVsSchematic()
    lvs.read(str(lvsdb))
    xref = lvs.xref()
    out = {}
    if xref is None:
        return out
    for cp in xref.each_circuit_pair():
        a = cp.first()
        if a is None or a.name.lower() != cell.lower():
            continue
        for np_ in xref.each_net_pair(cp):
            la, sc = np_.first(), np_.second()
            if la is not None and sc is not None and la.name and sc.name:
                out[la.name] = sc.name
    return out


def compare_nets(cell, k_pins, k_devs, s_pins, s_devs, net_of) -> dict:
    """Layout net -> schematic net by KLayout's NetlistComparer on the device topology,
    with the fingers of each MOS combined, MOS W/L compared within 1 %, R and C values
    ignored, and the pins paired by name. kpex's own LVS runs without combining, so its
    cross-reference often pairs no internal net; this one does. Empty if klayout's Python
    module is missing."""
    try:
        import klayout.db as kdb
    except ImportError:
        return {}

    def build(name, pins, devs, layout):
        nl = kdb.Netlist()
        classes = {}
        c = kdb.Circuit()
        c.name = name
        nl.add(c)
        nets = {}

        def net(n):
            if n not in nets:
                nets[n] = c.create_net(n)
            return nets[n]

        for pn in dict.fromkeys(pins):
            pin = c.create_pin(pn)
            c.connect_pin(pin, net(pn))
        for d in devs:
            model = d["model"]
            nodes = [net_of(n) for n in d["nodes"]] if layout else list(d["nodes"])
            p = d["params"]
            if model in MOS_MODELS and len(nodes) == 4:
                kind, terms = kdb.DeviceClassMOS4Transistor, ("D", "G", "S", "B")
            elif model in RES_MODELS and len(nodes) == 3:
                kind, terms = kdb.DeviceClassResistorWithBulk, ("A", "B", "W")
            elif model in CAP_MODELS and len(nodes) == 2:
                kind, terms = kdb.DeviceClassCapacitor, ("A", "B")
            else:
                continue
            if model not in classes:
                dc = kind()
                dc.name = model
                if kind is kdb.DeviceClassMOS4Transistor:
                    dc.equal_parameters = (kdb.EqualDeviceParameters(kdb.DeviceClassMOS4Transistor.PARAM_W, 0.0, 0.01)
                                           + kdb.EqualDeviceParameters(kdb.DeviceClassMOS4Transistor.PARAM_L, 0.0, 0.01))
                nl.add(dc)
                classes[model] = dc
            dev = c.create_device(classes[model], d["name"])
            for t, n in zip(terms, nodes):
                dev.connect_terminal(t, net(n))
            if model in MOS_MODELS:
                mult = spice_num(p.get("m", "1"))
                dev.set_parameter("W", metres(p["w"]) * 1e6 * mult)
                dev.set_parameter("L", metres(p["l"]) * 1e6)
            elif model in RES_MODELS:
                dev.set_parameter("R", 1.0)
            else:
                dev.set_parameter("C", 1.0)
        nl.combine_devices()
        return nl, c, nets

    a, ca, na = build(cell, k_pins, k_devs, True)
    b, cb, nb = build(cell, s_pins, s_devs, False)
    cmp = kdb.NetlistComparer()
    lower_b = {k.lower(): v for k, v in nb.items()}
    for n, net in na.items():
        if n.lower() in lower_b and n.lower() in {p.lower() for p in s_pins}:
            cmp.same_nets(ca, cb, net, lower_b[n.lower()])
    xref = kdb.NetlistCrossReference()
    cmp.compare(a, b, xref)
    out = {}
    for cp in xref.each_circuit_pair():
        for np_ in xref.each_net_pair(cp):
            x, y = np_.first(), np_.second()
            if x is not None and y is not None and x.name and y.name:
                out[x.name] = y.name
    return out


# --------------------------------------------------------------------------- rewrite
def _unescape(node: str) -> str:
    return node.replace("\\", "")


class _Nodes:
    """Maps kpex node names to (net, output node name)."""

    def __init__(self, layout_nets, net_map, pin_names, tie):
        self.layout_nets = sorted(set(layout_nets), key=len, reverse=True)
        self.net_map = net_map                     # layout net -> schematic net
        self.pins = {p.lower(): p for p in pin_names}
        self.tie = {k.lower(): v for k, v in (tie or {}).items()}
        self.names = {}
        self.used = set(pin_names)

    def net_of(self, node: str) -> str:
        n = _unescape(node)
        lay = None
        for k in self.layout_nets:
            if n == k or n.startswith(k + "."):
                lay = k
                break
        if lay is None:
            lay = n.split(".", 1)[0]
        return self.schem_net(lay)

    def schem_net(self, lay: str) -> str:
        """Schematic net of a layout net: an explicit tie first, then a layout name that
        is a schematic pin (labels are the truth), then the substrate as itself (never
        through the cross-reference of a mismatched LVS), then kpex's LVS pairing."""
        low = lay.lower()
        if low in self.tie:
            return self.tie[low]
        if low in self.pins:
            return self.pins[low]
        if low in SUBSTRATE_NAMES:
            return lay
        net = self.net_map.get(lay, lay)
        return self.pins.get(net.lower(), net)

    def name(self, node: str) -> str:
        """Output node name: a whole net is its schematic name (pins as spelled in the
        schematic); a sub-node is <net><kpex suffix>, e.g. OUT.n65.Metal1."""
        if node in self.names:
            return self.names[node]
        n = _unescape(node)
        lay = next((k for k in self.layout_nets if n == k or n.startswith(k + ".")), n.split(".", 1)[0])
        net = self.schem_net(lay)
        rest = n[len(lay):]
        out = re.sub(r"[^A-Za-z0-9_.#!]", lambda m: "n" if m.group(0) == "$" else "_", net + rest)
        if net.lower() in self.pins and not rest:
            out = self.pins[net.lower()]
        elif rest:
            base, k = out, 1
            while out in self.used:
                out = f"{base}_{k}"
                k += 1
        self.used.add(out)
        self.names[node] = out
        return out


def _sig_mos(model, l_m, d, g, s, b):
    return (model, round(l_m * 1e9), g.lower(), b.lower(), frozenset((d.lower(), s.lower())))


def _sig_res(model, w_m, l_m, p, n, b=""):
    # l is left out: a length that differs is reported as a geometry mismatch, not lost
    return (model, round(w_m * 1e9), frozenset((p.lower(), n.lower())))


def _sig_cap(model, w_m, l_m, t, b):
    dims = tuple(sorted((round(w_m * 1e9), round(l_m * 1e9))))
    return (model, dims, frozenset((t.lower(), b.lower())))


def _schem_devices(devs):
    """Schematic devices with parsed geometry (metres)."""
    out = []
    for d in devs:
        p = d["params"]
        e = {"name": d["name"], "model": d["model"], "nodes": d["nodes"], "params": p}
        if d["model"] in MOS_MODELS:
            e.update(w=metres(p["w"]), l=metres(p["l"]), ng=int(round(spice_num(p.get("ng", "1")))),
                     m=spice_num(p.get("m", "1")))
            dd, g, s, b = d["nodes"]
            e["sig"] = _sig_mos(d["model"], e["l"], dd, g, s, b)
        elif d["model"] in RES_MODELS:
            e.update(w=metres(p["w"]), l=metres(p["l"]), b=int(round(spice_num(p.get("b", "0")))),
                     m=spice_num(p.get("m", "1")))
            e["sig"] = _sig_res(d["model"], e["w"], e["l"], d["nodes"][0], d["nodes"][1])
        elif d["model"] in CAP_MODELS:
            e.update(w=metres(p["w"]), l=metres(p["l"]), m=spice_num(p.get("m", "1")))
            e["sig"] = _sig_cap(d["model"], e["w"], e["l"], d["nodes"][0], d["nodes"][1])
        else:
            e["sig"] = None
        out.append(e)
    return out


def _claim(by_sig: dict, sig, used: set):
    """The first schematic device with this signature not yet paired (marked used)."""
    for e in by_sig.get(sig, []):
        if e["name"] not in used:
            used.add(e["name"])
            return e
    return None


def rewrite(kpex_netlist: Path, cell: str, schematic_cdl: Path, out_spice: Path,
            net_map: dict | None = None, tie: dict | None = None, ground: str | None = None,
            header: str = "", bent_l: dict | None = None, decouple_below: float = 0.0) -> dict:
    """Rewrite a kpex SPICE netlist for simulation (see the module doc); write out_spice
    and return the summary dict. decouple_below (F): a coupling capacitance between two
    nets neither of which is ground, smaller than this, goes to ground at both of its
    nodes (the summary's decoupled_c counts them)."""
    s_pins, s_devs_raw, _ = parse_subckt(Path(schematic_cdl).read_text(), cell)
    k_pins, k_devs, k_elems = read_extracted(Path(kpex_netlist), cell)
    net_map = dict(net_map or {})
    tie = dict(tie or {})
    k_pins_u = [_unescape(p) for p in k_pins]
    # layout nets: the pins, the nets kpex's LVS knows, and the whole-net device terminals
    layout_nets = set(k_pins_u) | set(net_map)
    for d in k_devs:
        layout_nets |= {_unescape(n) for n in d["nodes"] if "." not in _unescape(n)}
    nodes = _Nodes(layout_nets, net_map, s_pins, tie)
    # own topology compare (fingers combined): its pairs win over kpex's LVS pairing
    own = compare_nets(cell, [nodes.schem_net(p) for p in k_pins_u], k_devs, s_pins, s_devs_raw,
                       lambda n: nodes.net_of(n))
    for lay in list(layout_nets):
        sn = nodes.net_of(lay)
        if sn in own and own[sn] != sn:
            net_map[lay] = own[sn]
    nodes = _Nodes(layout_nets, net_map, s_pins, tie)

    # ---- pins
    s_lower = {p.lower() for p in s_pins}
    mapped_k = {}
    for p in k_pins_u:
        sn = nodes.schem_net(p)
        if sn.lower() not in s_lower:
            if p.lower() in SUBSTRATE_NAMES:
                raise ValueError(f"kpex netlist of {cell} has the substrate pin {p} (no tap ties the "
                                 f"substrate to a net): pass tie={{'{p}': '<schematic net>'}}")
            raise ValueError(f"layout pin {p} of {cell} is not a schematic pin ({' '.join(s_pins)})")
        mapped_k[sn.lower()] = p
    missing = [p for p in s_pins if p.lower() not in mapped_k]
    if missing:
        raise ValueError(f"schematic pins {missing} of {cell} have no pin in the extracted layout "
                         f"(label them on <metal>/25): layout pins {k_pins_u}")

    # ---- devices
    sdevs = _schem_devices(s_devs_raw)
    by_sig = defaultdict(list)
    for e in sdevs:
        if e["sig"] is not None:
            by_sig[e["sig"]].append(e)
    lines, unmatched, devmap, mismatch, bent_notes = [], [], {}, [], []
    mos_groups = defaultdict(list)
    used = set()
    cap_area = {}
    inert = []
    for d in k_devs:
        model, p = d["model"], d["params"]
        nn = [nodes.net_of(n) for n in d["nodes"]]
        if model in MOS_MODELS and len(nn) == 4:
            sig = _sig_mos(model, metres(p["l"]), *nn)
            mos_groups[sig].append(d)
        elif model in RES_MODELS and len(nn) >= 2:
            w, l = metres(p["w"]), metres(p["l"])
            e = _claim(by_sig, _sig_res(model, w, l, nn[0], nn[1]), used)
            if e is None:
                unmatched.append(d)
                continue
            b = int(round(spice_num(p.get("b", "0"))))
            m = spice_num(p.get("m", "1"))
            extra = f" ps={e['params']['ps']}" if "ps" in e["params"] else ""
            probe = (bent_l or {}).get(e["name"])
            if b > 0 and b == e["b"] and probe and abs(l * 1e6 - probe) <= 1e-3 * probe:
                # a bent rppd: the kit extractor reads l as a body edge + w (kit issues
                # #468, #746); this l is what it reads on the kit PCell drawn at the
                # schematic's l, so the drawn resistor is the schematic's: simulate that
                bent_notes.append(f"{e['name']}: extractor l={su(l)} = kit PCell at l={su(e['l'])} b={b}; "
                                  f"simulated at the drawn l={su(e['l'])}")
                l = e["l"]
            elif abs(l - e["l"]) > 1e-3 * e["l"] or b != e["b"] or abs(m - e["m"]) > 1e-9:
                mismatch.append(f"{e['name']}: layout l={su(l)} b={b} m={_fmt(m)}, "
                                f"schematic l={su(e['l'])} b={e['b']} m={_fmt(e['m'])}")
            node_txt = " ".join(nodes.name(n) for n in d["nodes"])
            inst = f"X{e['name']}"
            # postsim=1: the kit's resistor models then leave out the head contact R and
            # head capacitance that the extraction adds (else they count twice)
            lines.append(f"{inst} {node_txt} {model} w={su(w)} l={su(l)} b={b}{extra} m={_fmt(m)} postsim=1")
            devmap[e["name"]] = {"model": model, "instances": [inst], "w_um": w * 1e6, "l_um": l * 1e6,
                                 "b": b, "m": m, "layout": [d["name"]]}
        elif model in CAP_MODELS and len(nn) == 2:
            w, l = metres(p["w"]), metres(p["l"])
            sig = _sig_cap(model, w, l, nn[0], nn[1])
            # a schematic cap of m plates is drawn as m plates in parallel: a plate
            # joins a schematic cap of its signature that has plates still to pair
            e = next((x for x in by_sig.get(sig, []) if x["name"] in cap_area and
                      cap_area[x["name"]] < x["w"] * x["l"] * x["m"] * (1 - 1e-3)), None)
            e = e or _claim(by_sig, sig, used)
            if e is None:
                unmatched.append(d)
                continue
            m = spice_num(p.get("m", "1"))
            node_txt = " ".join(nodes.name(n) for n in d["nodes"])
            k = len(devmap[e["name"]]["instances"]) if e["name"] in devmap else 0
            inst = f"X{e['name']}" if k == 0 else f"X{e['name']}__p{k}"
            lines.append(f"{inst} {node_txt} {model} w={su(w)} l={su(l)} m={_fmt(m)}")
            cap_area[e["name"]] = cap_area.get(e["name"], 0.0) + w * l * m
            if k == 0:
                devmap[e["name"]] = {"model": model, "instances": [inst], "w_um": w * 1e6, "l_um": l * 1e6,
                                     "m": m, "layout": [d["name"]]}
            else:
                devmap[e["name"]]["instances"].append(inst)
                devmap[e["name"]]["layout"].append(d["name"])
                devmap[e["name"]]["m"] += m
        else:
            unmatched.append(d)

    # caps: the plates of each add up to the schematic's w x l x m
    for e in sdevs:
        if e["name"] in cap_area and abs(cap_area[e["name"]] - e["w"] * e["l"] * e["m"]) > \
                1e-3 * e["w"] * e["l"] * e["m"]:
            dm = devmap[e["name"]]
            mismatch.append(f"{e['name']}: layout {su(dm['w_um'] * 1e-6)} x {su(dm['l_um'] * 1e-6)} "
                            f"m={_fmt(dm['m'])}, schematic {su(e['w'])} x {su(e['l'])} m={_fmt(e['m'])}")

    # MOS: fingers -> schematic devices
    for sig, fingers in mos_groups.items():
        cands = [e for e in by_sig.get(sig, []) if e["name"] not in used]
        fingers = sorted(fingers, key=lambda d: d["name"])
        fw = [metres(f["params"]["w"]) * spice_num(f["params"].get("m", "1")) for f in fingers]
        free = list(range(len(fingers)))
        for e in cands:
            target = e["w"] * e["m"]
            # the device's own fingers first (its finger width w / ng): two devices on the
            # same nets and L (the dummies of two groups on one rail) keep their own
            own = e["w"] / max(1, int(e.get("ng") or 1))
            order = sorted(free, key=lambda k: (abs(fw[k] - own) > 1e-9 * own, k))
            take, acc = [], 0.0
            for k in order:
                if acc >= target * (1 - 1e-6):
                    break
                take.append((fingers[k], fw[k]))
                acc += fw[k]
                free.remove(k)
            if not take:
                break
            used.add(e["name"])
            if abs(acc - target) > 1e-3 * target:
                mismatch.append(f"{e['name']}: layout W total {su(acc)}, schematic w*m {su(target)}")
            if len({sig[2], sig[3]} | set(sig[4])) == 1:
                # a dummy: drain, gate, source and bulk on one net, so no current and every
                # capacitance of it from that net to itself; LVS paired it, the simulation
                # leaves it out (a third of the bias block's PSP instances)
                devmap[e["name"]] = {"model": e["model"], "instances": [], "inert": sig[2],
                                     "w_total_um": acc * 1e6, "fingers": len(take),
                                     "layout": [f["name"] for f, _ in take]}
                inert.append(e["name"])
                continue
            insts = []
            for k, (f, wf) in enumerate(take):
                inst = f"X{e['name']}" if len(take) == 1 else f"X{e['name']}__f{k}"
                node_txt = " ".join(nodes.name(n) for n in f["nodes"])
                lines.append(f"{inst} {node_txt} {e['model']} w={su(e['w'])} l={su(metres(f['params']['l']))} "
                             f"ng={e['ng']} m={_fmt(wf / e['w'])}")
                insts.append(inst)
            devmap[e["name"]] = {"model": e["model"], "instances": insts, "w_um": e["w"] * 1e6,
                                 "w_total_um": acc * 1e6, "l_um": metres(take[0][0]["params"]["l"]) * 1e6,
                                 "ng": e["ng"], "m_schematic": e["m"], "fingers": len(take),
                                 "layout": [f["name"] for f, _ in take]}
        unmatched.extend(fingers[k] for k in free)

    # unmatched layout devices: as extracted
    for d in unmatched:
        inst = "X_L" + re.sub(r"[^A-Za-z0-9_]", "", d["name"])
        node_txt = " ".join(nodes.name(n) for n in d["nodes"])
        ptxt = " ".join(f"{k}={v}" for k, v in d["params"].items())
        lines.append(f"{inst} {node_txt} {d['model']} {ptxt}")

    # ---- parasitics
    if ground is None:
        ground = next((p for p in s_pins if p.lower() in ("vss", "gnd", "avss", "dvss")), None)
    par, n_r, n_c, r_clamped = [], 0, 0, 0
    cap_pairs = defaultdict(float)
    to_ground, n_dec, c_dec = defaultdict(float), 0, 0.0
    for name, a, b, val in k_elems:
        v = spice_num(val)
        na, nb = nodes.name(a), nodes.name(b)
        tag = re.sub(r"^[RrCc](ext)?_?", "", name)
        if not v > 0:
            # a parasitic R or C of zero or less is no extraction result: an error
            raise PexError(f"{kpex_netlist}: parasitic {name} {a} {b} {val} is not positive")
        if name[0] in "Rr":
            par.append(f"Rpar_{tag} {na} {nb} {val}")
            n_r += 1
        else:
            A, B = nodes.net_of(a), nodes.net_of(b)
            if A != B:
                cap_pairs[tuple(sorted((A, B)))] += v
            if ground is not None and v < decouple_below and A != B and ground not in (A, B):
                # a coupling capacitance under decouple_below: to ground at both ends
                to_ground[na] += v
                to_ground[nb] += v
                n_dec, c_dec = n_dec + 1, c_dec + v
                continue
            par.append(f"Cpar_{tag} {na} {nb} {val}")
            n_c += 1
    g_node = next((p for p in s_pins if ground is not None and p.lower() == ground.lower()), ground)
    for k, (n, v) in enumerate(sorted(to_ground.items())):
        par.append(f"Cpar_dec{k} {n} {g_node} {v:.6g}")
        n_c += 1

    # ---- summary
    c_total, c_gnd = defaultdict(float), defaultdict(float)
    for (A, B), v in cap_pairs.items():
        c_total[A] += v
        c_total[B] += v
        if ground is not None:
            if B == ground:
                c_gnd[A] += v
            if A == ground:
                c_gnd[B] += v
    nets = sorted(set(c_total) | set(s_pins))
    missing_devs = [e["name"] for e in sdevs if e["name"] not in used]
    summary = {
        "cell": cell,
        "pins": list(s_pins),
        "n_parasitic_r": n_r,
        "n_parasitic_c": n_c,
        "r_clamped": r_clamped,
        "decoupled_c": {"below_aF": decouple_below * 1e18, "count": n_dec, "fF": round(c_dec * 1e15, 6),
                        "of_fF": round(sum(cap_pairs.values()) * 1e15, 6), "ground_caps": len(to_ground)},
        "ground": ground,
        "c_total_fF": {n: round(c_total[n] * 1e15, 6) for n in nets},
        "c_to_ground_fF": {n: round(c_gnd[n] * 1e15, 6) for n in nets if n != ground},
        "c_coupling_fF": {f"{a}|{b}": round(v * 1e15, 6) for (a, b), v in sorted(cap_pairs.items())},
        "devices": devmap,
        "inert_left_out": inert,
        "missing_schematic": missing_devs,
        "unmatched_layout": [d["name"] for d in unmatched],
        "geometry_mismatch": mismatch,
        "bent_rppd": bent_notes,
        "layout_pins": k_pins_u,
        "net_map": net_map,
    }

    # ---- write
    out_spice = Path(out_spice)
    text = ["* Post-layout netlist of " + cell + " (necsa.signoff.pex from klayout-pex 2.5D RC)",
            f"* from {kpex_netlist}"]
    text += [f"* {h}" for h in header.splitlines() if h.strip()]
    text += ["* Rpar_*/Cpar_*: extracted parasitics (ideal R/C). MOS fingers: X<name>__f<k> with",
             "* m=W_finger/W so that the fingers add up to the schematic device (w, ng).",
             f"* parasitic R: {n_r}  parasitic C: {n_c}",
             f".SUBCKT {cell} {' '.join(s_pins)}"]
    text += lines + par + [f".ENDS {cell}", ""]
    out_spice.write_text("\n".join(text))
    return summary


# --------------------------------------------------------------------------- API
def summary_path(spice: Path) -> Path:
    spice = Path(spice)
    return spice.with_name(spice.stem + ".summary.json")


def load_summary(spice: Path) -> dict:
    return json.loads(summary_path(spice).read_text())


def bent_rppd_probe(schematic_cdl: Path, run_dir: Path) -> dict:
    """{schematic rppd name: l (um) the kit extractor reports for the kit PCell drawn
    at that device's w, l, b} for every bent (b > 0) rppd; measured on a probe
    layout of the kit's PCells (necsa.signoff.lvs), never on the layout under test."""
    from necsa.signoff import lvs
    text = Path(schematic_cdl).read_text()
    specs, names = {}, {}
    for _, tok, ps in lvs._rppd_lines(text):
        b = int(float(ps.get("b", "0")))
        if b > 0:
            ps.setdefault("ps", "0.18u")
            key = f"w={ps['w']} l={ps['l']} b={b} ps={ps['ps']}"
            specs[key] = [ps["w"], ps["l"], b, ps["ps"]]
            names[tok[0]] = key
    if not specs:
        return {}
    got = lvs.bent_rppd_lengths(specs, Path(run_dir) / "rppd_probe")
    return {n: got[k] for n, k in names.items()}


# Coupling capacitances under 10 aF between two nets, neither of them ground, go to
# ground at both of their nodes. 10 aF is 1e-4 of the smallest designed capacitance
# whose ratio sets a figure (C_f, 150 fF): on the channel they are 6,233 of 13,479
# capacitances and 14 of 1,280 fF; the matrix loses a quarter of its non-zeros and a
# post-layout transient a quarter of its time, its gain moves by 2e-4 (doc/adr/0014)
DECOUPLE_BELOW_F = 10e-18


def extract(gds: Path, cell: str, schematic_cdl: Path, run_dir: Path, tie: dict | None = None,
            ground: str | None = None, reduce: bool = True, decouple_below: float = DECOUPLE_BELOW_F) -> Path:
    """Extract R and C of `cell` in `gds` with kpex (2.5D, RC, MIM blackboxed) and return
    `<run_dir>/<cell>_pex.spice`: `.SUBCKT <cell>` in the schematic CDL's pin order, kit
    devices as kit subcircuit instances, parasitics as Rpar_*/Cpar_*. The summary is
    written beside it (`load_summary(path)`).

    tie: {layout net: schematic net} for layout-only nets, e.g. {'sub!': 'VSS'} when no
    tap ties the substrate. ground: net counted as ground in the summary (default: the
    VSS/GND pin). decouple_below: see DECOUPLE_BELOW_F (0: every coupling kept).
    Raises NoKit when the kit, klayout or kpex is missing.
    """
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    r = run_kpex(Path(gds), cell, Path(schematic_cdl), run_dir, reduce)
    net_map = lvs_net_map(r["lvsdb"], cell)
    out = run_dir / f"{cell}_pex.spice"
    cmd_txt = " ".join(r["cmd"])
    summary = rewrite(r["netlist"], cell, Path(schematic_cdl), out, net_map=net_map, tie=tie,
                      ground=ground, header=f"kpex: {cmd_txt}",
                      bent_l=bent_rppd_probe(Path(schematic_cdl), run_dir), decouple_below=decouple_below)
    summary["kpex"] = {"cmd": cmd_txt, "seconds": r["seconds"], "netlist": str(r["netlist"]),
                       "log": str(r["log"]), "lvs_match": r["lvs_match"], "version": _kpex_version(),
                       "lvs_note": "kpex's own LVS runs without combining fingers and reports a mismatch on "
                                   "every clean block: recorded, not a gate (the kit LVS of the sign-off is)"}
    summary["library_read"] = library_check(r["netlist"], cell)
    summary_path(out).write_text(json.dumps(summary, indent=1, sort_keys=True))
    bad = extraction_failures(summary)
    if bad:
        raise PexError(f"extraction of {cell} ({out}) fails: " + "; ".join(bad))
    return out


def extraction_failures(summary: dict) -> list:
    """What fails an extraction: a schematic device missing from it, a layout device
    paired with none, a geometry that differs from the schematic's, a clamped R, a
    netlist that klayout.db reads otherwise than this module (library_check)."""
    out = []
    for k, what in (("missing_schematic", "schematic devices not extracted"),
                    ("unmatched_layout", "layout devices paired with no schematic device"),
                    ("geometry_mismatch", "geometry differs from the schematic")):
        if summary.get(k):
            out.append(f"{what}: {', '.join(summary[k][:5])}")
    if summary.get("r_clamped"):
        out.append(f"{summary['r_clamped']} parasitic R clamped")
    lib = summary.get("library_read")
    if not lib or not lib.get("ok"):
        out.append(f"klayout.db reads the extracted netlist otherwise: {lib}")
    return out


def library_check(netlist: Path, cell: str) -> dict:
    """The extracted netlist read by both readers, element by element: klayout.db's
    NetlistSpiceReader (the reader of record, read_extracted) and this module's
    parse_subckt. It must hold `.SUBCKT cell` with as many pins, and every R and C value
    and every kit device's w, l (and rppd's b) must be the same in both, in file order.
    A line one reader rejects, drops or reads otherwise is an error."""
    import klayout.db as kdb
    text = Path(netlist).read_text()
    try:
        pins, devs, elems = parse_subckt(text, cell)
    except ValueError as e:
        return {"ok": False, "why": f"necsa's reader: {e}"}
    kit = {m.upper() for m in MOS_MODELS | RES_MODELS | CAP_MODELS}
    seen = []

    class Delegate(kdb.NetlistSpiceReaderDelegate):
        def wants_subcircuit(self, name):
            return name.upper() in kit

        def element(self, circuit, el, name, model, value, nets, params):
            if circuit.name.upper() == cell.upper():
                seen.append((el.upper(), model.upper(), value, {k.lower(): v for k, v in dict(params).items()}))
            return True

    nl = kdb.Netlist()
    try:
        nl.read(str(netlist), kdb.NetlistSpiceReader(Delegate()))
    except Exception as e:
        return {"ok": False, "why": f"klayout.db's reader: {e}"}
    c = nl.circuit_by_name(cell.upper()) or nl.circuit_by_name(cell)
    if c is None:
        return {"ok": False, "why": f"klayout.db finds no .SUBCKT {cell}"}
    mine = [("R" if n[0] in "Rr" else "C", "", spice_num(v), {}) for n, _, _, v in elems]
    mine += [("X", d["model"].upper(), 0.0, {k: spice_num(d["params"][k]) for k in ("w", "l", "b")
                                             if k in d["params"]}) for d in devs if d["name"][:1] in "Xx"]
    theirs = [s for s in seen if s[0] in "RC"] + [s for s in seen if s[0] == "X"]
    out = {"pins": [len(pins), c.pin_count()], "elements": [len(elems), sum(s[0] in "RC" for s in seen)],
           "instances": [sum(d["name"][:1] in "Xx" for d in devs), sum(s[0] == "X" for s in seen)]}
    why = None
    if len(pins) != c.pin_count() or len(mine) != len(theirs):
        why = "the two readers disagree on the counts (necsa, klayout.db)"
    else:
        close = lambda a, b: abs(a - b) <= 1e-9 * max(abs(a), abs(b), 1e-30)
        for k, (a, b) in enumerate(zip(mine, theirs)):
            if a[0] != b[0] or a[1] != b[1] or not close(a[2], b[2] if a[0] != "X" else 0.0) or \
                    any(not close(v, b[3].get(p, float("nan"))) for p, v in a[3].items()):
                why = f"element {k}: necsa reads {a}, klayout.db {b}"
                break
    out["ok"] = why is None
    if why:
        out["why"] = why
    return out


def _kpex_version() -> str:
    try:
        exe = kpex_exe()
        p = subprocess.run([exe, "--version"], capture_output=True, text=True, stdin=subprocess.DEVNULL)
        return (p.stdout or p.stderr).strip().splitlines()[-1] if (p.stdout or p.stderr).strip() else ""
    except Exception:  # version is informative only
        return ""
