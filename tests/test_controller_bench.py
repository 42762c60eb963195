# ------------------------------------------------------------------------------
# test_controller_bench.py  runner of the controller bench around the model
# ------------------------------------------------------------------------------
import shutil

import pytest

from bhanose import controller, model

# ------------------------------------------------------------------------------
# simulation output
# ------------------------------------------------------------------------------
CLEAN = """controller R0 10000 Ohm, start 12, ready 12 clocks, parameters p.txt
controller group monitors checks=7 failures=0
controller group reset checks=35 failures=0
controller checks=42 failures=0
"""

FAILED = """controller FAIL window_exit: code 80: no search again over 300 clocks of tracking at 16086 us
controller FAIL reset: reset in track: search restarts at 30986 us
controller group window_exit checks=40 failures=1
controller group reset checks=35 failures=1
controller checks=75 failures=2
"""


def test_summary_of_a_clean_run():
    outcome = controller.summary("r10k", CLEAN)
    assert (outcome.checks, outcome.failures) == (42, 0)
    assert outcome.groups == [("monitors", 7, 0), ("reset", 35, 0)]
    assert outcome.failed == []


def test_summary_keeps_every_failed_check():
    outcome = controller.summary("r1k", FAILED)
    assert (outcome.checks, outcome.failures) == (75, 2)
    assert outcome.failed[0].startswith("window_exit: code 80")
    assert outcome.failed[1].startswith("reset: reset in track")


@pytest.mark.parametrize("text", [
    "",
    CLEAN.replace("controller checks=42 failures=0\n", ""),
    CLEAN + "controller checks=42 failures=0\n",
    CLEAN.replace("checks=42 failures=0", "checks=42 failures=x"),
])
def test_missing_or_garbled_summary_fails(text):
    with pytest.raises(controller.BenchError):
        controller.summary("r10k", text)


def test_no_check_fails():
    with pytest.raises(controller.BenchError):
        controller.summary("r10k", "controller checks=0 failures=0\n")


def test_groups_must_add_up():
    with pytest.raises(controller.BenchError):
        controller.summary("r10k", CLEAN.replace("checks=35", "checks=34"))


def test_failures_must_be_printed():
    with pytest.raises(controller.BenchError):
        controller.summary("r1k", FAILED.splitlines(keepends=True)[0] + "".join(FAILED.splitlines(keepends=True)[2:]))


# ------------------------------------------------------------------------------
# inputs
# ------------------------------------------------------------------------------
def test_counts_from_the_makefile():
    text = controller.MAKEFILE.read_text()
    assert controller.counts(text) == {"r1k": (8, 8, 1), "r10k": (14, 14, 1), "r100k": (72, 72, 2)}


def test_model_takes_the_makefile_counts():
    found = controller.counts(controller.MAKEFILE.read_text())
    assert {decade: model.CLOCKS[decade] for decade in found} == found


@pytest.mark.parametrize("missing", ["READY_r100k", "STEP_r10k"])
def test_missing_count_fails(missing):
    text = "".join(f"{kind}_{decade} := 8\n" for decade in ("r1k", "r10k", "r100k")
                   for kind in ("START", "READY", "STEP") if f"{kind}_{decade}" != missing)
    with pytest.raises(controller.BenchError):
        controller.counts(text)


def test_missing_model_fails(tmp_path):
    (tmp_path / "params_tt.txt").write_text("")
    assert controller.main(["--model-dir", str(tmp_path)]) == 1


def test_missing_parameter_file_fails(tmp_path):
    (tmp_path / "channel_model.sv").write_text("module channel_model; endmodule\n")
    assert controller.main(["--model-dir", str(tmp_path)]) == 1


@pytest.mark.skipif(not shutil.which("iverilog"), reason="Icarus Verilog is not on the PATH")
def test_model_that_does_not_compile_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    (tmp_path / "params_tt.txt").write_text("")
    (tmp_path / "channel_model.sv").write_text("module channel_model (input logic [7:0] coarse\n")
    assert controller.main(["--model-dir", str(tmp_path)]) == 1
    assert "failures =" not in capsys.readouterr().out


# ------------------------------------------------------------------------------
# listed misses
# ------------------------------------------------------------------------------
def test_miss_list_of_the_bench_reads():
    misses = controller.read_misses(controller.MISSES.read_text())
    assert misses and all(miss.decade in controller.RUN_NAMES and miss.reason for miss in misses)


def test_a_run_pattern_names_each_of_its_runs():
    misses = controller.read_misses("r1k* | window_exit: code 80: windows keep latching | a reason\n")
    assert [miss.decade for miss in misses] == ["r1k", "r1k-w14h5", "r1k-w14h9", "r1k-w26h5", "r1k-w26h9"]


def test_variant_parameters_move_only_the_trip_points():
    text = controller.variant_parameters(controller.MODEL.joinpath(controller.PARAMETER_FILE).read_text(),
                                         0.014, 0.009, "params_tt.txt")
    assert "above_on_r100k = 0.014\n" in text and "below_off_r1k = -0.014\n" in text
    assert "cmp_up_r10k = 0.0045\n" in text and "cmp_down_r10k = -0.0045\n" in text
    assert "coarse_full_r10k" in text


@pytest.mark.parametrize("line", [
    "r10k | window_exit: code 80: windows keep latching",
    "r5k | window_exit: code 80: windows keep latching | a reason",
    "r10k |  | a reason",
])
def test_garbled_miss_fails(line):
    with pytest.raises(controller.BenchError):
        controller.read_misses(line + "\n")


def test_a_listed_miss_is_not_a_failure_and_a_passing_one_is_reported():
    outcome = controller.summary("r1k", FAILED)
    misses = controller.read_misses(
        "r1k | window_exit: code 80: no search again over 300 clocks of tracking | slow node\n"
        "r10k | reset: reset in track: search restarts | listed elsewhere\n")
    failures, met, passing = controller.sort_failures([outcome], misses)
    assert failures == ["r1k: reset: reset in track: search restarts at 30986 us"]
    assert met == ["r1k: window_exit: code 80: no search again over 300 clocks of tracking at 16086 us"]
    assert [miss.decade for miss in passing] == ["r10k"]
