# ------------------------------------------------------------------------------
# channel.py  whole-channel transient run and its figures
# ------------------------------------------------------------------------------
"""Run the channel deck at one corner and print its figures.

Started by signoff as the command of bench channel, or by hand through
`signoff sim`. It reads the corner from the SIGNOFF_* variables.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

from bhanose import model, reduce
from bhanose.model import RunError, band, setting

ROOT = Path(__file__).resolve().parent.parent

# Blocks above the leaf cells, in the order that the deck needs them
LEVELS = ["dac_coarse", "dac_source", "dac_sink", "channel"]

POWER = re.compile(r"^\s*(supply_current|sensor_current)\s*=\s*(\S+)", re.M)

# Start-up and run length, printed by the deck's control section
TIMES = ("sim_end", "coarse_start_us", "source_start_us", "sink_start_us",
         "coarse_start_margin", "fine_start_margin", "t_gas")


# Tolerance of each decade: the kit's 1e-4 at 1 kOhm, where 1e-3 stopped with
# time step too small in fine tracking, and 1e-3 above, five times faster
RELTOL = {"r1k": ".option reltol=1e-4", "r10k": ".option reltol=1e-3", "r100k": ".option reltol=1e-3"}

# Print step of each decade, which also caps the time step (benches/channel.sp)
PRINT_STEP = {"r1k": 200e-9, "r10k": 200e-9, "r100k": 500e-9}


def kick():
    """Rs step of a window-exit run, as (factor, time in s), or None."""
    factor, time = os.environ.get("SIGNOFF_KICK", ""), os.environ.get("SIGNOFF_TKICK", "")
    if not factor and not time:
        return None
    if not factor or not time:
        raise RunError("a kick needs both kick and tkick")
    return float(factor), float(time)


def write_deck(folder, r0, ratio, step=None):
    body = (ROOT / "benches" / "channel.sp").read_text().split("\n")
    lines = [f"* channel at {setting('corner')}, r0 = {r0:g}, ratio = {ratio:g}",
             f'.include "{setting("header")}"',
             f'.include "{setting("netlist")}"']
    lines += [f'.include "{ROOT / "spice" / (level + ".spice")}"' for level in LEVELS]
    kept = [line for line in body[1:] if line.strip().lower() != ".end"]
    kept = [RELTOL[band(r0)] if line.strip().lower().startswith(".option reltol=") else line
            for line in kept]
    # the bound on a run that never latches its windows: about three times
    # the longest complete run of its decade at 1 and 10 kOhm, twice the
    # 1.7 ms at 100 kOhm, where a run that searches without end takes 5 CPU
    # minutes a millisecond
    stop = {"r1k": 3e-3, "r10k": 5e-3, "r100k": 3.5e-3}[band(r0)]
    lines += kept + [f".param r0={r0:g}", f".param ratio={ratio:g}", f".param tstop={stop:g}",
                     f".param tprint={PRINT_STEP[band(r0)]:g}"]
    if step:
        lines += [f".param kick={step[0]:g}", f".param tkick={step[1]:g}"]
    lines += [".end"]
    deck = folder / "channel_run.sp"
    deck.write_text("\n".join(lines) + "\n")
    return deck


def link_controller(folder, r0):
    # ngspice lowers the case of paths in sim_args, so the model is linked here
    # under a lower-case name and named relative to the run folder.
    built = ROOT / "build" / "rtl" / f"controller_cosim_{band(r0)}.vvp"
    if not built.exists():
        raise RunError(f"{built} is missing; run 'make rtl' first")
    target = folder / "controller.vvp"
    if target.is_symlink() or target.exists():
        target.unlink()
    target.symlink_to(built)


def power_mw(log, vdd):
    found = dict((name, float(value)) for name, value in POWER.findall(log))
    if set(found) != {"supply_current", "sensor_current"}:
        raise RunError("the log holds no supply_current and sensor_current measures")
    # The supply source's current is negative while it delivers power
    return vdd * (-found["supply_current"] - found["sensor_current"]) * 1e3


def printed(log, names):
    found = {}
    for name in names:
        values = re.findall(rf"^\s*{name}\s*=\s*(\S+)", log, re.M)
        if len(values) != 1:
            raise RunError(f"the log holds {len(values)} values of {name}, not one")
        try:
            found[name] = float(values[0])
        except ValueError:
            raise RunError(f"{name} = {values[0]!r} is not a number")
    return found


def main():
    folder = Path(setting("dir"))
    r0, ratio, vdd = float(setting("r0")), float(setting("ratio")), float(setting("vdd"))
    step = kick()
    deck = write_deck(folder, r0, ratio, step)
    link_controller(folder, r0)
    with open(folder / "channel.log", "w") as output:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=output, stderr=subprocess.STDOUT)
    log = (folder / "channel.log").read_text()
    if done.returncode != 0:
        raise RunError(f"ngspice exited with {done.returncode}; see {folder / 'channel.log'}")

    result = reduce.parse_log(log)
    measured = reduce.rs_ratio(result)
    times = printed(log, TIMES)
    print(f"coarse_code = {result.coarse_code}")
    print(f"baseline_code = {result.baseline:.4f}")
    print(f"rs_ratio = {measured:.6f}")
    print(f"fine_searches = {result.fine_searches}")
    print(f"coarse_restarts = {result.coarse_restarts}")
    # A kick after the gas scales Rs but not the baseline R0
    true = ratio * step[0] if step and step[1] >= times["t_gas"] else ratio
    error = reduce.error_pct(measured, true)
    print(f"error_pct = {error:.4f}")
    print(f"power_mw = {power_mw(log, vdd):.4f}")
    print(f"run_us = {1e6 * times['sim_end']:.1f}")
    for name in TIMES[1:4]:
        print(f"{name} = {times[name]:.1f}")
    print(f"start_margin = {min(times['coarse_start_margin'], times['fine_start_margin']):.3f}")

    # model at this corner and sample, on the same case; the row holds the
    # size of the difference
    if not step:
        model_error = model.model_error(folder, r0, ratio)
        print(f"model_error_pct = {model_error:.4f}")
        print(f"model_delta_pp = {abs(model_error - error):.4f}")


if __name__ == "__main__":
    try:
        main()
    except (RunError, reduce.ReduceError, OSError) as error:
        print(f"channel: {error}", file=sys.stderr)
        sys.exit(1)
