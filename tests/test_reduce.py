# ------------------------------------------------------------------------------
# test_reduce.py  Rs/R0 reduction of controller logs
# ------------------------------------------------------------------------------
from pathlib import Path

import pytest

from bhanose import channel, reduce

CASES = Path(__file__).resolve().parent / "cases"

SEARCH = "bhanose search dac=coarse code=144"
BASELINE = "bhanose baseline sum=1441 count=10"

# Sink windows: 144.1 / (144 - 108), 144.1 / (145 - 109), 144.1 / (146 - 109.5)
SINK_SET = [
    "bhanose window index=0 dac=sink coarse=144 sum=1440 count=10",
    "bhanose window index=1 dac=sink coarse=145 sum=1308 count=9",
    "bhanose window index=2 dac=sink coarse=146 sum=1460 count=10",
]
SINK_RATIO = 3.9845002537

# Source windows: 144.1 / (144 + 144), 144.1 / (143 + 144.9), 144.1 / (142 + 146.1)
SOURCE_SET = [
    "bhanose window index=0 dac=source coarse=144 sum=480 count=10",
    "bhanose window index=1 dac=source coarse=143 sum=483 count=10",
    "bhanose window index=2 dac=source coarse=142 sum=487 count=10",
]
SOURCE_RATIO = 0.5003472624

# Sink windows near Rs/R0 = 2
HALF_SET = [
    "bhanose window index=0 dac=sink coarse=144 sum=960 count=10",
    "bhanose window index=1 dac=sink coarse=145 sum=973 count=10",
    "bhanose window index=2 dac=sink coarse=146 sum=987 count=10",
]
HALF_RATIO = 2.0013890498


def log(*groups):
    lines = []
    for group in groups:
        lines += [group] if isinstance(group, str) else list(group)
    return "\n".join(lines) + "\n"


def measured(text):
    return reduce.rs_ratio(reduce.parse_log(text))


# ------------------------------------------------------------------------------
# known answers
# ------------------------------------------------------------------------------
def test_sink_known_answer():
    assert measured(log(SEARCH, BASELINE, SINK_SET)) == pytest.approx(SINK_RATIO, abs=1e-6)


def test_source_known_answer():
    assert measured(log(SEARCH, BASELINE, SOURCE_SET)) == pytest.approx(SOURCE_RATIO, abs=1e-7)


def test_single_window_ratios():
    result = reduce.parse_log(log(SEARCH, BASELINE, SINK_SET))
    ratios = [reduce.window_ratio(result.baseline, window) for window in result.windows]
    assert ratios == pytest.approx([4.0027777778, 4.0027777778, 3.9479452055], abs=1e-8)


def test_result_fields():
    result = reduce.parse_log(log(SEARCH, BASELINE, "bhanose search dac=sink code=144", SINK_SET))
    assert result.coarse_code == 144
    assert result.baseline == pytest.approx(144.1)
    assert result.fine_searches == 1
    assert result.overrange is False
    assert [window.coarse for window in result.windows] == [144, 145, 146]


def test_coarse_restart_before_the_baseline():
    # A search that left VS outside the window is searched again, and the
    # second search gives the baseline code.
    text = log("bhanose search dac=coarse code=224", "bhanose restart dac=coarse",
               SEARCH, BASELINE, SINK_SET)
    result = reduce.parse_log(text)
    assert result.coarse_code == 144
    assert result.coarse_restarts == 1
    assert reduce.rs_ratio(result) == pytest.approx(SINK_RATIO, abs=1e-6)


def test_no_coarse_restart():
    assert reduce.parse_log(log(SEARCH, BASELINE, SINK_SET)).coarse_restarts == 0


def test_progress_text_before_a_record():
    text = log(SEARCH, " Reference value :  2.65801e-04" + BASELINE, SINK_SET)
    assert measured(text) == pytest.approx(SINK_RATIO, abs=1e-6)


def test_title_lines_are_not_records():
    text = log("bhanose channel testbench, r0 = 10000", "Circuit: bhanose channel", SEARCH, BASELINE, SINK_SET)
    assert measured(text) == pytest.approx(SINK_RATIO, abs=1e-6)


def test_recorded_smoke_log():
    result = reduce.parse_log((CASES / "controller_smoke.log").read_text())
    assert result.coarse_code == 143
    assert [s[0].dac for s in result.sets] == ["sink", "sink", "sink", "source", "source"]
    assert reduce.set_ratio(result.baseline, result.sets[0]) == pytest.approx(4.0000324, abs=1e-6)
    assert reduce.rs_ratio(result) == pytest.approx(0.2502185, abs=1e-6)


# ------------------------------------------------------------------------------
# means and choices, in both orders
# ------------------------------------------------------------------------------
def test_mean_does_not_depend_on_window_order():
    # The same three (coarse, mean) pairs, with the largest ratio first and last
    forward = SINK_SET
    backward = [
        "bhanose window index=0 dac=sink coarse=146 sum=1460 count=10",
        "bhanose window index=1 dac=sink coarse=145 sum=1308 count=9",
        "bhanose window index=2 dac=sink coarse=144 sum=1440 count=10",
    ]
    assert measured(log(SEARCH, BASELINE, forward)) == pytest.approx(SINK_RATIO, abs=1e-6)
    assert measured(log(SEARCH, BASELINE, backward)) == pytest.approx(SINK_RATIO, abs=1e-6)


def test_last_complete_set_is_taken_in_both_orders():
    assert measured(log(SEARCH, BASELINE, SINK_SET, HALF_SET)) == pytest.approx(HALF_RATIO, abs=1e-6)
    assert measured(log(SEARCH, BASELINE, HALF_SET, SINK_SET)) == pytest.approx(SINK_RATIO, abs=1e-6)


def test_last_baseline_is_taken_in_both_orders():
    other = "bhanose baseline sum=1443 count=10"
    assert measured(log(SEARCH, other, SEARCH, BASELINE, SINK_SET)) == pytest.approx(SINK_RATIO, abs=1e-6)
    assert measured(log(SEARCH, BASELINE, SEARCH, other, SINK_SET)) == pytest.approx(3.9900304414, abs=1e-6)


def test_broken_set_is_dropped():
    text = log(SEARCH, BASELINE, HALF_SET[:2], "bhanose restart dac=sink", SINK_SET)
    result = reduce.parse_log(text)
    assert len(result.sets) == 1
    assert reduce.rs_ratio(result) == pytest.approx(SINK_RATIO, abs=1e-6)


def test_sets_of_two_dacs_do_not_mix():
    mixed = [SINK_SET[0], SINK_SET[1], SOURCE_SET[2]]
    with pytest.raises(reduce.ReduceError, match="no complete set"):
        reduce.parse_log(log(SEARCH, BASELINE, mixed))


# ------------------------------------------------------------------------------
# error against the true ratio
# ------------------------------------------------------------------------------
def test_error_pct_both_sides():
    assert reduce.error_pct(4.04, 4.0) == pytest.approx(1.0)
    assert reduce.error_pct(3.96, 4.0) == pytest.approx(1.0)
    assert reduce.deviation_pct(4.04, 4.0) == pytest.approx(1.0)
    assert reduce.deviation_pct(3.96, 4.0) == pytest.approx(-1.0)
    assert reduce.error_pct(0.25, 0.25) == 0.0
    assert reduce.error_pct(8.0, 4.0) == pytest.approx(100.0)


def test_error_pct_needs_a_positive_true_ratio():
    with pytest.raises(reduce.ReduceError):
        reduce.error_pct(1.0, 0.0)


# ------------------------------------------------------------------------------
# missing, truncated and garbled logs
# ------------------------------------------------------------------------------
FAILURES = {
    "empty": ("", "no baseline"),
    "no baseline": (log(SEARCH, SINK_SET), "no baseline"),
    "no coarse search": (log(BASELINE, SINK_SET), "no coarse search"),
    "no windows": (log(SEARCH, BASELINE), "window indices found: none"),
    "window missing": (log(SEARCH, BASELINE, SINK_SET[0], SINK_SET[2]), "window indices found: 0, 2"),
    "windows before the baseline only": (log(SEARCH, SINK_SET, BASELINE), "no complete set"),
    "baseline count zero": (log(SEARCH, "bhanose baseline sum=0 count=0", SINK_SET), "count of zero"),
    "window count zero": (log(SEARCH, BASELINE, SINK_SET[:2],
                              "bhanose window index=2 dac=sink coarse=146 sum=0 count=0"), "count of zero"),
    "non-numeric sum": (log(SEARCH, "bhanose baseline sum=14a1 count=10", SINK_SET), "not a whole number"),
    "non-numeric count": (log(SEARCH, BASELINE, SINK_SET[:2],
                              "bhanose window index=2 dac=sink coarse=146 sum=1460 count=ten"),
                          "not a whole number"),
    "negative number": (log(SEARCH, "bhanose baseline sum=-1441 count=10", SINK_SET), "not a whole number"),
    "truncated field": (log(SEARCH, BASELINE, SINK_SET[:2], "bhanose window index=2 dac=sink coar"),
                        "garbled field"),
    "truncated record": (log(SEARCH, BASELINE, SINK_SET[:2], "bhanose window index=2 dac=sink coarse=146"),
                         "lacks sum, count"),
    "truncated value": (log(SEARCH, BASELINE, SINK_SET[:2], "bhanose window index=2 dac=si"),
                        "not one of"),
    "empty value": (log(SEARCH, "bhanose baseline sum= count=10", SINK_SET), "not a whole number"),
    "garbled kind": (log(SEARCH, BASELINE, SINK_SET[:2],
                         "bhanose windw index=2 dac=sink coarse=146 sum=1460 count=10"), "unknown record kind"),
    "unknown field": (log(SEARCH, "bhanose baseline sum=1441 count=10 mean=144", SINK_SET), "unknown field"),
    "field twice": (log(SEARCH, "bhanose baseline sum=1441 sum=1441 count=10", SINK_SET), "given twice"),
    "coarse dac in a window": (log(SEARCH, BASELINE, SINK_SET[:2],
                                   "bhanose window index=2 dac=coarse coarse=146 sum=1460 count=10"), "not one of"),
    "window index 3": (log(SEARCH, BASELINE, SINK_SET,
                           "bhanose window index=3 dac=sink coarse=146 sum=1460 count=10"), "not 0, 1 or 2"),
    "sum beyond the codes": (log(SEARCH, "bhanose baseline sum=2600 count=10", SINK_SET), "exceeds 255"),
    "no positive current": (log(SEARCH, BASELINE, SINK_SET[:2],
                                "bhanose window index=2 dac=sink coarse=146 sum=2000 count=10"),
                            "no positive current"),
}


@pytest.mark.parametrize("case", FAILURES, ids=list(FAILURES))
def test_bad_log_raises(case):
    text, message = FAILURES[case]
    with pytest.raises(reduce.ReduceError, match=message):
        measured(text)


def test_command_line(tmp_path, capsys):
    good = tmp_path / "good.log"
    good.write_text(log(SEARCH, BASELINE, SINK_SET))
    assert reduce.main([str(good), "--ratio", "4"]) == 0
    printed = capsys.readouterr().out
    assert "rs_ratio = 3.984500" in printed
    assert "error_pct = 0.3875" in printed

    bad = tmp_path / "bad.log"
    bad.write_text(log(SEARCH, SINK_SET))
    assert reduce.main([str(bad)]) == 1
    assert "no baseline" in capsys.readouterr().err

    assert reduce.main([str(tmp_path / "absent.log")]) == 1


# ------------------------------------------------------------------------------
# channel run figures
# ------------------------------------------------------------------------------
RUN_LOG = """ Reference value :  1.2e-03
sim_end             =  1.832000e-03
supply_current      = -6.000000e-04 from=  5.0e-04 to=  5.6e-04
sensor_current      =  2.000000e-04 from=  5.0e-04 to=  5.6e-04
coarse_start_us = 7.190000e+01
"""


def test_run_figures_known_answer():
    found = channel.printed(RUN_LOG, ("sim_end", "coarse_start_us"))
    assert found == {"sim_end": pytest.approx(1.832e-3), "coarse_start_us": pytest.approx(71.9)}


def test_power_less_sensor_current():
    # 1.2 V times (0.6 mA drawn less 0.2 mA into the sensor)
    assert channel.power_mw(RUN_LOG, 1.2) == pytest.approx(0.48)


@pytest.mark.parametrize("text", ["", "sim_end = 1e-3\nsim_end = 2e-3\n", "sim_end = nan(x)\n"],
                         ids=["missing", "twice", "garbled"])
def test_run_figure_must_be_one_number(text):
    with pytest.raises(channel.RunError):
        channel.printed(text, ("sim_end",))


def test_power_without_its_measures_fails():
    with pytest.raises(channel.RunError):
        channel.power_mw("sim_end = 1e-3\n", 1.2)


def test_kick_settings(monkeypatch):
    monkeypatch.delenv("SIGNOFF_KICK", raising=False)
    monkeypatch.delenv("SIGNOFF_TKICK", raising=False)
    assert channel.kick() is None
    monkeypatch.setenv("SIGNOFF_KICK", "1.1")
    with pytest.raises(channel.RunError):
        channel.kick()
    monkeypatch.setenv("SIGNOFF_TKICK", "4e-4")
    assert channel.kick() == (1.1, 4e-4)


def test_deck_carries_the_kick(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    lines = channel.write_deck(tmp_path, 1e5, 4, (0.9, 4e-4)).read_text().splitlines()
    assert lines[-7:] == [".param r0=100000", ".param ratio=4", ".param tstop=0.0035",
                          ".param tprint=5e-07", ".param kick=0.9", ".param tkick=0.0004", ".end"]
    plain = channel.write_deck(tmp_path, 1e3, 0.25).read_text().splitlines()
    assert plain[-5:] == [".param r0=1000", ".param ratio=0.25", ".param tstop=0.003",
                          ".param tprint=2e-07", ".end"]


def test_deck_tolerance_follows_the_decade(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    for r0, wanted in ((1e3, ".option reltol=1e-4"), (1e4, ".option reltol=1e-3"), (1e5, ".option reltol=1e-3")):
        options = [line for line in channel.write_deck(tmp_path, r0, 4).read_text().splitlines()
                   if line.lower().startswith(".option reltol=")]
        assert options == [wanted]


def test_band_follows_the_decade():
    assert [channel.band(r0) for r0 in (1e3, 3e3, 1e4, 3e4, 1e5)] == ["r1k", "r1k", "r10k", "r10k", "r100k"]
