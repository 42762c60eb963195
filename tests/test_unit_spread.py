# ------------------------------------------------------------------------------
# test_unit_spread.py  sink unit spread and the model's use of it
# ------------------------------------------------------------------------------
import random

import pytest

from bhanose import model, records


def group_log(deviations):
    """A sink_unit_spread run log with the given group deviations in percent, by decade."""
    lines = []
    for decade in model.DECADES:
        for group, value in enumerate(deviations[decade]):
            lines.append(f"group{group}_dev_pct_{decade} = {value:.9e}")
    return "\n".join(lines) + "\n"


def write_runs(folder, sigma_by_decade, count=400, seed=3):
    draw = random.Random(seed)
    for sample in range(count):
        deviations = {}
        for decade, sigma in sigma_by_decade.items():
            units = [draw.gauss(0.0, sigma) for _ in range(128)]
            mean = sum(units) / 128
            groups, start = [], 0
            for size in records.GROUPS:
                groups.append(100 * (sum(units[start:start + size]) / size - mean))
                start += size
            deviations[decade] = groups
        run = folder / f"tt_sample_{sample + 1}"
        run.mkdir()
        (run / "run.log").write_text(group_log(deviations))


def gain_log(path, gains):
    path.write_text("".join(f"sink_gain_{decade} = {value}\n" for decade, value in gains.items()))
    return path


def test_unit_spread_recovers_known_sigmas(tmp_path):
    sigmas = {"r1k": 0.004, "r10k": 0.008, "r100k": 0.016}
    write_runs(tmp_path, sigmas)
    log = gain_log(tmp_path / "gain.log", {"r1k": -0.001, "r10k": 0.0, "r100k": -0.002})
    table = tmp_path / "unit_spread_tt.txt"
    records.unit_spread(tmp_path, log, tmp_path / "out.json", table)
    found, digests = model.parse_unit_spread(table.read_text(), table.name)
    for decade, sigma in sigmas.items():
        assert found[f"sink_unit_sigma_{decade}"] == pytest.approx(sigma, rel=0.1)
    assert found["sink_gain_r100k"] == pytest.approx(-0.002)
    assert set(digests) == set(model.SINK_NETLISTS)


def test_gain_read_beside_the_ratio_errors(tmp_path):
    write_runs(tmp_path, {"r1k": 0.004, "r10k": 0.008, "r100k": 0.016}, count=20)
    log = gain_log(tmp_path / "gain.log", {"r1k": -0.001, "r10k": 0.0, "r100k": -0.002})
    log.write_text(log.read_text() + "".join(f"sink_gain_err_pct_{decade} = -0.1\n" for decade in model.DECADES))
    table = tmp_path / "unit_spread_tt.txt"
    records.unit_spread(tmp_path, log, tmp_path / "out.json", table)
    found, _ = model.parse_unit_spread(table.read_text(), table.name)
    assert found["sink_gain_r1k"] == pytest.approx(-0.001)


def test_group_spread_falls_with_unit_count(tmp_path):
    write_runs(tmp_path, {"r1k": 0.01, "r10k": 0.01, "r100k": 0.01})
    log = gain_log(tmp_path / "gain.log", {"r1k": 0, "r10k": 0, "r100k": 0})
    out = tmp_path / "out.json"
    records.unit_spread(tmp_path, log, out)
    import json
    spreads = json.loads(out.read_text())["r10k"]["group_sigma"]
    assert spreads[0] > 2.5 * spreads[3] > 2.5 * 2.5 * spreads[6] * 0.9


def test_unit_sigma_weights_in_both_orders():
    small = [0.0001 * (1 / n - 1 / 128) for n in records.GROUPS]
    large = [4 * v for v in small]
    assert records.unit_sigma(large) == pytest.approx(2 * records.unit_sigma(small))
    assert records.unit_sigma(small) == pytest.approx(0.01)


def test_missing_or_garbled_runs_fail(tmp_path):
    write_runs(tmp_path, {"r1k": 0.01, "r10k": 0.01, "r100k": 0.01}, count=4)
    log = gain_log(tmp_path / "gain.log", {"r1k": 0, "r10k": 0})
    with pytest.raises(model.RunError):
        records.unit_spread(tmp_path, log, tmp_path / "out.json")
    log = gain_log(tmp_path / "gain.log", {"r1k": 0, "r10k": 0, "r100k": 0})
    first = tmp_path / "tt_sample_1" / "run.log"
    first.write_text(first.read_text().replace("group3_dev_pct_r10k", "group3_dev_pct_r10"))
    with pytest.raises(model.RunError):
        records.unit_spread(tmp_path, log, tmp_path / "out.json")
    with pytest.raises(model.RunError):
        records.unit_spread(tmp_path / "none", log, tmp_path / "out.json")


def test_unit_file_parser_fails_on_garbled_lines():
    text = "# netlist sink_unit.spice 0123abcd\nsink_unit_sigma_r10k = 0.015\nsink_gain_r10k = -0.001\n"
    found, digests = model.parse_unit_spread(text, "f")
    assert found == {"sink_unit_sigma_r10k": 0.015, "sink_gain_r10k": -0.001}
    assert digests == {"sink_unit.spice": "0123abcd"}
    for bad in ("sink_unit_sigma_r10k 0.015\n", "sink_unit_sigma_r10k = x\n",
                "sink_gain_r10k = 1\nsink_gain_r10k = 2\n", "sink_bit3_sigma_r10k = 0.1\n"):
        with pytest.raises(model.RunError):
            model.parse_unit_spread(bad, "f")


def unit_file(path, sigma=0.016, gain=-0.001, digests=None):
    lines = [f"# netlist {name} {(digests or {}).get(name, model.netlist_digest(name))}" for name in model.SINK_NETLISTS]
    for decade in model.DECADES:
        lines += [f"sink_unit_sigma_{decade} = {sigma}", f"sink_gain_{decade} = {gain}"]
    path.write_text("\n".join(lines) + "\n")


def test_sample_sink_full_scale_from_reference_and_units(tmp_path, monkeypatch):
    monkeypatch.setattr(model, "UNIT_SPREAD", tmp_path / "unit_spread_{corner}.txt")
    unit_file(tmp_path / "unit_spread_tt.txt", sigma=0.016, gain=-0.001)
    references = {"r1k": 2.0e-4, "r10k": 2.0e-5, "r100k": 2.0e-6}
    values = model.sink_units("tt", True, list(model.DECADES), {}, references)
    assert values["sink_full_r10k"] == pytest.approx(2.0e-5 * 255 / 128 * 0.999)
    assert values["sink_bit0_sigma_r10k"] == pytest.approx(0.016)
    assert values["sink_bit6_sigma_r10k"] == pytest.approx(0.002)
    assert values["sink_ref_sigma_r10k"] == pytest.approx(0.016 / 128 ** 0.5)
    nominal = model.sink_units("tt", False, list(model.DECADES), {}, references)
    assert "sink_full_r10k" not in nominal and nominal["sink_ref_sigma_r10k"] == 0.0


def test_stale_or_missing_unit_file_is_refused(tmp_path, monkeypatch):
    monkeypatch.setattr(model, "UNIT_SPREAD", tmp_path / "unit_spread_{corner}.txt")
    references = {"r1k": 2.0e-4, "r10k": 2.0e-5, "r100k": 2.0e-6}
    with pytest.raises(model.RunError):
        model.sink_units("tt", True, list(model.DECADES), {}, references)
    unit_file(tmp_path / "unit_spread_tt.txt", digests={"sink_unit.spice": "0000000000000000"})
    with pytest.raises(model.RunError, match="another sink_unit.spice"):
        model.sink_units("tt", True, list(model.DECADES), {}, references)
