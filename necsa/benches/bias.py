"""Generated ngspice benches for the bias block (necsa.netlist.bias, doc/adr/0012).

The DUT is instantiated by pin order, `X1 vdd vss t0 t1 t2 t3 <cell>`, so the
schematic netlist and an extracted one with the same pins run through the same
decks. Internal nodes are read as x1.vn, x1.vp, x1.sx and devices as
@n.x1.x<inst>.n<model>[...]; every such read is guarded (`if length(..) > 0`), so
a netlist that names them otherwise gives NaN (or 0 for the start-up currents),
never a stale value. Currents are positive when sourced out of a tap. Every deck
ends with .control ... .endc and echoes RESULT lines (necsa.spice).

- run_dc: the four taps held at one voltage (Vt) through 0 V ammeters Vm0..Vm3.
  An op at the point's VDD with the taps at 0.55 V (a channel's ibias sits at the
  V_GS of its NMOS diode, ~0.5-0.6 V): supply current, power, core node voltages,
  the start-up's residual (MS1's current) and MS3's current (~0 once started),
  gm/Id of MN1 (its weak-inversion slope) and of MT0 (its mismatch). Then
  `dc Vt 0.3 0.8 0.25`: each tap's current at 0.3, 0.55 and 0.8 V (the range
  the taps must hold, the output resistance of the tap), and `dc Vdd 1.08 1.32 0.12`
  with the taps at 0.55 V: the supply sensitivity (I(1.32) - I(1.08)) / I(1.2) /
  0.24 V in %/V; then `ac` with 1 V of AC on VDD: the small-signal sensitivity
  dI/dVDD / I at the point's own VDD (supply_sens_ac_pct_per_V, its check). With mismatch=True and a seed the MOS mismatch is drawn
  (setseed, mc_source) before the op; the netlist must carry mm_ok=1
  (bias().spice(mismatch=True)) and the sections be the *_mismatch ones.
- run_startup: each tap loaded as a channel loads it (channel_load) through a 0 V
  ammeter, and a transient from an unpowered or a dead state:
    ramp        VDD ramps 0 -> vdd in `ramp`, from the all-zero op at t = 0;
    zero_state  VDD already up, the core held off (.ic vp at VDD, vn and every
                other node at 0; the op holds them there, the transient releases
                them): only the start-up can leave this state;
    all_zero    VDD up, every node (pins and internal) at 0 V, likewise.
  A separate op with the same loads gives each tap's DC value i_dc. t_settle is
  the last time any tap is outside +/-2 % of its own DC value (interpolated at
  the band edge; 0 if it never leaves the band). A tap that never reaches its
  band (the last sample outside it) gives t_settle = t_stop: it fails any limit.
  For ramps the gate is settle_ratio = max(0, t_settle - ramp) / ramp <= 5
  ("within 2 % before five ramp times have passed after the ramp"). ngspice's own
  `meas tran ... when i(Vm<k>)=<level> cross=LAST` of the 0.98 and 1.02 band edges
  gives the independent reading t_settle_meas (max over taps and edges; 0 where a
  tap crosses neither edge -- also when it never gets there, which t_settle
  reports as t_stop). The transients integrate by Gear: the trapezoidal default
  leaves a step-to-step ringing of a start from a held state (+/-0.3 % at -40 C) to the end.
- run_mc: run_dc's op only (taps at 0.55 V) with mismatch drawn by seed: the four
  tap currents (their spread about their own mean is the tap mirrors' mismatch,
  the common vp cancels) and gm/Id of MT0 (for the Pelgrom estimate).
"""
import math
import re
from pathlib import Path

from .. import spice
from .channel import channel_load, mos_vec, waveform

PIN_ORDER = "vdd vss t0 t1 t2 t3"
TAPS = ("t0", "t1", "t2", "t3")
NMOS, PMOS = "sg13_lv_nmos", "sg13_lv_pmos"
INTERNAL = ("vn", "vp", "sx", "rs")     # the schematic's internal nodes (.ic of the start-up runs)

V_TAP = 0.55                    # V: a channel's ibias (its NMOS diode's V_GS) at typical
V_TAP_SWEEP = (0.3, 0.8, 0.25)  # the range each tap must hold, three points
VDD_SWEEP = (1.08, 1.32, 0.12)  # the supply range of the spec (1.2 V +/-10 %), three points
BAND = 0.02                     # a tap has settled within +/-2 % of its DC value
RAMP_RATIO_MAX = 5.0            # the gate: settled within five ramp times after the ramp
# ramp runs: 7 ramp times, so a tap settling at the gate (ratio 5: t = 6 ramp) is
# seen with one ramp time of margin, and one that never settles reads ratio 6 (> 5);
# tstep ramp/200 and at most ramp/100 per step: >= 700 points whatever the ramp,
# a settle-time resolution of 1 % of the ramp (0.01 in the ratio)
RAMP_STOP = 7.0
RAMP_TSTEP = 1 / 200
RAMP_TMAX = 1 / 100
# zero-state runs: 20 us is four times the 5 us start-up limit, so a slow start
# (the missing start-up: tens of us at -40 C) reads as a time past the limit or
# as never (t_stop); the core slews vp's ~5 pF at ~8 uA in ~1 us, so 20 ns steps
# (>= 1000 points) resolve it
ZERO_STOP = 20e-6
ZERO_TSTEP = 50e-9
ZERO_TMAX = 20e-9


def _sections(corner, mismatch: bool) -> str:
    """.lib lines; a sections dict is taken as given, with _mismatch added to any
    section that lacks it when mismatch is asked (RES, CAP too)."""
    if isinstance(corner, dict) and mismatch:
        corner = {k: (v if v.endswith("_mismatch") else v + "_mismatch") for k, v in corner.items()}
        return spice.lib_lines(corner, False)
    return spice.lib_lines(corner, mismatch and not isinstance(corner, dict))


def _guard(name: str, expr: str, absent="nan") -> str:
    """Echo expr as RESULT name, or `absent` (NaN) when the vector is not there (a
    netlist that names the node or device otherwise): never a stale value, never a 0
    that a missing device would read as; necsa.spice.run refuses the NaN."""
    return (f"if length({expr}) > 0\n{spice.echo(name, expr)}\nelse\n"
            f"echo \"RESULT {name} {absent}\"\nend")


def _frame(dut_file, cell, corner, temp, vdd, taps: str, mismatch=False) -> str:
    return f"""* necsa bias bench ({cell}, corner {corner}, {temp} C, VDD {vdd} V)
{_sections(corner, mismatch)}
.include {Path(dut_file).resolve()}
.temp {temp}
Vdd vdd 0 {vdd}
Vss vss 0 0
{taps}X1 {PIN_ORDER} {cell}
"""


def extracted(dut_file) -> bool:
    """An extracted netlist (necsa.signoff.pex writes its rppd with postsim=1)."""
    return bool(re.search(r"^X\S+\s.*\brppd\b.*postsim", Path(dut_file).read_text(), re.M | re.I))


def inst(dut_file, name: str) -> str:
    """A device's instance name in a netlist file: X<name> in the generated netlist,
    XM<name> (its first finger, __f0, when the device has fingers) in an extracted one
    (necsa.signoff.pex writes the CDL prefix M and one line per finger)."""
    text = Path(dut_file).read_text()
    if not extracted(dut_file):
        return f"X{name}"
    m = re.search(rf"^(XM{name}(?:__f0)?)\s", text, re.M | re.I)
    return m.group(1) if m else f"XM{name}"


def _op_reads(dut_file) -> str:
    """The op figures both run_dc and run_mc read."""
    gm_id = lambda inst, model: (f"{mos_vec(inst, model, 'gm')}/abs({mos_vec(inst, model, 'ids')})")
    return "\n".join([
        spice.echo("idd", "-i(Vdd)"),
        *(spice.echo(f"i_{t}", f"i(Vm{k})") for k, t in enumerate(TAPS)),
        _guard("v_vn", "v(x1.vn)"), _guard("v_vp", "v(x1.vp)"), _guard("v_sx", "v(x1.sx)"),
        _guard("i_ms1", f"abs({mos_vec(inst(dut_file, 'MS1'), PMOS, 'ids')})"),
        _guard("i_ms3", f"abs({mos_vec(inst(dut_file, 'MS3'), NMOS, 'ids')})"),
        _guard("gm_id_mn1", gm_id(inst(dut_file, "MN1"), NMOS)),
        _guard("gm_id_mt0", gm_id(inst(dut_file, "MT0"), PMOS)),
    ])


def dc_deck(dut_file, cell, corner, temp, vdd, mismatch=False, seed=None, sweeps=True) -> str:
    taps = f"Vt tap 0 {V_TAP}\n" + "".join(f"Vm{k} {t} tap 0\n" for k, t in enumerate(TAPS))
    mc = f"setseed {seed}\nmc_source\n" if (mismatch and seed is not None) else ""
    body = [mc + "op", _op_reads(dut_file)]
    if sweeps:
        a, b, s = V_TAP_SWEEP
        body.append(f"dc Vt {a} {b} {s}")
        body += [spice.echo(f"sw_{t}_{j}", f"i(Vm{k})[{j}]") for k, t in enumerate(TAPS) for j in range(3)]
        a, b, s = VDD_SWEEP
        body.append(f"dc Vdd {a} {b} {s}")
        body += [spice.echo(f"sv_{t}_{j}", f"i(Vm{k})[{j}]") for k, t in enumerate(TAPS) for j in range(3)]
        # the small-signal supply sensitivity at the point's own VDD (an independent
        # reading of the sweep's slope): 1 V of AC on VDD, each tap's current at 10 Hz
        body.append("ac lin 1 10 10")
        body += [spice.echo(f"ac_{t}", f"real(i(Vm{k}))") for k, t in enumerate(TAPS)]
    frame = _frame(dut_file, cell, corner, temp, vdd, taps, mismatch)
    if sweeps:
        frame = frame.replace(f"Vdd vdd 0 {vdd}\n", f"Vdd vdd 0 DC {vdd} AC 1\n")
    return frame + ".control\n" + "\n".join(body) + "\n.endc\n.end\n"


def _points(sweep):
    a, b, s = sweep
    return [round(a + j * s, 6) for j in range(int(round((b - a) / s)) + 1)]


def run_dc(dut_file, cell, run_dir, corner="typical", temp=27.0, vdd=1.2, mismatch=False, seed=None,
           sweeps=True) -> dict:
    """DC figures of the bias block at one point (see the module docstring).

    Returns i_tap {"t0@0.3V": A, ...} (4 taps x 0.3/0.55/0.8 V), i_tap_vdd
    {"t0@1.08V": A, ...} (taps at 0.55 V, VDD 1.08/1.2/1.32 V),
    supply_sens_pct_per_V {"t0": %/V, ...}, i_op {"t0": A} (op at VDD=vdd, taps at
    0.55 V), idd (A, the block's whole supply current incl. the taps), power (W),
    v_vn, v_vp, v_sx (V), i_ms1 (A, start-up residual; NaN without MS1), i_ms3 (A),
    gm_id_mn1, gm_id_mt0 (1/V; NaN when the netlist names them otherwise).
    sweeps=False: the op only (Monte Carlo)."""
    r = spice.run(dc_deck(dut_file, cell, corner, temp, vdd, mismatch, seed, sweeps), Path(run_dir), "dc")
    return _dc_out(r, temp, vdd, sweeps, seed)


def dc_group_deck(dut_file, cell, corner, points) -> str:
    """dc_deck's analyses at several (temp, vdd) points of one corner in one ngspice
    run: before each point's analyses the temperature is set (`option temp`) and
    VDD altered; each point's RESULT names start with its index and a dot."""
    t0, v0 = points[0]
    deck = dc_deck(dut_file, cell, corner, t0, v0)
    head, body = deck.split(".control\n", 1)
    body = body.rsplit(".endc", 1)[0]
    ctrl = ".control\n"
    for k, (temp, vdd) in enumerate(points):
        ctrl += f"option temp={temp:g}\nalter vdd dc = {vdd:g}\n"
        ctrl += body.replace('echo "RESULT ', f'echo "RESULT {k}.')
    return head + ctrl + ".endc\n.end\n"


def run_dc_group(dut_file, cell, run_dir, corner, points) -> list:
    """run_dc's figures at each (temp, vdd) of `points` (one corner), in one ngspice
    run (dc_group_deck; logged as one dc run per point): the corner's models are
    read once instead of once per point."""
    r = spice.run(dc_group_deck(dut_file, cell, corner, points), Path(run_dir), "dc", analyses=len(points))
    out = []
    for k, (temp, vdd) in enumerate(points):
        rk = {name[len(f"{k}."):]: v for name, v in r.items() if name.startswith(f"{k}.")}
        out.append(_dc_out(rk, temp, vdd, True, None))
    return out


def _dc_out(r: dict, temp, vdd, sweeps, seed) -> dict:
    out = {k: r[k] for k in ("idd", "v_vn", "v_vp", "v_sx", "i_ms1", "i_ms3", "gm_id_mn1", "gm_id_mt0")}
    out["power"] = r["idd"] * vdd
    out["i_op"] = {t: r[f"i_{t}"] for t in TAPS}
    if sweeps:
        vt, vd = _points(V_TAP_SWEEP), _points(VDD_SWEEP)
        out["i_tap"] = {f"{t}@{v:g}V": r[f"sw_{t}_{j}"] for t in TAPS for j, v in enumerate(vt)}
        out["i_tap_vdd"] = {f"{t}@{v:g}V": r[f"sv_{t}_{j}"] for t in TAPS for j, v in enumerate(vd)}
        span = vd[-1] - vd[0]
        out["supply_sens_pct_per_V"] = {
            t: (r[f"sv_{t}_2"] - r[f"sv_{t}_0"]) / r[f"sv_{t}_1"] / span * 100 for t in TAPS}
        out["supply_sens_ac_pct_per_V"] = {t: r[f"ac_{t}"] / r[f"i_{t}"] * 100 for t in TAPS}
    out.update(vdd=vdd, temp=temp)
    if seed is not None:
        out["seed"] = seed
    return out


def run_mc(dut_mm, cell, run_dir, sections, temp=27.0, vdd=1.2, seed=1) -> dict:
    """One Monte Carlo draw (seed) of the mismatch netlist dut_mm (mm_ok=1) at the
    *_mismatch sections: i_tap {"t0": A, ...} with the taps at 0.55 V, gm_id_mt0,
    plus run_dc's op figures."""
    r = run_dc(dut_mm, cell, run_dir, sections, temp, vdd, mismatch=True, seed=seed, sweeps=False)
    r["i_tap"] = dict(r["i_op"])
    return r


# --- start-up -----------------------------------------------------------------
def _loads() -> str:
    """Each tap t<k> loaded as a channel's ibias loads it, through a 0 V ammeter
    Vm<k> into the load node l<k> (the load's other drains on Vddl)."""
    return ("".join(f"Vm{k} {t} l{k} 0\n" for k, t in enumerate(TAPS))
            + "".join(channel_load(f"l{k}") for k in range(len(TAPS))))


def startup_op_deck(dut_file, cell, corner, temp, vdd) -> str:
    """The DC value of each loaded tap at VDD = vdd (the band's centre)."""
    taps = f"Vddl vddl 0 {vdd}\n" + _loads()
    body = ["op", *(spice.echo(f"i_{t}", f"i(Vm{k})") for k, t in enumerate(TAPS)),
            _guard("i_ms1", f"abs({mos_vec(inst(dut_file, 'MS1'), PMOS, 'ids')})")]
    return _frame(dut_file, cell, corner, temp, vdd, taps) + ".control\n" + "\n".join(body) + "\n.endc\n.end\n"


def _timing(mode, ramp):
    if mode == "ramp":
        if not ramp or ramp <= 0:
            raise ValueError("mode 'ramp' needs ramp > 0 (s)")
        return ramp * RAMP_TSTEP, ramp * RAMP_STOP, ramp * RAMP_TMAX
    if mode in ("zero_state", "all_zero"):
        return ZERO_TSTEP, ZERO_STOP, ZERO_TMAX
    raise ValueError(f"unknown start-up mode {mode!r} (ramp, zero_state, all_zero)")


def subckt_nodes(dut_file, cell) -> set:
    """The internal nodes of subcircuit `cell` in a netlist file (the pins left out):
    every node of its device and parasitic lines."""
    text = Path(dut_file).read_text()
    nodes, pins, inside = set(), set(), False
    for line in text.splitlines():
        t = line.split()
        if not t or t[0].startswith("*"):
            continue
        if t[0].upper() == ".SUBCKT" and t[1] == cell:
            inside, pins = True, set(t[2:])
            continue
        if inside and t[0].upper().startswith(".ENDS"):
            break
        if inside and t[0][:1].upper() in "XRCM":
            n_nodes = {"R": 2, "C": 2}.get(t[0][:1].upper())
            if n_nodes is None:      # X/M: the nodes run up to the model name (the first token with '=' after it)
                k = next((i for i, x in enumerate(t) if "=" in x), len(t))
                n_nodes = max(k - 2, 0)
            nodes.update(t[1:1 + n_nodes])
    return {n for n in nodes - pins if n not in ("0",)}


def startup_deck(dut_file, cell, corner, temp, mode, i_dc: dict, ramp=None, vdd=1.2,
                 internal=INTERNAL) -> str:
    tstep, tstop, tmax = _timing(mode, ramp)
    taps = f"Vddl vddl 0 {vdd}\n" + _loads()
    frame = _frame(dut_file, cell, corner, temp, vdd, taps)
    if mode == "ramp":
        frame = frame.replace(f"Vdd vdd 0 {vdd}\n", f"Vdd vdd 0 PWL(0 0 {ramp:.6g} {vdd})\n")
    else:
        # zero_state: vp at VDD (the PMOS off), vn and all else at 0 (the NMOS off);
        # all_zero: every node at 0. Absent internal nodes are ignored by ngspice.
        # every node of the DUT: an extracted netlist splits a net into sub-nodes
        # (vp, vp.P5.nSD, ...), each of which must start in the state
        # (the supply's own sub-nodes are at VDD: VDD is up)
        net = lambda n, name: n == name or n.startswith(name + ".")
        nodes = set(internal) | subckt_nodes(dut_file, cell)
        ic = {f"x1.{n}": (vdd if net(n, "vdd") or (mode == "zero_state" and net(n, "vp")) else 0.0)
              for n in sorted(nodes)}
        ic.update({t: 0.0 for t in TAPS})
        ic.update({f"l{k}": 0.0 for k in range(len(TAPS))})
        # no `uic`: the op holds every node at its .ic and solves the rest (device
        # internals, parasitic sub-nodes) to a consistent state, which the transient
        # then releases; with uic the first step shares charge across the parasitic
        # capacitances of an extracted netlist and starts from no defined state
        frame += ".ic " + " ".join(f"v({n})={v:g}" for n, v in ic.items()) + "\n"
    meas = []
    for k, t in enumerate(TAPS):
        for tag, f in (("lo", 1 - BAND), ("hi", 1 + BAND)):
            v = f"ts_{t}_{tag}"
            # preset: a failed meas (the level never crossed) leaves the preset 0
            meas += [f"let {v} = 0",
                     f"meas tran {v} when i(Vm{k})={f * i_dc[t]:.6e} cross=LAST",
                     spice.echo(v, v)]
    save = " ".join([f"i(Vm{k})" for k in range(len(TAPS))] + [
        "v(vdd)", "v(x1.vn)", "v(x1.vp)", "v(x1.sx)",
        mos_vec(inst(dut_file, "MS1"), PMOS, "ids"), mos_vec(inst(dut_file, "MS3"), NMOS, "ids")])
    last = "[length(time)-1]"
    # Gear integration: with the trapezoidal default a start from a held state leaves an
    # undamped step-to-step ringing of the capacitive currents (seen: +/-0.3 % of
    # the tap current at -40 C, alternating each step for the whole run)
    # KLU on an extracted DUT: the matched layout's RC network made SPARSE's factoring
    # the larger part of a run (doc/adr/0014: 2.7 -> 1.5 s, the same figures)
    body = ["option method=gear", *(["option klu"] if extracted(dut_file) else []),
            f"save {save}",
            f"tran {tstep:.6g} {tstop:.6g} 0 {tmax:.6g}",
            *meas,
            *(spice.echo(f"end_{t}", f"i(Vm{k}){last}") for k, t in enumerate(TAPS)),
            _guard("i_ms1_end", f"abs({mos_vec(inst(dut_file, 'MS1'), PMOS, 'ids')}{last})"),
            _guard("i_ms3_end", f"abs({mos_vec(inst(dut_file, 'MS3'), NMOS, 'ids')}{last})"),
            spice.echo("t_stop", f"{tstop:.6g}"),
            spice.echo("n_points", "length(time)"),
            # the tap currents and VDD always exist; `write` fails on any vector that
            # is not there, so the core's nodes go to a second file when they are
            "write tran.raw " + " ".join(f"i(Vm{k})" for k in range(len(TAPS))) + " v(vdd)",
            "if length(v(x1.sx)) > 0\nwrite core.raw v(x1.vn) v(x1.vp) v(x1.sx)\nend"]
    return frame + ".control\n" + "\n".join(body) + "\n.endc\n.end\n"


def settle_time(t, i, i_dc, band=BAND) -> float:
    """The last time i(t) is outside +/-band of i_dc, interpolated at the band edge it
    crossed last; 0 if never outside; t[-1] if the last sample is outside (never
    settled). A DC value of zero has no band: never settled."""
    import numpy as np
    t = np.asarray(t, float); i = np.asarray(i, float)
    if not (i_dc > 0 and math.isfinite(i_dc)):
        return float(t[-1])
    lo, hi = (1 - band) * i_dc, (1 + band) * i_dc
    inside = (i >= lo) & (i <= hi)
    if not inside[-1]:
        return float(t[-1])
    out = np.nonzero(~inside)[0]
    if out.size == 0:
        return 0.0
    j = int(out[-1])
    edge = hi if i[j] > hi else lo
    return float(t[j] + (edge - i[j]) * (t[j + 1] - t[j]) / (i[j + 1] - i[j]))


def startup_op(dut_file, cell, run_dir, corner="typical", temp=27.0, vdd=1.2) -> dict:
    """The loaded taps' DC values (i_<tap>, A) and MS1's residual (i_ms1) at VDD =
    vdd: the centre of every start-up run's band at this corner and temperature."""
    return spice.run(startup_op_deck(dut_file, cell, corner, temp, vdd), Path(run_dir), "op")


def run_startup(dut_file, cell, run_dir, corner="typical", temp=27.0, mode="ramp", ramp=None, vdd=1.2,
                internal=INTERNAL, op=None) -> dict:
    """Start-up of the loaded bias block (see the module docstring). Returns
    i_dc {t0..t3} (A, the op), t_settle (s, from the waveform, python), settle_ratio
    (ramps: max(0, t_settle - ramp)/ramp, gate <= 5; NaN for the zero modes),
    t_settle_tap {t0..}, t_settle_meas (s, ngspice's meas, max over taps and band
    edges; 0 when no tap crosses an edge), t_settle_meas_tap {t0..}, i_end {t0..}
    (A, the last sample), i_ms1_end, i_ms3_end (A; NaN without the device),
    i_ms1_dc (A, the op's residual), t_stop (s), step (s, the max time step), settled
    (1.0 if every tap ended inside its band, else 0.0). op: startup_op's result at the
    same DUT, corner, temperature and supply, shared by the runs there (else solved
    here)."""
    run_dir = Path(run_dir)
    op = op or startup_op(dut_file, cell, run_dir / "op", corner, temp, vdd)
    i_dc = {t: op[f"i_{t}"] for t in TAPS}
    r = spice.run(startup_deck(dut_file, cell, corner, temp, mode, i_dc, ramp, vdd, internal),
                  run_dir / "tran", "tran")
    ts_tap = {}
    for k, tap in enumerate(TAPS):
        t, i = waveform(run_dir / "tran" / "tran.raw", f"i(vm{k})")
        ts_tap[tap] = settle_time(t, i, i_dc[tap])
    t_settle = max(ts_tap.values())
    meas_tap = {tap: max(r[f"ts_{tap}_lo"], r[f"ts_{tap}_hi"]) for tap in TAPS}
    _, _, tmax = _timing(mode, ramp)
    out = {
        "mode": mode, "ramp": ramp if ramp else float("nan"), "temp": temp, "vdd": vdd,
        "i_dc": i_dc, "i_ms1_dc": op["i_ms1"],
        "t_settle": t_settle, "t_settle_tap": ts_tap,
        "settle_ratio": max(0.0, t_settle - ramp) / ramp if mode == "ramp" else float("nan"),
        "t_settle_meas": max(meas_tap.values()), "t_settle_meas_tap": meas_tap,
        "i_end": {t: r[f"end_{t}"] for t in TAPS},
        "i_ms1_end": r["i_ms1_end"], "i_ms3_end": r["i_ms3_end"],
        "t_stop": r["t_stop"], "step": tmax, "n_points": r["n_points"],
        "settled": float(t_settle < r["t_stop"]),
    }
    return out
