# ------------------------------------------------------------------------------
# test_model.py  channel model with the controller in Icarus
# ------------------------------------------------------------------------------
import shutil
import subprocess
from pathlib import Path

import pytest

from bhanose import model, reduce

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build" / "tests" / "model"

# Ideal blocks at the 10 kOhm setting: 255 units of Iu = 0.7 V / (144 R0),
# fine DACs at exactly 3 and 0.75 of the coarse full scale, no slope and no
# unit mismatch, comparator trips at +-0.1 mV and the window at +-20 mV.
IU = 0.7 / (144 * 1e4)


def ideal_parameters():
    values = {"vdd": 1.2, "vref": 0.70, "c_vs": 7.05e-12, "seed": 1}
    for decade in model.DECADES:
        for dac, weight in (("coarse", 1.0), ("source", 3.0), ("sink", 0.75)):
            values[f"{dac}_full_{decade}"] = 255 * weight * IU
            values[f"{dac}_slope_{decade}"] = 0.0
            values.update({f"{dac}_bit{b}_sigma_{decade}": 0.0 for b in range(8)})
        values.update({f"cmp_up_{decade}": 1e-4, f"cmp_down_{decade}": -1e-4,
                       f"above_on_{decade}": 0.02, f"above_off_{decade}": 0.02,
                       f"below_on_{decade}": -0.02, f"below_off_{decade}": -0.02})
        for step in ("cmp_rise", "cmp_fall", "above_rise", "below_rise"):
            values[f"{step}_delay_{decade}"] = 1e-7
    return values


@pytest.fixture(scope="module")
def image():
    assert shutil.which("iverilog") and shutil.which("vvp"), "Icarus is not on the PATH"
    BUILD.mkdir(parents=True, exist_ok=True)
    return model.compile_model(BUILD, "r10k")


def run(image, folder, *arguments):
    return subprocess.run(["vvp", "-n", str(image)] + list(arguments), cwd=folder,
                          capture_output=True, text=True)


def test_search_and_ratio_against_hand_figures(image, tmp_path):
    model.write_parameters(tmp_path / "model_params.txt", ideal_parameters(), "tests/test_model.py")

    # With R0 = 144.5/144 of the setting, VS is 0.70243 V at code 144 and
    # 0.69757 V at code 143, both clear of the trips, so the search ends at 143.
    r0 = 1e4 * 144.5 / 144
    done = run(image, tmp_path, f"+r0={r0:.6f}", "+ratio=4", "+setting=10000")
    assert done.returncode == 0, done.stderr
    result = reduce.parse_log(done.stdout)
    assert result.coarse_code == 143
    assert 143 <= result.baseline <= 144

    # Rs/R0 = 4 takes N = (C - B / 4) / 0.75, near 143 sink codes, so
    # the three windows must give 4 within the sixth of a step (0.35 %).
    assert all(window.dac == "sink" for window in result.windows)
    assert abs(reduce.rs_ratio(result) / 4 - 1) < 0.006


def test_missing_parameter_file_stops(image, tmp_path):
    done = run(image, tmp_path, "+r0=10000", "+ratio=4")
    assert "parameter file model_params.txt not found" in done.stdout + done.stderr
    assert "bhanose window" not in done.stdout


def test_missing_parameter_stops(image, tmp_path):
    values = ideal_parameters()
    del values["sink_full_r10k"]
    model.write_parameters(tmp_path / "model_params.txt", values, "tests/test_model.py")
    done = run(image, tmp_path, "+r0=10000", "+ratio=4")
    assert "holds no sink_full_r10k" in done.stdout + done.stderr


def test_off_leakage_of_the_source_dac_moves_the_search(image, tmp_path):
    # Two coarse units of leakage from the idle source DAC take the place of
    # two coarse codes, so the search of the first test ends at 141.
    values = ideal_parameters()
    values["source_off_r10k"] = 2 * IU
    model.write_parameters(tmp_path / "model_params.txt", values, "tests/test_model.py")
    done = run(image, tmp_path, f"+r0={1e4 * 144.5 / 144:.6f}", "+ratio=4", "+setting=10000")
    assert done.returncode == 0, done.stderr
    assert reduce.parse_log(done.stdout).coarse_code == 141
