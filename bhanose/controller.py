# ------------------------------------------------------------------------------
# controller.py  controller bench around the channel model in Icarus
# ------------------------------------------------------------------------------
import argparse
import fnmatch
import os
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "controller.sv"
BENCH = ROOT / "benches" / "controller_tb.sv"
MODEL = ROOT / "model"
MAKEFILE = ROOT / "Makefile"
TOP = "controller_tb"
PARAMETER_FILE = "params_tt.txt"

# R0 decades, named as in the Makefile's start and ready counts
DECADES = {"r1k": 1000, "r10k": 10000, "r100k": 100000}

# Window edges and comparator hysteresis at the ends of their ranges (design
# review R5), as (edge, hysteresis) in V: every sequence runs again with the
# parameter file's window edges at +-14 and +-26 mV and its trip points 5 and
# 9 mV apart about vref. The nominal run has no suffix.
VARIANTS = {"": None, "w14h5": (0.014, 0.005), "w14h9": (0.014, 0.009),
            "w26h5": (0.026, 0.005), "w26h9": (0.026, 0.009)}
RUN_NAMES = [decade + (f"-{variant}" if variant else "") for decade in DECADES for variant in VARIANTS]

# Checks that fail and stay in, each with its run and reason
MISSES = ROOT / "benches" / "controller_misses.txt"

AT_TIME = re.compile(r" at \d+ us$")
SUMMARY = re.compile(r"^controller checks=(\d+) failures=(\d+)$", re.M)
GROUP = re.compile(r"^controller group (\S+) checks=(\d+) failures=(\d+)$", re.M)
FAILED = re.compile(r"^controller FAIL (.*)$", re.M)


class BenchError(RuntimeError):
    pass


@dataclass
class Outcome:
    decade: str
    checks: int
    failures: int
    groups: list
    failed: list


@dataclass
class Miss:
    decade: str
    check: str
    reason: str


# ------------------------------------------------------------------------------
# listed misses
# ------------------------------------------------------------------------------
def read_misses(text):
    """Rows 'run | group: check | reason' of the list of checks that fail and stay in, one
    entry a run; the run may be a pattern such as r100k*, which names each of its runs."""
    misses = []
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        fields = [field.strip() for field in line.split("|")]
        if len(fields) != 3 or not all(fields):
            raise BenchError(f"line {number} of the miss list is not 'decade | check | reason'")
        runs = fnmatch.filter(RUN_NAMES, fields[0])
        if not runs:
            raise BenchError(f"line {number} of the miss list names no run: {fields[0]}")
        misses += [Miss(run, fields[1], fields[2]) for run in runs]
    return misses


def sort_failures(outcomes, misses):
    """Failed checks against the list: (failures, misses met, listed misses that now pass)."""
    listed = {(miss.decade, miss.check) for miss in misses}
    failures, met = [], []
    for outcome in outcomes:
        for line in outcome.failed:
            key = (outcome.decade, AT_TIME.sub("", line))
            (met if key in listed else failures).append(f"{outcome.decade}: {line}")
    failed = {(outcome.decade, AT_TIME.sub("", line)) for outcome in outcomes for line in outcome.failed}
    passing = [miss for miss in misses if (miss.decade, miss.check) not in failed]
    return failures, met, passing


def build_folder():
    signoff_dir = os.environ.get("SIGNOFF_DIR")
    folder = Path(signoff_dir) / "icarus" if signoff_dir else ROOT / "build" / "logic"
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def tool(name):
    found = shutil.which(name)
    if not found:
        raise BenchError(f"{name} is not on the PATH")
    return found


def run(command, log):
    try:
        done = subprocess.run(command, capture_output=True, text=True, timeout=600)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{Path(command[0]).name} did not finish within 600 s")
    log.write_text(done.stdout + done.stderr)
    return done


# ------------------------------------------------------------------------------
# inputs
# ------------------------------------------------------------------------------
def counts(makefile_text):
    """Start, ready and tracking step clocks of each R0 decade, from the Makefile."""
    found = {}
    for decade in DECADES:
        values = []
        for kind in ("START", "READY", "STEP"):
            match = re.search(rf"^{kind}_{decade}\s*:=\s*(\d+)\s*$", makefile_text, re.M)
            if not match:
                raise BenchError(f"the Makefile sets no {kind}_{decade}")
            values.append(int(match.group(1)))
        found[decade] = tuple(values)
    return found


def model_sources(folder):
    if not (folder / "channel_model.sv").is_file():
        raise BenchError(f"{folder / 'channel_model.sv'} is missing")
    parameters = folder / PARAMETER_FILE
    if not parameters.is_file():
        raise BenchError(f"{parameters} is missing")
    return sorted(folder.glob("*.sv")), parameters


def variant_parameters(text, edge, hysteresis, source):
    """The parameter file with its window edges at +-edge and its trip points hysteresis apart."""
    values = {"above_on": edge, "above_off": edge, "below_on": -edge, "below_off": -edge,
              "cmp_up": hysteresis / 2, "cmp_down": -hysteresis / 2}
    lines, changed = [], 0
    for line in text.splitlines():
        match = re.match(r"^(above_on|above_off|below_on|below_off|cmp_up|cmp_down)_(r1k|r10k|r100k)\s*=", line)
        if match:
            line = f"{match.group(1)}_{match.group(2)} = {values[match.group(1)]:.6g}"
            changed += 1
        lines.append(line)
    if changed != len(values) * len(DECADES):
        raise BenchError(f"{source} holds {changed} window and comparator trip points, not {len(values) * len(DECADES)}")
    head = [f"# generated by python3 -m bhanose.controller from {source}: window edges at +-{1e3 * edge:g} mV, "
            f"hysteresis {1e3 * hysteresis:g} mV about vref"]
    return "\n".join(head + lines) + "\n"


# ------------------------------------------------------------------------------
# results
# ------------------------------------------------------------------------------
def summary(decade, text):
    """Counts of one simulation's output, which must hold exactly one summary."""
    found = SUMMARY.findall(text)
    if len(found) != 1:
        raise BenchError(f"{decade}: the simulation printed {len(found)} summary lines, not one")
    checks, failures = (int(value) for value in found[0])
    if checks == 0:
        raise BenchError(f"{decade}: the simulation made no check")
    if failures > checks:
        raise BenchError(f"{decade}: {failures} failures out of {checks} checks")
    groups = [(name, int(made), int(failed)) for name, made, failed in GROUP.findall(text)]
    if sum(made for _, made, _ in groups) != checks or sum(failed for _, _, failed in groups) != failures:
        raise BenchError(f"{decade}: the group counts do not add up to the summary")
    failed = FAILED.findall(text)
    if len(failed) != failures:
        raise BenchError(f"{decade}: {len(failed)} failed checks printed, {failures} counted")
    return Outcome(decade, checks, failures, groups, failed)


# ------------------------------------------------------------------------------
# simulation
# ------------------------------------------------------------------------------
def simulate(folder, name, decade, start, ready, step, models, parameters):
    iverilog, vvp = tool("iverilog"), tool("vvp")
    for source in (RTL, BENCH):
        if not source.is_file():
            raise BenchError(f"{source} is missing")

    image = folder / f"controller_tb_{name}.vvp"
    command = [iverilog, "-g2012", "-Wall", "-s", TOP, "-o", str(image),
               f'-DCHANNEL_PARAMS="{parameters}"',
               f"-P{TOP}.R0_OHMS={DECADES[decade]}",
               f"-P{TOP}.START_CLOCKS={start}",
               f"-P{TOP}.READY_CLOCKS={ready}",
               f"-P{TOP}.STEP_CLOCKS={step}",
               str(RTL), str(BENCH)] + [str(model) for model in models]
    compiled = run(command, folder / f"compile_{name}.log")
    if compiled.returncode != 0:
        raise BenchError(f"{name}: iverilog failed with {compiled.returncode}:\n{compiled.stderr.strip()}")

    log = folder / f"simulate_{name}.log"
    simulated = run([vvp, "-n", str(image), f"+params={parameters}"], log)
    if simulated.returncode != 0:
        raise BenchError(f"{name}: vvp failed with {simulated.returncode}; see {log}")
    return summary(name, simulated.stdout)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m bhanose.controller",
                                     description="controller bench around the channel model")
    parser.add_argument("--model-dir", type=Path, default=MODEL,
                        help="folder of the model's sources and parameter file")
    arguments = parser.parse_args(argv)

    try:
        folder = build_folder()
        decades = counts(MAKEFILE.read_text())
        models, parameters = model_sources(arguments.model_dir.resolve())
        misses = read_misses(MISSES.read_text())
        outcomes = []
        for variant, ends in VARIANTS.items():
            used = parameters
            if ends:
                used = folder / f"params_{variant}.txt"
                used.write_text(variant_parameters(parameters.read_text(), *ends, parameters.name))
            for decade, (start, ready, step) in decades.items():
                name = decade + (f"-{variant}" if variant else "")
                outcomes.append(simulate(folder, name, decade, start, ready, step, models, used))
    except (BenchError, OSError) as error:
        print(f"controller: {error}", file=sys.stderr)
        return 1

    for outcome in outcomes:
        print(f"controller {outcome.decade}: {outcome.checks} checks, {outcome.failures} failed")
        for name, made, failed in outcome.groups:
            print(f"  {name:<12} {made:4d} checks {failed:3d} failed")
    failures, met, passing = sort_failures(outcomes, misses)
    for line in failures:
        print(f"FAIL {line}")
    for line in met:
        print(f"listed miss {line}")
    # A listed miss that passes is counted, so that the list stays exact.
    for miss in passing:
        print(f"FAIL listed miss passes, take it off {MISSES.name}: {miss.decade}: {miss.check}")
    print(f"misses = {len(met)}")
    print(f"failures = {len(failures) + len(passing)}")
    print(f"checks = {sum(outcome.checks for outcome in outcomes)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
