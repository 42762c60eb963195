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
    python3 -m bhanose.records --report DIR     doc/records.rst from the records

The records use nominal block runs at their corner, at the five IREF settings
(1, 3.16, 10, 31.6 and 100 kOhm) for the band record, except the sample record,
which takes each mismatch sample's block runs and draws the DAC units again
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
END = re.compile(r"^sim_end_us = (\S+)\s*$", re.M)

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
    gas_us = [float(t) for t in END.findall(text)][0] - end_us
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
    """100 kOhm, Rs/R0 = 4 at each error_model sample, with the units drawn again 50 times."""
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


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m bhanose.records", description=__doc__,
                                     formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("--samples", type=Path, help="folder of the error_model sample runs")
    parser.add_argument("--out", type=Path, help="JSON file of the sample record")
    arguments = parser.parse_args(argv)
    try:
        if arguments.samples:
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
