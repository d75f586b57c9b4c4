"""kpex, run with its extraction summary computed once.

    <pex venv>/bin/python -m necsa.signoff.kpex_once extract ...   (kpex's own arguments)

klayout-pex 0.6.12's 2.5D engine computes the same ExtractionResults.summarize()
three times after the extraction (for its CSV, for the netlist expansion, and for
its netlist check): 95 of 137 s of a profiled run on the channel. Here the first
result is kept and every caller gets its own deep copy, so each sees exactly what a
fresh call returns; the written netlists are the same to the byte
(tests/test_pex.py; doc/adr/0014). Runs in the kpex venv: imports klayout_pex only.
"""
import copy
import sys


def _summarize_once(summarize):
    def wrapped(self):
        if "_summary_once" not in self.__dict__:
            self.__dict__["_summary_once"] = summarize(self)
        return copy.deepcopy(self.__dict__["_summary_once"])
    return wrapped


def main(argv=None) -> int:
    from klayout_pex.rcx25 import extraction_results
    from klayout_pex.__main__ import main as kpex_main
    cls = extraction_results.ExtractionResults
    cls.summarize = _summarize_once(cls.summarize)
    sys.argv = ["kpex"] + list(sys.argv[1:] if argv is None else argv)
    return kpex_main() or 0


if __name__ == "__main__":
    sys.exit(main())
