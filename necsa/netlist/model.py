"""Device-level netlist model: one source writes the simulation subcircuit and
the LVS schematic (CDL), so the two cannot drift.

Geometry is kept in micrometres (the kit's PCells and decks speak um).
"""
from dataclasses import dataclass, field

# kit model name, terminal names in order
KINDS = {
    "nmos": ("sg13_lv_nmos", ("d", "g", "s", "b")),
    "pmos": ("sg13_lv_pmos", ("d", "g", "s", "b")),
    "rppd": ("rppd", ("p", "n", "b")),      # third node: substrate (body) terminal
    "cmim": ("cap_cmim", ("t", "b")),       # t = TopMetal1 plate, b = Metal5 plate
}
# CDL prefixes the kit's LVS deck reads (X lines read as an empty schematic)
CDL_PREFIX = {"nmos": "M", "pmos": "M", "rppd": "R", "cmim": "C"}
PARAMS = {
    "nmos": ("w", "l", "ng", "m"),
    "pmos": ("w", "l", "ng", "m"),
    "rppd": ("w", "l", "b", "m"),
    "cmim": ("w", "l", "m"),
}


def um(x: float) -> str:
    """um value on the 5 nm grid, as a SPICE number with the u suffix."""
    v = round(float(x) / 0.005) * 0.005
    return f"{v:.3f}".rstrip("0").rstrip(".") + "u"


@dataclass
class Device:
    name: str            # instance name without prefix, e.g. "M1in"
    kind: str            # nmos | pmos | rppd | cmim
    nodes: tuple         # in the order of KINDS[kind][1]
    w: float             # um (MOS: total width over all ng fingers)
    l: float             # um
    ng: int = 1          # MOS gate fingers
    b: int = 0           # rppd bends
    m: int = 1           # multiplier (parallel instances)
    role: str = ""       # what it does, for reports and layout grouping

    def __post_init__(self):
        if self.kind not in KINDS:
            raise ValueError(f"unknown device kind {self.kind}")
        if len(self.nodes) != len(KINDS[self.kind][1]):
            raise ValueError(f"{self.name}: {self.kind} takes {KINDS[self.kind][1]}")

    @property
    def model(self) -> str:
        return KINDS[self.kind][0]

    def terminals(self) -> dict:
        return dict(zip(KINDS[self.kind][1], self.nodes))

    def param_text(self) -> str:
        vals = {"w": um(self.w), "l": um(self.l), "ng": str(self.ng), "b": str(self.b), "m": str(self.m)}
        return " ".join(f"{k}={vals[k]}" for k in PARAMS[self.kind])

    def spice_line(self, mismatch: bool = False) -> str:
        extra = " mm_ok=1" if (mismatch and self.kind in ("nmos", "pmos")) else ""
        return f"X{self.name} {' '.join(self.nodes)} {self.model} {self.param_text()}{extra}"

    def cdl_line(self) -> str:
        return f"{CDL_PREFIX[self.kind]}{self.name} {' '.join(self.nodes)} {self.model} {self.param_text()}"


@dataclass
class Subckt:
    name: str
    pins: list
    devices: list = field(default_factory=list)
    doc: str = ""
    groups: list = field(default_factory=list)       # MatchGroup: the matched groups and their placement
    floorplan: list = field(default_factory=list)    # rows, bottom first: device names or "@<group>"
    pin_top: list = field(default_factory=list)      # pins labelled on their top-most track (others: lowest)
    pin_at: dict = field(default_factory=dict)       # {pin: unit}: labelled above that unit's terminal

    def add(self, *devs):
        for d in devs:
            if any(x.name == d.name for x in self.devices):
                raise ValueError(f"duplicate device {d.name}")
            self.devices.append(d)
        return self

    def device(self, name) -> Device:
        for d in self.devices:
            if d.name == name:
                return d
        raise KeyError(name)

    def nets(self) -> list:
        seen = []
        for d in self.devices:
            for n in d.nodes:
                if n not in seen:
                    seen.append(n)
        return seen

    def _body(self, lines):
        head = [f"* {l}" for l in self.doc.strip().splitlines()] if self.doc else []
        return "\n".join(head + [f".SUBCKT {self.name} {' '.join(self.pins)}"] + lines + [f".ENDS {self.name}", ""])

    def spice(self, mismatch: bool = False) -> str:
        """Simulation subcircuit: kit devices are subcircuits (X lines)."""
        return self._body([d.spice_line(mismatch) for d in self.devices])

    def cdl(self) -> str:
        """LVS schematic: M/R/C lines as the kit's deck reads them."""
        return self._body([d.cdl_line() for d in self.devices])


# --- JSON round trip (additive helper for the layout generator, which runs in
# KLayout's own Python without this project's venv) --------------------------
def _device_dict(d: Device) -> dict:
    return {"name": d.name, "kind": d.kind, "nodes": list(d.nodes), "w": d.w, "l": d.l,
            "ng": d.ng, "b": d.b, "m": d.m, "role": d.role}


def _group_dict(g) -> dict:
    return {"name": g.name, "kind": g.kind, "members": list(g.members), "dummies": list(g.dummies),
            "ring": g.ring, "rows": [list(r) for r in g.rows], "pattern": g.pattern, "why": g.why}


def subckt_to_dict(s: Subckt) -> dict:
    return {"name": s.name, "pins": list(s.pins), "doc": s.doc,
            "devices": [_device_dict(d) for d in s.devices],
            "groups": [_group_dict(g) for g in s.groups], "floorplan": [list(r) for r in s.floorplan], "pin_top": list(s.pin_top),
            "pin_at": dict(s.pin_at)}


def subckt_from_dict(data: dict) -> Subckt:
    s = Subckt(name=data["name"], pins=list(data["pins"]), doc=data.get("doc", ""))
    for d in data["devices"]:
        s.add(Device(name=d["name"], kind=d["kind"], nodes=tuple(d["nodes"]), w=float(d["w"]),
                     l=float(d["l"]), ng=int(d.get("ng", 1)), b=int(d.get("b", 0)),
                     m=int(d.get("m", 1)), role=d.get("role", "")))
    s.groups = [MatchGroup(g["name"], g["kind"], tuple(g["members"]), g.get("pattern", ""), g.get("why", ""),
                           tuple(g.get("dummies", ())), tuple(tuple(r) for r in g.get("rows", ())),
                           g.get("ring", "")) for g in data.get("groups", [])]
    s.floorplan = [list(r) for r in data.get("floorplan", [])]
    s.pin_top = list(data.get("pin_top", []))
    s.pin_at = dict(data.get("pin_at", {}))
    return s


def _to_json(self, indent=1) -> str:
    import json
    return json.dumps(subckt_to_dict(self), indent=indent)


def _from_json(cls, text: str) -> "Subckt":
    import json
    return subckt_from_dict(json.loads(text))


Subckt.to_json = _to_json
Subckt.from_json = classmethod(_from_json)


@dataclass(frozen=True)
class MatchGroup:
    """Devices whose ratio sets a figure, laid out as one matched group: members'
    units in a common-centroid pattern, a dummy at both ends of every row
    (`dummies`: their device names), a closed guard ring of the kind's tap around
    them (nmos: p+ substrate ring; pmos: n+ ring in its n-well).
    necsa.signoff.matching checks the drawn layout against it."""
    name: str
    kind: str               # "nmos" | "pmos"
    members: tuple          # device names
    pattern: str            # the placement the group asks for, in words
    why: str                # the ratio or figure it protects
    dummies: tuple = ()
    rows: tuple = ()        # the placement: rows of device names per unit slot, bottom row first
    ring: str = ""          # the guard ring's net (nmos: vss, pmos: vdd)

    def slots(self) -> dict:
        """{device: number of unit slots in the placement}."""
        out = {}
        for r in self.rows:
            for n in r:
                out[n] = out.get(n, 0) + 1
        return out
