"""Kit inputs"""

import re
from pathlib import Path

import pytest

from gucap import kit, liberty_read

ROOT = Path(__file__).resolve().parent.parent

INVERTER = "INVx1_ASAP7_75t_R"


@pytest.fixture
def fresh_kit_caches():
    """Clear the kit's caches before and after a test that moves the kit."""
    caches = (kit._netlist_text, kit._netlist_blocks, kit._lef_sizes, kit.header)
    for cache in caches:
        cache.cache_clear()
    yield
    for cache in caches:
        cache.cache_clear()


# Names

def test_other_kit_fails():
    with pytest.raises(kit.KitError, match="'nokit' is not supported.*asap7"):
        kit.check_kit("nokit")
    kit.check_kit("asap7")


@pytest.mark.parametrize("cell", ["INVx1", "INVx1_ASAP7_75t_X", "INVx1_ASAP7_75t_R_extra", ""])
def test_garbled_cell_name_fails(cell):
    with pytest.raises(kit.KitError, match="no ASAP7 cell name"):
        kit.split_name(cell)


def test_unknown_cell_fails():
    with pytest.raises(kit.KitError, match="NOSUCHx1_ASAP7_75t_R is not in the kit's R netlist"):
        kit.extract("NOSUCHx1_ASAP7_75t_R")
    with pytest.raises(kit.KitError, match="NOSUCHx1_ASAP7_75t_R is in no shipped RVT TT Liberty"):
        kit.cell_info("NOSUCHx1_ASAP7_75t_R")


# Missing kit

def test_missing_netlist_and_model_fail(tmp_path, monkeypatch, fresh_kit_caches):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(kit.KitError, match="R netlist is missing"):
        kit.netlist_path("R")
    with pytest.raises(kit.KitError, match="tt model card is missing"):
        kit.model_path("tt")
    with pytest.raises(kit.KitError, match="OSDI model is missing"):
        kit.osdi_path()
    with pytest.raises(kit.KitError, match="R netlist is missing"):
        kit.extract(INVERTER)


def test_unset_kit_variables_fail(monkeypatch, fresh_kit_caches):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    monkeypatch.delenv("FLOW_HOME", raising=False)
    with pytest.raises(kit.KitError, match=r"\$PDK_ROOT is not set"):
        kit.netlist_path("R")
    with pytest.raises(kit.KitError, match=r"\$FLOW_HOME is not set"):
        kit.liberty_paths("R")


def test_missing_liberty_fails(tmp_path, monkeypatch, fresh_kit_caches):
    monkeypatch.setenv("FLOW_HOME", str(tmp_path))
    with pytest.raises(kit.KitError, match="ships no RVT TT Liberty"):
        kit.header("R")


def test_unknown_process_fails():
    with pytest.raises(kit.KitError, match="process 'xx'"):
        kit.model_path("xx")


# Extraction

def test_extract_inverter():
    raw = kit.netlist_path("R").read_text(errors="replace")
    body = re.search(rf"^\.subckt {INVERTER} .*?^\.ends", raw, re.M | re.S | re.I)[0]
    devices = [line.split() for line in body.split("\n") if line.startswith(("M", "m"))]
    parasitics = set(re.findall(rf"^\.subckt (PM_{INVERTER}%\S+)", raw, re.M | re.I))
    print(f"{INVERTER}: {len(devices)} devices and {len(parasitics)} PM_ subcircuits in the kit")
    assert devices and parasitics

    subcircuit = kit.extract(INVERTER)
    lines = subcircuit.text.split("\n")
    assert subcircuit.ports == ["VSS", "VDD", "A", "Y"]
    assert not [line for line in lines if line.startswith(("M", "m"))]

    # check every device as an OSDI instance
    for words in devices:
        renamed = [line.split() for line in lines if line.split()[:1] == ["N" + words[0]]]
        assert len(renamed) == 1, words[0]
        kept = renamed[0]
        assert not [word for word in kept if word.lower().startswith("w=")]
        assert [word for word in words if word.startswith("nfin=")] == [word for word in kept if word.startswith("nfin=")]
        assert [word for word in words if word.startswith("L=")] == [word for word in kept if word.startswith("L=")]
        assert kept[1:5] == words[1:5] and kept[5] == words[5]

    # check every parasitic subcircuit of the cell
    extracted = set(re.findall(r"^\.subckt (\S+)", subcircuit.text, re.M | re.I))
    assert extracted == parasitics | {INVERTER}
    assert subcircuit.text.count(".ends") == len(parasitics) + 1


# Header

def test_header_holds_every_attribute():
    header = kit.header("R")
    missing = [key for key in kit.HEADER_ATTRIBUTES if key not in header.attributes]
    assert not missing
    assert header.load_unit.lower() == "1 ff"
    assert header.delay_index_1 == [5, 10, 20, 40, 80, 160, 320]
    assert header.waveform.rise_name.endswith(":rise") and header.waveform.fall_name.endswith(":fall")
    assert len(header.waveform.times) == len(header.waveform.slews)
    print(f"header of {header.path}: nom_voltage {header.number('nom_voltage'):g} V")


def shipped_text():
    path = next(path for path in kit.liberty_paths("R") if "INVBUF" in path.name)
    return liberty_read.read_text(path)


@pytest.fixture(scope="module")
def inverter_library_text():
    return shipped_text()


@pytest.mark.parametrize("key", list(kit.HEADER_ATTRIBUTES) + ["capacitive_load_unit"])
def test_header_without_attribute_fails(key, tmp_path, monkeypatch, fresh_kit_caches, inverter_library_text):
    text, count = re.subn(rf"^\s*{key}\s*[:(].*\n", "", inverter_library_text, flags=re.M)
    assert count >= 1
    copy = tmp_path / f"unit_INVBUF_RVT_TT_without_{key}.lib"
    copy.write_text(text)
    monkeypatch.setattr(kit, "liberty_paths", lambda flavour, process="tt": [copy])
    with pytest.raises(kit.KitError, match=f"header attribute {key} is missing"):
        kit.header("R")


def test_specification_for_another_kit_fails(tmp_path):
    locked = (ROOT / "signoff" / "gucap.limits.toml").read_text()
    assert 'kit = "asap7"' in locked
    assert kit.specified_kit(ROOT / "signoff" / "gucap.limits.toml") == "asap7"

    # name another kit in a copy
    other = tmp_path / "gucap.limits.toml"
    other.write_text(locked.replace('kit = "asap7"', 'kit = "nokit"'))
    print(f"specification naming nokit: {other}")
    with pytest.raises(kit.KitError, match="'nokit' is not supported"):
        kit.specified_kit(other)


def test_specification_without_a_kit_fails(tmp_path):
    bare = tmp_path / "gucap.limits.toml"
    bare.write_text('kind = "models"\n')
    with pytest.raises(kit.KitError, match="names no kit"):
        kit.specified_kit(bare)


def test_arc_bound_is_the_specification_s():
    assert kit.arc_bound(ROOT / "signoff" / "gucap.limits.toml") == (5.0, 2.0)


def test_specification_without_arc_limits_fails(tmp_path):
    bare = tmp_path / "gucap.limits.toml"
    bare.write_text('kit = "asap7"\n[limits]\narc_error_pct = 5\n')
    with pytest.raises(kit.KitError, match="no limit arc_error_ps"):
        kit.arc_bound(bare)
