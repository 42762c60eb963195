# ------------------------------------------------------------------------------
# test_controller.py  controller in Icarus and in ngspice through d_cosim
# ------------------------------------------------------------------------------
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from bhanose import reduce, reset

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
BUILD = ROOT / "build" / "tests" / "controller"
RTL = ROOT / "rtl" / "controller.sv"
WRAPPER = ROOT / "benches" / "controller_cosim.sv"

# Plant of controller_smoke.cir
X0 = 143.4
STEPS = {"sink": 0.75, "source": 3.0}


def tool(name):
    found = shutil.which(name)
    assert found, f"{name} is not on the PATH"
    return found


def compile_image(image, sources, top=None, parameters=()):
    image.parent.mkdir(parents=True, exist_ok=True)
    command = [tool("iverilog"), "-g2012", "-Wall", "-o", str(image)]
    command += ["-s", top] if top else []
    command += [f"-P{top}.{name}={value}" for name, value in parameters]
    done = subprocess.run(command + [str(s) for s in sources], capture_output=True, text=True)
    assert done.returncode == 0, done.stderr


# ------------------------------------------------------------------------------
# directed sequences in Icarus
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("step", [1, 2])
def test_events_bench(step):
    image = BUILD / "events" / f"controller_events_tb_step{step}.vvp"
    compile_image(image, [RTL, CASES / "controller_events_tb.sv"], top="controller_events_tb",
                  parameters=[("STEP_CLOCKS", step)])
    done = subprocess.run([tool("vvp"), "-n", str(image)], capture_output=True, text=True, timeout=300)
    assert done.returncode == 0, done.stderr
    summary = re.findall(r"^events checks=(\d+) failures=(\d+)$", done.stdout, re.M)
    assert len(summary) == 1, done.stdout
    checks, failures = (int(value) for value in summary[0])
    assert checks > 100
    assert failures == 0, done.stdout


# ------------------------------------------------------------------------------
# smoke run in ngspice against an ideal plant
# ------------------------------------------------------------------------------
@pytest.fixture(scope="module")
def smoke():
    folder = BUILD / "smoke"
    compile_image(folder / "controller_cosim.vvp", [RTL, WRAPPER])
    done = subprocess.run([tool("ngspice"), "-b", str(CASES / "controller_smoke.cir")],
                          cwd=folder, capture_output=True, text=True, timeout=300)
    (folder / "smoke.log").write_text(done.stdout + done.stderr)
    assert done.returncode == 0, done.stderr[-2000:]
    return done.stdout


def records(log, kind, **match):
    return [values for found, values, _ in reduce.read_records(log)
            if found == kind and all(values[key] == value for key, value in match.items())]


def quantisation(ratio, dac):
    # One coarse LSB on the baseline and half a fine step on the window current
    return 1.0 / X0 + 0.5 * STEPS[dac] * ratio / X0


def test_smoke_coarse_search(smoke):
    # 128 keeps, 192 and 160 clear, 144 clears inside the hysteresis after 160,
    # 136, 140, 142 and 143 keep.
    searches = records(smoke, "search", dac="coarse")
    assert [search["code"] for search in searches] == [143]


def test_smoke_bridged_outputs(smoke):
    # Vector order of the d_cosim output, seen on the dac_bridge nodes
    measured = dict((name, float(value)) for name, value in
                    re.findall(r"^(track_search|track_hold|coarse_hold|overrange_end)\s*=\s*(\S+)", smoke, re.M))
    assert measured["track_search"] == pytest.approx(0.0, abs=1e-3)
    assert measured["track_hold"] == pytest.approx(1.2, abs=1e-3)
    assert measured["coarse_hold"] == pytest.approx(143.0, abs=1e-3)
    assert measured["overrange_end"] == pytest.approx(0.0, abs=1e-3)


def test_smoke_bench_flags(smoke):
    # gas eight clocks after the baseline and before the plant's own step,
    # done with the first complete window set once the fine DACs are ready
    measured = dict((name, float(value)) for name, value in
                    re.findall(r"^(gas_rise|done_rise)\s*=\s*(\S+)", smoke, re.M))
    assert 300e-6 < measured["gas_rise"] < 1395e-6
    assert 3225e-6 < measured["done_rise"] < 4400e-6


def test_smoke_baseline(smoke):
    result = reduce.parse_log(smoke)
    assert result.baseline_count > 0
    assert abs(result.baseline - X0) <= 0.5


def test_smoke_fine_searches(smoke):
    sink = records(smoke, "search", dac="sink")
    source = records(smoke, "search", dac="source")
    assert abs(sink[0]["code"] - (143 - X0 / 4) / 0.75) <= 1
    assert abs(source[-1]["code"] - (4 * X0 - 143) / 3) <= 1
    assert not records(smoke, "overrange")


def test_smoke_windows(smoke):
    result = reduce.parse_log(smoke)
    by_dac = {dac: [s for s in result.sets if s[0].dac == dac] for dac in STEPS}
    assert by_dac["sink"] and by_dac["source"]
    for window_set in by_dac["sink"]:
        assert [window.coarse for window in window_set] == [143, 144, 145]
    for window_set in by_dac["source"]:
        assert [window.coarse for window in window_set] == [143, 142, 141]
    assert all(window.count > 0 for window_set in result.sets for window in window_set)


@pytest.mark.parametrize("dac, true_ratio", [("sink", 4.0), ("source", 0.25)])
def test_smoke_ratio(smoke, dac, true_ratio):
    result = reduce.parse_log(smoke)
    window_set = [s for s in result.sets if s[0].dac == dac][0]
    measured = reduce.set_ratio(result.baseline, window_set)
    assert reduce.error_pct(measured, true_ratio) <= 100 * quantisation(true_ratio, dac)


def test_smoke_release_to_source(smoke):
    # Rs/R0 from 4 to 0.25: the sink search lands at zero, the sink DAC is
    # released and the source DAC takes over.
    kinds = [(kind, values.get("dac")) for kind, values, _ in reduce.read_records(smoke)
             if kind in ("search", "restart", "release")]
    assert kinds == [("search", "coarse"), ("search", "sink"), ("restart", "sink"),
                     ("search", "sink"), ("release", "sink"), ("search", "source")]
    assert records(smoke, "search", dac="sink")[-1]["code"] == 0


# ------------------------------------------------------------------------------
# reset test
# ------------------------------------------------------------------------------
def test_reset_finds_no_unknown_output(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert reset.main() == 0
    assert "unknown_outputs = 0" in capsys.readouterr().out
    assert (tmp_path / "icarus" / "reset_tb.vvp").is_file()


def test_reset_counts_an_unreset_register(tmp_path, monkeypatch, capsys):
    # A copy of the controller whose held code misses its reset
    broken = tmp_path / "controller.sv"
    text = RTL.read_text()
    assert text.count("held_q       <= 8'h00;") == 1
    broken.write_text(text.replace("held_q       <= 8'h00;", ""))
    monkeypatch.setattr(reset, "SOURCES", [broken, reset.SOURCES[1]])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert reset.main() == 0
    printed = capsys.readouterr().out
    assert "unknown_outputs = 8" in printed
    assert "baseline_code" in printed


def test_reset_fails_without_icarus(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("PATH", str(tmp_path))
    assert reset.main() != 0
    assert "iverilog is not on the PATH" in capsys.readouterr().err


def test_reset_fails_on_a_compile_error(tmp_path, monkeypatch, capsys):
    broken = tmp_path / "controller.sv"
    broken.write_text("module controller (input logic clk);\n  assign = ;\nendmodule\n")
    monkeypatch.setattr(reset, "SOURCES", [broken, reset.SOURCES[1]])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert reset.main() != 0
    assert "iverilog failed" in capsys.readouterr().err


def test_reset_fails_on_unreadable_output(tmp_path, monkeypatch, capsys):
    silent = tmp_path / "reset_tb.sv"
    silent.write_text("`timescale 1ns / 1ps\nmodule reset_tb;\n  initial $finish;\nendmodule\n")
    monkeypatch.setattr(reset, "SOURCES", [reset.SOURCES[0], silent])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert reset.main() != 0
    assert "summary lines" in capsys.readouterr().err
