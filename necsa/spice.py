"""Batch ngspice runs: one run folder per deck, one thread, results parsed from
`RESULT name value` lines that each deck's .control block echoes."""
import re
import subprocess
import time
from pathlib import Path

from . import kit, timing

_RESULT = re.compile(r"^RESULT\s+(\S+)\s+(\S+)", re.M)


class SpiceError(RuntimeError):
    pass


def lib_lines(corner="typical", mismatch=False) -> str:
    """.lib lines of one corner set. corner: "typical" or a PVT point name of
    spec/channel.toml (the one place the corner sets are written), or a sections
    dict {"cornerMOSlv": .., "cornerRES": .., "cornerCAP": ..} (Point.sections).
    mismatch: the MOS section's _mismatch twin."""
    if isinstance(corner, str):
        from .spec.table import load
        t = load()
        corner = (t.typical() if corner == "typical" else t.point(corner)).sections
    mos, res, cap = corner["cornerMOSlv"], corner["cornerRES"], corner["cornerCAP"]
    if mismatch:
        mos = mos + "_mismatch"
    return "\n".join([
        f".lib cornerMOSlv.lib {mos}",
        f".lib cornerRES.lib {res}",
        f".lib cornerCAP.lib {cap}",
    ])


def run(deck: str, run_dir: Path, name="deck", bench=None, analyses=1) -> dict:
    """Write deck into run_dir (with the kit's .spiceinit), run ngspice -b there,
    return {name: float} from RESULT lines. Raises SpiceError on a failed run.
    The run is logged (necsa.timing) as `analyses` runs of `bench` (default: name).
    No clock bounds it: ngspice's own iteration limits do (itl1 and itl2 for an
    operating point or DC sweep, itl4 per time point, and "timestep too small"
    ends a transient that cannot go on), with every deck's fixed stop time and
    largest step; a run stopped by them exits with an error, a SpiceError here
    that names the deck."""
    run_dir = kit.prepare_spice_dir(run_dir)
    kit.have_tool("ngspice")
    path = run_dir / f"{name}.sp"
    path.write_text(deck)
    t0 = time.time()
    proc = subprocess.run(["ngspice", "-b", path.name], cwd=run_dir, env=kit.tool_env(),
                          capture_output=True, text=True, stdin=subprocess.DEVNULL)
    timing.record(bench or name, time.time() - t0, analyses)
    log = proc.stdout + proc.stderr
    (run_dir / f"{name}.out").write_text(log)
    res = {}
    for k, v in _RESULT.findall(log):
        try:
            res[k] = float(v)       # "nan" stays NaN: a bench's own mark of a vector not there
        except ValueError:
            raise SpiceError(f"ngspice printed RESULT {k} {v!r} in {run_dir}/{name}.sp: not a number") from None
    if proc.returncode != 0 or not res:
        tail = "\n".join(log.splitlines()[-30:])
        raise SpiceError(f"ngspice failed in {run_dir}/{name}.sp (rc={proc.returncode}):\n{tail}")
    return res


def echo(name: str, expr: str) -> str:
    """A .control line that prints one RESULT (expr is an ngspice vector expression)."""
    return f"let _r = {expr}\necho \"RESULT {name} $&_r\""
