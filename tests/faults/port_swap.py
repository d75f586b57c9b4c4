# DELIBERATE TEST BUG (planted fault): swaps two ports in the .SUBCKT line of a copy
# of the schematic (CDL): every instance by position would then drive the wrong pin.
# With restore=True it swaps them back (the same order: the edge case LVS must pass).
"""Two ports swapped in the .SUBCKT line of a copy of a netlist.

    plant(src, dst, a, b, restore=False) -> {"target", "notes"}

The .SUBCKT line of the netlist's (one) subcircuit is found by its keyword; ports a
and b are found by name there and change places (and, restore=True, change back:
the line is rewritten with the order it had). Nothing else changes.
"""
from pathlib import Path


def plant(src, dst, a, b, restore=False) -> dict:
    lines = Path(src).read_text().splitlines()
    at = [i for i, ln in enumerate(lines) if ln.split() and ln.split()[0].upper() == ".SUBCKT"]
    if len(at) != 1:
        raise RuntimeError(f"port_swap: {len(at)} .SUBCKT lines in {src}")
    t = lines[at[0]].split()
    ports = [x.lower() for x in t[2:]]
    if a.lower() not in ports or b.lower() not in ports or a.lower() == b.lower():
        raise RuntimeError(f"port_swap: ports {a}, {b} not both in {t[2:]}")
    i, j = 2 + ports.index(a.lower()), 2 + ports.index(b.lower())
    old = " ".join(t)
    t[i], t[j] = t[j], t[i]
    if restore:
        t[i], t[j] = t[j], t[i]
    lines[at[0]] = " ".join(t)
    Path(dst).parent.mkdir(parents=True, exist_ok=True)
    Path(dst).write_text("\n".join(lines) + "\n")
    did = "swapped and swapped back" if restore else "swapped"
    return {"target": f".SUBCKT {old.split()[1]}: {a} and {b} {did} ({' '.join(t[2:])})", "notes": []}
