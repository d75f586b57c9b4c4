# DELIBERATE TEST BUG (planted fault): removes from a copy of a netlist every device
# with a terminal on one net (the bias block's start-up, on its net sx), so the
# start-up bench of that copy must fail its row.
"""Every device on one net left out of a copy of a netlist.

    plant(src, dst, net) -> {"target", "notes"}

The devices are found by the net name among their terminals (the nodes before the
model name); the subcircuit's ports and every other line are copied unchanged. A
net that no device reaches is an error.
"""
from pathlib import Path

MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "rppd", "cap_cmim")


def plant(src, dst, net) -> dict:
    out, gone = [], []
    for ln in Path(src).read_text().splitlines():
        t = ln.split()
        if t and t[0][0].upper() in "XMCR" and not ln.startswith("."):
            at = next((k for k, x in enumerate(t) if x in MODELS), None)
            if at is not None and net in t[1:at]:
                gone.append(t[0])
                continue
        out.append(ln)
    if not gone:
        raise RuntimeError(f"netlist_remove: no device on net {net} in {src}")
    Path(dst).parent.mkdir(parents=True, exist_ok=True)
    Path(dst).write_text("\n".join(out) + "\n")
    return {"target": f"net {net}: {', '.join(gone)} left out", "notes": []}
