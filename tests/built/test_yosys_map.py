"""Full adder mapped onto each merged library of the built set"""

import os
from pathlib import Path

import pytest

from gucap.__main__ import corner_names
from test_yosys import library_cells_only, map_design

ROOT = Path(__file__).resolve().parents[2]


@pytest.mark.parametrize("corner", corner_names(ROOT))
def test_full_adder_maps_onto_the_merged_library(corner):
    name = os.environ.get("GUCAP_SET", "ci")
    library = ROOT / "build" / name / "lib" / corner / f"gucap_{name}_{corner}.lib"
    assert library.exists(), f"{library} is missing; build the {name} set first"
    done = map_design(library)
    assert done.returncode == 0, done.stderr
    library_cells_only(done, library)
