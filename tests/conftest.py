"""Shared fixtures. The main job (necsa.flow) runs once per session into
build/ci/ (one folder for this one pytest process); the tests then hold its
outputs to the spec, and the terminal summary prints the figures table and the
ONE unmet list so that CI shows them."""
import os
import shutil
from pathlib import Path

import pytest

from necsa import BUILD, kit

CI_BUILD = Path(os.environ.get("NECSA_CI_BUILD", BUILD / "ci"))


def pytest_configure(config):
    os.environ["PDK"] = kit.KIT_NAME      # the machine presets sky130A


@pytest.fixture(scope="session")
def table():
    from necsa.spec import table as spectable
    return spectable.load()


@pytest.fixture(scope="session")
def flow_run(table):
    """The whole main job on the default design; returns the flow's paths dict
    plus the exit status of each step."""
    from necsa import flow
    kit.kit_dir()                                   # NoKit ("nokit") fails the tests
    if CI_BUILD.exists():
        shutil.rmtree(CI_BUILD)
    p = flow.paths(CI_BUILD)
    status = {}
    s = flow.step_netlist(p)
    flow.step_sizing(p)
    flow.step_pre(p, table)
    status["layout"] = flow.step_layout(p, s)
    status["signoff"] = flow.step_signoff(p)
    flow.step_pex(p)
    flow.step_post(p, table)
    status["report"] = flow.step_report(p, table)
    p["status"] = status
    _RAN.append(p)
    return p


_RAN = []     # the flow ran in this session: its report is printed at the end


def pytest_terminal_summary(terminalreporter):
    rep = CI_BUILD / "report.md"
    if _RAN and rep.exists():
        terminalreporter.section("necsa figures (build/ci/report.md)")
        terminalreporter.write(rep.read_text())
