"""Generated ngspice benches for one channel (ideal sources live only here).

Every bench instantiates the DUT subcircuit by pin order
(vdd vss ibias in csa out), so the schematic netlist and the extracted one run
through the same deck. Results come back as RESULT lines (necsa.spice).

The DUT is a netlist file (the channel fed by an ideal reference source of
cond.i_ref) or a System: the channel fed through tap t0 by the bias block
(necsa_bias), whose other three taps are loaded as a channel loads them
(channel_load), the bias block on its own supply source Vddb at the same voltage,
so the channel's power row can take a quarter of the bias block's current.

Conventions (the spec's conditions):
- the detector is C_det (5 pF) from `in` to ground; charge arrives as a current
  pulse that pulls electrons into `in` (I x T, default 80 nA x 40 ns = 3.2 fC);
- the shaper output pulse is negative-going: gain is |V_peak - V_base| / Q;
- peaking time is measured from the charge centroid (pulse middle) to the peak.
"""
from dataclasses import dataclass, replace
from pathlib import Path

from .. import spice
from ..netlist.channel import ChannelParams

Q_E = 1.602176634e-19
AMP_MIN = 1e-3      # V: a smaller shaper pulse is "no pulse" (its peaking time is not measured)
PIN_ORDER = "vdd vss ibias in csa out"


@dataclass
class Conditions:
    vdd: float = 1.2
    c_det: float = 5e-12
    i_ref: float = ChannelParams.i_ref   # the reference the channel was sized for
    i_pulse: float = 80e-9
    t_pulse: float = 40e-9
    t0: float = 1e-6           # pulse start (the run starts from the op point)
    t_stop: float = 7e-6       # peak by ~t0 + 2 us; the rest shows the return to baseline
    # largest time step: 1/60 of the shortest peaking time at the corners (1.2 us); the
    # 40 ns pulse's edges are breakpoints, held whatever the step. 10 ns gave the same
    # gain and peaking to 4e-5 and INL to 0.13 %, in 1.7x the time; 40 ns moved
    # INL by 2 % (doc/adr/0014)
    t_max_step: float = 20e-9
    c_load: float = 1e-12      # probe/next-stage load at out
    temp: float = 27.0
    i_leak: float = 0.0        # detector leakage (A) drawn from `in`, the signal's polarity
                               # (electrons into the anode); negative: the opposite polarity
    shot: bool = True          # .noise: the leakage's shot noise 2 q |I| into `in`
    klu: bool = False          # KLU solver (.options klu): an extracted netlist's op and
                               # transient in about half the time, the same figures
                               # (doc/adr/0014); ngspice's .noise refuses it
    nodeset: str = ""          # a .nodeset file of this point's op (run_op): every deck of
                               # the point starts its op from the solved one (doc/adr/0014)


@dataclass(frozen=True)
class System:
    """The channel netlist fed by the bias block's netlist through tap t0 (both
    schematic, or both extracted at one RC corner)."""
    channel: Path
    bias: Path
    bias_cell: str = "necsa_bias"


def channel_file(dut) -> Path:
    """The channel netlist of a DUT (a file, or a System)."""
    return Path(dut.channel if isinstance(dut, System) else dut)


BIAS_TAPS = ("ibias", "t1", "t2", "t3")     # t0 is the channel's ibias node


def channel_load(node: str, subckt=None, prefix="XL") -> str:
    """What a channel's `ibias` pin hangs on a tap, as bench lines on `node`: every
    MOS of the channel whose gate or drain is on ibias, the diode-connected ones as
    diodes on the node (they take the tap current), the others with their gates on
    the node and their drains on the bench's own supply vddl (their gate load; what
    they draw is the other channels' and is counted nowhere)."""
    from ..netlist.channel import channel
    s = subckt or channel()
    out = []
    for d in s.devices:
        if d.kind not in ("nmos", "pmos") or "ibias" not in (d.nodes[0], d.nodes[1]):
            continue
        dn = node if d.nodes[0] == "ibias" else "vddl"
        src = {"vss": "vss", "vdd": "vddl"}.get(d.nodes[2], "vss")
        out.append(f"{prefix}{node}_{d.name} {dn} {node} {src} {src} {d.model} {d.param_text()}")
    return "\n".join(out) + "\n"


def _reference(dut, cond: Conditions) -> str:
    """The channel's reference: an ideal source of cond.i_ref, or the bias block."""
    if not isinstance(dut, System):
        return f"Ib vdd ibias {cond.i_ref}\n"
    loads = "".join(channel_load(t) for t in BIAS_TAPS[1:])
    return (f".include {Path(dut.bias).resolve()}\n"
            f"Vddb vddb 0 {cond.vdd}\nVddl vddl 0 {cond.vdd}\n"
            f"XB vddb vss {' '.join(BIAS_TAPS)} {dut.bias_cell}\n" + loads)


def _frame(dut_file, cell: str, corner, cond: Conditions, extra: str, mismatch=False) -> str:
    solver = ".options klu\n" if cond.klu else ""
    return f"""* necsa channel bench ({cell}, corner {corner})
{solver}{spice.lib_lines(corner, mismatch)}
.include {channel_file(dut_file).resolve()}
.temp {cond.temp}
Vdd vdd 0 {cond.vdd}
Vss vss 0 0
{_reference(dut_file, cond)}Cdet in 0 {cond.c_det}
Cl out 0 {cond.c_load}
{_leak(cond)}X1 {PIN_ORDER} {cell}
{f".include {Path(cond.nodeset).resolve()}" if cond.nodeset else ""}
{extra}
"""


def op_deck(dut_file, cell, corner="typical", cond=None) -> str:
    """The operating point of a bench frame, every node written to op.raw (binary)."""
    cond = replace(cond or Conditions(), nodeset="")
    ctrl = f""".control
op
write op.raw all
{spice.echo('power', power_expr(dut_file, cond.vdd))}
.endc
.end
"""
    return _frame(dut_file, cell, corner, cond, "") + ctrl


def nodeset_lines(raw_file) -> str:
    """.nodeset lines of every circuit node of an op.raw (read by spicelib), to full
    precision; the models' internal nodes (named with '#') are left to the solver."""
    from spicelib import RawRead
    raw = RawRead(str(raw_file), verbose=False)
    out = []
    for name in raw.get_trace_names():
        if not (name.startswith("v(") and name.endswith(")")) or "#" in name:
            continue
        v = raw.get_trace(name).get_wave()[0]
        out.append(f".nodeset v({name[2:-1]})={float(getattr(v, 'real', v)):.15g}")
    return "\n".join(out) + "\n"


def run_op(dut_file, cell, run_dir, corner="typical", cond=None) -> dict:
    """Solve a point's operating point once, the way its benches' own ops solve it
    (the same frame, solver and gmin stepping), and write it as `op.nodeset` beside:
    every bench of the point includes it (Conditions.nodeset), so its op starts at
    the solution and converges in a few iterations instead of a gmin stepping that
    takes half of an extracted transient (doc/adr/0014). Returns the op's results
    and "nodeset" (the file)."""
    run_dir = Path(run_dir)
    r = spice.run(op_deck(dut_file, cell, corner, cond), run_dir, "op")
    ns = run_dir / "op.nodeset"
    ns.write_text(f"* the op of {run_dir.parent.name} (necsa.benches.channel.run_op)\n"
                  + nodeset_lines(run_dir / "op.raw"))
    (run_dir / "op.raw").unlink()
    r["nodeset"] = str(ns)
    return r


def power_expr(dut, vdd: float, i_vdd="i(Vdd)", i_vddb="i(Vddb)") -> str:
    """The channel's power (W) as an ngspice expression: its own supply current plus,
    fed by the bias block, a quarter of the bias block's (which sources four taps);
    fed by the ideal source, that source's current comes from Vdd already."""
    share = f"+{i_vddb}/4" if isinstance(dut, System) else ""
    return f"-({i_vdd}{share})*{vdd}"


def mos_vec(inst: str, model: str, param: str) -> str:
    """ngspice's op vector of a kit MOS inside the DUT (X1) of a bench frame: inst is
    its instance line's name as in the netlist (e.g. XM1, XMM1__f0), model its kit
    model (the OSDI device sits in the model subcircuit as n<model>)."""
    return f"@n.x1.{inst.lower()}.n{model}[{param}]"


def _leak(cond: Conditions) -> str:
    """Detector leakage: a DC current drawn from `in` (the signal current's direction)."""
    return f"Ileak in 0 DC {cond.i_leak:.6g}\n" if cond.i_leak else ""


def shot_noise_lines(cond: Conditions) -> str:
    """The leakage's shot noise 2 q |I| as a noise current into `in` (.noise only):
    the thermal noise 4kT/R of a lone 1 ohm resistor, turned into a current by a
    VCCS of gain sqrt(2 q |I| / (4 k T R)) at the bench temperature."""
    if not cond.i_leak or not cond.shot:
        return ""
    k_b = 1.380649e-23
    t_k = cond.temp + 273.15
    g = (2 * Q_E * abs(cond.i_leak) / (4 * k_b * t_k * 1.0)) ** 0.5
    return f"Rshot nshot 0 1\nGshot in 0 nshot 0 {g:.6g}\n"


def _pulse(cond, i_pk) -> str:
    """The charge pulse's PULSE parameters: i_pk for t_pulse from t0, 1 ns edges."""
    return f"0 {i_pk:.6g} {cond.t0} 1n 1n {cond.t_pulse - 1e-9:.6g} 1"


def tran_deck(dut_file, cell, corner="typical", cond=None, charge=None, mismatch=False, seed=None) -> str:
    """Step-charge transient; charge (C) scales the pulse current at fixed width."""
    cond = cond or Conditions()
    i_pk = cond.i_pulse if charge is None else charge / cond.t_pulse
    mc = f"setseed {seed}\nmc_source\n" if seed is not None else ""
    ctrl = f".control\n{mc}" + _tran_control(dut_file, cond, i_pk * cond.t_pulse) + ".endc\n.end\n"
    return _frame(dut_file, cell, corner, cond, f"Iq in 0 PULSE({_pulse(cond, i_pk)})", mismatch) + ctrl


def inl_deck(dut_file, cell, corner="typical", cond=None, charges=()) -> str:
    """One transient per charge (C) in one ngspice run: the pulse source is altered
    between them, so the deck is read and its op solved once for them all; each
    writes inl_<k>.raw and its RESULT names end in .<k>."""
    cond = cond or Conditions()
    ctrl = ".control\n"
    for k, q in enumerate(charges):
        if k:
            ctrl += f"alter @iq[pulse] = [ {_pulse(cond, q / cond.t_pulse)} ]\n"
        ctrl += _tran_control(dut_file, cond, q, f".{k}", f"inl_{k}.raw")
    src = f"Iq in 0 PULSE({_pulse(cond, charges[0] / cond.t_pulse)})"
    return _frame(dut_file, cell, corner, cond, src) + ctrl + ".endc\n.end\n"


def _tran_control(dut_file, cond, q, tag="", raw="tran.raw") -> str:
    """The control lines of one step-charge transient of charge q: the run, its
    measures (RESULT names ending in tag) and its waveforms (into raw)."""
    tc = cond.t0 + cond.t_pulse / 2
    echo = lambda name, expr: spice.echo(name + tag, expr)
    return f"""tran 5n {cond.t_stop} 0 {cond.t_max_step:g}
let base = v(out)[0]
meas tran vbase find v(out) at={cond.t0 - 0.1e-6}
meas tran vpk min v(out) from={cond.t0} to={cond.t_stop}
meas tran cbase find v(csa) at={cond.t0 - 0.1e-6}
meas tran cpk max v(csa) from={cond.t0} to={cond.t0 + 1e-6}
meas tran inbase find v(in) at={cond.t0 - 0.1e-6}
meas tran iddq find i(Vdd) at={cond.t0 - 0.1e-6}
{"meas tran iddb find i(Vddb) at=" + format(cond.t0 - 0.1e-6, "g") if isinstance(dut_file, System) else "let iddb = 0"}
{echo('q', f'{q:.6g}')}
{echo('t_centroid', f'{tc:.6g}')}
{echo('v_base', 'vbase')}
{echo('amp_meas', 'vbase-vpk')}
{echo('csa_amp', 'cpk-cbase')}
{echo('v_in', 'inbase')}
{echo('v_csa', 'cbase')}
{echo('power', power_expr(dut_file, cond.vdd, 'iddq', 'iddb'))}
{echo('idd_channel', '-iddq')}
{echo('idd_bias', '-iddb')}
write {raw} v(out) v(csa) v(in)
"""


def noise_deck(dut_file, cell, corner="typical", cond=None, f_lo=1.0, f_hi=1e8, pts_dec=20) -> str:
    """Output noise at `out`, integrated over f_lo..f_hi (V rms), plus the input-referred
    current spectrum (inoise) integral: ENC follows with the transient gain."""
    # the default solver: ngspice's .noise does not run with KLU; and no separate .op
    # before it (the noise analysis solves its own: a second one doubled the run time
    # of an extracted netlist, whose op takes most of it)
    cond = replace(cond or Conditions(), klu=False)
    src = "Iq in 0 DC 0 AC 1\n" + shot_noise_lines(cond)
    ctrl = f""".control
noise v(out) Iq dec {pts_dec} {f_lo} {f_hi} 1
setplot noise2
{spice.echo('onoise_total', 'onoise_total')}
print all
setplot noise1
wrdata noise.txt onoise_spectrum
.endc
.end
"""
    return _frame(dut_file, cell, corner, cond, src) + ctrl


def power_deck(dut_file, cell, corner="typical", cond=None) -> str:
    """Quiescent supply power: VDD current, including the reference current the
    bench's source draws from VDD on the channel's behalf."""
    cond = cond or Conditions()
    ctrl = f""".control
op
{spice.echo('idd', '-i(Vdd)')}
{spice.echo('power', power_expr(dut_file, cond.vdd))}
.endc
.end
"""
    return _frame(dut_file, cell, corner, cond, "") + ctrl


def waveform(raw_file, trace):
    """(time, values) of one trace of an ngspice binary .raw file, read by spicelib."""
    import numpy as np
    from spicelib import RawRead
    raw = RawRead(str(raw_file), verbose=False)
    return np.abs(raw.get_trace("time").get_wave()), raw.get_trace(trace).get_wave()


def pulse_shape(t, v, t_from, base):
    """Negative-going peak of v after t_from: (amplitude, time of peak), the peak
    refined by a parabola through the three samples around the minimum."""
    import numpy as np
    t = np.asarray(t); v = np.asarray(v)
    sel = np.nonzero(t >= t_from)[0]
    k = sel[np.argmin(v[sel])]
    tp, vp = t[k], v[k]
    if 0 < k < len(t) - 1:
        x = t[k - 1:k + 2]; y = v[k - 1:k + 2]
        a, b_, c = np.polyfit(x - x[1], y, 2)
        if a > 0:
            dx = -b_ / (2 * a)
            if abs(dx) <= (x[2] - x[0]) / 2:
                tp, vp = x[1] + dx, c - b_ * b_ / (4 * a)
    return base - vp, tp


def run_tran(dut_file, cell, run_dir, corner="typical", cond=None, charge=None, **kw) -> dict:
    """Transient figures: amp (V), t_peak (s, from the charge centroid), gain (V/C),
    csa_amp (V); the peak is found here from the waveform, ngspice's own `meas`
    of the minimum (amp_meas) is kept as a cross-check."""
    run_dir = Path(run_dir)
    r = spice.run(tran_deck(dut_file, cell, corner, cond, charge, **kw), run_dir, "tran")
    return _figures(r, run_dir / "tran.raw")


def _figures(r: dict, raw_file) -> dict:
    t, v = waveform(raw_file, "v(out)")
    amp, tp = pulse_shape(t, v, r["t_centroid"], r["v_base"])
    # below AMP_MIN the "peak" is a ripple of a railed channel: its time means nothing
    r.update(amp=amp, t_peak=tp - r["t_centroid"], gain=amp / r["q"], pulse=bool(amp >= AMP_MIN))
    return r


def run_inl(dut_file, cell, run_dir, corner="typical", cond=None, charges=()) -> list:
    """run_tran's figures at each charge (C), the transients in one ngspice run
    (inl_deck; logged as one transient per charge)."""
    run_dir = Path(run_dir)
    r = spice.run(inl_deck(dut_file, cell, corner, cond, charges), run_dir, "inl", bench="tran",
                  analyses=len(charges))
    out = []
    for k in range(len(charges)):
        rk = {name[:-len(f".{k}")]: v for name, v in r.items() if name.endswith(f".{k}")}
        out.append(_figures(rk, run_dir / f"inl_{k}.raw"))
    return out


def run_noise(dut_file, cell, run_dir, corner="typical", cond=None) -> dict:
    """onoise_total (V rms at out) and, per device, its integrated contribution
    (`contrib`: {instance: V rms}; the device's own total, which ngspice lists
    beside its thermal/flicker/gate parts)."""
    import re
    r = spice.run(noise_deck(dut_file, cell, corner, cond), Path(run_dir), "noise")
    log = (Path(run_dir) / "noise.out").read_text()
    pat = re.compile(r"^onoise_total_n\.x1\.(\S+?)\.n?(sg13_lv_[np]mos|nr1)\s*=\s*(\S+)$", re.M)
    r["contrib"] = {m.group(1): float(m.group(3)) for m in pat.finditer(log)}
    return r


def run_power(dut_file, cell, run_dir, corner="typical", cond=None) -> dict:
    return spice.run(power_deck(dut_file, cell, corner, cond), Path(run_dir), "power")


def psrr_deck(dut_file, cell, corner="typical", cond=None, f=1e4) -> str:
    """Supply rejection at f: 1 V of AC on VDD, |v(out)| in dB below it."""
    cond = cond or Conditions()
    frame = _frame(dut_file, cell, corner, cond, "").replace(
        f"Vdd vdd 0 {cond.vdd}", f"Vdd vdd 0 DC {cond.vdd} AC 1").replace(
        f"Vddb vddb 0 {cond.vdd}", f"Vddb vddb 0 DC {cond.vdd} AC 1")
    ctrl = f""".control
ac lin 1 {f} {f}
{spice.echo('psrr_db', '-20*log10(abs(v(out)))')}
.endc
.end
"""
    return frame + ctrl


def run_psrr(dut_file, cell, run_dir, corner="typical", cond=None, f=1e4) -> dict:
    return spice.run(psrr_deck(dut_file, cell, corner, cond, f), Path(run_dir), "psrr")


def inl(charges, amps) -> tuple:
    """Best straight line (least squares, with offset) through amplitude vs charge;
    INL = largest residual over the largest amplitude, in %."""
    import numpy as np
    q = np.asarray(charges, float); a = np.asarray(amps, float)
    k, c = np.polyfit(q, a, 1)
    res = a - (k * q + c)
    return float(100 * np.abs(res).max() / np.abs(a).max()), float(k)


def undershoot(t, v, t_peak_abs, base, amp) -> float:
    """Largest crossing of the baseline after the peak, against the pulse's
    direction (the pulse is negative-going: v above base), in % of the amplitude;
    0 when the pulse returns without crossing."""
    import numpy as np
    t = np.asarray(t); v = np.asarray(v)
    after = t > t_peak_abs
    return float(max(0.0, (v[after].max() - base)) / amp * 100) if after.any() and amp > 0 else float("nan")


def run_undershoot(dut_file, cell, run_dir, corner="typical", cond=None, t_stop=40e-6) -> dict:
    """A long step-charge transient (t_stop after the pulse): amp (V), gain, the
    baseline, and the undershoot (% of the amplitude) after the peak."""
    cond = replace(cond or Conditions(), t_stop=t_stop)
    r = run_tran(dut_file, cell, run_dir, corner, cond)
    t, v = waveform(Path(run_dir) / "tran.raw", "v(out)")
    r["undershoot_pct"] = undershoot(t, v, r["t_centroid"] + r["t_peak"], r["v_base"], r["amp"])
    r["t_stop"] = t_stop
    return r
