"""python -m tests.faults --build DIR --block NAME: the planted faults of one block
(tests/faults/harness.py)."""
import sys

from tests.faults.harness import main

sys.exit(main())
