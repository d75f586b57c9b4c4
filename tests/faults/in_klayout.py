"""KLayout batch entry of the fault harness, for the faults that redraw a kit PCell
(tests/faults/mos_size.py, rppd_body.py): the kit's SG13_dev library is loaded only
in KLayout's own Python (KLAYOUT_PATH set to the kit).

    klayout -zz -r tests/faults/in_klayout.py -rd fault=<module> -rd args=<args.json>

args.json holds plant()'s keyword arguments and "result", the JSON file its return
value is written to. Exits 2 on any error (message on stderr).
"""
import importlib
import json
import os
import sys
import traceback

_here = os.path.dirname(os.path.abspath(globals().get("__file__", "tests/faults/in_klayout.py")))
_root = os.path.dirname(os.path.dirname(_here))
if _root not in sys.path:
    sys.path.insert(0, _root)

try:
    _g = globals()
    _args = json.loads(open(_g["args"]).read())
    _out = _args.pop("result")
    _mod = importlib.import_module(f"tests.faults.{_g['fault']}")
    with open(_out, "w") as f:
        json.dump(_mod.plant(**_args), f, indent=1)
except Exception:
    traceback.print_exc()
    sys.stderr.flush()
    os._exit(2)
