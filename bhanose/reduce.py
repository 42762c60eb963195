# ------------------------------------------------------------------------------
# reduce.py  Rs/R0 from the controller's log lines
# ------------------------------------------------------------------------------
import argparse
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

SOURCE_WEIGHT = 3.0
SINK_WEIGHT   = 0.75


class ReduceError(ValueError):
    """The log cannot give Rs/R0."""


# ------------------------------------------------------------------------------
# records
# ------------------------------------------------------------------------------
# Fields of each record kind, with their parsers. Every field must be present,
# exactly once, and no other.
DAC_NAMES = ("coarse", "source", "sink")
FINE_NAMES = ("source", "sink")

RECORDS = {
    "search":    {"dac": DAC_NAMES, "code": int},
    "baseline":  {"sum": int, "count": int},
    "window":    {"index": int, "dac": FINE_NAMES, "coarse": int, "sum": int, "count": int},
    "restart":   {"dac": DAC_NAMES},
    "release":   {"dac": FINE_NAMES},
    "overrange": {"state": int},
}

# ngspice prints its progress without a newline, so a record can follow that
# text on the same line. A record always runs to the end of its line.
RECORD = re.compile(r"bhanose ([a-z_]+)(.*)$")
FIELD = re.compile(r"([a-z_]+)=(\S*)$")
NUMBER = re.compile(r"[0-9]+$")


@dataclass(frozen=True)
class Window:
    index: int
    dac: str
    coarse: int
    sum: int
    count: int

    @property
    def mean(self):
        return self.sum / self.count


@dataclass
class Result:
    coarse_code: int
    baseline_sum: int
    baseline_count: int
    windows: tuple
    sets: list
    fine_searches: int
    coarse_restarts: int
    overrange: bool
    records: list = field(repr=False)

    @property
    def baseline(self):
        return self.baseline_sum / self.baseline_count


def parse_record(kind, text, line_number):
    schema = RECORDS[kind]
    values = {}
    for word in text.split():
        match = FIELD.match(word)
        if not match:
            raise ReduceError(f"line {line_number}: garbled field {word!r} in a {kind} record")
        name, value = match.groups()
        if name not in schema:
            raise ReduceError(f"line {line_number}: unknown field {name!r} in a {kind} record")
        if name in values:
            raise ReduceError(f"line {line_number}: field {name!r} given twice")
        allowed = schema[name]
        if allowed is int:
            if not NUMBER.match(value):
                raise ReduceError(f"line {line_number}: field {name}={value!r} is not a whole number")
            values[name] = int(value)
        else:
            if value not in allowed:
                raise ReduceError(f"line {line_number}: field {name}={value!r} is not one of {', '.join(allowed)}")
            values[name] = value
    missing = [name for name in schema if name not in values]
    if missing:
        raise ReduceError(f"line {line_number}: {kind} record lacks {', '.join(missing)}")
    return values


def check_record(kind, values, line_number):
    if kind in ("baseline", "window"):
        if values["count"] == 0:
            raise ReduceError(f"line {line_number}: {kind} record has a count of zero")
        if values["sum"] > 255 * values["count"]:
            raise ReduceError(f"line {line_number}: {kind} sum {values['sum']} exceeds 255 codes a clock")
    if kind == "window":
        if values["index"] > 2:
            raise ReduceError(f"line {line_number}: window index {values['index']} is not 0, 1 or 2")
        if values["coarse"] > 255:
            raise ReduceError(f"line {line_number}: window coarse code {values['coarse']} exceeds 255")
    if kind == "search" and values["code"] > 255:
        raise ReduceError(f"line {line_number}: search code {values['code']} exceeds 255")


def read_records(text):
    """Every controller record of a log, in order, as (kind, values, line number)."""
    records = []
    for line_number, line in enumerate(text.splitlines(), start=1):
        match = RECORD.search(line)
        if not match:
            continue
        kind, rest = match.groups()
        if kind not in RECORDS:
            words = rest.split()
            if words and all(FIELD.match(word) for word in words):
                raise ReduceError(f"line {line_number}: unknown record kind {kind!r}")
            continue
        values = parse_record(kind, rest, line_number)
        check_record(kind, values, line_number)
        records.append((kind, values, line_number))
    return records


# ------------------------------------------------------------------------------
# window sets
# ------------------------------------------------------------------------------
def window_sets(windows):
    """Complete runs of windows 0, 1 and 2 of one DAC. A broken run is dropped."""
    sets, current = [], []
    for window in windows:
        if window.index == 0:
            current = [window]
        elif current and window.index == len(current) and window.dac == current[0].dac:
            current.append(window)
        else:
            current = []
        if len(current) == 3:
            sets.append(tuple(current))
            current = []
    return sets


def parse_log(text):
    """Baseline, fine searches and the last complete window set after the last baseline."""
    records = read_records(text)
    baselines = [number for number, (kind, _, _) in enumerate(records) if kind == "baseline"]
    if not baselines:
        raise ReduceError("the log holds no baseline line")
    last = baselines[-1]

    searches = [values for kind, values, _ in records[:last] if kind == "search" and values["dac"] == "coarse"]
    if not searches:
        raise ReduceError("the log holds no coarse search line before the baseline")

    after = records[last + 1:]
    windows = [Window(**values) for kind, values, _ in after if kind == "window"]
    sets = window_sets(windows)
    if not sets:
        found = ", ".join(str(window.index) for window in windows) or "none"
        raise ReduceError(f"no complete set of windows 0, 1 and 2 after the baseline (window indices found: {found})")

    baseline = records[last][1]
    fine = [values for kind, values, _ in after if kind == "search" and values["dac"] != "coarse"]
    restarts = [values for kind, values, _ in records[:last] if kind == "restart" and values["dac"] == "coarse"]
    return Result(
        coarse_code=searches[-1]["code"],
        baseline_sum=baseline["sum"],
        baseline_count=baseline["count"],
        windows=sets[-1],
        sets=sets,
        fine_searches=len(fine),
        coarse_restarts=len(restarts),
        overrange=any(kind == "overrange" for kind, _, _ in after),
        records=records,
    )


# ------------------------------------------------------------------------------
# Rs/R0
# ------------------------------------------------------------------------------
def window_ratio(baseline, window):
    if window.dac == "source":
        denominator = window.coarse + SOURCE_WEIGHT * window.mean
    else:
        denominator = window.coarse - SINK_WEIGHT * window.mean
    if denominator <= 0:
        raise ReduceError(f"window {window.index}: coarse {window.coarse} and {window.dac} mean "
                          f"{window.mean:g} give no positive current")
    return baseline / denominator


def set_ratio(baseline, windows):
    if len(windows) != 3:
        raise ReduceError(f"a window set needs three windows, not {len(windows)}")
    return sum(window_ratio(baseline, window) for window in windows) / len(windows)


def rs_ratio(result):
    return set_ratio(result.baseline, result.windows)


def deviation_pct(measured, true):
    """Signed error of a measured Rs/R0 against the true one, in percent."""
    if not true > 0:
        raise ReduceError(f"true Rs/R0 must be positive, not {true!r}")
    return 100.0 * (measured - true) / true


def error_pct(measured, true):
    """Size of the error of a measured Rs/R0 against the true one, in percent."""
    return abs(deviation_pct(measured, true))


# ------------------------------------------------------------------------------
# command line
# ------------------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m bhanose.reduce", description="Rs/R0 from a simulation log")
    parser.add_argument("log", type=Path)
    parser.add_argument("--ratio", type=float, help="true Rs/R0, to print the error")
    arguments = parser.parse_args(argv)
    try:
        result = parse_log(arguments.log.read_text())
        measured = rs_ratio(result)
        print(f"rs_ratio = {measured:.6f}")
        if arguments.ratio is not None:
            print(f"error_pct = {error_pct(measured, arguments.ratio):.4f}")
    except (ReduceError, OSError) as error:
        print(f"reduce: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
