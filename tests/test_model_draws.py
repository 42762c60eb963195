# ------------------------------------------------------------------------------
# test_model_draws.py  bit draws and random streams of the model DACs
# ------------------------------------------------------------------------------
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from bhanose import model
from test_model import ideal_parameters, run

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build" / "tests" / "model_draws"

# With 4000 samples a spread is found within about 1.1 % (one sigma), so a
# tolerance of 5 % passes the right law and fails one that is 15 % off.
SAMPLES = 4000
TOLERANCE = 0.05

# The parameter file holds nine digits
ROUNDING = 1e-8

# Spreads of a coarse DAC at 10 kOhm, near those that the bits bench measures,
# with the top bit's inside the bounds that the lower bits set.
COARSE_SIGMA = [0.0070, 0.0070, 0.0040, 0.0024, 0.0020, 0.0017, 0.0011, 0.0007]

# The top module draws every sample's three DACs in turn with the model's own
# seeds and prints each bit's current at the 1 and 10 kOhm settings.
DRAWS_TB = """
`timescale 1ns / 1ps
module draws_tb;
  logic [7:0] zero = 8'd0;
  wire cmp, above, below;
  integer first, samples, sample, b;

  channel_model plant (.coarse(zero), .source(zero), .sink(zero), .track(1'b0),
                       .cmp(cmp), .above(above), .below(below));

  initial begin
    if (!$value$plusargs("first=%d", first)) first = 1;
    if (!$value$plusargs("samples=%d", samples)) samples = 1;
    #1;
    for (sample = first; sample < first + samples; sample++) begin
      plant.coarse_dac.seed = plant.dac_seed(sample, 0);
      plant.source_dac.seed = plant.dac_seed(sample, 1);
      plant.sink_dac.seed   = plant.dac_seed(sample, 2);
      plant.coarse_dac.build();
      plant.source_dac.build();
      plant.sink_dac.build();
      for (b = 0; b < 8; b++)
        $display("draw %0d %0d %.12e %.12e %.12e %.12e %.12e %.12e", sample, b,
                 plant.coarse_dac.bit_current[0][b], plant.source_dac.bit_current[0][b],
                 plant.sink_dac.bit_current[0][b], plant.coarse_dac.bit_current[2][b],
                 plant.source_dac.bit_current[2][b], plant.sink_dac.bit_current[2][b]);
    end
    $finish;
  end
endmodule
"""
DRAW = re.compile(r"^draw (\S+) (\S+) (\S+) (\S+) (\S+) (\S+) (\S+) (\S+)$", re.M)
COLUMNS = {("coarse", "r1k"): 0, ("source", "r1k"): 1, ("sink", "r1k"): 2,
           ("coarse", "r10k"): 3, ("source", "r10k"): 4, ("sink", "r10k"): 5}


@pytest.fixture(scope="module")
def image():
    assert shutil.which("iverilog") and shutil.which("vvp"), "Icarus is not on the PATH"
    BUILD.mkdir(parents=True, exist_ok=True)
    top = BUILD / "draws_tb.sv"
    top.write_text(DRAWS_TB)
    target = BUILD / "draws_tb.vvp"
    sources = [str(model.MODEL / name) for name in model.SOURCES if name != "channel_tb.sv"]
    done = subprocess.run(["iverilog", "-g2012", "-o", str(target), "-s", "draws_tb", str(top)] + sources,
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    return target


def draws(image, folder, values, samples=SAMPLES, first=1):
    """Bit currents as an array [sample, bit, column]."""
    model.write_parameters(folder / "model_params.txt", values, "tests/test_model_draws.py")
    done = run(image, folder, f"+first={first}", f"+samples={samples}")
    found = DRAW.findall(done.stdout)
    assert len(found) == 8 * samples, done.stdout[-2000:] + done.stderr
    table = np.array([[float(value) for value in row[2:]] for row in found])
    return table.reshape(samples, 8, len(COLUMNS))


def share_errors(table, dac, decade, full):
    """Each bit against its share of the nominal full scale, [sample, bit]."""
    shares = np.array([(1 << b) / 255 for b in range(8)])
    return table[:, :, COLUMNS[(dac, decade)]] / (full * shares) - 1


def with_spreads(coarse=None, sink=None, sink_ref=None):
    values = ideal_parameters()
    for decade in ("r1k", "r10k"):
        for b in range(8):
            if coarse is not None:
                values[f"coarse_bit{b}_sigma_{decade}"] = coarse[b]
                values[f"source_bit{b}_sigma_{decade}"] = coarse[b]
            if sink is not None:
                values[f"sink_bit{b}_sigma_{decade}"] = sink[b]
        if sink_ref is not None:
            values[f"sink_ref_sigma_{decade}"] = sink_ref
    return values


# ------------------------------------------------------------------------------
# coarse and source law
# ------------------------------------------------------------------------------
def test_bits_spread_about_the_full_scale_as_given(image, tmp_path):
    values = with_spreads(coarse=COARSE_SIGMA)
    table = draws(image, tmp_path, values)
    for dac in ("coarse", "source"):
        full = values[f"{dac}_full_r10k"]
        total = table[:, :, COLUMNS[(dac, "r10k")]].sum(axis=1)
        assert np.allclose(total, full, rtol=1e-9)
        found = share_errors(table, dac, "r10k", full).std(axis=0)
        assert found == pytest.approx(COARSE_SIGMA, rel=TOLERANCE)


# ------------------------------------------------------------------------------
# sink law
# ------------------------------------------------------------------------------
def test_sink_bits_spread_as_given_with_no_scaling(image, tmp_path):
    sigma = [0.010, 0.011, 0.009, 0.010, 0.009, 0.010, 0.009, 0.005]
    values = with_spreads(sink=sigma, sink_ref=0.0)
    table = draws(image, tmp_path, values)
    full = values["sink_full_r10k"]
    found = share_errors(table, "sink", "r10k", full).std(axis=0)
    assert found == pytest.approx(sigma, rel=TOLERANCE)

    # scaled to the full scale, the sum would not spread at all
    shares = np.array([(1 << b) / 255 for b in range(8)])
    expected = np.sqrt(np.sum((shares * sigma) ** 2))
    total = table[:, :, COLUMNS[("sink", "r10k")]].sum(axis=1) / full - 1
    assert total.std() == pytest.approx(expected, rel=TOLERANCE)


def test_sink_reference_moves_every_bit_alike(image, tmp_path):
    values = with_spreads(sink=[0.0] * 8, sink_ref=0.008)
    table = draws(image, tmp_path, values)
    errors = share_errors(table, "sink", "r10k", values["sink_full_r10k"])
    assert np.allclose(errors, errors[:, :1], atol=1e-12)
    # 1 / (1 + s z) spreads by s (1 + 3 s^2 / 2) to second order
    assert errors[:, 0].std() == pytest.approx(0.008, rel=TOLERANCE)

    # the coarse and source DACs keep their own law where only the sink has a reference spread
    assert np.allclose(share_errors(table, "coarse", "r10k", values["coarse_full_r10k"]), 0.0, atol=ROUNDING)


def test_nominal_bits_are_their_shares(image, tmp_path):
    values = with_spreads(sink_ref=0.0)
    table = draws(image, tmp_path, values, samples=3)
    for dac, decade in COLUMNS:
        errors = share_errors(table, dac, decade, values[f"{dac}_full_{decade}"])
        assert np.allclose(errors, 0.0, atol=ROUNDING)


# ------------------------------------------------------------------------------
# random streams
# ------------------------------------------------------------------------------
def test_streams_of_neighbouring_samples_are_uncorrelated(image, tmp_path):
    values = with_spreads(coarse=COARSE_SIGMA, sink=[0.01] * 8, sink_ref=0.0)
    table = draws(image, tmp_path, values)
    # bit 0 at 1 kOhm is each DAC's first draw
    first = np.stack([share_errors(table, dac, "r1k", values[f"{dac}_full_r1k"])[:, 0]
                      for dac in ("coarse", "source", "sink")])
    limit = 4 / np.sqrt(SAMPLES)
    for one in range(3):
        for other in range(3):
            later = np.corrcoef(first[one, :-1], first[other, 1:])[0, 1]
            assert abs(later) < limit, (one, other, later)
            if one != other:
                same = np.corrcoef(first[one], first[other])[0, 1]
                assert abs(same) < limit, (one, other, same)


def test_no_two_streams_start_alike(image, tmp_path):
    values = with_spreads(coarse=COARSE_SIGMA, sink=[0.01] * 8, sink_ref=0.0)
    table = draws(image, tmp_path, values, samples=500)
    errors = [share_errors(table, dac, "r1k", values[f"{dac}_full_r1k"]) for dac in ("coarse", "source", "sink")]
    rounded = {tuple(np.round(error[sample], 6)) for error in errors for sample in range(500)}
    assert len(rounded) == 3 * 500


# ------------------------------------------------------------------------------
# parameter faults
# ------------------------------------------------------------------------------
def failed(image, folder, values, text):
    model.write_parameters(folder / "model_params.txt", values, "tests/test_model_draws.py")
    if text is not None:
        with open(folder / "model_params.txt", "a") as file:
            file.write(text)
    done = run(image, folder, "+samples=1")
    return done.stdout + done.stderr


def test_missing_bit_spread_fails(image, tmp_path):
    values = with_spreads(sink_ref=0.002)
    del values["sink_bit3_sigma_r10k"]
    output = failed(image, tmp_path, values, None)
    assert "holds no sink_bit3_sigma_r10k" in output and "draw " not in output


@pytest.mark.parametrize("line, message", [
    ("sink_ref_sigma_r10k = 0.002x\n", "garbled line"),
    ("sink_ref_sigma_r10k = \n", "garbled line"),
    ("sink_ref_sigma_r10k = -0.002\n", "is no spread"),
    ("coarse_bit2_sigma_r10k = 3\n", "is no spread"),
])
def test_garbled_spread_fails(image, tmp_path, line, message):
    values = with_spreads()
    name = line.split()[0]
    values.pop(name, None)
    output = failed(image, tmp_path, values, line)
    assert message in output and "draw " not in output
