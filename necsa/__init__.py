"""necsa: low-noise CdZnTe charge-readout channel IP on IHP SG13G2 (1.2 V)."""
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build"
