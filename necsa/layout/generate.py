"""Project-side entry to the layout generator (runs KLayout in batch).

    from necsa.layout.generate import layout
    rep = layout(subckt, "build/x/mirror_amp.gds")

writes <gds>, <stem>.cdl (Subckt.cdl(), the LVS schematic), <stem>.json (the
netlist handed to KLayout) and <stem>.layout.json (placement report).
A missing kit raises necsa.kit.NoKit ("nokit").
"""
import json
import shutil
import subprocess
import time
from pathlib import Path

from necsa import kit

RUNNER = Path(__file__).resolve().parent / "run_layout.py"


class LayoutError(RuntimeError):
    pass


def klayout_exe() -> str:
    exe = shutil.which("klayout")
    if not exe:
        raise kit.NoKit("klayout not on PATH")
    return exe


def layout(subckt, gds_path, wide=None, shield=None) -> dict:
    """Lay out `subckt` (necsa.netlist.model.Subckt) into gds_path.
    wide : extra nets to route wide (supplies always are).
    shield: sensitive nets kept between supply tracks and spines.
    Returns the placement report dict plus 'cdl', 'seconds'."""
    kit.klayout_dir()                       # NoKit when the kit is missing
    gds = Path(gds_path).resolve()
    gds.parent.mkdir(parents=True, exist_ok=True)
    stem = gds.with_suffix("")
    spec = stem.with_suffix(".json")
    cdl = stem.with_suffix(".cdl")
    rep_path = Path(str(stem) + ".layout.json")
    spec.write_text(subckt.to_json())
    cdl.write_text(subckt.cdl())
    if gds.exists():
        gds.unlink()
    cmd = [klayout_exe(), "-zz", "-r", str(RUNNER), "-rd", f"spec={spec}", "-rd", f"gds={gds}",
           "-rd", f"report={rep_path}"]
    if wide:
        cmd += ["-rd", "wide=" + ",".join(wide)]
    if shield:
        cmd += ["-rd", "shield=" + ",".join(shield)]
    t0 = time.time()
    p = subprocess.run(cmd, env=kit.tool_env(), capture_output=True, text=True, stdin=subprocess.DEVNULL)
    dt = time.time() - t0
    if p.returncode != 0 or not gds.exists():
        raise LayoutError(f"klayout layout run failed (rc {p.returncode}):\n{p.stdout[-3000:]}\n{p.stderr[-3000:]}")
    rep = json.loads(rep_path.read_text())
    rep["cdl"] = str(cdl)
    rep["seconds"] = round(dt, 2)
    rep["log"] = p.stdout
    return rep


def _load_subckt(target: str):
    """'package.module:function' (called with no arguments) or 'path/file.py:function'."""
    import importlib
    import importlib.util
    mod_name, _, fn = target.partition(":")
    if mod_name.endswith(".py"):
        spec = importlib.util.spec_from_file_location(Path(mod_name).stem, mod_name)
        mod = importlib.util.module_from_spec(spec)
        spec.loader.exec_module(mod)
    else:
        mod = importlib.import_module(mod_name)
    return getattr(mod, fn or "main")()


def main(argv=None):
    """python -m necsa.layout.generate necsa.netlist.channel:channel build/layout/channel [--drc] [--lvs]
                                       [--wide net,net]"""
    import argparse
    ap = argparse.ArgumentParser(description="lay out a necsa Subckt on SG13G2 (+ kit DRC/LVS)")
    ap.add_argument("target", help="module:function returning a Subckt (or file.py:function)")
    ap.add_argument("out_dir")
    ap.add_argument("--wide", default="")
    ap.add_argument("--drc", action="store_true")
    ap.add_argument("--lvs", action="store_true")
    a = ap.parse_args(argv)
    sub = _load_subckt(a.target)
    out = Path(a.out_dir)
    rep = layout(sub, out / f"{sub.name}.gds", wide=[n for n in a.wide.split(",") if n])
    print(f"layout {rep['gds']}  {rep['size_um'][0]} x {rep['size_um'][1]} um  ({rep['seconds']} s)")
    for n in rep["notes"]:
        print("note:", n)
    rc = 0
    if a.drc:
        from necsa.signoff.drc import run_drc
        d = run_drc(rep["gds"], out / "drc")
        print(d.summary())
        rc |= 0 if d.clean else 1
    if a.lvs:
        from necsa.signoff.lvs import run_lvs
        v = run_lvs(rep["gds"], rep["cdl"], out / "lvs")
        print(v.summary())
        for m in v.mapped:
            print("lvs view:", m)
        print(v.param_table())
        rc |= 0 if v.match else 2
    return rc


if __name__ == "__main__":
    raise SystemExit(main())
