# ------------------------------------------------------------------------------
# test_records.py  reductions of the model's records
# ------------------------------------------------------------------------------
import json
import math
import random

import pytest

from bhanose import model, records


def test_stimulus_levels_interpolate_and_hold():
    points = [(0, 1.0), (20, 4.0), (3000, 4.0), (4000, 2.0)]
    assert records.level_at(points, -5) == 1.0
    assert records.level_at(points, 10) == pytest.approx(2.5)
    assert records.level_at(points, 3500) == pytest.approx(3.0)
    assert records.level_at(points, 9000) == 2.0


def test_stimuli_rise_in_time():
    for points, end_us in records.STIMULI.values():
        times = [t for t, _ in points]
        assert times == sorted(times) and len(set(times)) == len(times) and end_us > times[-1]


def test_curve_leaves_out_the_hold_point():
    assert len(records.CURVE) == 16 and 1.0 not in records.CURVE
    assert records.CURVE[0] == pytest.approx(0.25) and records.CURVE[-1] == pytest.approx(4.0)


def test_bands_abut():
    low, high = records.BAND_EDGES
    assert high / low == pytest.approx(10 ** 0.5)


def bit_log(full, bits):
    lines = []
    for decade in model.DECADES:
        for sel in range(8):
            lines.append(f"model_bit {decade} {sel} {bits[sel]:g} {3 * bits[sel]:g} {0.75 * bits[sel]:g}")
        lines.append(f"model_bit {decade} 8 {full:g} {3 * full:g} {0.75 * full:g}")
    return "\n".join(lines) + "\n"


def test_bit_errors_against_the_share_of_full_scale():
    bits = [1e-6 * (1 << b) for b in range(8)]
    bits[3] *= 1.01
    errors = records.bit_errors(bit_log(sum(bits), bits))
    share = sum(bits) / 255
    assert errors["coarse_bit3_r10k"] == pytest.approx(bits[3] / (8 * share) - 1)
    assert errors["sink_sum_r100k"] == pytest.approx(0.0, abs=1e-12)


def test_a_missing_bit_fails():
    text = bit_log(255e-6, [1e-6 * (1 << b) for b in range(8)])
    with pytest.raises(model.RunError):
        records.bit_errors("\n".join(text.splitlines()[1:]) + "\n")


def test_bit_spread_finds_the_spread_of_drawn_bits(tmp_path):
    # bits drawn with 1 % about their shares and scaled to the full scale, as
    # the model does; the scaling adds the spread of the sum to the small bits
    # (about 16 %) and takes some off the largest
    draw = random.Random(7)
    sigma = 0.01
    for sample in range(400):
        bits = [(1 << b) * (1 + sigma * draw.gauss(0, 1)) for b in range(8)]
        scale = 255 / sum(bits)
        bits = [scale * value * 1e-6 for value in bits]
        folder = tmp_path / f"tt_sample_{sample}"
        folder.mkdir()
        (folder / "bits.json").write_text(json.dumps(records.bit_errors(bit_log(255e-6, bits))))
    table = tmp_path / "bit_spread_tt.txt"
    records.bit_spread(tmp_path, tmp_path / "spread.json", table, "tests")
    found = json.loads((tmp_path / "spread.json").read_text())
    assert found["coarse_r10k"]["bit_sigma"][0] == pytest.approx(1.16 * sigma, rel=0.1)
    assert found["sink_r100k"]["bit_sigma"][7] < sigma
    # the sink's bits come from the per-unit view, not from this file
    lines = [line for line in table.read_text().splitlines() if not line.startswith("#")]
    assert len(lines) == 3 * 2 * 8 and lines[0].startswith("coarse_bit0_sigma_r1k = ")
    assert not any(line.startswith("sink_") for line in lines)


def test_nominal_runs_draw_no_bit_spread():
    spreads = model.bit_spreads("nokit_corner", False, ["r10k"])
    assert len(spreads) == 16 and set(spreads.values()) == {0.0}


def test_a_sample_without_its_corner_file_fails():
    with pytest.raises(model.RunError):
        model.bit_spreads("nokit_corner", True, ["r10k"])


def test_bit_spread_file_reads_and_garbled_lines_fail():
    found = model.parse_bit_spread("# head\nsink_bit3_sigma_r10k = 0.0091\n", "f")
    assert found == {"sink_bit3_sigma_r10k": 0.0091}
    for text in ("sink_bit3_sigma_r10k 0.0091\n", "sink_bit3_sigma_r10k = x\n",
                 "sink_bit3_sigma_r10k = 1\nsink_bit3_sigma_r10k = 2\n"):
        with pytest.raises(model.RunError):
            model.parse_bit_spread(text, "f")


def test_every_corner_file_holds_every_bit():
    for corner in ("tt", "ss_cold", "ff_hot"):
        spreads = model.bit_spreads(corner, True, list(model.DECADES))
        assert len(spreads) == 48 and all(0 < value < 0.05 for value in spreads.values())


@pytest.mark.parametrize("errors", [[0.1, -2.0, None, 0.5], [0.5, None, -2.0, 0.1]])
def test_worst_takes_the_largest_size_in_either_order(errors):
    assert records.worst([{"error_pct": error} for error in errors]) == 2.0


@pytest.mark.parametrize("order", [1, -1])
def test_quantisation_step_is_the_largest_change_between_neighbours(order):
    class Fixed:
        values = iter([0.0, 0.3, -0.2, -0.1][::order] + [0.0] * 100)

        def error(self, r0, ratio):
            return next(self.values), ""
    found = records.quantisation(Fixed())
    assert found["max_step_pp"] == pytest.approx(0.5)
