"""The fault harness: planted faults that damage copies of a design, never the product.

spec/faults.toml is the fixed list that runs on every design; each entry names a
file here (one file per fault kind). Every such file opens with a line saying it is
a deliberate test bug and what it breaks. A fault takes the clean outputs of the
run (GDS, CDL, SPICE of build/<block>/) and writes a damaged copy into the fault's
own run folder; it finds its target in them (pin labels, net names from the wiring,
unit labels, device names), never from typed coordinates. tests/faults/harness.py
runs each copy through its gate beside the clean case into build/<block>/faults.json.
"""
