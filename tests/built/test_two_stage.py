"""Two-stage OpenSTA case on the built library"""

import os
from pathlib import Path

from test_sta import time_two_stage

ROOT = Path(__file__).resolve().parents[2]
# slew between index_1 points; the first stage's load falls between its first two loads
SLEW = 27.0
LOAD = 3.1


def test_two_stage_case_on_the_typical_library():
    name = os.environ.get("GUCAP_SET", "ci")
    library = ROOT / "build" / name / "lib" / "typical" / f"gucap_{name}_typical.lib"
    assert library.exists(), f"{library} is missing; build the {name} set first"
    time_two_stage(library, SLEW, LOAD)
