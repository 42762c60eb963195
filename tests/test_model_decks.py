# ------------------------------------------------------------------------------
# test_model_decks.py  sweep order and point rows of the model bench's decks
# ------------------------------------------------------------------------------
import re

import pytest

from bhanose import model


@pytest.fixture
def bench_env(tmp_path, monkeypatch):
    for name, value in (("corner", "tt"), ("header", tmp_path / "header.spice"),
                        ("netlist", tmp_path / "cells.spice")):
        monkeypatch.setenv(f"SIGNOFF_{name.upper()}", str(value))
    return tmp_path


def test_dac_deck_sweeps_vs_inside_iref(bench_env):
    text = model.write_dac_deck(bench_env).read_text()
    sweeps = re.findall(r"^dc (\S+) .* (\S+) \S+ \S+ \S+$", text, re.M)
    # the first source of a nested DC sweep is the inner one
    assert sweeps == [("vforce", "iref_in")]


def test_dac_deck_rows_pair_each_iref_with_both_vs(bench_env):
    text = model.write_dac_deck(bench_env).read_text()
    rows = {}
    for decade, point, row in re.findall(r"^echo model_point (\S+) (\S+) \$&ic(\d+)", text, re.M):
        rows[(decade, point)] = int(row)
    for decade, index in model.DECADE_POINT.items():
        assert rows[(decade, "full")] == 2 * index
        assert rows[(decade, "full_high")] == 2 * index + 1


def test_half_decade_sweep_rows(bench_env):
    text = model.write_dac_deck(bench_env, extra=("r3k",)).read_text()
    found = re.findall(r"^echo model_point r3k (\S+) \$&ic(\d+)", text, re.M)
    steps = model.HALF_STEPS["r3k"]
    assert dict(found) == {"full": str(2 * steps), "full_high": str(2 * steps + 1)}


def test_dac_parameters_refuse_a_high_point_that_is_not_positive():
    lines = ["model_points decades 24"]
    for decade in model.DECADES:
        lines.append(f"model_point {decade} full 1.2e-3 3.7e-3 9.3e-4 4.7e-4")
        high = "-9.5e-09" if decade == "r1k" else "9.3e-4"
        lines.append(f"model_point {decade} full_high 1.2e-3 3.7e-3 {high} 4.7e-4")
        lines.append(f"model_off {decade} 7e-12 3e-11 5e-12")
    with pytest.raises(model.RunError, match="sink full scale at r1k"):
        model.dac_parameters("\n".join(lines) + "\n")


def test_detector_decks_one_setting_each(bench_env):
    decks = [model.write_detector_deck(bench_env, 1.2, name) for name in model.DECADES]
    assert len({deck.name for deck in decks}) == len(decks)
    for name, deck in zip(model.DECADES, decks):
        text = deck.read_text()
        assert len(re.findall(r"^alter iwin_in dc", text, re.M)) == 1
        assert set(re.findall(r"^meas \w+ \w+_(r\d+k)\b", text, re.M)) == {name}


def test_detector_decks_sweep_a_pure_dc_source(bench_env):
    body = (model.ROOT / "benches" / "model_detectors.sp").read_text()
    source = re.search(r"^vsense\s+\S+\s+\S+\s+(.*)$", body, re.M).group(1)
    assert source.split() == ["dc", "0.70"]
    text = model.write_detector_deck(bench_env, 1.2, "r100k").read_text()
    control = text[text.index(".control"):].split("\n")
    steps = next(k for k, line in enumerate(control) if line.startswith("alter @vsense[pwl]"))
    assert all(not line.startswith("dc ") for line in control[steps:])
    assert any(line.startswith("dc ") for line in control[:steps])
