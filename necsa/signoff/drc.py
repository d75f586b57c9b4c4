"""Kit DRC on a block (main deck + extra rules, density off).

    from necsa.signoff.drc import run_drc
    res = run_drc("build/x/mirror_amp.gds", "build/x/drc")
    res.count, res.by_rule, res.clean

The verdict is the number of items in the result databases (.lyrdb, read with
klayout.rdb), held against the script's exit code: the kit's runner exits 0 when
clean and 1 on violations, so any other code, 1 with no item or 0 with items, a
run that leaves no .lyrdb, a database that does not load or lists no rule (or,
with --antenna, no antenna rule) is an error, never a pass.
Density is off (`--no_density`): a lone block has no fill, density belongs to
the finished tile. The antenna rules are on (`--antenna`) by default.
"""
import subprocess
import time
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


def _load(path):
    """A .lyrdb through klayout.rdb, and {category id: name} over its category tree."""
    import klayout.rdb as rdb
    p = Path(path)
    if not p.is_file() or p.stat().st_size == 0:
        raise DrcError(f"DRC result database {p} is missing or empty")
    db = rdb.ReportDatabase("")
    try:
        db.load(str(p))
    except Exception as e:          # klayout.rdb raises RuntimeError on a truncated or garbled file
        raise DrcError(f"DRC result database {p} does not load: {e}") from None
    names = {}

    def walk(c):
        names[c.rdb_id()] = c.name().strip().strip("'\"")
        for s in c.each_sub_category():
            walk(s)
    for c in db.each_category():
        walk(c)
    return db, names


def count_lyrdb(path) -> dict:
    """rule name -> number of items in one .lyrdb; an item of no known rule is an error."""
    db, names = _load(path)
    out = {}
    for it in db.each_item():
        cat = names.get(it.category_id())
        if cat is None:
            raise DrcError(f"{path}: an item of an unknown category {it.category_id()}")
        out[cat] = out.get(cat, 0) + 1
    return out


def categories(path) -> list:
    """Every rule (category) name a .lyrdb lists, with or without items; none is an error."""
    _, names = _load(path)
    if not names:
        raise DrcError(f"{path} lists no rule: the deck checked nothing")
    return sorted(set(names.values()))


def verdict_with_exit(count: int, returncode: int, where: str = "") -> None:
    """The kit runner exits 0 clean and 1 on violations: anything else, or a code that
    disagrees with the items counted, is an error (a crash is never a pass)."""
    if returncode not in (0, 1):
        raise DrcError(f"DRC runner exited {returncode} {where}: a crash, not a verdict")
    if (returncode == 1) != (count > 0):
        raise DrcError(f"DRC runner exited {returncode} but the databases hold {count} items {where}")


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
    verdict_with_exit(sum(by_rule.values()), p.returncode, f"in {run_dir}")
    if antenna and not any(c.startswith("Ant.") for c in rules):
        # the kit runner merges the antenna deck into the full database: no Ant.*
        # category there means the antenna rules never ran
        raise DrcError(f"--antenna given but no Ant.* rule in {[str(d) for d in dbs]}")
    return DrcResult(gds=str(gds), run_dir=str(run_dir), count=sum(by_rule.values()), by_rule=by_rule, rules=rules,
                     lyrdb=[str(d) for d in dbs], seconds=round(dt, 2), returncode=p.returncode,
                     log_tail=(p.stdout + p.stderr)[-2000:])
