"""Shared helpers of the fault harness (tests/faults): read a block's GDS, find nets
from its wiring (necsa.signoff.wiring: the drawn conductors, named by the pin labels),
and write a damaged copy. Not a fault itself: the fault files import it. Nothing
here changes the product; every edit is on a copy.
"""
from __future__ import annotations

from pathlib import Path

try:
    import klayout.db as kdb
except ImportError:          # inside KLayout's own Python (tests/faults/in_klayout.py)
    import pya as kdb

from necsa.layout.tech import LAYERS  # noqa: F401  (the fault files read it from here)
from necsa.signoff import wiring

STACK, METALS = wiring.STACK, wiring.METALS


class FaultError(RuntimeError):
    """A fault could not find its target in the design: the fault run fails, loudly."""


def read(gds) -> kdb.Layout:
    ly = kdb.Layout()
    ly.read(str(gds))
    return ly


def top(ly: kdb.Layout, name: str | None = None) -> kdb.Cell:
    c = ly.cell(name) if name else ly.top_cell()
    if c is None:
        raise FaultError(f"no cell {name!r} in the layout")
    return c


li, region = wiring.layer_index, wiring.region


def write(ly: kdb.Layout, out) -> Path:
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    ly.write(str(out))
    return out


class Wiring(wiring.Wiring):
    """necsa.signoff.wiring.Wiring whose missing net is a FaultError."""

    def net(self, name: str):
        try:
            return super().net(name)
        except wiring.WiringError as e:
            raise FaultError(str(e)) from None
