"""Test Subckt for the layout generator: a PMOS-loaded NMOS stage with a
cascode-ish mirror, a feedback resistor, a feedback cap and ng>1 / m>1 devices.
Pins: vdd vss in out.  Not a designed circuit -- it only exercises the generator
(every device kind, fingers, multipliers, PMOS bulk on its own net, rppd bends).
"""
from necsa.netlist.model import Device, Subckt


def mirror_amp() -> Subckt:
    s = Subckt("mirror_amp", ["vdd", "vss", "in", "out"], doc="layout generator test case")
    s.add(
        Device("1in", "nmos", ("x1", "in", "vss", "vss"), w=8.0, l=0.5, ng=4, role="input"),
        Device("2ld", "pmos", ("x1", "x1", "vdd", "vdd"), w=4.0, l=1.0, ng=2, role="mirror"),
        Device("3ld", "pmos", ("out", "x1", "vdd", "vdd"), w=4.0, l=1.0, ng=2, m=2, role="mirror"),
        Device("4sk", "nmos", ("out", "nb", "vss", "vss"), w=2.0, l=2.0, ng=1, role="sink"),
        Device("5bs", "nmos", ("nb", "nb", "vss", "vss"), w=0.5, l=2.0, ng=1, role="bias"),
        Device("6sf", "pmos", ("vss", "out", "ps", "ps"), w=3.0, l=0.13, ng=3, role="pmos bulk on own net"),
        Device("7pb", "pmos", ("ps", "nb", "vdd", "vdd"), w=1.0, l=0.5, ng=1, role="bias"),
        Device("1fbr", "rppd", ("in", "out", "vss"), w=0.5, l=20.0, b=2, role="feedback R"),
        Device("2bsr", "rppd", ("vdd", "nb", "vss"), w=1.0, l=12.0, b=1, role="bias R"),
        Device("1fbc", "cmim", ("in", "out"), w=8.0, l=8.0, role="feedback C"),
        Device("2ldc", "cmim", ("out", "vss"), w=14.0, l=14.0, role="load C"),
    )
    return s


if __name__ == "__main__":
    print(mirror_amp().cdl())
