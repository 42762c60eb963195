# ------------------------------------------------------------------------------
# records.py  recorded runs of the channel model, outside the sign-off rows
# ------------------------------------------------------------------------------
"""Records of the real-number model for the datasheet.

    python3 -m bhanose.records                  through signoff sim, bench records:
                                                block runs at the corner, then the
                                                curve, quantisation, band, drift and
                                                reversal records; records.json in
                                                the run folder
    python3 -m bhanose.records --samples DIR    the 1000-sample record from the
                                                error_model run folders under DIR
    python3 -m bhanose.records --bits           through signoff sim, bench bits, with
                                                samples: each DAC bit's current alone
    python3 -m bhanose.records --bit-spread DIR --out FILE [--table FILE]
                                                the spread of each bit over the samples
                                                under DIR, and the model's bit-spread
                                                file of their corner
    python3 -m bhanose.records --unit-spread DIR --gain LOG --out FILE [--table FILE]
                                                the spread of one sink unit over the
                                                sink_unit_spread samples under DIR, with
                                                the sink gain of a nominal model run's
                                                LOG, and the model's unit-spread file

The records use nominal block runs at their corner, at the five IREF settings
(1, 3.16, 10, 31.6 and 100 kOhm) for the band record, except the sample record,
which takes each mismatch sample's block runs and draws the DAC bits again
with 50 seeds each.
"""
import argparse
import json
import math
import re
import subprocess
import sys
from pathlib import Path

from bhanose import model, reduce

ROOT = Path(__file__).resolve().parent.parent
TRUTH = re.compile(r"^record truth t_us=(\S+) ratio=(\S+)\s*$", re.M)
GAS = re.compile(r"^record gas t_us=(\S+)\s*$", re.M)

# Rs/R0 of the curve record: 16 points, a quarter octave apart, 0.25 to 4.
# Rs/R0 = 1 is left out: VS stays in the window and the channel holds, with no
# window to read.
CURVE = [2.0 ** (k / 4) for k in range(-8, 9) if k != 0]

# Quantisation record (design review R6): Rs = 40 kOhm at R0 = 10 kOhm, then
# 40 steps of 0.05 % either side
STEP = 0.0005
STEPS = range(-40, 41)

# Band record: R0 from edge to edge of each half-decade setting's band, 0.58
# to 1.834 R0nom (a factor of 10 ** 0.5, so that the bands abut), at Rs/R0 =
# 0.25 and 4. The first edges, 0.57 and 1.8 R0nom, read no Rs/R0 at the low
# edge (design failures, section 7).
BAND_POINTS = 9
BAND_EDGES = (0.58, 0.58 * 10 ** 0.5)

# Stimuli of the drift and reversal records, Rs/R0 against the time after gas
# in us. The drift is R0 rising by 10 % over 20 ms during hold.
STIMULI = {
    "drift":         ([(0, 1.0), (20000, 1.10)], 22000),
    "reverse_sink":  ([(0, 1.0), (20, 4.0), (3000, 4.0), (4000, 2.0)], 8000),
    "reverse_cross": ([(0, 1.0), (20, 2.0), (3000, 2.0), (4000, 0.5)], 8000),
}
# A window set counts as settled when the true Rs/R0 has not moved over the
# 1 ms before it
SETTLED_US = 1000.0

# Sample record (design review R4): 100 kOhm, Rs/R0 = 4, 50 draws a sample
SAMPLE_SEEDS = 50
SAMPLE_R0, SAMPLE_RATIO = 1e5, 4.0


class Runner:
    """Model images of the three decades, compiled once in a folder."""

    def __init__(self, folder, params):
        self.folder = folder
        self.params = params
        self.images = {name: model.compile_model(folder, name) for name in model.SETTINGS}

    def run(self, r0, extra, setting=None, params=None):
        command = ["vvp", "-n", str(self.images[model.nearest_setting(setting or r0)]), f"+r0={r0:g}"] + extra
        if setting:
            command.append(f"+setting={setting:g}")
        folder = params.parent if params else self.params.parent
        done = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=600)
        if done.returncode != 0 or "FATAL" in done.stdout:
            raise model.RunError(f"the model run {' '.join(command[3:])} failed:\n{done.stdout[-2000:]}")
        return done.stdout

    def error(self, r0, ratio, setting=None, params=None):
        """Signed error in percent of one Rs/R0 step, or None with its reason."""
        text = self.run(r0, [f"+ratio={ratio:g}"], setting, params)
        try:
            result = reduce.parse_log(text)
            return reduce.deviation_pct(reduce.rs_ratio(result), ratio), ""
        except reduce.ReduceError as error:
            return None, str(error)


# ------------------------------------------------------------------------------
# nominal records at one corner
# ------------------------------------------------------------------------------
def curve(runner):
    rows = []
    for decade, r0 in model.DECADES.items():
        for ratio in CURVE:
            error, reason = runner.error(r0, ratio)
            rows.append({"r0": r0, "ratio": ratio, "error_pct": error, "reason": reason})
    return rows


def quantisation(runner):
    rows = []
    for k in STEPS:
        ratio = 4.0 * (1 + STEP * k)
        error, reason = runner.error(1e4, ratio)
        rows.append({"rs_ohm": 1e4 * ratio, "ratio": ratio, "error_pct": error, "reason": reason})
    errors = [row["error_pct"] for row in rows]
    steps = [abs(b - a) for a, b in zip(errors, errors[1:]) if a is not None and b is not None]
    return {"rows": rows, "max_step_pp": max(steps) if steps else None,
            "missing": sum(error is None for error in errors)}


def bands(runner):
    rows = []
    low, high = BAND_EDGES
    for name, r0nom in model.SETTINGS.items():
        for k in range(BAND_POINTS):
            r0 = r0nom * low * (high / low) ** (k / (BAND_POINTS - 1))
            for ratio in (0.25, 4.0):
                error, reason = runner.error(r0, ratio, setting=r0nom)
                rows.append({"setting": r0nom, "r0": r0, "ratio": ratio, "error_pct": error, "reason": reason})
    return rows


def stimulus_record(runner, name):
    points, end_us = STIMULI[name]
    path = runner.folder / f"stimulus_{name}.txt"
    path.write_text("".join(f"{t:g} {level:g}\n" for t, level in points))
    text = runner.run(1e4, [f"+stimulus={path.name}", f"+end_us={end_us:g}"])
    truths = [(float(t), float(ratio)) for t, ratio in TRUTH.findall(text)]
    result = reduce.parse_log(text)
    if len(truths) != len(result.sets):
        raise model.RunError(f"{name}: {len(truths)} truth lines against {len(result.sets)} window sets")
    gas = GAS.findall(text)
    if len(gas) != 1:
        raise model.RunError(f"{name}: the run printed {len(gas)} gas times, not one")
    gas_us = float(gas[0])
    sets = []
    for (t_us, truth), windows in zip(truths, result.sets):
        measured = reduce.set_ratio(result.baseline, windows)
        # the true Rs/R0 over the millisecond before the set
        after = t_us - gas_us
        history = [level_at(points, after - SETTLED_US * j / 10) for j in range(11)]
        sets.append({"t_us": t_us, "truth": truth, "measured": measured,
                     "error_pct": reduce.deviation_pct(measured, truth),
                     "settled": max(history) - min(history) < 1e-9, "dac": windows[0].dac})
    settled = [entry["error_pct"] for entry in sets if entry["settled"]]
    return {"sets": sets, "fine_searches": result.fine_searches,
            "restarts": sum(1 for kind, values, _ in result.records if kind == "restart" and values["dac"] != "coarse"),
            "worst_settled_pct": max((abs(e) for e in settled), default=None),
            "worst_pct": max((abs(entry["error_pct"]) for entry in sets), default=None)}


def level_at(points, t_us):
    if t_us <= points[0][0]:
        return points[0][1]
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if t_us <= t1:
            return v0 + (v1 - v0) * (t_us - t0) / (t1 - t0)
    return points[-1][1]


def worst(rows):
    values = [abs(row["error_pct"]) for row in rows if row["error_pct"] is not None]
    return max(values) if values else None


def nominal():
    folder = Path(model.setting("dir"))
    corner = model.setting("corner")
    params = folder / "model_params.txt"
    values = model.block_parameters(folder, extra=model.HALF_DECADES)
    model.write_parameters(params, values, f"python3 -m bhanose.records at {corner}")
    runner = Runner(folder, params)
    records = {"corner": corner, "curve": curve(runner), "quantisation": quantisation(runner),
               "bands": bands(runner)}
    for name in STIMULI:
        records[name] = stimulus_record(runner, name)
    (folder / "records.json").write_text(json.dumps(records, indent=1) + "\n")

    missing = [row for row in records["curve"] + records["bands"] if row["error_pct"] is None]
    print(f"curve_worst_pct = {worst(records['curve']):.4f}")
    print(f"quantisation_max_step_pp = {records['quantisation']['max_step_pp']:.4f}")
    print(f"quantisation_worst_pct = {worst(records['quantisation']['rows']):.4f}")
    print(f"band_worst_pct = {worst(records['bands']):.4f}")
    print(f"band_missing = {len(missing)}")
    for name in STIMULI:
        entry = records[name]
        settled = entry["worst_settled_pct"]
        print(f"{name}_worst_settled_pct = {settled:.4f}" if settled is not None else f"{name}_worst_settled_pct = none")
        print(f"{name}_fine_searches = {entry['fine_searches']}")


# ------------------------------------------------------------------------------
# sample record
# ------------------------------------------------------------------------------
def samples(folder, out):
    """100 kOhm, Rs/R0 = 4 at each error_model sample, with the bits drawn again 50 times."""
    runs = sorted(path.parent.resolve() for path in Path(folder).glob("*_sample_*/model_params.txt"))
    if not runs:
        raise model.RunError(f"no sample folders with model_params.txt under {folder}")
    errors, failed = [], []
    for run in runs:
        image = run / "channel_model_r100k.vvp"
        if not image.exists():
            raise model.RunError(f"{image} is missing")
        text = (run / "model_params.txt").read_text()
        seed = re.search(r"^seed\s*=\s*(\S+)", text, re.M)
        if not seed:
            raise model.RunError(f"{run / 'model_params.txt'} gives no seed")
        draws = run / "draws"
        draws.mkdir(exist_ok=True)
        for k in range(SAMPLE_SEEDS):
            # seeds far from the bench's own, one range a sample
            drawn = re.sub(r"^seed\s*=.*$", f"seed = {1000 * int(float(seed.group(1))) + 7 * k + 100}", text, flags=re.M)
            (draws / "model_params.txt").write_text(drawn)
            done = subprocess.run(["vvp", "-n", str(image), f"+r0={SAMPLE_R0:g}", f"+ratio={SAMPLE_RATIO:g}"],
                                  cwd=draws, capture_output=True, text=True, timeout=600)
            try:
                if done.returncode != 0 or "FATAL" in done.stdout:
                    raise reduce.ReduceError("the model run failed")
                error = reduce.deviation_pct(reduce.rs_ratio(reduce.parse_log(done.stdout)), SAMPLE_RATIO)
                errors.append({"sample": run.name, "draw": k, "error_pct": error})
            except reduce.ReduceError as reason:
                failed.append({"sample": run.name, "draw": k, "reason": str(reason)})
    values = [entry["error_pct"] for entry in errors]
    if len(values) < 2:
        raise model.RunError(f"{len(failed)} of {len(failed) + len(values)} sample runs gave no result, "
                             f"first: {failed[0]['reason'] if failed else 'none'}")
    mean = sum(values) / len(values)
    sigma = math.sqrt(sum((v - mean) ** 2 for v in values) / (len(values) - 1))
    summary = {"runs": len(values) + len(failed), "failed": len(failed), "mean_pct": mean, "sigma_pct": sigma,
               "worst_pct": max(abs(v) for v in values), "over_5_pct": sum(abs(v) > 5 for v in values),
               "samples": len(runs), "errors": errors, "failures": failed}
    Path(out).write_text(json.dumps(summary, indent=1) + "\n")
    print(f"sample record: {summary['runs']} runs over {len(runs)} samples, {len(failed)} without a result; "
          f"mean {mean:+.3f} %, sigma {sigma:.3f} %, worst {summary['worst_pct']:.3f} %, "
          f"{summary['over_5_pct']} beyond 5 %")


# ------------------------------------------------------------------------------
# bit record: each bit's current alone at one mismatch sample
# ------------------------------------------------------------------------------
BIT = re.compile(r"^model_bit (\S+) (\d) (\S+) (\S+) (\S+)\s*$", re.M)


def write_bits_deck(folder):
    lines = model.deck_head("model_bits", model.LEVELS)
    body = (ROOT / "benches" / "model_bits.sp").read_text().split("\n")
    lines += [line for line in body[1:] if line.strip().lower() != ".end"]
    stop = model.IREF_1K * (1 - 0.09 * (model.IREF_POINTS - 1))
    lines += [".control", "set num_threads=1"]
    # Each code by itself, swept over the IREF points of the model bench, down
    # from the 1 kOhm IREF and back up on alternate codes, so that each sweep
    # starts from the last point of the one before with one code changed.
    # Every sweep from the 1 kOhm IREF started from the 100 kOhm point before
    # it, a hundredfold step, and with the sink reference fed from the coarse
    # DAC two ss_cold samples found no operating point there for bit 1 (gmin
    # and source stepping failed) and read it from a wrong one.
    last = model.IREF_POINTS - 1
    for sel in range(9):
        if sel % 2 == 0:
            sweep = f"dc iref_in {model.IREF_1K:.9e} {stop:.9e} {-0.09 * model.IREF_1K:.9e}"
        else:
            sweep = f"dc iref_in {stop:.9e} {model.IREF_1K:.9e} {0.09 * model.IREF_1K:.9e}"
        lines += [f"alter vsel dc = {sel}", sweep,
                  "let ic = -i(vc_meas)", "let is = -i(vs_meas)", "let ik = i(vk_meas)"]
        for decade, point in model.DECADE_POINT.items():
            index = point if sel % 2 == 0 else last - point
            lines += [f"let ic{index} = ic[{index}]", f"let is{index} = is[{index}]", f"let ik{index} = ik[{index}]",
                      f"echo model_bit {decade} {sel} $&ic{index} $&is{index} $&ik{index}"]
    lines += [".endc", ".end"]
    deck = folder / "model_bits.sp"
    deck.write_text("\n".join(lines) + "\n")
    return deck


def bit_errors(log):
    """Each bit's current against its share of the code-255 current, less one, by DAC and decade."""
    found = {}
    for decade, sel, *currents in BIT.findall(log):
        found[(decade, int(sel))] = [float(value) for value in currents]
    wanted = {(decade, sel) for decade in model.DECADES for sel in range(9)}
    if set(found) != wanted:
        raise model.RunError(f"the bit log lacks {len(wanted - set(found))} points")
    errors = {}
    for decade in model.DECADES:
        for index, dac in enumerate(model.DACS):
            full = found[(decade, 8)][index]
            bits = [found[(decade, b)][index] for b in range(8)]
            if not full > 0 or not all(value > 0 for value in bits):
                raise model.RunError(f"{dac} at {decade}: a bit or the full scale is not positive")
            for b, value in enumerate(bits):
                errors[f"{dac}_bit{b}_{decade}"] = value / (full * (1 << b) / 255) - 1
            errors[f"{dac}_sum_{decade}"] = sum(bits) / full - 1
    return errors


def bits():
    folder = Path(model.setting("dir"))
    errors = bit_errors(model.ngspice(folder, write_bits_deck(folder)))
    (folder / "bits.json").write_text(json.dumps(errors, indent=1) + "\n")
    for name, value in errors.items():
        print(f"{name} = {value:.6f}")


def bit_spread(folder, out, table=None, generator=""):
    """Spread of each bit's error over the samples under folder, by DAC and decade.

    The figures go to out as JSON and, with table, to the model's bit-spread
    file of the corner. The unit spread that each bit would give with
    independent units, sigma_b / sqrt(1/n - 1/255) for a bit of n units, is
    printed beside it.
    """
    runs = sorted(Path(folder).glob("*_sample_*/bits.json"))
    if len(runs) < 3:
        raise model.RunError(f"{len(runs)} sample runs with bits.json under {folder}, at least 3 needed")
    samples = [json.loads(path.read_text()) for path in runs]
    result = {"samples": len(samples)}
    lines = []
    for decade in model.DECADES:
        for dac in model.DACS:
            spreads = []
            for b in range(8):
                values = [sample[f"{dac}_bit{b}_{decade}"] for sample in samples]
                mean = sum(values) / len(values)
                spreads.append(math.sqrt(sum((v - mean) ** 2 for v in values) / (len(values) - 1)))
                # the sink's bits come from the per-unit view (unit-spread file)
                if dac != "sink":
                    lines.append(f"{dac}_bit{b}_sigma_{decade} = {spreads[-1]:.6g}")
            units = [s / math.sqrt(1 / (1 << b) - 1 / 255) for b, s in enumerate(spreads)]
            sums = [sample[f"{dac}_sum_{decade}"] for sample in samples]
            result[f"{dac}_{decade}"] = {"bit_sigma": spreads, "unit_sigma": units,
                                         "worst_sum_residual": max(abs(s) for s in sums)}
            print(f"{dac} {decade}: bit spread " + " ".join(f"{100 * s:.2f}" for s in spreads)
                  + f" % (bits 0 to 7), as independent units {100 * min(units):.2f} to {100 * max(units):.2f} %; "
                  f"bits add up to the full scale within {100 * max(abs(s) for s in sums):.3f} %")
    Path(out).write_text(json.dumps(result, indent=1) + "\n")
    if table:
        head = [f"# generated by {generator or 'python3 -m bhanose.records --bit-spread'}; do not edit",
                f"# spread of each DAC bit about its share of the full scale over {len(samples)} mismatch samples",
                "# of the bits bench (schematic blocks with the extracted coarse DAC)"]
        Path(table).write_text("\n".join(head + lines) + "\n")


# Groups of the sink_unit_spread bench, in units: each group's deviation from
# the mean of all 128 units has a variance of sigma_u^2 (1/n - 1/128)
GROUPS = (1, 2, 4, 8, 16, 32, 64, 1)
GROUP_LINE = re.compile(r"^group(\d)_dev_pct_(\w+)\s*=\s*(\S+)\s*$", re.M)
# decade names only, since the model bench also prints sink_gain_err_pct_DECADE
GAIN_LINE = re.compile(r"^sink_gain_(r\d+k)\s*=\s*(\S+)\s*$", re.M)


def group_deviations(log, source):
    """Each group's deviation from the mean unit, as a fraction, by decade."""
    found = {}
    for group, decade, value in GROUP_LINE.findall(log):
        key = (int(group), decade)
        if key in found:
            raise model.RunError(f"{source}: group {group} at {decade} given twice")
        found[key] = float(value) / 100
    wanted = {(group, decade) for group in range(len(GROUPS)) for decade in model.DECADES}
    if set(found) != wanted:
        raise model.RunError(f"{source}: {len(wanted - set(found))} group figures missing")
    return found


def unit_sigma(variances):
    """Least-squares unit spread from the variances of the groups' deviations."""
    weights = [1 / n - 1 / 128 for n in GROUPS]
    return math.sqrt(sum(v * w for v, w in zip(variances, weights)) / sum(w * w for w in weights))


def unit_spread(folder, gain_log, out, table=None, generator=""):
    runs = sorted(Path(folder).glob("*_sample_*/run.log"))
    if len(runs) < 3:
        raise model.RunError(f"{len(runs)} sample runs under {folder}, at least 3 needed")
    samples = [group_deviations(path.read_text(), path) for path in runs]
    gains = {decade: float(value) for decade, value in GAIN_LINE.findall(Path(gain_log).read_text())}
    if set(gains) != set(model.DECADES):
        raise model.RunError(f"{gain_log} holds sink gains at {sorted(gains)}, not at every decade")
    result = {"samples": len(samples)}
    lines = []
    for decade in model.DECADES:
        variances = []
        for group in range(len(GROUPS)):
            values = [sample[(group, decade)] for sample in samples]
            mean = sum(values) / len(values)
            variances.append(sum((v - mean) ** 2 for v in values) / (len(values) - 1))
        sigma = unit_sigma(variances)
        spreads = [math.sqrt(v) for v in variances]
        expected = [sigma * math.sqrt(1 / n - 1 / 128) for n in GROUPS]
        result[decade] = {"unit_sigma": sigma, "group_sigma": spreads, "independent_units": expected,
                          "gain": gains[decade]}
        lines += [f"sink_unit_sigma_{decade} = {sigma:.6g}", f"sink_gain_{decade} = {gains[decade]:.6g}"]
        print(f"sink {decade}: unit spread {100 * sigma:.3f} %; groups of 1 to 64 units "
              + " ".join(f"{100 * s:.3f}" for s in spreads[:7])
              + " %, as independent units " + " ".join(f"{100 * s:.3f}" for s in expected[:7])
              + f" %; nominal gain {100 * gains[decade]:.4f} %")
    Path(out).write_text(json.dumps(result, indent=1) + "\n")
    if table:
        head = [f"# generated by {generator or 'python3 -m bhanose.records --unit-spread'}; do not edit",
                f"# spread of one sink unit over {len(samples)} mismatch samples of the sink_unit_spread bench",
                "# (per-unit view, schematic) and the nominal sink array gain of the model's DAC deck"]
        head += [f"# netlist {name} {model.netlist_digest(name)}" for name in model.SINK_NETLISTS]
        Path(table).write_text("\n".join(head + lines) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m bhanose.records", description=__doc__,
                                     formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("--samples", type=Path, help="folder of the error_model sample runs")
    parser.add_argument("--out", type=Path, help="JSON file of the sample or bit-spread record")
    parser.add_argument("--bits", action="store_true", help="each DAC bit alone, at the run's sample")
    parser.add_argument("--bit-spread", type=Path, help="folder of the bit runs")
    parser.add_argument("--table", type=Path, help="the model's bit-spread or unit-spread file to write")
    parser.add_argument("--unit-spread", type=Path, help="folder of the sink_unit_spread runs")
    parser.add_argument("--gain", type=Path, help="log of a nominal model run with the sink gains")
    arguments = parser.parse_args(argv)
    try:
        if arguments.bits:
            bits()
        elif arguments.bit_spread:
            if not arguments.out:
                raise model.RunError("--bit-spread needs --out")
            generator = ("python3 -m bhanose.records --bit-spread "
                         f"{arguments.bit_spread} --out {arguments.out} --table {arguments.table} (make records)")
            bit_spread(arguments.bit_spread, arguments.out, arguments.table, generator)
        elif arguments.unit_spread:
            if not arguments.out or not arguments.gain:
                raise model.RunError("--unit-spread needs --out and --gain")
            generator = ("python3 -m bhanose.records --unit-spread "
                         f"{arguments.unit_spread} --gain {arguments.gain} --out {arguments.out} "
                         f"--table {arguments.table} (make records)")
            unit_spread(arguments.unit_spread, arguments.gain, arguments.out, arguments.table, generator)
        elif arguments.samples:
            if not arguments.out:
                raise model.RunError("--samples needs --out")
            samples(arguments.samples, arguments.out)
        else:
            nominal()
    except (model.RunError, reduce.ReduceError, OSError, subprocess.TimeoutExpired) as error:
        print(f"records: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
