# DELIBERATE TEST BUG (planted fault): changes one device's size in a copy of a
# netlist (SPICE or CDL), so that the spec row or LVS that sees that size must fail.
"""One device's size changed in a copy of a netlist.

    plant(src, dst, device, area=None, w=None, l=None, m=None) -> {"target", "notes"}

device: the instance name without its element letter (CF, CZ, M1, MI), found by name
in the netlist's lines (X/M/C/R prefixes). area scales a cmim's w and l by
sqrt(area) each (C_f doubled: area 2; C_z cut to a quarter: area 0.25); w and l
scale a device's width and length; m sets its multiplier. Every other line is copied unchanged.
"""
import math
import re
from pathlib import Path


def _fmt(v):
    return f"{round(v / 0.005) * 0.005:.3f}".rstrip("0").rstrip(".") + "u"


def _um(s):
    return float(s.rstrip("uU"))


def plant(src, dst, device, area=None, w=None, l=None, m=None) -> dict:
    lines = Path(src).read_text().splitlines()
    hit = [i for i, ln in enumerate(lines) if ln.split() and ln.split()[0][0].upper() in "XMCR"
           and ln.split()[0][1:].upper() == device.upper()]
    if len(hit) != 1:
        raise RuntimeError(f"netlist_size: {len(hit)} lines for device {device} in {src}")
    i = hit[0]
    old = lines[i]
    kv = dict(re.findall(r"(\w+)=(\S+)", old))
    new = old
    if area is not None:
        f = math.sqrt(area)
        for k in ("w", "l"):
            new = re.sub(rf"\b{k}=\S+", f"{k}={_fmt(_um(kv[k]) * f)}", new)
    if w is not None:
        new = re.sub(r"\bw=\S+", f"w={_fmt(_um(kv['w']) * w)}", new)
    if l is not None:
        new = re.sub(r"\bl=\S+", f"l={_fmt(_um(kv['l']) * l)}", new)
    if m is not None:
        new = re.sub(r"\bm=\S+", f"m={int(m)}", new)
    if new == old:
        raise RuntimeError(f"netlist_size: nothing changed on {old!r}")
    lines[i] = new
    Path(dst).parent.mkdir(parents=True, exist_ok=True)
    Path(dst).write_text("\n".join(lines) + "\n")
    return {"target": f"{device}: {old.strip()} -> {new.strip()}", "notes": []}
