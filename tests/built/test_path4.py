"""Four-cell path on the built brown_out library"""

import os
from pathlib import Path

import pytest

from gucap import path
from test_path import READ_TOLERANCE, stage_rows

ROOT = Path(__file__).resolve().parents[2]


def set_folder():
    """The set's build folder: GUCAP_SET_BUILD where given, such as a copy of an older build, else build/SET."""
    name = os.environ.get("GUCAP_SET", "ci")
    return Path(os.environ.get("GUCAP_SET_BUILD", ROOT / "build" / name))


def built_library(corner=path.CORNER):
    library = path.library_path(set_folder(), corner)
    assert library.exists(), f"{library} is missing; build the {set_folder().name} set first"
    print(f"\n{library}", flush=True)
    return library


def test_each_stage_reads_its_when_arc():
    library = built_library()
    timing = path.time_sta(library)
    parsed = path.read_library(library)
    for input_edge, stage, kind, reported, expected, extended in stage_rows(parsed, timing.text,
                                                                             path.library_states(parsed, path.PATH4.stages),
                                                                             path.LOAD_FF):
        print(f"{input_edge} input, {stage.cell} {kind}: OpenSTA {reported:.4f} ps, table {expected:.4f} ps"
              + (", beyond the index" if extended else ""), flush=True)
        assert reported == pytest.approx(expected, abs=READ_TOLERANCE)
