# ------------------------------------------------------------------------------
# test_units.py  per-unit view of the sink array against the m form
# ------------------------------------------------------------------------------
import re

import pytest

from bhanose import units


def views():
    return units.SOURCE.read_text(), units.TARGET.read_text(), units.UNIT.read_text()


def test_committed_view_is_current():
    units.main(["--check"])


def test_views_hold_the_same_units():
    mform, per_unit, unit = views()
    assert units.compare(mform, per_unit, unit) == []
    lines = per_unit.splitlines()
    assert sum(1 for line in lines if line.startswith("xref_") and "sink_unit" in line) == 128
    for bit in range(8):
        assert sum(1 for line in lines if line.startswith(f"xu{bit}_") and "sink_unit" in line) == 2 ** bit
    assert len(units.unit_segments(unit)) == 40


def test_two_units_merged_into_one_are_found():
    mform, per_unit, unit = views()
    merged = per_unit.replace("xu1_001 d1    gate vss sink_unit\n", "")
    assert merged != per_unit
    assert any("u1: 1 units against m = 2" in problem for problem in units.compare(mform, merged, unit))


def test_short_unit_stack_is_found():
    mform, per_unit, unit = views()
    short = re.sub(r"xs39 .*\n", "", unit).replace("xs38  s38  gate s39 ", "xs38  s38  gate vss ")
    problems = units.compare(mform, per_unit, short)
    assert any("39 segments a unit against 40" in problem for problem in problems)


def test_resized_segment_is_found():
    mform, per_unit, unit = views()
    wider = unit.replace("xs07  s7   gate s8   vss sg13_lv_nmos w=11.52u", "xs07  s7   gate s8   vss sg13_lv_nmos w=12.52u")
    assert wider != unit
    assert any("unit segments differ" in problem for problem in units.compare(mform, per_unit, wider))


def test_changed_switch_is_found():
    mform, per_unit, unit = views()
    changed = per_unit.replace("xon7     vs      b7   d7      vss sg13_lv_nmos w=1u", "xon7     vs      b7   d7      vss sg13_lv_nmos w=2u")
    assert changed != per_unit
    assert "the lines besides the stacks differ" in units.compare(mform, changed, unit)


def test_garbled_inputs_fail():
    mform, per_unit, unit = views()
    with pytest.raises(units.ViewError):
        units.compare(mform, per_unit, unit.replace("xs05  s5", "xs05  s9"))
    with pytest.raises(units.ViewError):
        units.compare(mform, per_unit.replace(".subckt sink_array_units", ".subckt other"), unit)
    with pytest.raises(units.ViewError):
        units.render(mform.replace("xu3_07   u3_7 ", "xu3_07   u3_9 "))


def test_stale_view_fails(tmp_path, monkeypatch):
    stale = tmp_path / "sink_array_units.spice"
    stale.write_text(units.TARGET.read_text().replace("xu7_127", "xu7_999"))
    monkeypatch.setattr(units, "TARGET", stale)
    with pytest.raises(units.ViewError):
        units.main(["--check"])
