# ------------------------------------------------------------------------------
# channel.py  whole-channel transient run and its figures
# ------------------------------------------------------------------------------
"""Run the channel deck at one corner and print error_pct and power_mw.

Started by signoff as the command of bench channel, or by hand through
`signoff sim`. It reads the corner from the SIGNOFF_* variables.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

from bhanose import reduce

ROOT = Path(__file__).resolve().parent.parent

# Blocks above the leaf cells, in the order that the deck needs them
LEVELS = ["dac_coarse", "dac_source", "dac_sink", "channel"]

POWER = re.compile(r"^\s*(supply_current|sensor_current)\s*=\s*(\S+)", re.M)


class RunError(RuntimeError):
    pass


def setting(name):
    value = os.environ.get(f"SIGNOFF_{name.upper()}", "")
    if not value:
        raise RunError(f"SIGNOFF_{name.upper()} is not set; run this bench through signoff")
    return value


def write_deck(folder, r0, ratio):
    body = (ROOT / "benches" / "channel.sp").read_text().split("\n")
    lines = [f"* channel at {setting('corner')}, r0 = {r0:g}, ratio = {ratio:g}",
             f'.include "{setting("header")}"',
             f'.include "{setting("netlist")}"']
    lines += [f'.include "{ROOT / "spice" / (level + ".spice")}"' for level in LEVELS]
    kept = [line for line in body[1:] if line.strip().lower() != ".end"]
    lines += kept + [f".param r0={r0:g}", f".param ratio={ratio:g}", ".end"]
    deck = folder / "channel_run.sp"
    deck.write_text("\n".join(lines) + "\n")
    return deck


def link_controller(folder):
    # ngspice lowers the case of paths in sim_args, so the model is linked here
    # under a lower-case name and named relative to the run folder.
    built = ROOT / "build" / "rtl" / "controller_cosim.vvp"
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


def main():
    folder = Path(setting("dir"))
    r0, ratio, vdd = float(setting("r0")), float(setting("ratio")), float(setting("vdd"))
    deck = write_deck(folder, r0, ratio)
    link_controller(folder)
    with open(folder / "channel.log", "w") as output:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=output, stderr=subprocess.STDOUT)
    log = (folder / "channel.log").read_text()
    if done.returncode != 0:
        raise RunError(f"ngspice exited with {done.returncode}; see {folder / 'channel.log'}")

    result = reduce.parse_log(log)
    measured = reduce.rs_ratio(result)
    print(f"coarse_code = {result.coarse_code}")
    print(f"baseline_code = {result.baseline:.4f}")
    print(f"rs_ratio = {measured:.6f}")
    print(f"fine_searches = {result.fine_searches}")
    print(f"error_pct = {reduce.error_pct(measured, ratio):.4f}")
    print(f"power_mw = {power_mw(log, vdd):.4f}")


if __name__ == "__main__":
    try:
        main()
    except (RunError, reduce.ReduceError, OSError) as error:
        print(f"channel: {error}", file=sys.stderr)
        sys.exit(1)
