"""Shared fixtures. The main job runs once per session exactly as the README says,
`make flow BUILD=build/ci` (a subprocess, relative build folder, output streamed to
the terminal and kept in build/ci.log); the tests then hold its outputs to the spec,
and the terminal summary prints build/ci/report.md (the figures, the leakage table,
the ONE unmet list, the independent checks and the sign-off with the pin table)."""
import os
import shutil
import subprocess
import time

import pytest

from necsa import ROOT, kit

CI_BUILD_REL = os.environ.get("NECSA_CI_BUILD", "build/ci")    # relative to the repo, as a user types it
CI_BUILD = ROOT / CI_BUILD_REL
CI_LOG = ROOT / "build" / "ci.log"


def pytest_configure(config):
    os.environ["PDK"] = kit.KIT_NAME      # the machine presets sky130A


@pytest.fixture(scope="session")
def table():
    from necsa.spec import table as spectable
    return spectable.load()


def _stream(cmd, log, config):
    """Run cmd in the repo root; every line goes to the log and, with pytest's capture
    suspended, to the terminal (a long job shows its progress)."""
    capman = config.pluginmanager.getplugin("capturemanager")
    log.parent.mkdir(parents=True, exist_ok=True)
    with open(log, "w") as fh, subprocess.Popen(cmd, cwd=ROOT, stdout=subprocess.PIPE,
                                                stderr=subprocess.STDOUT, text=True) as p:
        for line in p.stdout:
            fh.write(line)
            with capman.global_and_fixture_disabled():
                print(line, end="", flush=True)
        return p.wait()


@pytest.fixture(scope="session")
def flow_run(pytestconfig):
    """The README's main job, `make flow BUILD=build/ci`; returns the flow's paths
    dict plus its exit status ("status") and the log ("log")."""
    from necsa import flow
    kit.kit_dir()                                   # NoKit ("nokit") fails the tests
    if CI_BUILD.exists():
        shutil.rmtree(CI_BUILD)
    t0 = time.time()
    rc = _stream(["make", "flow", f"BUILD={CI_BUILD_REL}"], CI_LOG, pytestconfig)
    p = flow.paths(CI_BUILD)
    p["status"], p["log"], p["seconds"] = rc, CI_LOG, round(time.time() - t0)
    _RAN.append(p)
    return p


_RAN = []     # the flow ran in this session: its report is printed at the end


def pytest_terminal_summary(terminalreporter):
    rep = CI_BUILD / "report.md"
    if _RAN and rep.exists():
        terminalreporter.section(f"necsa figures ({CI_BUILD_REL}/report.md)")
        terminalreporter.write(rep.read_text())
        terminalreporter.write(f"\nmain job (make flow BUILD={CI_BUILD_REL}): exit {_RAN[0]['status']}, "
                               f"{_RAN[0]['seconds']} s\n")
