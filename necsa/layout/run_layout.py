"""KLayout batch entry:

  klayout -zz -r necsa/layout/run_layout.py -rd spec=<subckt.json> -rd gds=<out.gds> \
          [-rd wide=<net,net>] [-rd shield=<net,net>] [-rd report=<report.json>]

Needs KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout (SG13_dev PCells).
Exits 0 on success, 2 on any error (message on stderr).
"""
import os
import sys
import traceback

_here = os.path.dirname(os.path.abspath(globals().get("__file__", "necsa/layout/run_layout.py")))
_root = os.path.dirname(os.path.dirname(_here))
if _root not in sys.path:
    sys.path.insert(0, _root)

try:
    from necsa.layout.cell import build
    _g = globals()
    _wide = [n for n in _g.get("wide", "").split(",") if n] if _g.get("wide") else []
    _shield = [n for n in _g.get("shield", "").split(",") if n] if _g.get("shield") else []
    rep = build(_g["spec"], _g["gds"], wide=_wide, shield=_shield,
                report_path=_g.get("report") or None)
    print("layout written:", rep["gds"], "size um", rep["size_um"])
    for n in rep["notes"]:
        print("note:", n)
except Exception:
    traceback.print_exc()
    sys.stderr.flush()
    os._exit(2)
