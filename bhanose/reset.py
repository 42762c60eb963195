# ------------------------------------------------------------------------------
# reset.py  controller reset test in Icarus Verilog
# ------------------------------------------------------------------------------
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "rtl" / "controller.sv", ROOT / "benches" / "reset_tb.sv"]
TOP = "reset_tb"

SUMMARY = re.compile(r"^reset cycles=(\d+) unknown_outputs=(\d+)$", re.M)
UNKNOWN_PORTS = re.compile(r"^reset unknown ports:(.*)$", re.M)


class ResetError(RuntimeError):
    pass


def build_folder():
    signoff_dir = os.environ.get("SIGNOFF_DIR")
    folder = Path(signoff_dir) / "icarus" if signoff_dir else ROOT / "build" / "reset"
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def tool(name):
    found = shutil.which(name)
    if not found:
        raise ResetError(f"{name} is not on the PATH")
    return found


def run(command, log):
    try:
        done = subprocess.run(command, capture_output=True, text=True, timeout=600)
    except subprocess.TimeoutExpired:
        raise ResetError(f"{Path(command[0]).name} did not finish within 600 s")
    log.write_text(done.stdout + done.stderr)
    return done


def unknown_outputs(folder):
    iverilog, vvp = tool("iverilog"), tool("vvp")
    for source in SOURCES:
        if not source.is_file():
            raise ResetError(f"{source} is missing")

    image = folder / "reset_tb.vvp"
    compiled = run([iverilog, "-g2012", "-Wall", "-s", TOP, "-o", str(image)] + [str(s) for s in SOURCES],
                   folder / "compile.log")
    if compiled.returncode != 0:
        raise ResetError(f"iverilog failed with {compiled.returncode}:\n{compiled.stderr.strip()}")

    simulated = run([vvp, "-n", str(image)], folder / "simulate.log")
    if simulated.returncode != 0:
        raise ResetError(f"vvp failed with {simulated.returncode}; see {folder / 'simulate.log'}")

    summaries = SUMMARY.findall(simulated.stdout)
    if len(summaries) != 1:
        raise ResetError(f"the simulation printed {len(summaries)} summary lines, not one; "
                         f"see {folder / 'simulate.log'}")
    cycles, unknown = (int(value) for value in summaries[0])
    if cycles == 0:
        raise ResetError("the simulation checked no clock cycle")
    ports = UNKNOWN_PORTS.findall(simulated.stdout)
    return unknown, cycles, ports[0].split() if ports else []


def main():
    try:
        unknown, cycles, ports = unknown_outputs(build_folder())
    except (ResetError, OSError) as error:
        print(f"reset: {error}", file=sys.stderr)
        return 1
    print(f"reset: {cycles} clocks checked after the reset release")
    if ports:
        print(f"reset: unknown bits in {', '.join(ports)}")
    print(f"unknown_outputs = {unknown}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
