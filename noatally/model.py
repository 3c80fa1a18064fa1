"""Fits the real-number pixel model to block runs of the pixel and compares it with a 128-event run.

    python3 -m noatally.model [FOLDER]

Run as a signoff command bench, which sets SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST.
"""
import os
import re
import subprocess
import sys
from dataclasses import dataclass, fields
from pathlib import Path

import numpy as np

from . import measure
from .waveform import WaveformError, crossings, read_wrdata

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "benches" / "model"
MODEL_SOURCE = ROOT / "rtl" / "pixel_model.sv"

COUNT_EVENTS = 128
BLOCK_EVENTS = 8
SPACING_NS = 100.0
FIRST_EVENT_NS = 1000.0
RESET_RELEASE_NS = 500.0
SELECT_NS = 200.0
STORE_FF = 200.0
HOLD_WINDOW = (1.0e-6, 3.9e-6)
SETTLED_NS = 1000.0
TAIL_SPAN = 300e-9
TAIL_FLOOR = 0.03
FULL_START_COUNTS = 124
SWEEP_STEP_V = 0.01
SWEEP_MARGIN_V = 0.05


class FitError(ValueError):
    """Block-run results that the model cannot be fitted to."""


class SimulationError(RuntimeError):
    """A simulation that failed or left no result."""


@dataclass
class Parameters:
    """The model's parameters, named as in rtl/pixel_model.sv."""
    RESET_V: float
    STEP_MV: float
    STEP_CHANGE: float
    FULL_SCALE_MV: float
    STEP_DELAY_NS: float
    LEAK_RESET_FA: float
    LEAK_FULL_FA: float
    SF_OFFSET_V: float
    SF_GAIN: float
    SF_CURVE: float
    SF_CUBIC: float
    COL_TAU_NS: float

    def overrides(self):
        return ", ".join(f".{field.name}({getattr(self, field.name):.12g})" for field in fields(self))


# FITS

def finite(*values):
    if not all(np.all(np.isfinite(value)) for value in values):
        raise FitError("a fitted quantity is not finite")


def cluster(time, store, events):
    """Mean level and mean step of a run of events, leaving the first event out.

    The first event after a long idle takes a slightly different packet, so
    it does not stand for the steps of a count.
    """
    if len(events) < 3:
        raise FitError("a step cluster needs at least three events")
    levels = measure.staircase_levels(time, store, events)
    step_sizes = measure.steps(levels)[1:]
    if measure.counted(step_sizes) != len(step_sizes):
        raise FitError("an event of the cluster was lost or counted twice")
    middles = 0.5 * (levels[1:-1] + levels[2:])
    finite(middles, step_sizes)
    return float(np.mean(middles)), float(np.mean(step_sizes))


def fit_steps(reset_v, near_reset, near_full):
    """STEP_MV, STEP_CHANGE and FULL_SCALE_MV from the clusters near reset and near full scale.

    Each cluster is (level in V, step in V). The step is taken as linear in
    the drop below the reset level, through both clusters.
    """
    (level_reset, step_reset), (level_full, step_full) = near_reset, near_full
    finite(reset_v, level_reset, step_reset, level_full, step_full)
    if step_reset <= 0 or step_full <= 0:
        raise FitError("a step is not positive")
    if not reset_v >= level_reset > level_full:
        raise FitError("the clusters do not lie below the reset level in order")
    if level_reset - level_full < 10 * step_reset:
        raise FitError("the clusters lie too close together to give the nonlinearity")
    slope = (step_full - step_reset) / (level_reset - level_full)
    step_at_reset = step_reset - slope * (reset_v - level_reset)
    if step_at_reset <= 0:
        raise FitError("the step extrapolates to zero at the reset level")
    full_scale = reset_v - level_full
    return {
        "STEP_MV": step_at_reset * 1e3,
        "STEP_CHANGE": slope * full_scale / step_at_reset,
        "FULL_SCALE_MV": full_scale * 1e3,
    }


def leak_fa(time, store, start, stop, capacitance_ff=STORE_FF):
    """Current out of the storage node over a hold, in fA, from the slope of its level.

    Returns the mean level of the window and the current.
    """
    window = (time >= start) & (time <= stop)
    if start >= stop or np.count_nonzero(window) < 10:
        raise FitError("the hold window holds too few samples")
    if time[0] > start or time[-1] < stop:
        raise FitError("the run does not cover the hold window")
    slope, _ = np.polyfit(time[window], store[window], 1)
    level = float(np.mean(store[window]))
    finite(slope, level)
    # C dV/dt, with C in fF giving fA
    return level, -float(slope) * capacitance_ff


def step_delay(time, store, events, spacing=SPACING_NS * 1e-9, guard=2e-9):
    """Mean time from an event to STORE's fall through the middle of its step, first event left out."""
    delays = []
    for index, event in enumerate(events[1:], start=1):
        following = events[index + 1] if index + 1 < len(events) else event + spacing
        before, after = measure.sample(time, store, [event - guard, following - guard])
        falls = crossings(time, store, 0.5 * (before + after), rising=False)
        falls = falls[(falls > event) & (falls < following - guard)]
        if len(falls) == 0:
            raise FitError(f"STORE does not fall through the middle of the step of event {index + 1}")
        delays.append(falls[0] - event)
    finite(delays)
    return float(np.mean(delays))


def settling_tau(time, col, start, settled=SETTLED_NS * 1e-9, span=TAIL_SPAN, floor=TAIL_FLOOR):
    """Time constant of the column's approach to its settled level after a step.

    The settled level is the line through the column's level at `settled`
    after start and 300 ns before, so that the storage droop is not taken as
    settling. The distance to it is fitted as an exponential from start, over
    `span` or until it falls below `floor` of its first value.
    """
    if time[-1] < start + settled:
        raise FitError("the run ends before the column has settled")
    ends = np.array([start + settled - 300e-9, start + settled])
    late, final = measure.sample(time, col, ends)
    window = (time >= start) & (time <= start + span)
    drift = late + (final - late) * (time[window] - ends[0]) / (ends[1] - ends[0])
    distance = col[window] - drift
    if len(distance) < 10 or distance[0] == 0:
        raise FitError("the settling window holds too few samples")
    relative = distance / distance[0]
    if np.any(relative > 1.2) or np.any(relative < -floor):
        raise FitError("the column does not settle monotonically")
    keep = relative >= floor
    if np.count_nonzero(keep) < 10:
        raise FitError("the column settles too fast to fit")
    slope, _ = np.polyfit(time[window][keep] - start, np.log(relative[keep]), 1)
    if not slope < 0:
        raise FitError("the column does not settle")
    return float(-1.0 / slope)


def through(level, first, second):
    """Value at a level of the line through two (level, value) points."""
    (level_a, value_a), (level_b, value_b) = first, second
    if level_a == level_b:
        raise FitError("two points at one level give no line")
    return value_a + (value_b - value_a) * (level - level_a) / (level_b - level_a)


def fit_follower(store, col, reset_v):
    """SF_OFFSET_V, SF_GAIN, SF_CURVE and SF_CUBIC of the follower's transfer.

    COL = gain (STORE - offset) + curve drop^2 + cubic drop^3, with drop the
    distance below the reset level. Returns the parameters and the largest
    residual in V.
    """
    store, col = np.asarray(store, dtype=float), np.asarray(col, dtype=float)
    if store.shape != col.shape or len(store) < 5:
        raise FitError("the follower sweep holds too few points")
    finite(store, col, reset_v)
    if np.ptp(store) <= 0:
        raise FitError("the follower sweep does not move the storage level")
    drop = reset_v - store
    basis = np.column_stack([store, np.ones_like(store), drop ** 2, drop ** 3])
    solution, *_ = np.linalg.lstsq(basis, col, rcond=None)
    gain, intercept, curve, cubic = (float(value) for value in solution)
    finite(gain, intercept, curve, cubic)
    if gain <= 0:
        raise FitError("the column does not follow the storage level")
    residual = float(np.max(np.abs(basis @ solution - col)))
    return {"SF_OFFSET_V": -intercept / gain, "SF_GAIN": gain, "SF_CURVE": curve, "SF_CUBIC": cubic}, residual


# SIMULATIONS

def deck_text(template, replacements, root=ROOT, seen=()):
    """A deck template with its $ROOT bench parts inlined and its $NAMEs replaced."""
    lines = []
    for line in Path(template).read_text().splitlines():
        match = re.match(r"\s*\.include\s+\$ROOT/(\S+)\s*$", line, re.IGNORECASE)
        if match:
            part = root / match.group(1)
            if part in seen:
                raise SimulationError(f"{part} includes itself")
            lines.append(deck_text(part, replacements, root, seen + (part,)).rstrip("\n"))
            continue
        for name, value in replacements.items():
            line = line.replace("$" + name, str(value))
        lines.append(line)
    text = "\n".join(lines) + "\n"
    left = re.findall(r"\$[A-Z_]{2,}", text)
    if left:
        raise SimulationError(f"{Path(template).name}: nothing replaces {' '.join(sorted(set(left)))}")
    return text


NGSPICE_FAILURE = re.compile(r"\berror\b|aborted|too small|singular matrix|no convergence|cannot open",
                             re.IGNORECASE)


def check_log(text, name):
    """Raise on any line of an ngspice log that reports a failure."""
    for line in text.splitlines():
        if NGSPICE_FAILURE.search(line):
            raise SimulationError(f"{name}: {line.strip()}")


def ngspice(folder, name, text):
    """Run one deck in batch mode and return the path of the log."""
    deck = folder / f"{name}.spice"
    log = folder / f"{name}.log"
    deck.write_text(text)
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    log.write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise SimulationError(f"{name}: ngspice exited with {done.returncode}; see {log}")
    check_log(log.read_text(), name)
    return log


def spiceinit(folder):
    # One thread a run; the kit's models need the HSPICE-compatible reading.
    (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n")


def simulate(folder, name, replacements, output):
    path = folder / output
    if path.exists():
        path.unlink()
    ngspice(folder, name, deck_text(DECKS / f"{name}.spice", replacements))
    if not path.is_file():
        raise SimulationError(f"{name}: the run wrote no {output}")
    return path


# MODEL RUN

def model_bench(parameters):
    """An Icarus bench that resets the model, counts 128 events and prints COL."""
    last = COUNT_EVENTS - 1
    return f"""`timescale 1ns / 1ps
module model_bench;
    logic photon = 1'b0, inj = 1'b0, rst_n = 1'b0, sel = 1'b0;
    real col;

    pixel_model #({parameters.overrides()}) pixel (
        .photon(photon), .inj(inj), .rst_n(rst_n), .sel(sel), .col(col));

    initial begin
        #{SELECT_NS} sel = 1'b1;
        #{RESET_RELEASE_NS - SELECT_NS} rst_n = 1'b1;
        #{FIRST_EVENT_NS - RESET_RELEASE_NS - 2.0} $display("col_start = %.9f", col);
        #2.0;
        for (int k = 0; k < {COUNT_EVENTS}; k++) begin
            photon = 1'b1;
            #1.0 photon = 1'b0;
            if (k < {last}) #{SPACING_NS - 1.0};
        end
        #{SPACING_NS - 3.0} $display("col_sampled = %.9f", col);
        #{SETTLED_NS - SPACING_NS + 2.0} $display("col_settled = %.9f", col);
        $finish;
    end
endmodule
"""


MODEL_LINES = ("col_start", "col_sampled", "col_settled")


def parse_model_output(text):
    """COL before the first event, at the count's last sample and settled, from the bench's printout."""
    values = {}
    for line in text.splitlines():
        match = re.fullmatch(r"(\w+) = (\S+)", line.strip())
        if match and match.group(1) in MODEL_LINES:
            try:
                values[match.group(1)] = float(match.group(2))
            except ValueError:
                raise SimulationError(f"model run printed {line.strip()!r}") from None
    if set(values) != set(MODEL_LINES) or not all(np.isfinite(list(values.values()))):
        raise SimulationError("model run did not print " + ", ".join(MODEL_LINES))
    return tuple(values[name] for name in MODEL_LINES)


def run_model(folder, parameters, source=MODEL_SOURCE):
    bench = folder / "model_bench.sv"
    binary = folder / "model_bench.vvp"
    bench.write_text(model_bench(parameters))
    compiled = subprocess.run(["iverilog", "-g2012", "-s", "model_bench", "-o", str(binary),
                               str(bench), str(source)], capture_output=True, text=True)
    if compiled.returncode != 0:
        raise SimulationError(f"iverilog: {compiled.stderr.strip()}")
    run = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True)
    (folder / "model_bench.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise SimulationError(f"vvp exited with {run.returncode}")
    return parse_model_output(run.stdout)


# BLOCK RUNS

def block_run(path):
    """Step cluster, leakage, step delay and column settling of a reset or full-scale run."""
    time, (col, store, trig) = read_wrdata(path, ["col", "store", "trig"])
    events = measure.event_times(time, trig, BLOCK_EVENTS)
    delay = step_delay(time, store, events)
    return {
        "start": float(measure.sample(time, store, FIRST_EVENT_NS * 1e-9 - 2e-9)[0]),
        "cluster": cluster(time, store, events),
        "leak": leak_fa(time, store, *HOLD_WINDOW),
        "delay": delay,
        "tau": settling_tau(time, col, events[-1] + 2 * delay),
    }


def follower_run(path, reset_v):
    _, (col, store) = read_wrdata(path, ["col", "store"], scale="v-sweep")
    return fit_follower(store, col, reset_v)


def combine(near_reset, near_full, follower):
    """The model's parameters and the printed figures from the three block runs."""
    reset_v = near_reset["start"]
    steps = fit_steps(reset_v, near_reset["cluster"], near_full["cluster"])
    full_level = reset_v - steps["FULL_SCALE_MV"] * 1e-3
    leaks = {
        "LEAK_RESET_FA": through(reset_v, near_reset["leak"], near_full["leak"]),
        "LEAK_FULL_FA": through(full_level, near_reset["leak"], near_full["leak"]),
    }
    transfer, residual = follower
    parameters = Parameters(
        RESET_V=reset_v, **steps,
        STEP_DELAY_NS=0.5 * (near_reset["delay"] + near_full["delay"]) * 1e9,
        **leaks, **transfer,
        COL_TAU_NS=0.5 * (near_reset["tau"] + near_full["tau"]) * 1e9)
    figures = {
        "reset_v": reset_v,
        "step_reset_mv": steps["STEP_MV"],
        "step_full_mv": near_full["cluster"][1] * 1e3,
        "step_change_pct": steps["STEP_CHANGE"] * 100.0,
        "full_scale_mv": steps["FULL_SCALE_MV"],
        "step_delay_ns": parameters.STEP_DELAY_NS,
        "leak_reset_fa": leaks["LEAK_RESET_FA"],
        "leak_full_fa": leaks["LEAK_FULL_FA"],
        "sf_gain": transfer["SF_GAIN"],
        "sf_offset_v": transfer["SF_OFFSET_V"],
        "sf_curve": transfer["SF_CURVE"],
        "sf_cubic": transfer["SF_CUBIC"],
        "sf_residual_mv": residual * 1e3,
        "col_tau_reset_ns": near_reset["tau"] * 1e9,
        "col_tau_full_ns": near_full["tau"] * 1e9,
    }
    return parameters, figures


def count_run(path):
    """COL of the transistor count before the first event, at its last sample, and settled."""
    time, (col, trig) = read_wrdata(path, ["col", "trig"])
    events = measure.event_times(time, trig, COUNT_EVENTS)
    if abs(events[0] - FIRST_EVENT_NS * 1e-9) > 1e-9:
        raise WaveformError("the count run's first event is not at the model bench's time")
    levels = measure.staircase_levels(time, col, events)
    settled = measure.sample(time, col, events[-1] + SETTLED_NS * 1e-9)[0]
    return float(levels[0]), float(levels[-1]), float(settled)


# BENCH

def bench(folder):
    spiceinit(folder)
    replacements = {
        "SIGNOFF_HEADER": os.environ["SIGNOFF_HEADER"],
        "SIGNOFF_NETLIST": os.environ["SIGNOFF_NETLIST"],
    }
    near_reset = block_run(simulate(folder, "reset", replacements, "reset.dat"))

    # The full-scale run starts a few counts short of the 128th count's level.
    start = near_reset["start"] - FULL_START_COUNTS * near_reset["cluster"][1]
    near_full = block_run(simulate(folder, "full", dict(replacements, START_LEVEL=f"{start:.6f}"), "full.dat"))

    full_level = near_full["cluster"][0]
    sweep = dict(replacements, SWEEP_LOW=f"{full_level - SWEEP_MARGIN_V:.4f}",
                 SWEEP_HIGH=f"{near_reset['start'] + SWEEP_STEP_V:.4f}", SWEEP_STEP=f"{SWEEP_STEP_V}")
    follower = follower_run(simulate(folder, "follower", sweep, "follower.dat"), near_reset["start"])

    parameters, figures = combine(near_reset, near_full, follower)
    model = run_model(folder, parameters)
    transistors = count_run(simulate(folder, "count", replacements, "count.dat"))
    for name, model_col, transistor_col in zip(("start", "sampled", "settled"), model, transistors):
        figures[f"col_{name}_model_v"] = model_col
        figures[f"col_{name}_transistor_v"] = transistor_col
    figures["start_error_mv"] = abs(model[0] - transistors[0]) * 1e3
    figures["sampled_error_mv"] = abs(model[1] - transistors[1]) * 1e3
    figures["error_mv"] = abs(model[2] - transistors[2]) * 1e3
    return figures


def main(argv):
    if len(argv) > 2:
        print(__doc__.strip(), file=sys.stderr)
        return 2
    folder = Path(argv[1] if len(argv) == 2 else os.environ.get("SIGNOFF_DIR", ""))
    missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST") if not os.environ.get(name)]
    if not str(folder) or not folder.is_dir() or missing:
        print("model: needs a run folder and SIGNOFF_HEADER and SIGNOFF_NETLIST", file=sys.stderr)
        return 2
    try:
        figures = bench(folder.resolve())
    except (FitError, SimulationError, WaveformError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
