"""Datasheet plots, drawn from the run folders that signoff leaves.

    python3 doc/plots.py [RUN] [SWEEPS]

RUN is the spec folder of a whole `signoff run signoff/noatally.toml`
(default build/signoff/noatally/spec) and SWEEPS the folder that
`make datasheet-sweeps` fills (default build/datasheet). Every PNG in doc/
except pixel_layout.png is written by this script. A missing run folder or
waveform stops it with an error, and no plot is drawn from part of a run.
"""
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from noatally import measure, post  # noqa: E402
from noatally.post import COUNT_EVENTS  # noqa: E402
from noatally.waveform import WaveformError, crossings, read_wrdata  # noqa: E402

CORNERS = ["tt", "ss_cold", "ff_hot"]
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}
SIZE = (6.0, 3.6)
DPI = 100
HOLD_WINDOWS = [(2e-6, 102e-6, "at reset"), (116e-6, 216e-6, "at full scale")]


def folder(base, *parts):
    path = Path(base, *parts)
    if not path.is_dir():
        raise WaveformError(f"{path}: no such run folder")
    return path


def save(figure, name):
    figure.tight_layout()
    figure.savefig(ROOT / "doc" / name, dpi=DPI)
    plt.close(figure)
    print(f"wrote doc/{name}")


# COUNT STAIRCASE AND INL
def count_plot(run):
    figure, (stairs, error) = plt.subplots(1, 2, figsize=(SIZE[0] * 1.4, SIZE[1]))
    for corner in CORNERS:
        time, (col, trig) = read_wrdata(folder(run, "count", corner) / "count.dat", ["col", "trig"])
        events = measure.event_times(time, trig, COUNT_EVENTS)
        levels = measure.staircase_levels(time, col, events)
        counts = np.arange(len(levels))
        fit = np.polyfit(counts, levels, 1)
        span = abs(levels[0] - levels[-1])
        stairs.plot(counts, levels, ".", markersize=2, color=COLOURS[corner], label=corner)
        error.plot(counts, (levels - np.polyval(fit, counts)) / span * 100.0, color=COLOURS[corner],
                   label=f"{corner}, INL {measure.inl_percent(levels):.2f}%")
    stairs.set_xlabel("count")
    stairs.set_ylabel("COL (V)")
    stairs.legend()
    error.set_xlabel("count")
    error.set_ylabel("deviation from line (% of full scale)")
    error.legend(fontsize=8)
    save(figure, "count.png")


# STEP SPREAD OVER MISMATCH
def step_histogram(run):
    samples = sorted(Path(run, "packet").glob("tt_sample_*"))
    if len(samples) < 2:
        raise WaveformError(f"{run}/packet: no mismatch samples")
    steps = np.array([post.packet(sample)["step_mv"] for sample in samples])
    figure, axes = plt.subplots(figsize=SIZE)
    axes.hist(steps, bins=12, color="tab:blue")
    axes.set_xlabel("step at the storage node (mV)")
    axes.set_ylabel("samples")
    axes.set_title(f"tt, {len(steps)} samples: mean {steps.mean():.2f} mV, "
                   f"sigma {steps.std(ddof=1) / steps.mean() * 100:.2f}%", fontsize=10)
    save(figure, "step_histogram.png")


# DROOP
def droop_plot(run):
    time, (store,) = read_wrdata(folder(run, "hold", "ff_hot") / "hold.dat", ["store"])
    figure, axes = plt.subplots(1, 2, figsize=(SIZE[0] * 1.4, SIZE[1]))
    for side, (start, end, label) in zip(axes, HOLD_WINDOWS):
        window = (time >= start) & (time <= end)
        if np.count_nonzero(window) < 10:
            raise WaveformError(f"hold.dat: too few points in the hold {label}")
        side.plot((time[window] - start) * 1e6, (store[window] - store[window][0]) * 1e3)
        side.set_xlabel("time in hold (us)")
        side.set_ylabel("STORE change (mV)")
        side.set_title(f"ff_hot, {label}", fontsize=10)
    save(figure, "droop.png")


# WAKE
def wake_plot(run):
    figure, axes = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        time, (col, pd) = read_wrdata(folder(run, "wake", corner) / "wake.dat", ["col", "pd"])
        release = crossings(time, pd, 0.5 * (np.min(pd) + np.max(pd)), rising=False)
        if len(release) != 1:
            raise WaveformError(f"wake {corner}: expected one power-down release")
        after = (time >= release[0] - 0.2e-6) & (time <= release[0] + 2e-6)
        final = col[-1]
        axes.plot((time[after] - release[0]) * 1e9, (col[after] - final) * 1e3, color=COLOURS[corner],
                  label=corner)
    axes.axhspan(-2, 2, color="0.85")
    axes.set_ylim(-20, 20)
    axes.set_xlabel("time after PD release (ns)")
    axes.set_ylabel("COL less its final value (mV)")
    axes.legend()
    save(figure, "wake.png")


# GAIN OVER TEMPERATURE AND SUPPLY
def sweep_steps(base, name):
    points = []
    for run in sorted(folder(base, name, "spec", "packet").iterdir()):
        points.append((float(run.name.split("_")[-1]), post.packet(run)["step_mv"]))
    if len(points) < 2:
        raise WaveformError(f"{base}/{name}: fewer than two sweep points")
    return np.array(sorted(points))


def gain_plot(sweeps):
    figure, (by_temp, by_vdd) = plt.subplots(1, 2, figsize=(SIZE[0] * 1.4, SIZE[1]))
    temp = sweep_steps(sweeps, "temp")
    vdd = sweep_steps(sweeps, "vdd")
    by_temp.plot(temp[:, 0], temp[:, 1], "o-")
    by_temp.set_xlabel("temperature (C), tt, 1.8 V")
    by_temp.set_ylabel("step (mV)")
    by_vdd.plot(vdd[:, 0], vdd[:, 1], "o-")
    by_vdd.set_xlabel("VDD (V), tt, 27 C")
    by_vdd.set_ylabel("step (mV)")
    save(figure, "gain.png")
    for label, points in (("temperature", temp), ("supply", vdd)):
        print(f"step against {label}: " + ", ".join(f"{x:g}: {y:.3f} mV" for x, y in points))


def main(argv):
    run = Path(argv[1]) if len(argv) > 1 else ROOT / "build" / "signoff" / "noatally" / "spec"
    sweeps = Path(argv[2]) if len(argv) > 2 else ROOT / "build" / "datasheet"
    try:
        count_plot(run)
        step_histogram(run)
        droop_plot(run)
        wake_plot(run)
        gain_plot(sweeps)
    except WaveformError as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
