# ------------------------------------------------------------------------------
# plots.py  datasheet figures from bench runs at typical
# ------------------------------------------------------------------------------
"""Run three benches at typical through signoff and draw the datasheet's figures.

    python3 doc/plots.py            writes doc/figures/*.png
    python3 doc/plots.py model      the model's error figure alone, from make records

Every figure comes from schematic blocks with the extracted coarse DAC. The
runs are left in build/plots/, and a run already there is drawn again without
simulating. The model's figure reads the records of make records in
build/records/ and fails when they are missing.
"""

import json
import subprocess
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
matplotlib.rcParams["axes.titlesize"] = 10
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
RUNS = ROOT / "build" / "plots"
FIGURES = ROOT / "doc" / "figures"
CONFIG = "signoff/bhanose.toml"


def simulate(bench, *conditions):
    """The run folder of one bench at typical; an existing run there is reused."""
    folder = RUNS / bench
    if list(folder.glob("spec/*/*/*.txt")):
        return folder
    command = ["signoff", "sim", CONFIG, bench, "--corner", "tt", "--out", str(folder), "-j", "1"]
    for condition in conditions:
        command += ["--at", condition]
    # signoff sim exits non-zero when a row of the bench is open (the model's
    # agreement has no figure yet), so the data files are checked instead
    subprocess.run(command, cwd=ROOT)
    return folder


def table(folder, name):
    found = sorted(folder.glob(f"spec/*/*/{name}"))
    if len(found) != 1:
        raise SystemExit(f"plots: expected one {name} under {folder}, found {len(found)}")
    rows = [[float(word) for word in line.split()] for line in found[0].read_text().split("\n")[1:] if line.strip()]
    if not rows:
        raise SystemExit(f"plots: {found[0]} holds no data")
    return list(zip(*rows))


def figure(name):
    FIGURES.mkdir(parents=True, exist_ok=True)
    plt.tight_layout()
    plt.savefig(FIGURES / name, dpi=90)
    plt.close()


# ------------------------------------------------------------------------------
# channel transient
# ------------------------------------------------------------------------------
def channel():
    columns = table(simulate("channel", "r0=10000", "ratio=4"), "channel_wave.txt")
    time = [value * 1e6 for value in columns[0]]
    vs, coarse, source, sink, track = columns[1:6]
    fig, axes = plt.subplots(3, 1, figsize=(7, 6), sharex=True)
    axes[0].plot(time, vs)
    axes[0].set_ylabel("VS (V)")
    axes[0].set_ylim(0.6, 0.8)
    axes[1].plot(time, coarse, label="coarse")
    axes[1].plot(time, source, label="source")
    axes[1].plot(time, sink, label="sink")
    axes[1].set_ylabel("code")
    axes[1].legend(loc="center left")
    axes[2].plot(time, track)
    axes[2].set_ylabel("track (V)")
    axes[2].set_xlabel("time (us)")
    axes[0].set_title("Channel at tt, R0 = 10 kOhm, Rs/R0 = 1 to 4 (extracted coarse DAC)")
    figure("channel_transient.png")


# ------------------------------------------------------------------------------
# full-scale current against VS
# ------------------------------------------------------------------------------
def flatness():
    columns = table(simulate("flatness", "r0=10000"), "flatness_dc.txt")
    vs = columns[0]
    fig, axis = plt.subplots(figsize=(6, 4))
    for index, label in ((1, "coarse"), (2, "source"), (3, "sink")):
        current = columns[index]
        middle = current[len(current) // 2]
        axis.plot(vs, [100 * (value / middle - 1) for value in current], label=label)
    axis.set_xlabel("VS (V)")
    axis.set_ylabel("full-scale change (%)")
    axis.set_title("DAC full scale against VS, tt, R0 = 10 kOhm (extracted coarse DAC)")
    axis.legend()
    figure("dac_flatness.png")


# ------------------------------------------------------------------------------
# coarse loop return ratio
# ------------------------------------------------------------------------------
def loop():
    # the return ratio alone, so that both loop_coarse rows run the same point
    columns = table(simulate("loop_coarse", "r0=10000", "ratio=4", "track=1", "loop_transient=0"), "loop_ac.txt")
    frequency, gain, phase = columns[0], columns[1], columns[2]
    fig, axes = plt.subplots(2, 1, figsize=(6, 5), sharex=True)
    axes[0].semilogx(frequency, gain)
    axes[0].axhline(0, color="grey", linewidth=0.5)
    axes[0].set_ylabel("|T| (dB)")
    axes[1].semilogx(frequency, phase)
    axes[1].set_ylabel("phase of T (deg)")
    axes[1].set_xlabel("frequency (Hz)")
    axes[0].set_title("Coarse loop return ratio, tt, R0 = 10 kOhm, Rs/R0 = 4 (extracted)")
    figure("loop_coarse.png")


# ------------------------------------------------------------------------------
# model error against Rs/R0 at each corner
# ------------------------------------------------------------------------------
RECORDS = ROOT / "build" / "records" / "nominal" / "spec" / "records"


def model():
    corners = ("tt", "ss_cold", "ff_hot")
    fig, axes = plt.subplots(1, 3, figsize=(9, 3.4), sharey=True)
    for axis, corner in zip(axes, corners):
        path = RECORDS / corner / "records.json"
        if not path.is_file():
            raise SystemExit(f"plots: {path} is missing; run make records")
        rows = json.loads(path.read_text())["curve"]
        for r0, label in ((1e3, "1 kOhm"), (1e4, "10 kOhm"), (1e5, "100 kOhm")):
            points = [(row["ratio"], row["error_pct"]) for row in rows if row["r0"] == r0]
            if any(error is None for _, error in points):
                raise SystemExit(f"plots: the {corner} curve at {label} has a point without a result")
            axis.semilogx([ratio for ratio, _ in points], [error for _, error in points], marker=".", label=label)
        axis.axhline(5, color="grey", linewidth=0.5)
        axis.axhline(-5, color="grey", linewidth=0.5)
        axis.set_title(corner)
        axis.set_xlabel("Rs/R0")
        axis.set_xticks([0.25, 0.5, 1, 2, 4])
        axis.set_xticklabels(["0.25", "0.5", "1", "2", "4"])
        axis.minorticks_off()
    axes[0].set_ylabel("Rs/R0 error (%)")
    axes[0].legend(loc="lower left", fontsize=8)
    fig.suptitle("Model Rs/R0 error, nominal block runs (make records)", fontsize=10)
    figure("model_error.png")


if __name__ == "__main__":
    for step in sys.argv[1:] or ["channel", "flatness", "loop", "model"]:
        globals()[step]()
