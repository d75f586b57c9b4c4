"""Where the IHP SG13G2 kit lives, and the environment every tool run needs.

A run that cannot find the kit raises NoKit: tests turn that into a failure that
says `nokit`, never a skip.
"""
import os
import shutil
import tempfile
import threading
from pathlib import Path

KIT_NAME = "ihp-sg13g2"


class NoKit(RuntimeError):
    """The SG13G2 kit (or a file of it that a step needs) is missing: nokit."""

    def __init__(self, what):
        super().__init__(f"nokit: {what}")


def pdk_root() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise NoKit("PDK_ROOT is not set")
    return Path(root)


def kit_dir() -> Path:
    d = pdk_root() / KIT_NAME
    if not (d / "libs.tech").is_dir():
        raise NoKit(f"{d} has no libs.tech")
    return d


def need(path: Path) -> Path:
    """Return path if it exists, else raise NoKit naming it."""
    if not Path(path).exists():
        raise NoKit(f"missing kit file {path}")
    return Path(path)


def ngspice_dir() -> Path:
    return need(kit_dir() / "libs.tech" / "ngspice")


def klayout_dir() -> Path:
    return need(kit_dir() / "libs.tech" / "klayout")


def drc_script() -> Path:
    return need(klayout_dir() / "tech" / "drc" / "run_drc.py")


def lvs_script() -> Path:
    return need(klayout_dir() / "tech" / "lvs" / "run_lvs.py")


_TMPDIRS = {}


def private_tmp() -> str:
    """A temp folder of this process and thread. The kit's PCell library writes, imports
    and deletes fixed-name files (`<cell>_code_pre.py`) in the temp folder whenever
    klayout starts, so two klayout runs started at once from one temp folder can delete
    each other's file (seen: FileNotFoundError in sg13g2_pycell_lib, no PCells)."""
    key = (os.getpid(), threading.get_ident())
    d = _TMPDIRS.get(key)
    if d is None or not os.path.isdir(d):
        d = tempfile.mkdtemp(prefix=f"necsa-{os.getpid()}-")
        _TMPDIRS[key] = d
    return d


def tool_env() -> dict:
    """Environment for ngspice/klayout runs: the machine presets PDK=sky130A,
    which breaks the kit's .spiceinit OSDI paths, so force the kit here; each process
    and thread gets its own temp folder (private_tmp)."""
    env = dict(os.environ)
    env["TMPDIR"] = private_tmp()
    env["PDK_ROOT"] = str(pdk_root())
    env["PDK"] = KIT_NAME
    env["KLAYOUT_PATH"] = str(klayout_dir())
    env["OMP_NUM_THREADS"] = "1"
    return env


def kit_python() -> str:
    """Python that runs the kit's run_drc.py / run_lvs.py (needs klayout, docopt, yaml)."""
    exe = os.environ.get("PYTHON_EXE") or "/opt/eda/bin/python3"
    if not Path(exe).exists():
        raise NoKit(f"kit python {exe} not found")
    return exe


def prepare_spice_dir(run_dir: Path) -> Path:
    """Make a run folder with the kit's .spiceinit (OSDI loads) plus one thread."""
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    src = need(ngspice_dir() / ".spiceinit")
    text = src.read_text()
    (run_dir / ".spiceinit").write_text(text + "\nset num_threads=1\n")
    return run_dir


def have_tool(name: str) -> str:
    exe = shutil.which(name)
    if not exe:
        raise NoKit(f"tool {name} not on PATH")
    return exe
