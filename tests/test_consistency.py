"""Left-out parts against the pending list"""

import pytest

from gucap import consistency, pending

CI = ["INVx1_ASAP7_75t_R", "NAND2xp5_ASAP7_75t_R", "XNOR2xp5_ASAP7_75t_R"]
FULL = CI + ["AOI222xp33_ASAP7_75t_R"]
SETS = {"ci": CI, "full": FULL}
MISS = "playback A rise: driver 0.391 fF against rise_capacitance 0.288 fF (+35.8%)"


def rows(*lines):
    return [pending.Row(key, reason, number) for number, (key, reason) in enumerate(lines, 1)]


def test_agreeing_lists_pass():
    left = [("XNOR2xp5_ASAP7_75t_R", "typical", "playback A rise", "driver 0.391 fF against rise_capacitance 0.288 fF (+35.8%)")]
    listed = rows(("gucap:liberty:XNOR2xp5_ASAP7_75t_R/typical/present", f"left out: {MISS}"),
                  ("own:yosys", "not built yet: mapping"))
    assert consistency.check("ci", left, listed, SETS) == []


def test_left_out_part_without_a_row_fails():
    left = [("XNOR2xp5_ASAP7_75t_R", "typical", "playback A rise", "driver 0.391 fF against rise_capacitance 0.288 fF (+35.8%)")]
    problems = consistency.check("ci", left, rows(("own:yosys", "not built yet: mapping")), SETS)
    print(problems)
    assert problems == ["XNOR2xp5_ASAP7_75t_R/typical/present is left out (" + MISS + ") but has no pending row "
                        "gucap:liberty:XNOR2xp5_ASAP7_75t_R/typical/present"]


def test_row_whose_part_is_present_fails():
    listed = rows(("gucap:liberty:NAND2xp5_ASAP7_75t_R/cold_start/present", "left out: an old miss"))
    problems = consistency.check("ci", [], listed, SETS)
    print(problems)
    assert problems == ["signoff/pending:1: gucap:liberty:NAND2xp5_ASAP7_75t_R/cold_start/present names a part that is not left out"]


def test_row_without_the_measured_error_fails():
    left = [("XNOR2xp5_ASAP7_75t_R", "typical", "playback A rise", "driver 0.391 fF against rise_capacitance 0.288 fF (+35.8%)")]
    listed = rows(("gucap:liberty:XNOR2xp5_ASAP7_75t_R/typical/present", "left out: playback missed"))
    problems = consistency.check("ci", left, listed, SETS)
    print(problems)
    assert len(problems) == 1 and "lacks the measured error" in problems[0]


def test_full_only_cell_takes_the_full_key():
    left = [("AOI222xp33_ASAP7_75t_R", "hot_soak", "arc A1", "cell_rise misses by 6%")]
    good = rows(("gucap-full:liberty:AOI222xp33_ASAP7_75t_R/hot_soak/present", "left out: arc A1: cell_rise misses by 6%"))
    assert consistency.check("full", left, good, SETS) == []

    # the ci set reads no gucap-full row
    assert consistency.check("ci", [], good, SETS) == []

    # the plain key is wrong for a cell of the full set alone
    wrong = rows(("gucap:liberty:AOI222xp33_ASAP7_75t_R/hot_soak/present", "left out: arc A1: cell_rise misses by 6%"))
    for variant in ("ci", "full"):
        problems = consistency.check(variant, left if variant == "full" else [], wrong, SETS)
        print(variant, problems)
        assert any("is not in every set" in problem for problem in problems)


def test_cell_of_both_sets_takes_the_plain_key():
    left = [("INVx1_ASAP7_75t_R", "typical", "arc A", "cell_fall misses by 7%")]
    listed = rows(("gucap-ci:liberty:INVx1_ASAP7_75t_R/typical/present", "left out: arc A: cell_fall misses by 7%"))
    problems = consistency.check("ci", left, listed, SETS)
    print(problems)
    assert problems == ["signoff/pending:1: INVx1_ASAP7_75t_R/typical/present takes the key "
                        "gucap:liberty:INVx1_ASAP7_75t_R/typical/present, not gucap-ci:liberty:INVx1_ASAP7_75t_R/typical/present"]


def test_corner_left_out_whole():
    left = [("*", "cold_start", "corner", "the library would lack an inverter")]
    good = rows(("gucap-ci:liberty:cold_start/present", "left out: corner: the library would lack an inverter"))
    assert consistency.check("ci", left, good, SETS) == []
    assert consistency.check("ci", left, [], SETS)[0].startswith("cold_start/present is left out")


def test_wildcard_row_fails():
    listed = rows(("gucap:liberty:*/typical/present", "left out: anything"))
    problems = consistency.check("ci", [], listed, SETS)
    assert len(problems) == 1 and "names no single left-out cell or corner" in problems[0]


def test_unknown_set_fails():
    with pytest.raises(consistency.ConsistencyError, match="no set is named nosuchset"):
        consistency.check("nosuchset", [], [], SETS)


# Corners left out whole against signoff's cells file

def cells_file(folder, libraries):
    text = "".join(f'[[corner]]\nname = "{name}"\n' + (f'lib = ["build/ci/lib/{name}/gucap_ci_{name}.lib"]\n' if listed else "")
                   for name, listed in libraries.items())
    path = folder / "cells-ci.toml"
    path.write_text(text)
    return path


def test_corner_left_out_whole_drops_its_library(tmp_path):
    left = [("*", "cold_start", "corner", "the library would lack an inverter")]
    good = cells_file(tmp_path, {"typical": True, "cold_start": False})
    assert consistency.corner_libraries("ci", left, good) == []

    # still listed
    listed = cells_file(tmp_path, {"typical": True, "cold_start": True})
    problems = consistency.corner_libraries("ci", left, listed)
    print(problems)
    assert len(problems) == 1 and "still lists its library" in problems[0]

    # dropped, yet not left out
    dropped = cells_file(tmp_path, {"typical": True, "cold_start": False})
    assert "lists no library" in consistency.corner_libraries("ci", [], dropped)[0]


def test_missing_or_garbled_cells_file_fails(tmp_path):
    with pytest.raises(consistency.ConsistencyError, match="is missing"):
        consistency.corner_libraries("ci", [], tmp_path / "cells-ci.toml")
    (tmp_path / "cells-ci.toml").write_text("[[corner]\n")
    with pytest.raises(consistency.ConsistencyError, match="cells-ci.toml"):
        consistency.corner_libraries("ci", [], tmp_path / "cells-ci.toml")


WORST = ("XNOR2xp5_ASAP7_75t_R pin B falling at A=1, cold_start, 320 ps: fall_capacitance 0.8130 fF from the low start and "
         "0.8203 fF from the high start after 1 ms")
NEXT = ("XNOR2xp5_ASAP7_75t_R pin B falling at A=1, cold_start, 5 ps: fall_capacitance 0.7730 fF from the low start and "
        "0.7760 fF from the high start after 1 ms")
PROBES = [("XNOR2xp5_ASAP7_75t_R", "cold_start", WORST), ("XNOR2xp5_ASAP7_75t_R", "cold_start", NEXT)]
REASON = consistency.unsettled_reason(2, WORST, "reports/settled-holds-ci.md")


def test_unsettled_probes_on_the_list_pass():
    listed = rows(("own:settled-holds:XNOR2xp5_ASAP7_75t_R/cold_start", REASON),
                  ("own:settled-holds:AOI222xp33_ASAP7_75t_R/cold_start", "a full-set cell, which the ci set skips"))
    print(REASON)
    assert "on 2 probe measures, worst" in REASON
    assert consistency.unsettled("ci", PROBES, listed, SETS) == []


@pytest.mark.parametrize("listed, expected", [
    ([], "XNOR2xp5_ASAP7_75t_R at cold_start has a probe whose two starts still differ after the last hold"),
    ([("own:settled-holds:XNOR2xp5_ASAP7_75t_R/cold_start", REASON.replace(WORST, NEXT))], "lacks the worst probe"),
    ([("own:settled-holds:XNOR2xp5_ASAP7_75t_R/cold_start", REASON.replace("2 probe measures", "3 probe measures"))],
     "lacks the count, 2 probe measures"),
    ([("own:settled-holds:XNOR2xp5_ASAP7_75t_R/cold_start", REASON),
      ("own:settled-holds:NAND2xp5_ASAP7_75t_R/typical", "an old gap")], "names a cell and corner whose holds settle"),
    ([("own:settled-holds:XNOR2xp5_ASAP7_75t_R/cold_start", REASON), ("own:settled-holds:nokit", "garbled")],
     "names no single cell and corner"),
])
def test_unsettled_probes_and_the_list_disagree(listed, expected):
    problems = consistency.unsettled("ci", PROBES, rows(*listed), SETS)
    print(problems)
    assert len(problems) == 1 and expected in problems[0]


def test_one_unsettled_probe_takes_the_singular_count():
    reason = consistency.unsettled_reason(1, WORST, "reports/settled-holds-ci.md")
    listed = rows(("own:settled-holds:XNOR2xp5_ASAP7_75t_R/cold_start", reason))
    assert "on 1 probe measure, worst" in reason
    assert consistency.unsettled("ci", PROBES[:1], listed, SETS) == []
