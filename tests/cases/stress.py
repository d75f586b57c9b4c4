"""Stress Subckt for the layout generator: the extremes the channel may use
(W 0.15u..200u, L 0.13u..20u, odd/even fingers, m>1, rppd ~50k..1.5M with
bends, cmim ~50 fF..3 pF, a PMOS on its own bulk net, an extra bias pin).
Not a circuit: only exercises the generator and the sign-off wrappers."""
from necsa.netlist.model import Device, Subckt


def stress() -> Subckt:
    s = Subckt("stress", ["vdd", "vss", "in", "out", "vb"], doc="layout generator stress case")
    s.add(
        Device("big", "nmos", ("d1", "in", "vss", "vss"), w=200.0, l=1.0, ng=20),
        Device("long", "nmos", ("d1", "vb", "vss", "vss"), w=20.0, l=20.0, ng=2),
        Device("tiny", "nmos", ("out", "vb", "d1", "vss"), w=0.15, l=0.13, ng=1),
        Device("odd", "pmos", ("out", "vb", "vdd", "vdd"), w=9.0, l=0.5, ng=3, m=3),
        Device("pw", "pmos", ("vss", "out", "sb", "sb"), w=60.0, l=0.13, ng=6),
        Device("pl", "pmos", ("sb", "vb", "vdd", "vdd"), w=0.15, l=20.0, ng=1),
        Device("rbig", "rppd", ("in", "out", "vss"), w=0.5, l=60.0, b=47),
        Device("rsmall", "rppd", ("vdd", "vb", "vss"), w=1.0, l=50.0, b=0),
        Device("rodd", "rppd", ("vb", "vss", "vss"), w=0.8, l=10.0, b=3),
        Device("cbig", "cmim", ("in", "out"), w=45.0, l=45.0),
        Device("csmall", "cmim", ("vb", "vss"), w=5.8, l=5.8),
        Device("cmid", "cmim", ("d1", "vdd"), w=20.0, l=10.0, m=2),
    )
    return s
