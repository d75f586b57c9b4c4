"""Kit DRC on a block (main deck + extra rules, density off).

    from necsa.signoff.drc import run_drc
    res = run_drc("build/x/mirror_amp.gds", "build/x/drc")
    res.count, res.by_rule, res.clean

The verdict is the number of <item> entries in the result databases (.lyrdb),
never the script's exit code; a run that leaves no .lyrdb is an error.
Density is off (`--no_density`): a lone block has no fill, density belongs to
the finished tile. The antenna rules are on (`--antenna`) by default.
"""
import subprocess
import time
import xml.etree.ElementTree as ET
from dataclasses import dataclass, field
from pathlib import Path

from necsa import kit, timing


class DrcError(RuntimeError):
    pass


@dataclass
class DrcResult:
    gds: str
    run_dir: str
    count: int
    by_rule: dict = field(default_factory=dict)     # rule -> item count
    rules: list = field(default_factory=list)       # every rule the decks checked
    lyrdb: list = field(default_factory=list)
    seconds: float = 0.0
    returncode: int = 0
    log_tail: str = ""

    @property
    def clean(self) -> bool:
        return self.count == 0

    def summary(self) -> str:
        if self.clean:
            return f"DRC clean (0 items, {self.seconds:.1f} s, antenna on, density off)"
        rules = ", ".join(f"{k}:{v}" for k, v in sorted(self.by_rule.items()))
        return f"DRC {self.count} items ({rules})"


def count_lyrdb(path) -> dict:
    """rule name -> number of items in one .lyrdb (XML)."""
    root = ET.parse(str(path)).getroot()
    out = {}
    items = root.find("items")
    if items is None:
        return out
    for it in items.findall("item"):
        cat = (it.findtext("category") or "?").strip().strip("'\"")
        out[cat] = out.get(cat, 0) + 1
    return out


def categories(path) -> list:
    """Every rule (category) name a .lyrdb lists, with or without items."""
    root = ET.parse(str(path)).getroot()
    cats = root.find("categories")
    return [] if cats is None else [(c.findtext("name") or "").strip().strip("'\"") for c in cats.iter("category")]


# KLayout's flat mode for the kit deck: a block is one level of PCell instances, so
# the hierarchy saves nothing and deep mode's bookkeeping costs: the channel's DRC
# ran 18 s flat against 34 s deep, the same 893 rules and the same items (0 clean;
# the planted spacing fault caught either way) (doc/adr/0014)
DRC_RUN_MODE = "flat"


def run_drc(gds, run_dir, topcell=None, extra_args=(), antenna=True) -> DrcResult:
    """Kit DRC of one block; antenna: add the kit's antenna rules (`--antenna`, not
    run by default by run_drc.py). Block sign-off runs with them."""
    gds = Path(gds).resolve()
    if not gds.exists():
        raise DrcError(f"no layout {gds}")
    run_dir = Path(run_dir).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    for old in run_dir.glob("*.lyrdb"):
        old.unlink()
    cmd = [kit.kit_python(), str(kit.drc_script()), f"--path={gds}", f"--run_dir={run_dir}",
           "--no_density", "--mp=1", f"--run_mode={DRC_RUN_MODE}"]
    if topcell:
        cmd.append(f"--topcell={topcell}")
    if antenna:
        cmd.append("--antenna")
    cmd += list(extra_args)
    t0 = time.time()
    p = subprocess.run(cmd, env=kit.tool_env(), capture_output=True, text=True, stdin=subprocess.DEVNULL,
                       cwd=str(run_dir))
    dt = time.time() - t0
    timing.record("kit DRC", dt)
    (run_dir / "drc_stdout.txt").write_text(p.stdout + "\n" + p.stderr)
    dbs = sorted(run_dir.glob("*.lyrdb"))
    if not dbs:
        raise DrcError(f"DRC left no .lyrdb in {run_dir} (rc {p.returncode}):\n{(p.stdout + p.stderr)[-3000:]}")
    by_rule = {}
    for db in dbs:
        for k, v in count_lyrdb(db).items():
            by_rule[k] = by_rule.get(k, 0) + v
    rules = sorted({c for db in dbs for c in categories(db)})
    if antenna and not any(c.startswith("Ant.") for c in rules):
        # the kit runner merges the antenna deck into the full database: no Ant.*
        # category there means the antenna rules never ran
        raise DrcError(f"--antenna given but no Ant.* rule in {[str(d) for d in dbs]}")
    return DrcResult(gds=str(gds), run_dir=str(run_dir), count=sum(by_rule.values()), by_rule=by_rule, rules=rules,
                     lyrdb=[str(d) for d in dbs], seconds=round(dt, 2), returncode=p.returncode,
                     log_tail=(p.stdout + p.stderr)[-2000:])
