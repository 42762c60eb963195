# ------------------------------------------------------------------------------
# model.py  block runs and the real-number channel model
# ------------------------------------------------------------------------------
import hashlib
import math
import os
import re
import subprocess
import sys
from pathlib import Path

from bhanose import reduce

ROOT = Path(__file__).resolve().parent.parent
MODEL = ROOT / "model"
RTL = ROOT / "rtl" / "controller.sv"
WRAPPER = ROOT / "benches" / "controller_cosim.sv"
SOURCES = ["dac.sv", "sensor_node.sv", "comparator.sv", "window.sv", "channel_model.sv", "channel_tb.sv"]

DECADES = {"r1k": 1e3, "r10k": 1e4, "r100k": 1e5}
# The half-decade IREF settings, which the records run besides the decades
HALF_DECADES = {"r3k": 10 ** 3.5, "r31k": 10 ** 4.5}
SETTINGS = {"r1k": 1e3, "r3k": 10 ** 3.5, "r10k": 1e4, "r31k": 10 ** 4.5, "r100k": 1e5}
RATIOS = (0.25, 0.5, 2.0, 4.0)
DACS = ("coarse", "source", "sink")
LEVELS = ["dac_coarse", "dac_source", "dac_sink"]

# Start, ready and tracking step counts of each decade's controller image
# (Makefile). A half-decade setting takes those of the decade above, whose
# smaller IREF starts more slowly.
CLOCKS = {"r1k": (8, 8, 1), "r3k": (14, 14, 1), "r10k": (14, 14, 1), "r31k": (72, 72, 2), "r100k": (72, 72, 2)}

# VS node: 2 pF of sensor, two 2.5 pF MIM plates and the 50 fF wire estimate
C_VS = 7.05e-12

# Forced sensor voltages of the slope points
V_MID, V_HIGH = 0.70, 0.75

OFF = re.compile(r"^model_off (\S+) (\S+) (\S+) (\S+)\s*$", re.M)
FULL = re.compile(r"^model_full (\S+) (\S+) (\S+) (\S+)\s*$", re.M)
POINT = re.compile(r"^model_point (\S+) (\S+) (\S+) (\S+) (\S+) (\S+)\s*$", re.M)


class RunError(RuntimeError):
    pass


def setting(name):
    value = os.environ.get(f"SIGNOFF_{name.upper()}", "")
    if not value:
        raise RunError(f"SIGNOFF_{name.upper()} is not set; run this bench through signoff")
    return value


def band(r0):
    """Decade whose IREF setting covers r0."""
    if r0 < 3162:
        return "r1k"
    if r0 < 31623:
        return "r10k"
    return "r100k"


def nearest_setting(r0):
    """The IREF setting nearest to r0 on a log scale, as channel_model picks it."""
    return min(SETTINGS, key=lambda name: abs(math.log10(r0 / SETTINGS[name])))


def ngspice(folder, deck):
    log = folder / (deck.stem + ".log")
    env = dict(os.environ, OMP_NUM_THREADS="1")
    with open(log, "w") as output:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=output,
                              stderr=subprocess.STDOUT, env=env)
    text = log.read_text()
    if done.returncode != 0 or re.search(r"^\s*Error\b|simulation\(s\) aborted|no convergence", text, re.M | re.I):
        raise RunError(f"ngspice failed on {deck.name}; see {log}")
    return text


def deck_head(title, levels):
    lines = [f"* {title} at {setting('corner')}",
             f'.include "{setting("header")}"',
             f'.include "{setting("netlist")}"']
    lines += [f'.include "{ROOT / "spice" / (level + ".spice")}"' for level in levels]
    return lines


# ------------------------------------------------------------------------------
# DAC deck
# ------------------------------------------------------------------------------
# IREF of the 1 kOhm decade, and the sweep from it down to that of 100 kOhm in
# steps of 0.09 of it, so that the 10 and 100 kOhm values are points 10 and 11
IREF_1K = 16 * 0.7 / (144 * 1e3)
IREF_POINTS = 12
DECADE_POINT = {"r1k": 0, "r10k": 10, "r100k": 11}
VS_POINTS = {"full": V_MID, "full_high": V_HIGH}


# A half-decade setting gets a sweep of its own from the 1 kOhm IREF down,
# in this many steps
HALF_STEPS = {"r3k": 4, "r31k": 8}


# VS is the inner sweep: with IREF inside, the first V_HIGH point started
# from the last 100 kOhm point, a step of IREF a hundred times over, and one
# ss_cold sample landed there on a wrong operating point.
def sweep_lines(label, stop, step):
    lines = [f"dc vforce {V_MID:g} {V_HIGH:g} {V_HIGH - V_MID:g} iref_in {IREF_1K:.9e} {stop:.9e} {step:.9e}",
             "let ic = -i(vc_meas)", "let is = -i(vs_meas)", "let ik = i(vk_meas)", "let ir = i(vk_ref)",
             "let points = length(ic)", f"echo model_points {label} $&points"]
    return lines


def point_lines(decade, index):
    lines = []
    for name, vs in VS_POINTS.items():
        row = len(VS_POINTS) * index + (1 if vs == V_HIGH else 0)
        lines += [f"let ic{row} = ic[{row}]", f"let is{row} = is[{row}]", f"let ik{row} = ik[{row}]",
                  f"let ir{row} = ir[{row}]",
                  f"echo model_point {decade} {name} $&ic{row} $&is{row} $&ik{row} $&ir{row}"]
    return lines


def write_dac_deck(folder, extra=()):
    """All three DACs at code 255 with track high, in one DC sweep of VS inside one of IREF,
    and one more sweep for each half-decade setting in extra."""
    lines = deck_head("model_dacs", LEVELS)
    body = (ROOT / "benches" / "model_dacs.sp").read_text().split("\n")
    lines += [line for line in body[1:] if line.strip().lower() != ".end"]
    # Each point starts from the one before, so that the 100 kOhm point is not
    # a fresh operating point, which failed on one ss_cold sample.
    stop = IREF_1K * (1 - 0.09 * (IREF_POINTS - 1))
    lines += [".control", "set num_threads=1"] + sweep_lines("decades", stop, -0.09 * IREF_1K)
    for decade, index in DECADE_POINT.items():
        lines += point_lines(decade, index)
    for name in extra:
        steps = HALF_STEPS[name]
        target = 16 * 0.7 / (144 * SETTINGS[name])
        lines += sweep_lines(name, target, -(IREF_1K - target) / steps) + point_lines(name, steps)

    # every code at 0 (and track low) for the off switches' leakage into VS
    lines += ["alter vhigh dc = 0",
              f"dc iref_in {IREF_1K:.9e} {stop:.9e} {-0.09 * IREF_1K:.9e}",
              "let ic = -i(vc_meas)", "let is = -i(vs_meas)", "let ik = i(vk_meas)"]
    for decade, index in DECADE_POINT.items():
        lines += [f"let ic{index} = ic[{index}]", f"let is{index} = is[{index}]", f"let ik{index} = ik[{index}]",
                  f"echo model_off {decade} $&ic{index} $&is{index} $&ik{index}"]
    lines += [".endc", ".end"]
    deck = folder / "model_dacs.sp"
    deck.write_text("\n".join(lines) + "\n")
    return deck


# Spread of each DAC bit about its share of the full scale over the mismatch
# samples of the bits bench at each corner (make records), in one generated
# file a corner. A mismatch sample's model draws its bits with it; a nominal
# run has no spread, as its transistors have none.
BIT_SPREAD = MODEL / "bit_spread_{corner}.txt"
SPREAD_LINE = re.compile(r"^(\w+_bit\d_sigma)_(\w+)\s*=\s*(\S+)\s*$")


def read_entry(found, line, pattern, source):
    """One 'name = value' line of a generated file into found; a garbled, repeated or
    non-numeric entry fails. The pattern's last group is the value, the others the name."""
    match = pattern.match(line)
    if not match:
        raise RunError(f"{source}: garbled line {line!r}")
    *parts, value = match.groups()
    name = "_".join(parts)
    if name in found:
        raise RunError(f"{source}: {name} given twice")
    try:
        found[name] = float(value)
    except ValueError:
        raise RunError(f"{source}: {name} = {value!r} is not a number")


def parse_bit_spread(text, source):
    """Entries 'DAC_bitB_sigma_SETTING = value' of a bit-spread file; any other line fails."""
    found = {}
    for line in text.splitlines():
        if line.strip() and not line.startswith("#"):
            read_entry(found, line, SPREAD_LINE, source)
    return found


def bit_spreads(corner, mismatch, settings):
    """Spread of every bit of every DAC at each setting: measured for a mismatch sample, else zero."""
    names = [f"{dac}_bit{b}_sigma_{setting}" for setting in settings for dac in ("coarse", "source") for b in range(8)]
    if not mismatch:
        return {name: 0.0 for name in names}
    path = Path(str(BIT_SPREAD).format(corner=corner))
    if not path.is_file():
        raise RunError(f"{path} is missing; make records writes it from the bits bench at {corner}")
    found = parse_bit_spread(path.read_text(), path.name)
    missing = [name for name in names if name not in found]
    if missing:
        raise RunError(f"{path.name} holds no {missing[0]} (and {len(missing) - 1} more)")
    return {name: found[name] for name in names}


def dac_parameters(log, extra=()):
    counted = dict(re.findall(r"^model_points (\S+) (\S+)\s*$", log, re.M))
    wanted = {"decades": f"{2 * IREF_POINTS}"}
    wanted.update({name: f"{2 * (HALF_STEPS[name] + 1)}" for name in extra})
    if counted != wanted:
        raise RunError(f"the DAC sweeps gave {counted} points, not {wanted}")
    settings = list(DECADES) + list(extra)
    points = {}
    for decade, point, *currents in POINT.findall(log):
        points[(decade, point)] = [float(value) for value in currents]
    # the sink reference current at VS = vref, last of each point
    references = {decade: points[(decade, "full")][3] for decade, point in points if point == "full"}
    expected = {(decade, point) for decade in settings for point in VS_POINTS}
    if set(points) != expected:
        missing = sorted(expected - set(points))
        raise RunError(f"the DAC log lacks {len(missing)} points, first {missing[:1]}")

    values = {}
    off = {decade: [float(value) for value in currents] for decade, *currents in OFF.findall(log)}
    if set(off) != set(DECADES):
        raise RunError(f"the DAC log holds code-0 currents at {sorted(off)}, not at every decade")
    for decade in DECADES:
        for index, dac in enumerate(DACS):
            values[f"{dac}_off_{decade}"] = off[decade][index]
    for decade in settings:
        for index, dac in enumerate(DACS):
            full = points[(decade, "full")][index]
            high = points[(decade, "full_high")][index]
            if not full > 0 or not high > 0:
                raise RunError(f"{dac} full scale at {decade} is {full:g} A, and {high:g} A at {V_HIGH:g} V")
            values[f"{dac}_full_{decade}"] = full
            values[f"{dac}_slope_{decade}"] = (high - full) / (V_HIGH - V_MID) / full
    return values, references


# Spread of one sink unit and the sink DAC's nominal array gain at each corner
# (make records), in one generated file a corner. The sink array as written
# shares the kit's length and width draws among the units of a bit, so a
# mismatch sample takes the sink full scale as its reference current times
# the nominal array gain, and the model draws every bit and the reference as
# independent units of the per-unit view. The file names the digests of the
# netlists it was made from and is refused when one has changed.
UNIT_SPREAD = MODEL / "unit_spread_{corner}.txt"
UNIT_LINE = re.compile(r"^(sink_unit_sigma|sink_gain)_(\w+)\s*=\s*(\S+)\s*$")
DIGEST_LINE = re.compile(r"^# netlist (\S+) (\w+)\s*$")
SINK_NETLISTS = ("sink_array.spice", "sink_array_units.spice", "sink_unit.spice", "dac_sink.spice", "sink_opamp.spice")


def netlist_digest(name):
    return hashlib.sha256((ROOT / "spice" / name).read_bytes()).hexdigest()[:16]


def parse_unit_spread(text, source):
    """Entries and netlist digests of a unit-spread file; any other line fails."""
    found, digests = {}, {}
    for line in text.splitlines():
        digest = DIGEST_LINE.match(line)
        if digest:
            digests[digest.group(1)] = digest.group(2)
            continue
        if line.strip() and not line.startswith("#"):
            read_entry(found, line, UNIT_LINE, source)
    return found, digests


def sink_reference_units():
    """Units of the sink reference, counted in the per-unit view."""
    text = (ROOT / "spice" / "sink_array_units.spice").read_text()
    count = len(re.findall(r"^xref_\d+\s.*\bsink_unit\s*$", text, re.M))
    if not count:
        raise RunError("sink_array_units.spice holds no reference units")
    return count


def sink_units(corner, mismatch, settings, dacs, references):
    """Sink DAC entries of the parameter file: for a mismatch sample the full scale from the
    reference current and the per-unit spreads, else no spread."""
    values = {}
    if not mismatch:
        for name in settings:
            values.update({f"sink_bit{b}_sigma_{name}": 0.0 for b in range(8)})
            values[f"sink_ref_sigma_{name}"] = 0.0
        return values
    path = Path(str(UNIT_SPREAD).format(corner=corner))
    if not path.is_file():
        raise RunError(f"{path} is missing; make records writes it from the sink_unit_spread bench at {corner}")
    found, digests = parse_unit_spread(path.read_text(), path.name)
    for name in SINK_NETLISTS:
        if digests.get(name) != netlist_digest(name):
            raise RunError(f"{path.name} was made from another {name}; run make records again")
    units = sink_reference_units()
    for name in settings:
        sigma, gain = found.get(f"sink_unit_sigma_{name}"), found.get(f"sink_gain_{name}")
        if sigma is None or gain is None:
            raise RunError(f"{path.name} holds no unit spread or gain at {name}")
        values[f"sink_full_{name}"] = references[name] * 255 / units * (1 + gain)
        values.update({f"sink_bit{b}_sigma_{name}": sigma / math.sqrt(1 << b) for b in range(8)})
        values[f"sink_ref_sigma_{name}"] = sigma / math.sqrt(units)
    return values


# ------------------------------------------------------------------------------
# detector deck
# ------------------------------------------------------------------------------
# Steps of the delay transient: VS from 0.69 V to 10 mV past each nominal trip
# after a ramp of 0.25 mV/us up and down through the comparator's trips,
# since a DC sweep can land on the wrong branch of its latch
RAMP = 250.0
STEPS = (("cmp_rise", 162e-6, 0.7135), ("above_rise", 182e-6, 0.7315),
         ("cmp_fall", 202e-6, 0.6865), ("below_rise", 222e-6, 0.6685))
DETECTOR_NAMES = ("cmp_up", "cmp_down", "above_on", "above_off", "below_on", "below_off")


# One deck for each IREF setting, with its DC sweeps before the sensor source
# gets its steps. At one point of a DC sweep ngspice took the source's time
# function at its last value, 0.6685 V, instead of the swept one (the logs of
# those sweeps show gmin and source stepping), so at 100 kOhm 4 of 240
# mismatch samples read a window trip 4 to 27 mV off, interpolated towards
# that point (design failures, section 7.20). A pure DC source cannot do
# this, and once it holds the steps, no DC sweep may follow in the same deck.
# Every deck draws the same mismatch from the seed.
def write_detector_deck(folder, vdd, name):
    lines = deck_head("model_detectors", [])
    body = (ROOT / "benches" / "model_detectors.sp").read_text().split("\n")
    lines += [line for line in body[1:] if line.strip().lower() != ".end"]
    points, level = ["0 0.69 80e-6 0.71 160e-6 0.69"], 0.69
    for _, time, target in STEPS:
        points.append(f"{time:.6g} {level:g} {time + 5e-9:.6g} {target:g}")
        level = target
    pwl = " ".join(points) + f" 240e-6 {level:g}"
    half = vdd / 2
    lines += [".control", "set num_threads=1"]
    current = 16 * 0.7 / (144 * SETTINGS[name])
    lines += [f"alter icmp_in dc = {current:.6e}", f"alter iwin_in dc = {current:.6e}"]
    lines += ["dc vsense 0.67 0.73 0.0002",
              f"meas dc above_on_{name} find v(vs) when v(above_buf)={half:g} rise=1",
              f"meas dc below_off_{name} find v(vs) when v(below_buf)={half:g} fall=1",
              "dc vsense 0.73 0.67 -0.0002",
              f"meas dc above_off_{name} find v(vs) when v(above_buf)={half:g} fall=1",
              f"meas dc below_on_{name} find v(vs) when v(below_buf)={half:g} rise=1"]
    lines += [f"alter @vsense[pwl] = [ {pwl} ]", "tran 100n 240u",
              f"meas tran cmp_up_{name} find v(vs) when v(cmp_buf)={half:g} rise=1",
              f"meas tran cmp_down_{name} find v(vs) when v(cmp_buf)={half:g} fall=1 from=80u"]
    for step, time, _ in STEPS:
        node, edge = step.split("_")
        lines.append(f"meas tran {step}_{name} when v({node}_buf)={half:g} {edge}=1 from={time:g}")
    lines += [".endc", ".end"]
    deck = folder / f"model_detectors_{name}.sp"
    deck.write_text("\n".join(lines) + "\n")
    return deck


def measured(log, name):
    found = re.findall(rf"^{name}\s*=\s*(\S+)", log, re.M)
    if len(found) != 1:
        raise RunError(f"the detector log holds {len(found)} values of {name}, not one")
    return float(found[0])


def detector_parameters(log, extra=()):
    values = {}
    for decade in list(DECADES) + list(extra):
        for name in DETECTOR_NAMES:
            values[f"{name}_{decade}"] = measured(log, f"{name}_{decade}") - 0.70
        for step, time, _ in STEPS:
            delay = measured(log, f"{step}_{decade}") - time
            if not 0 < delay < 18e-6:
                raise RunError(f"{step} at {decade} took {delay:g} s")
            values[f"{step}_delay_{decade}"] = delay
        # the ramp's trips are late by its slope times the delay
        values[f"cmp_up_{decade}"] -= RAMP * values[f"cmp_rise_delay_{decade}"]
        values[f"cmp_down_{decade}"] += RAMP * values[f"cmp_fall_delay_{decade}"]
        if not values[f"cmp_up_{decade}"] > values[f"cmp_down_{decade}"]:
            raise RunError(f"the comparator at {decade} shows no hysteresis")
    return values


# ------------------------------------------------------------------------------
# parameter file
# ------------------------------------------------------------------------------
def block_parameters(folder, extra=(), gains=None):
    """Run the block decks at the present corner and sample, and return the model's parameters,
    at the three decades and the half-decade settings in extra. The sink DAC's array gain as
    simulated, its code-255 current against 255/128 of its reference current, goes into gains."""
    vdd = float(setting("vdd"))
    seed = os.environ.get("SIGNOFF_SEED", "")
    values = {"vdd": vdd, "vref": 0.70, "c_vs": C_VS, "seed": 1 + int(seed or 0)}
    if seed and extra:
        raise RunError("the half-decade settings have no bit spread for a mismatch sample")
    settings = list(DECADES) + list(extra)
    values.update(bit_spreads(setting("corner"), bool(seed), settings))
    dacs, references = dac_parameters(ngspice(folder, write_dac_deck(folder, extra)), extra)
    values.update(dacs)
    if gains is not None:
        units = sink_reference_units()
        gains.update({name: dacs[f"sink_full_{name}"] / (references[name] * 255 / units) - 1 for name in settings})
    values.update(sink_units(setting("corner"), bool(seed), settings, dacs, references))
    log = "".join(ngspice(folder, write_detector_deck(folder, vdd, name)) for name in settings)
    values.update(detector_parameters(log, extra))
    return values


def write_parameters(path, values, generator):
    lines = [f"# generated by {generator}; do not edit",
             "# currents in A, voltages in V against vref, slopes per volt, delays in s",
             "# full scales at code 255 and VS = vref, bits drawn about their shares with the spreads given"]
    width = max(len(name) for name in values)
    lines += [f"{name:<{width}} = {value:.9g}" for name, value in values.items()]
    path.write_text("\n".join(lines) + "\n")


# ------------------------------------------------------------------------------
# model runs in Icarus
# ------------------------------------------------------------------------------
def compile_model(folder, decade):
    image = folder / f"channel_model_{decade}.vvp"
    start, ready, step = CLOCKS[decade]
    command = ["iverilog", "-g2012", "-o", str(image), "-s", "channel_tb",
               f"-Pchannel_tb.START_CLOCKS={start}", f"-Pchannel_tb.READY_CLOCKS={ready}",
               f"-Pchannel_tb.STEP_CLOCKS={step}",
               str(RTL), str(WRAPPER)] + [str(MODEL / name) for name in SOURCES]
    done = subprocess.run(command, capture_output=True, text=True)
    if done.returncode != 0:
        raise RunError(f"iverilog failed:\n{done.stderr}")
    return image


def run_case(folder, image, params, r0, ratio):
    log = folder / f"model_r0_{r0:g}_ratio_{ratio:g}.log"
    command = ["vvp", "-n", str(image), f"+params={params}", f"+r0={r0:g}", f"+ratio={ratio:g}"]
    with open(log, "w") as output:
        done = subprocess.run(command, cwd=folder, stdout=output, stderr=subprocess.STDOUT)
    text = log.read_text()
    if done.returncode != 0 or "FATAL" in text:
        raise RunError(f"the model run failed; see {log}")
    result = reduce.parse_log(text)
    measured = reduce.rs_ratio(result)
    return result, measured, reduce.error_pct(measured, ratio)


def model_error(folder, r0, ratio):
    """Model error in percent at one R0 and Rs/R0, from block runs at the present corner and sample."""
    params = folder / "model_params.txt"
    write_parameters(params, block_parameters(folder), f"python3 -m bhanose.model at {setting('corner')}")
    image = compile_model(folder, band(r0))
    return run_case(folder, image, params, r0, ratio)[2]


def print_ratios(log, decade):
    """Fine-to-coarse full-scale errors of the model as drawn, the rows' figures for a sample."""
    found = {name: [float(value) for value in currents] for name, *currents in FULL.findall(log.read_text())}
    if decade not in found:
        raise RunError(f"{log.name} holds no drawn full scales at {decade}")
    coarse, source, sink = found[decade]
    print(f"source_gain_err_pct_{decade} = {100 * (source / (3 * coarse) - 1):.6f}")
    print(f"sink_gain_err_pct_{decade} = {100 * (sink / (0.75 * coarse) - 1):.6f}")


def main():
    folder = Path(setting("dir"))
    params = folder / "model_params.txt"
    generator = (f"python3 -m bhanose.model at {setting('corner')}, "
                 f"seed {os.environ.get('SIGNOFF_SEED', 'none')}")
    gains = {}
    values = block_parameters(folder, gains=gains)
    write_parameters(params, values, generator)
    for decade in DECADES:
        # as simulated: a mismatch sample's model takes the unit-spread file's gain instead
        print(f"sink_gain_{decade} = {gains[decade]:.6g}")
        coarse = values[f"coarse_full_{decade}"]
        print(f"source_to_coarse_{decade} = {values[f'source_full_{decade}'] / coarse:.6f}")
        print(f"sink_to_coarse_{decade} = {values[f'sink_full_{decade}'] / coarse:.6f}")
        print(f"hysteresis_mv_{decade} = {1e3 * (values[f'cmp_up_{decade}'] - values[f'cmp_down_{decade}']):.3f}")

    worst = 0.0
    for decade, r0 in DECADES.items():
        image = compile_model(folder, decade)
        for ratio in RATIOS:
            result, measured, error = run_case(folder, image, params, r0, ratio)
            if ratio == RATIOS[0]:
                print_ratios(folder / f"model_r0_{r0:g}_ratio_{ratio:g}.log", decade)
            print(f"case r0={r0:g} ratio={ratio:g} coarse={result.coarse_code} "
                  f"rs_ratio={measured:.6f} error_pct={error:.4f}")
            worst = max(worst, error)
    print(f"error_pct = {worst:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (RunError, reduce.ReduceError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
