"""Where the main job's time goes: per block and step, the step's wall time and,
per bench, its count of tool runs and their summed run time -> <build>/timing.json,
printed by the report (and so by CI).

1. The flow names the step it is in (`step(block, name)` sets NECSA_TIMING_STEP for
   every process it starts, and NECSA_TIMING for the file runs are logged to).
2. Every tool run logs one line where it happens (`record(bench, seconds, runs)`):
   necsa.spice.run for each ngspice deck (bench = the deck's name: tran, noise, ...;
   a deck of several analyses, the INL charges' transients, counts each of them),
   and the sign-off wrappers for DRC, LVS and extraction. Lines are appended by
   whatever process ran the tool (the benches run in process pools), one short
   write each.
3. `summary(build)` folds the lines and the steps' wall times into timing.json;
   `table(data)` prints it.
"""
import json
import os
import time
from contextlib import contextmanager
from pathlib import Path

ENV_FILE, ENV_STEP = "NECSA_TIMING", "NECSA_TIMING_STEP"


def record(bench: str, seconds: float, runs: int = 1) -> None:
    """Log one tool run of `bench` in the current step (nothing outside the flow)."""
    path = os.environ.get(ENV_FILE)
    if not path:
        return
    line = json.dumps({"step": os.environ.get(ENV_STEP, "?"), "bench": bench, "s": round(seconds, 3),
                       "runs": runs})
    with open(path, "a") as fh:
        fh.write(line + "\n")


def start(build: Path) -> None:
    """A new log for this run of the flow (the steps' wall times go into it too)."""
    build = Path(build)
    build.mkdir(parents=True, exist_ok=True)
    path = build / "timing.jsonl"
    path.write_text("")
    os.environ[ENV_FILE] = str(path)


@contextmanager
def step(block: str, name: str):
    """Time a step of a block; tool runs inside it are logged under block/name."""
    key = f"{block}/{name}"
    old = os.environ.get(ENV_STEP)
    os.environ[ENV_STEP] = key
    t0 = time.time()
    try:
        yield
    finally:
        record("(step wall)", time.time() - t0, runs=0)
        if old is None:
            os.environ.pop(ENV_STEP, None)
        else:
            os.environ[ENV_STEP] = old


def summary(build: Path) -> dict:
    """{"steps": {block/step: {"wall_s", "runs", "sim_s", "benches": {bench: {"runs", "s"}}}},
    "total_wall_s" (the steps' sum), "total_runs", "run_wall_s" (from run.json's start)}
    from the run's log; written to <build>/timing.json."""
    build = Path(build)
    log = build / "timing.jsonl"
    steps = {}
    for k, line in enumerate(log.read_text().splitlines() if log.exists() else []):
        try:
            r = json.loads(line)
            r["step"], r["bench"], r["s"], r["runs"]
        except (json.JSONDecodeError, KeyError, TypeError) as e:
            raise ValueError(f"{log} line {k + 1} is not a timing record ({e}): {line[:120]!r}") from None
        st = steps.setdefault(r["step"], {"wall_s": 0.0, "runs": 0, "sim_s": 0.0, "benches": {}})
        if r["bench"] == "(step wall)":
            st["wall_s"] += r["s"]
            continue
        b = st["benches"].setdefault(r["bench"], {"runs": 0, "s": 0.0})
        b["runs"] += r["runs"]
        b["s"] = round(b["s"] + r["s"], 3)
        st["runs"] += r["runs"]
        st["sim_s"] = round(st["sim_s"] + r["s"], 3)
    out = {"steps": steps, "total_wall_s": round(sum(s["wall_s"] for s in steps.values()), 1),
           "total_runs": sum(s["runs"] for s in steps.values())}
    run = build / "run.json"
    if run.exists():        # the run's own wall time so far: steps that overlap count once
        out["run_wall_s"] = round(time.time() - json.loads(run.read_text())["started"], 1)
    (build / "timing.json").write_text(json.dumps(out, indent=1))
    return out


def table(data: dict) -> str:
    """One line per block/step (wall time, tool runs, their summed time), its benches
    under it, then the totals."""
    lines = [f"{'block/step':22s} {'wall s':>8s} {'runs':>6s} {'run s':>9s}  benches (runs, summed s)"]
    for key, st in data["steps"].items():
        benches = ", ".join(f"{b} {v['runs']} ({v['s']:.0f})" for b, v in
                            sorted(st["benches"].items(), key=lambda kv: -kv[1]["s"]))
        lines.append(f"{key:22s} {st['wall_s']:8.0f} {st['runs']:6d} {st['sim_s']:9.0f}  {benches}")
    lines.append(f"{'sum of the steps':22s} {data['total_wall_s']:8.0f} {data['total_runs']:6d}")
    if "run_wall_s" in data:
        lines.append(f"{'the run (wall)':22s} {data['run_wall_s']:8.0f}  (steps that ran beside others count once)")
    return "\n".join(lines)


def resume(build: Path) -> None:
    """A run of some steps only: its runs are added to the existing log."""
    build = Path(build)
    build.mkdir(parents=True, exist_ok=True)
    os.environ[ENV_FILE] = str(build / "timing.jsonl")
