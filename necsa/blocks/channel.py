"""The channel block: CSA + CR-RC shaper (necsa.netlist.channel), spec/channel.toml.

Its benches run on the system bench: the channel fed through tap t0 by the bias
block, the other three taps loaded as a channel loads them
(necsa.benches.channel.System), both schematic pre-layout and both extracted at the
point's RC corner post-layout. So every channel figure, and the power row with its
quarter of the bias block's current, is the channel as the IP delivers it.

The window bench proves the bias block's tap-current window ([rows.tap_current] of
spec/bias.toml): the channel alone, fed by an ideal reference at each edge of the
window, meets every binding row (or misses it only where an ADR explains the miss)
and the headroom rule at every short-set point.
"""
import json
import time
from pathlib import Path

from .base import Block, load, merge_records, paths, pex_netlist, save
from ..netlist.channel import channel

# the CSA input and the shaper's summing node run between supply tracks: 12 fF
# from `in` to the inverted shaper output fed back 9 % of the charge gain, and
# 24 fF from `out` to `sin` sat across C_f2 (+3 % peaking time) (doc/adr/0007)
SHIELD = ("in", "sin")


def bias_paths(p: dict) -> dict:
    return paths(p["root"], "bias")


def dut(p: dict, stage: str, point=None):
    """What the channel's benches instantiate at a stage: the system of the channel
    and the bias block, both schematic ("pre"), both with mismatch ("mc"), or both
    extracted at the point's RC corner ("post")."""
    from ..benches.channel import System
    from ..spec import table as spectable
    pb = bias_paths(p)
    if stage == "pre":
        return System(p["spice"], pb["spice"])
    if stage == "mc":
        return System(p["spice_mm"], pb["spice_mm"])
    rc = spectable.load(block="channel").rc_corner(point)
    return System(pex_netlist(p, rc), pex_netlist(pb, rc))


def _ran(p, stage, points, dut_for, table):
    """What the benches of a stage ran: per point its sections, temperature, supply,
    leakage, netlists and (post) RC corner; the tests hold this and the decks to the spec."""
    save(p["ran"], stage, {pt.name: {"sections": pt.sections, "temp_C": pt.temp_C, "vdd_V": pt.vdd_V,
                                     "leak_nA": pt.leak_nA, "role": pt.role,
                                     "dut": str(dut_for(pt).channel), "bias": str(dut_for(pt).bias),
                                     "rc": table.rc_corner(pt) if stage == "post" else None,
                                     "run_dir": str(p["runs"] / stage / pt.name)}
                           for pt in points})


def power_lines(raw: dict, table) -> list:
    """Per short-set point and stage: the channel's own supply current, the bias
    block's (four taps and its core), and the power row: VDD (I_channel + I_bias / 4)."""
    lines = [f"{'point/stage':30s} {'I_channel uA':>12s} {'I_bias uA':>10s} {'share uA':>9s} {'power mW':>9s}"]
    for pt in table.short_set():
        for st in ("pre", "post"):
            tr = raw.get(st, {}).get(f"{pt.name}/tran")
            if tr and "idd_bias" in tr:
                lines.append(f"{pt.name + '/' + st:30s} {tr['idd_channel'] * 1e6:12.2f} {tr['idd_bias'] * 1e6:10.2f} "
                             f"{tr['idd_bias'] / 4 * 1e6:9.2f} {tr['power'] * 1e3:9.4f}")
    return lines


def run_commit() -> str:
    """The commit the working tree is at, with "+ uncommitted changes" when it differs
    from it: the run a committed report names."""
    import subprocess
    from .. import ROOT
    git = lambda *a: subprocess.run(["git", *a], cwd=ROOT, capture_output=True, text=True,
                                    stdin=subprocess.DEVNULL)
    head = git("rev-parse", "--short", "HEAD")
    if head.returncode != 0:
        return "unknown (no git checkout)"
    dirty = git("status", "--porcelain", "--untracked-files=no").stdout.strip()
    return head.stdout.strip() + (" + uncommitted changes" if dirty else "")


class Channel(Block):
    name = "channel"
    shield = SHIELD
    # the CSA input's wiring is in series with the detector: its resistance's thermal
    # noise counts like the input device's (v3's 61 ohm from the pin to M1's gates on
    # 300 nm tracks and single vias was 26 e- of ENC, doc/adr/0017)
    # a1 carries M1's 165 uA from R2 to the drains: on 300 nm tracks and single vias
    # its drop put M1's drains 27 mV below the booster's sense point post-layout
    wide = ("in", "a1")
    needs = ("bias",)
    checks_module = "necsa.benches.checks"
    sizing_module = "necsa.sizing.hand"

    def netlist(self):
        return channel(name="necsa_channel")

    def sizing(self, p):
        """The hand analysis of the channel as drawn (sizing/as_drawn.json) and the
        optimisation over the input device and the other noise sources, whose chosen
        point is the next design's target (sizing/design.json); both reports into
        sizing/report.txt."""
        from ..sizing import hand, optimise
        from ..spec import table as spectable
        table = spectable.load(block="channel")
        inputs = optimise.as_drawn_inputs(p["sizing"], table)      # one set of runs for both
        d = hand.size(p["sizing"], table, inputs)
        res = optimise.optimise(p["sizing"], table, inputs=inputs)
        (Path(p["sizing"]) / "design.json").write_text(json.dumps(res, indent=1, default=float))
        text = hand.report(d) + "\n\n" + optimise.report(res)
        (Path(p["sizing"]) / "report.txt").write_text(text + "\n")
        print(text)

    def predict_worst(self, p, table):
        """The optimisation's chosen point and the as-drawn channel, by the same model,
        at the ENC row's worst PVT point (doc/reports/pvt.json) -> design.json's
        "worst" and "worst_as_drawn" (needs the schematic system: after the netlists)."""
        from ..sizing import optimise
        f = Path(p["sizing"]) / "design.json"
        res = load(f)
        if not res:
            print(f"MISSING: {f}: no chosen point to predict at the worst PVT point")
            return
        name = json.loads(optimise.PVT_REPORT.read_text())["worst"]["enc"]["above"]["point"]
        pt = table.point(name)
        run = Path(p["runs"]) / "predict"
        res["worst"] = optimise.at_point(res, p, table, pt, run / "chosen")
        res["worst_as_drawn"] = optimise.at_point(dict(res, chosen=res["as_drawn"]), p, table, pt, run / "as_drawn")
        f.write_text(json.dumps(res, indent=1, default=float))
        print(f"chosen point at {name}: {res['worst']['enc']:.1f} e- predicted (as drawn: "
              f"{res['worst_as_drawn']['enc']:.1f} e-)")

    def pre(self, p, table, mc_runs=None):
        from ..benches import suite
        t = time.time()
        dut_for = lambda pt: dut(p, "pre")
        recs, raw = suite.run_stage(dut_for, p["cell"], table, "pre", p["runs"])
        mrecs, mraw = suite.run_mc(dut(p, "mc"), p["cell"], table, p["runs"], runs=mc_runs)
        merge_records(p["figures"], "pre", recs + mrecs, self.name)
        save(p["raw"], "pre", raw)
        _ran(p, "pre", table.short_set() + table.leakage_points(), dut_for, table)
        save(p["ran"], "mc", {"runs": len(mraw), "seed": table.montecarlo["seed"],
                              "sections": table.montecarlo["sections"]})
        self.headroom(p, table, "pre", dut_for)
        self.window(p, table)
        from ..benches import enc_fit
        print("\n".join(enc_fit.report_lines(enc_fit.run(p, suite.jobs()))))
        self.predict_worst(p, table)
        print(f"pre-layout benches: {len(recs)} figures, {len(mrecs)} Monte Carlo figures, {time.time() - t:.0f} s")

    def post(self, p, table):
        from ..benches import suite
        t = time.time()
        dut_for = lambda pt: dut(p, "post", pt)
        recs, raw = suite.run_stage(dut_for, p["cell"], table, "post", p["runs"])
        merge_records(p["figures"], "post", recs, self.name)
        save(p["raw"], "post", raw)
        _ran(p, "post", table.post_points(), dut_for, table)
        self.headroom(p, table, "post", dut_for)
        self.noise_budget(p, table)
        print(f"post-layout benches: {len(recs)} figures, {time.time() - t:.0f} s")

    def noise_budget(self, p, table):
        """The per-device noise budget, pre and post, at typical and at each stage's
        worst-ENC point of the short set (noise_budget.json, and figures.json's
        "noise_budget")."""
        from ..benches import noise_budget
        res = noise_budget.run(p, table)
        save(p["figures"], "noise_budget", res)
        print("\n".join(noise_budget.report_lines(res)))
        return res

    def headroom(self, p, table, stage, dut_for):
        """|V_DS| - |V_DSsat| of every MOS at every PVT point of the short set (no
        leakage: the rule is held at the spec's PVT points), into headroom.json."""
        from ..benches import headroom
        res = headroom.run_points(dut_for, p["cell"], table, table.short_set(), stage, p["runs"], self.netlist())
        save(p["headroom"], stage, res)
        save(p["headroom"], "_limit_V", table.headroom_min_V)
        print("\n".join(headroom.report_lines(res, stage, table.headroom_min_V)))
        return res

    def window(self, p, table):
        """The window bench: the channel alone on an ideal reference at each edge of
        the bias block's tap-current window, at every short-set point: every binding
        row and the headroom rule (window.json)."""
        from ..benches import window
        from ..spec import table as spectable
        edges = spectable.load(block="bias").rows["tap_current"].limit
        res = window.run(p["spice"], p["cell"], table, [e * 1e-6 for e in edges], p["runs"] / "window",
                         self.netlist())
        (p["dir"] / "window.json").write_text(json.dumps(res, indent=1, default=float))
        print("\n".join(window.report_lines(res)))
        return res

    def headroom_gate(self, p, table) -> tuple:
        """The headroom rule at every short-set point of both stages (headroom.json):
        (report lines, ok); a missing file or stage fails."""
        from ..benches import headroom
        hr = {k: v for k, v in load(p["headroom"]).items() if not k.startswith("_")}
        lack = [st for st in ("pre", "post") if not hr.get(st)]
        lines = [ln for st, res in hr.items() for ln in headroom.report_lines(res, st, table.headroom_min_V)]
        want = {pt.name for pt in table.short_set()}
        lack += [f"{st} {n}" for st, res in hr.items() for n in sorted(want - set(res))]
        lines += [f"MISSING: headroom {x} ({p['headroom']}): the headroom gate cannot pass" for x in lack]
        ok = not lack and all(r["ok"] for res in hr.values() for r in res.values())
        return lines, ok

    def sections(self, p, table):
        """The channel's report sections and their gates; each gate whose record is
        missing fails, naming the file (headroom, ENC fit, planted faults, window)."""
        from ..benches import leakage, window
        raw = load(p["raw"])
        md, ok = [], True
        if not raw.get("pre"):
            md += [f"MISSING: the pre-layout benches' record ({p['raw']})", ""]
            ok = False
        else:
            md += ["### Detector leakage (typical point, and 1 nA at every short-set point)", "",
                   "```", leakage.table_text(raw["pre"], table, raw.get("post")), "```", ""]
        lines, hok = self.headroom_gate(p, table)
        ok &= hok
        md += ["### Headroom (doc/adr/0010)", "", "```", "\n".join(lines), "```", ""]
        if raw.get("pre"):
            md += ["### Power with the bias share (system bench: the channel's own supply + a quarter of the "
                   "bias block's)", "", "```", "\n".join(power_lines(raw, table)), "```", ""]
        md += self.noise_sections(p, table, raw)
        fit = load(p["dir"] / "enc_fit.json")
        if fit:
            from ..benches import enc_fit
            ok &= fit.get("ok") is True
            md += ["### ENC over peaking time (R_c and R_f2 scaled together; Acceptance, item 1)", "",
                   "```", "\n".join(enc_fit.report_lines(fit)), "```", ""]
        else:
            md += [f"MISSING: the ENC fit ({p['dir'] / 'enc_fit.json'})", ""]
            ok = False
        sec, fok = self.faults_section(p)
        md += sec
        ok &= fok
        w = load(p["dir"] / "window.json")
        if w:
            ok &= w.get("ok") is True
            md += ["### Tap-current window (spec/bias.toml [rows.tap_current]; doc/adr/0012)", "",
                   "```", "\n".join(window.report_lines(w)), "```", ""]
        else:
            md += [f"MISSING: the window bench ({p['dir'] / 'window.json'})", ""]
            ok = False
        return md, ok

    def noise_sections(self, p, table, raw) -> list:
        """The noise budget per device (noise_budget.json), the stretch sweeps at
        typical (ENC and gain against C_det with the slope fit, ENC against
        leakage) and the sizing code's chosen point (sizing/design.json). They gate
        nothing here: the budget's sum check is an independent check, its factor
        verdicts an item of the unmet list; a missing record is printed MISSING."""
        from ..benches import noise_budget, suite
        from ..sizing import optimise
        md = ["### Noise budget per device (ngspice .noise beside the sizing code, necsa.benches.noise_budget)", ""]
        nb = load(p["dir"] / "noise_budget.json")
        md += (["```"] + noise_budget.report_lines(nb) + ["```", ""]) if nb else \
            [f"MISSING: the noise budget ({p['dir'] / 'noise_budget.json'})", ""]
        typ = table.typical().name
        pre = raw.get("pre", {})
        md += ["### Stretch sweeps at typical (system bench, pre-layout; they gate nothing)", "", "```"]
        try:
            sw = suite.cdet_sweep(pre, typ)
            k, b0 = suite.slope_fit([x["c_det_pF"] for x in sw], [x["enc_e"] for x in sw])
            md += [f"{'C_det pF':>9s} {'ENC e-':>8s} {'gain mV/fC':>11s}"]
            md += [f"{x['c_det_pF']:9g} {x['enc_e']:8.1f} {x['gain_mV_fC']:11.3f}" for x in sw]
            g0 = [x["gain_mV_fC"] for x in sw if x["c_det_pF"] == table.conditions["c_det_pF"]][0]
            md += [f"ENC slope over {suite.ENC_SLOPE_FIT_PF[0]:g}-{suite.ENC_SLOPE_FIT_PF[1]:g} pF (least squares): "
                   f"{k:.2f} e-/pF, intercept {b0:.1f} e-; gain against its value at "
                   f"{table.conditions['c_det_pF']:g} pF: " +
                   ", ".join(f"{x['c_det_pF']:g} pF {100 * (x['gain_mV_fC'] / g0 - 1):+.1f} %" for x in sw), ""]
        except KeyError as e:
            md += [f"MISSING: the C_det sweep's bench {e} at {typ}", ""]
        lk = [(pt.leak_nA, pre.get(f"{pt.name}/tran"), pre.get(f"{pt.name}/noise"))
              for pt in table.leakage_points() if pt.name.startswith(typ + ".leak")]
        md += [f"{'I_leak nA':>9s} {'ENC e-':>8s}"] + [
            f"{i:9g} {suite.enc(nz, tr):8.1f}" if tr and nz and tr.get("pulse") else f"{i:9g} {'MISSING':>8s}"
            for i, tr, nz in lk] + ["ENC against detector leakage (the leakage's shot noise included)", "```", ""]
        des = load(Path(p["sizing"]) / "design.json")
        md += ["### The sizing code's chosen point beside the channel as drawn (necsa.sizing.optimise)", ""]
        md += (["```", optimise.report(des), "```", ""] if des else
               [f"MISSING: the optimisation's record ({Path(p['sizing']) / 'design.json'})", ""])
        return md

    def pvt(self, p, table):
        """The full PVT grid on the system bench, pre-layout, into doc/reports/pvt.{md,json}."""
        from .. import ROOT
        from ..benches import leakage, pvt
        out_dir = Path((ROOT / table.pvt["report"]).parent)
        d = dut(p, "pre")
        res = pvt.sweep(d, p["cell"], table, p["runs"])
        res["leak_threshold"] = leakage.gain_threshold(d, p["cell"], table, p["runs"] / "pvt")
        res["commit"], res["command"] = run_commit(), "make pvt"
        (p["dir"] / "pvt_sweep.json").write_text(json.dumps(res, indent=1))
        print(pvt.write(res, table, out_dir))


BLOCK = Channel()
