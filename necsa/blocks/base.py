"""What every block of the flow shares: its build paths, the records files, and the
Block interface that necsa.flow drives.

A block (necsa.blocks.<name>) brings its netlist generator, its spec file
(spec/<name>.toml), its benches and its layout recipe (the nets kept between
supply tracks); the flow runs the shared steps on it (netlist files, layout,
DRC with antenna, LVS with the pin gate, RC extraction with the corner-RC pairs,
the spec check and the report) and calls the block for the rest:

    sizing(p)              hand analysis -> p["sizing"]/ (design.json; the channel adds as_drawn.json)
    pre(p, table, mc)      the benches on the schematic, the Monte Carlo
    faults(p, table)       the planted faults of spec/faults.toml on copies of this run's
                           design, through their gates -> faults.json (tests/faults)
    post(p, table)         the benches on the extracted netlist
    checks(p, table)       independent checks -> (text, ok)
    sections(p, table)     the block's own report sections -> (markdown lines, ok)
    pvt(p, table)          the full PVT sweep (`make pvt`), where the block has one
"""
import json
from pathlib import Path

from .. import BUILD


def paths(root=None, block: str = "channel") -> dict:
    """The build files of one block, all under <root>/<block>/ but the report."""
    root = Path(root or BUILD).resolve()   # absolute: tools run in their own folders
    d = root / block
    cell = f"necsa_{block}"
    return {"root": root, "block": block, "cell": cell, "dir": d,
            "spice": d / f"{cell}.spice", "spice_mm": d / f"{cell}_mm.spice",
            "cdl": d / f"{cell}.cdl", "gds": d / f"{cell}.gds", "pex": d / "pex",
            "figures": d / "figures.json", "raw": d / "raw.json", "signoff": d / "signoff.json",
            "ran": d / "ran.json", "sizing": d / "sizing", "headroom": d / "headroom.json",
            "runs": d / "runs", "report": root / "report.md"}


def pex_netlist(p: dict, rc: str = None) -> Path:
    """The block's extracted netlist, or its copy with the wire parasitics of RC corner rc."""
    return p["pex"] / (f"{p['cell']}_pex.spice" if rc is None else f"{p['cell']}_pex_{rc}.spice")


def merge_records(path: Path, key: str, recs: list, block: str) -> None:
    """Replace the records a step wrote before (key) with recs, each tagged with the block."""
    data = json.loads(path.read_text()) if path.exists() else {"records": []}
    data["records"] = [r for r in data["records"] if r.get("_step") != key]
    data["records"] += [dict(r, block=block, _step=key) for r in recs]
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(data, indent=1))


def save(path: Path, key: str, value) -> None:
    data = json.loads(path.read_text()) if path.exists() else {}
    data[key] = value
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(data, indent=1, default=float))


class RecordError(RuntimeError):
    """A record of the run that is there but cannot be read: the step reading it fails."""


def load(path: Path) -> dict:
    """A JSON record of the run ({} when absent, which each gate reads as missing); a
    record that is empty, truncated or garbled is an error naming the file."""
    p = Path(path)
    if not p.exists():
        return {}
    try:
        return json.loads(p.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as e:
        raise RecordError(f"{p} is not a readable record ({e}): rerun the step that writes it") from None


def faults_ok(res: dict) -> bool:
    """Every fault of the request in a faults.json is as expected (caught, the clean
    case passing, the other gates passing)."""
    return bool(res) and all(f.get("ok") is True for f in res.values() if f.get("request"))


class Block:
    """A block of the flow; subclasses fill in what is theirs."""
    name = ""
    shield: tuple = ()            # nets routed between supply tracks (necsa.layout)
    wide: tuple = ()              # signal nets routed wide like the supplies (necsa.layout)
    needs: tuple = ()             # blocks whose netlists this block's benches use
    sizing_module = ""            # its hand analysis: size(out_dir) and report(design)
    checks_module = ""            # its independent checks: report(p, table) -> (text, ok)

    def match_groups(self) -> list:
        """The block's matched groups (necsa.netlist.model.MatchGroup): what the layout
        check (necsa.signoff.matching) holds its layout to: those its netlist places."""
        return list(self.netlist().groups)

    def netlist(self):
        raise NotImplementedError

    def sizing(self, p: dict) -> None:
        import importlib
        mod = importlib.import_module(self.sizing_module)
        text = mod.report(mod.size(p["sizing"]))
        (p["sizing"] / "report.txt").write_text(text + "\n")
        print(text)

    def pre(self, p: dict, table, mc_runs=None) -> None:
        raise NotImplementedError

    def post(self, p: dict, table) -> None:
        raise NotImplementedError

    def faults(self, p: dict, table) -> bool:
        """The fixed list of planted faults (spec/faults.toml) on copies of this run's
        design, each through its gate beside the clean case -> faults.json and
        faults.txt. The harness is the repository's (tests/faults), run as a process
        of its own: the generators, netlists and benches take no fault. True when
        the harness ran and every fault of the request was caught."""
        import subprocess
        import sys
        from .. import ROOT
        from ..benches.suite import jobs
        cmd = [sys.executable, "-m", "tests.faults", "--build", str(p["root"]), "--block", self.name,
               "--jobs", str(jobs())]
        (Path(p["dir"]) / "faults.json").unlink(missing_ok=True)
        r = subprocess.run(cmd, cwd=str(ROOT), stdin=subprocess.DEVNULL)
        res = load(Path(p["dir"]) / "faults.json")
        if r.returncode != 0 or not res:
            print(f"planted faults ({self.name}): the harness failed (exit {r.returncode}, {len(res)} records)")
            return False
        return faults_ok(res)

    def faults_section(self, p: dict) -> tuple:
        """The report's table of the planted faults (faults.txt) and whether every
        fault of the request was caught; a build without the faults step's record
        fails (and lists each fault's item as not built)."""
        res = load(Path(p["dir"]) / "faults.json")
        txt = Path(p["dir"]) / "faults.txt"
        if not res or not txt.exists():
            return ["### Planted faults", "", f"MISSING: no planted-fault record in this build "
                    f"({Path(p['dir']) / 'faults.json'}): the gate cannot pass", ""], False
        return ["### Planted faults (spec/faults.toml, each on a copy through its gate beside the clean case)", "",
                "```", txt.read_text().rstrip(), "```", ""], faults_ok(res)

    def checks(self, p: dict, table) -> tuple:
        import importlib
        return importlib.import_module(self.checks_module).report(p, table)

    def sections(self, p: dict, table) -> tuple:
        return [], True

    def pvt(self, p: dict, table) -> None:
        raise SystemExit(f"the {self.name} block has no PVT sweep of its own: its pre stage runs the whole grid")
