# ------------------------------------------------------------------------------
# test_loop_method.py  Tian probe against a textbook two-stage amplifier
# ------------------------------------------------------------------------------
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "loop_textbook.sp"
PROBE = ROOT / "benches" / "loop_probe.inc"

DEFAULTS = dict(gm1=50e-6, r1=1e6, ca=0.1e-12, c1=5e-12, cc=1e-12,
                gm2=1e-3, r2=1e5, c2=1e-12)



def test_ngspice_is_installed():
    # The cases below need ngspice, and a check that can't run must fail.
    assert shutil.which("ngspice") is not None, "ngspice is not on the PATH"


# ------------------------------------------------------------------------------
# analytic return ratio of the macromodel, broken at the first-stage output
# ------------------------------------------------------------------------------
def return_ratio(freq, gm1, r1, ca, c1, cc, gm2, r2, c2):
    s = 2j * np.pi * freq
    second = (s * cc - gm2) / (1 / r2 + s * (c2 + cc))
    driver = 1 / r1 + s * ca
    load = s * c1 + s * cc * (1 - second)
    return -gm1 * second / (driver + load)


def analytic_margin(**values):
    freq = np.logspace(0, 10, 400001)
    ratio = return_ratio(freq, **values)
    magnitude = np.abs(ratio)
    cross = np.where((magnitude[:-1] >= 1) & (magnitude[1:] < 1))[0][0]
    phase = np.unwrap(np.angle(ratio)) * 180 / np.pi
    return 180 + phase[cross], freq[cross], 20 * np.log10(magnitude[0])


# ------------------------------------------------------------------------------
# running the case
# ------------------------------------------------------------------------------
def run_case(tmp_path, text=None, **values):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on the PATH, so the probe cannot be run")
    deck = CASE.read_text() if text is None else text
    for name, value in values.items():
        deck, count = re.subn(r"^\.param %s\s*=.*$" % name,
                              ".param %s = %r" % (name, value), deck, flags=re.M)
        assert count == 1, name
    deck = deck.replace("../../benches/loop_probe.inc", str(PROBE))
    path = tmp_path / "case.sp"
    path.write_text(deck)
    result = subprocess.run(["ngspice", "-b", str(path)], cwd=tmp_path,
                            capture_output=True, text=True, timeout=120)
    output = result.stdout + result.stderr
    figures = {}
    for line in output.splitlines():
        match = re.match(r"^(\w+)\s*=\s*([-+0-9.eE]+)\s*$", line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures, output


# ------------------------------------------------------------------------------
# known answers
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("change", [dict(c1=5e-12), dict(c1=10e-12),
                                    dict(c1=20e-12, gm1=1e-3, ca=1e-12)])
def test_margin_matches_analysis(tmp_path, change):
    values = dict(DEFAULTS, **change)
    margin, crossover, gain = analytic_margin(**values)
    figures, output = run_case(tmp_path, **change)
    assert "pm_deg" in figures, output
    assert abs(figures["pm_deg"] - margin) < 0.5
    assert abs(figures["ugf_hz"] / crossover - 1) < 0.03
    assert abs(figures["dc_gain_db"] - gain) < 0.2


def test_margins_differ_in_both_orders(tmp_path):
    low, _, _ = analytic_margin(**dict(DEFAULTS, c1=10e-12))
    high, _, _ = analytic_margin(**dict(DEFAULTS, c1=5e-12))
    assert high - low > 8
    small, _ = run_case(tmp_path, c1=10e-12)
    large, _ = run_case(tmp_path, c1=5e-12)
    assert large["pm_deg"] - small["pm_deg"] == pytest.approx(high - low, abs=0.5)


def test_overshoot_follows_margin(tmp_path):
    damped, _ = run_case(tmp_path, c1=5e-12)
    ringing, _ = run_case(tmp_path, c1=10e-12)
    assert 0 < damped["overshoot_pct"] < ringing["overshoot_pct"]


# ------------------------------------------------------------------------------
# cases that must give no margin
# ------------------------------------------------------------------------------
def test_wrong_sign_gives_no_margin(tmp_path):
    figures, output = run_case(tmp_path, gm1=-50e-6)
    assert "pm_deg" not in figures
    assert "wrong sign" in output


def test_no_crossover_gives_no_margin(tmp_path):
    figures, output = run_case(tmp_path, gm1=1e-9)
    assert "pm_deg" not in figures
    assert "loop_error" in output


def test_missing_break_gives_no_margin(tmp_path):
    deck = CASE.read_text().replace("loop_gate", "gate_line")
    figures, _ = run_case(tmp_path, text=deck)
    assert "pm_deg" not in figures
