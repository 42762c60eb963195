# ------------------------------------------------------------------------------
# flow.py  controller place and route, slack and violations
# ------------------------------------------------------------------------------
import json
import math
import os
import re
import shutil
import signal
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "flow" / "run.sh"
STAGES = Path("results") / "ihp-sg13g2" / "controller" / "base"
ROUTE_METRICS = Path("logs") / "ihp-sg13g2" / "controller" / "base" / "5_2_route.json"
TIMEOUT_S = 840

CORNER_SLACK = re.compile(r"^corner (slow|fast) setup_slack_ns (\S+) hold_slack_ns (\S+)$", re.M)
ANTENNAS = re.compile(r"^antenna_violations (\d+)$", re.M)

# A corner with no constrained path reports a slack near 1e30, which is no figure.
NO_PATH_NS = 1e6


class FlowError(RuntimeError):
    pass


def work_folder():
    signoff_dir = os.environ.get("SIGNOFF_DIR")
    folder = Path(signoff_dir) / "orfs" if signoff_dir else ROOT / "build" / "flow"
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    return folder


def run_flow(folder):
    for name in ("make", "openroad", "yosys", "klayout"):
        if not shutil.which(name):
            raise FlowError(f"{name} is not on the PATH")
    if not SCRIPT.is_file():
        raise FlowError(f"{SCRIPT} is missing")

    # The flow runs in its own process group, so a time-out stops make and
    # every tool under it, not the shell alone.
    log = folder / "flow.log"
    with log.open("w") as handle:
        flow = subprocess.Popen(["bash", str(SCRIPT), str(folder)], cwd=ROOT, stdout=handle,
                                stderr=subprocess.STDOUT, start_new_session=True)
        try:
            returncode = flow.wait(timeout=TIMEOUT_S)
        except subprocess.TimeoutExpired:
            os.killpg(flow.pid, signal.SIGKILL)
            flow.wait()
            raise FlowError(f"the flow did not finish within {TIMEOUT_S} s; see {log}")
    if returncode != 0:
        raise FlowError(f"the flow failed with {returncode}; see {log}")
    return log


def slack(folder):
    log = folder / "timing.log"
    if not log.is_file():
        raise FlowError(f"{log} is missing")
    text = log.read_text()
    found = CORNER_SLACK.findall(text)
    corners = sorted(corner for corner, _, _ in found)
    if corners != ["fast", "slow"]:
        raise FlowError(f"{log} gives slack for corners {corners or 'none'}, not slow and fast")

    setup, hold = [], []
    for corner, setup_text, hold_text in found:
        for text_value, into, kind in ((setup_text, setup, "setup"), (hold_text, hold, "hold")):
            try:
                value = float(text_value)
            except ValueError:
                raise FlowError(f"{log}: {kind} slack at {corner} reads '{text_value}'")
            if not math.isfinite(value):
                raise FlowError(f"{log}: {kind} slack at {corner} reads '{text_value}'")
            if abs(value) > NO_PATH_NS:
                raise FlowError(f"{log}: no constrained {kind} path at {corner}")
            into.append(value)
    return min(setup), min(hold)


def violations(folder):
    metrics = folder / ROUTE_METRICS
    if not metrics.is_file():
        raise FlowError(f"{metrics} is missing")
    try:
        routed = json.loads(metrics.read_text())["detailedroute__route__drc_errors"]
    except (ValueError, KeyError) as error:
        raise FlowError(f"{metrics} holds no routed DRC count ({error})")
    if not isinstance(routed, int) or routed < 0:
        raise FlowError(f"{metrics}: routed DRC count reads '{routed}'")

    found = ANTENNAS.findall((folder / "timing.log").read_text())
    if len(found) != 1:
        raise FlowError(f"{folder / 'timing.log'} gives {len(found)} antenna counts, not one")
    return routed, int(found[0])


def main():
    try:
        folder = work_folder()
        run_flow(folder)
        for name in ("6_final.odb", "6_final.gds", "1_2_yosys.v"):
            if not (folder / STAGES / name).is_file():
                raise FlowError(f"{folder / STAGES / name} is missing")
        setup, hold = slack(folder)
        routed, antennas = violations(folder)
    except (FlowError, OSError) as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    print(f"flow: routed DRC {routed}, antenna {antennas}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"violations = {routed + antennas}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
