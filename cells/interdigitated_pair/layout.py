# =============================================================================
# cells/interdigitated_pair/layout.py
# Test cell of the matched pair primitive, interdigitated
# =============================================================================

import importlib.util
import sys
from pathlib import Path

from taclight.primitives.command import main

CELL = "interdigitated_pair"
HERE = Path(__file__).resolve().parent

# the matched_pair test cell's generator, with this cell's name and sizes
_spec = importlib.util.spec_from_file_location("matched_pair_layout", HERE.parent / "matched_pair" / "layout.py")
_pair = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(_pair)
REQUIRED = _pair.REQUIRED


def generate(sizes):
    return _pair.generate(sizes, CELL)


if __name__ == "__main__":
    sys.exit(main(CELL, generate, REQUIRED, HERE))
