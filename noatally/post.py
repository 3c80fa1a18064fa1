"""Figures of a bench run, from the waveform its deck wrote in $SIGNOFF_DIR.

    python3 -m noatally.post BENCH [FOLDER]
"""
import os
import sys
from pathlib import Path

import numpy as np

from . import measure
from .waveform import WaveformError, crossings, read_wrdata, sample

COUNT_EVENTS = 128
PACKET_EVENTS = 4
INJECT_EVENTS = 16
ENDS_STEPS = 8
EARLY_STEPS = 20
COLUMN_COMPLIANCE_V = 0.35
SETTLE_TOLERANCE_V = 2e-3
# a row line has settled within 5% of its swing
SELECT_TOLERANCE = 0.05
SELECT_WINDOW = 50e-9
LONE_EVENTS = 64


def count(folder):
    time, (col, store, trig) = read_wrdata(folder / "count.dat", ["col", "store", "trig"])
    events = measure.event_times(time, trig, COUNT_EVENTS)
    col_levels = measure.staircase_levels(time, col, events)
    store_steps = measure.staircase_steps(time, store, events)
    col_steps = measure.steps(col_levels)
    median = np.median(col_steps)
    early_counted = measure.counted(col_steps[:EARLY_STEPS], median=median)
    counting = time >= events[0] - 2e-9
    col_min = float(np.min(col[counting]))
    first = np.mean(store_steps[:ENDS_STEPS])
    last = np.mean(store_steps[-ENDS_STEPS:])

    # LONE PIXEL
    lone_time, (lone_store, lone_trig) = read_wrdata(folder / "count_lone.dat", ["store", "trig"])
    lone_events = measure.event_times(lone_time, lone_trig, LONE_EVENTS)
    if np.max(np.abs(lone_events - events[:LONE_EVENTS])) > 1e-9:
        raise WaveformError("the lone run's events do not fall at the counting run's times")
    lone_steps = measure.staircase_steps(lone_time, lone_store, lone_events)
    column_steps = store_steps[:LONE_EVENTS]
    return {
        "inl_pct": measure.inl_percent(col_levels),
        "counted": measure.counted(col_steps),
        "early_counted": early_counted,
        "col_step_mv": float(median) * 1e3,
        "col_swing_mv": float(col_levels[0] - col_levels[-1]) * 1e3,
        "col_min_v": col_min,
        "col_margin_mv": (col_min - COLUMN_COMPLIANCE_V) * 1e3,
        "store_step_first_mv": float(first) * 1e3,
        "store_step_last_mv": float(last) * 1e3,
        "step_fs_pct": abs(last / first - 1.0) * 100.0,
        "store_step_column_mv": float(np.mean(column_steps)) * 1e3,
        "store_step_lone_mv": float(np.mean(lone_steps)) * 1e3,
        "vcas_step_change_pct": measure.match_percent(lone_steps, column_steps),
    }


def packet(folder):
    time, (store, trig) = read_wrdata(folder / "packet.dat", ["store", "trig"])
    events = measure.event_times(time, trig, PACKET_EVENTS)
    store_steps = measure.staircase_steps(time, store, events)
    return {
        "step_mv": float(np.mean(store_steps)) * 1e3,
        "first_step_pct": (store_steps[0] / np.mean(store_steps[1:]) - 1.0) * 100.0,
    }


def injected_and_photon_steps(time, store, inj, trig):
    injected = measure.event_times(time, inj, INJECT_EVENTS)
    photons = measure.event_times(time, trig, INJECT_EVENTS)
    if photons[0] < injected[-1]:
        raise WaveformError("photon events overlap the injected burst")
    return (measure.staircase_steps(time, store, injected),
            measure.staircase_steps(time, store, photons))


def inject(folder):
    time, (store, inj, store_near, inj_near, trig) = read_wrdata(
        folder / "inject.dat", ["store", "inj", "store_near", "inj_near", "trig"])
    figures = {}
    for suffix, pixel_store, pixel_inj in (("", store, inj), ("_near", store_near, inj_near)):
        injected_steps, photon_steps = injected_and_photon_steps(time, pixel_store, pixel_inj, trig)
        figures[f"match{suffix}_pct"] = measure.match_percent(photon_steps, injected_steps)
        figures[f"inject_step{suffix}_mv"] = float(np.mean(injected_steps)) * 1e3
        figures[f"photon_step{suffix}_mv"] = float(np.mean(photon_steps)) * 1e3
    return figures


def pulse_widths(time, pulse, expected, after):
    """Width of each high pulse at half swing after a time; exactly `expected` of them.

    Edges before `after` are left out. The one-shot's latch can come out of the
    operating point set, and the pulse that clears it ends before the first event.
    """
    half = 0.5 * (np.min(pulse) + np.max(pulse))
    rises = crossings(time, pulse, half, rising=True)
    falls = crossings(time, pulse, half, rising=False)
    rises, falls = rises[rises > after], falls[falls > after]
    if len(rises) != expected or len(falls) != expected or np.any(falls < rises):
        raise WaveformError(f"expected {expected} whole pulses, found {len(rises)} rising and {len(falls)} falling edges")
    return falls - rises


def packet_width(folder):
    widths, packets = [], []
    for name in ("packet_width_nominal.dat", "packet_width_short.dat"):
        time, (store, trig, pulse) = read_wrdata(folder / name, ["store", "trig", "pulse"])
        events = measure.event_times(time, trig, PACKET_EVENTS)
        packets.append(np.mean(measure.staircase_steps(time, store, events)))
        widths.append(np.mean(pulse_widths(time, pulse, PACKET_EVENTS, events[0] - 1e-9)))
    if abs(widths[0] - widths[1]) < 0.1 * widths[0]:
        raise WaveformError("the two pulse widths are too close to extrapolate")
    slope = (packets[0] - packets[1]) / (widths[0] - widths[1])
    intercept = packets[0] - slope * widths[0]
    return {
        "width_nominal_ns": widths[0] * 1e9,
        "width_short_ns": widths[1] * 1e9,
        "step_nominal_mv": packets[0] * 1e3,
        "step_short_mv": packets[1] * 1e3,
        "intercept_pct": abs(intercept / packets[0]) * 100.0,
    }


SPACING_EVENTS = 48
SPACING_TRAIN = 16
LEAD_QUIET = 150e-9
# second events of each round of pairs, in order; the first is the reference
PAIR_KINDS = ("100ns", "rearm", "settled", "50ns")
PAIRS_PER_KIND = 4


def spacing(folder):
    time, (store, trig) = read_wrdata(folder / "spacing.dat", ["store", "trig"])
    events = measure.event_times(time, trig, SPACING_EVENTS)
    store_steps = measure.staircase_steps(time, store, events)
    # step k belongs to event k; its gap is the one before it
    since = np.r_[np.nan, np.diff(events)]

    # TRAINS AT 100 AND 160 NS
    train_steps = store_steps[:SPACING_TRAIN]
    train_since = since[:SPACING_TRAIN]
    if measure.counted(train_steps) != SPACING_TRAIN:
        raise WaveformError("an event of the trains was missed or counted twice")
    near = train_steps[np.abs(train_since - 100e-9) < 5e-9]
    far = train_steps[np.abs(train_since - 160e-9) < 5e-9]
    if len(near) < 4 or len(far) < 4:
        raise WaveformError("spacing run lacks events 100 ns and 160 ns after the one before")
    figures = {
        "step_100ns_mv": float(np.mean(near)) * 1e3,
        "step_160ns_mv": float(np.mean(far)) * 1e3,
        "spacing_pct": abs(np.mean(far) / np.mean(near) - 1.0) * 100.0,
    }

    # PAIRS
    # The follower keeps settling for tens of nanoseconds after a pulse and pulls
    # STORE with it, so a level taken just before a close second event still
    # lacks part of the lead's step. The second event's step is therefore the
    # pair's total less that of a pair whose second event came 100 ns after.
    leads = store_steps[SPACING_TRAIN::2]
    seconds = store_steps[SPACING_TRAIN + 1::2]
    if (len(leads) != len(PAIR_KINDS) * PAIRS_PER_KIND or len(seconds) != len(leads)
            or np.any(since[SPACING_TRAIN::2] < LEAD_QUIET)):
        raise WaveformError("pairs do not alternate a quiet lead and a second event")
    totals = (leads + seconds).reshape(PAIRS_PER_KIND, len(PAIR_KINDS))
    gaps = since[SPACING_TRAIN + 1::2].reshape(PAIRS_PER_KIND, len(PAIR_KINDS))
    seconds = seconds.reshape(PAIRS_PER_KIND, len(PAIR_KINDS))
    if np.any(np.ptp(gaps, axis=0) > 1e-9) or np.abs(gaps[0, 0] - 100e-9) > 1e-9:
        raise WaveformError("the rounds of pairs do not repeat the same gaps")
    # each pair must have removed two packets, or its second event was lost in the dead time
    if measure.counted(totals, low=1.5, high=2.5, median=np.median(train_steps)) != totals.size:
        raise WaveformError("a pair did not remove two packets; its second event fell in the dead time")

    reference_step = float(np.mean(seconds[:, 0]))
    reference_total = float(np.mean(totals[:, 0]))
    figures["step_after_100ns_mv"] = reference_step * 1e3
    changes = {}
    for index, kind in enumerate(PAIR_KINDS[1:], start=1):
        step = reference_step + float(np.mean(totals[:, index])) - reference_total
        changes[kind] = abs(step / reference_step - 1.0) * 100.0
        figures[f"gap_{kind}_ns"] = float(gaps[0, index]) * 1e9
        figures[f"step_{kind}_mv"] = step * 1e3
    for kind in PAIR_KINDS[1:]:
        figures[f"change_{kind}_pct"] = changes[kind]
    figures["change_from_rearm_pct"] = measure.worst(list(changes.values()))
    figures["change_from_settled_pct"] = measure.worst([changes["settled"], changes["50ns"]])
    return figures


def readout(path):
    """Column settling after the power-down release of a readout sequence."""
    time, (col, pd, sel_a, sel_b) = read_wrdata(path, ["col", "pd", "sel_a", "sel_b"])
    release = crossings(time, pd, 0.5 * (np.min(pd) + np.max(pd)), rising=False)
    if len(release) != 1:
        raise WaveformError(f"{path.name}: expected one power-down release, found {len(release)}")
    release = release[0]

    # ROW CHANGE
    # Row A's select must fall and row B's rise at the release, once each.
    edges = {"sel_a": (sel_a, False), "sel_b": (sel_b, True)}
    times = {}
    for name, (line, rising) in edges.items():
        swing = np.max(line) - np.min(line)
        if swing <= 0:
            raise WaveformError(f"{path.name}: {name} never moves")
        middle = crossings(time, line, np.min(line) + 0.5 * swing, rising=rising)
        if len(middle) != 1 or abs(middle[0] - release) > SELECT_WINDOW:
            raise WaveformError(f"{path.name}: {name} does not move once at the power-down release")
        times[name] = measure.settle_time(time, line, release, SELECT_TOLERANCE * swing)

    settle = measure.settle_time(time, col, release, SETTLE_TOLERANCE_V)
    before = float(sample(time, col, release)[0])
    return {
        "settle_ns": settle * 1e9,
        "col_swing_mv": (before - col[-1]) * 1e3,
        "sel_fall_ns": times["sel_a"] * 1e9,
        "sel_rise_ns": times["sel_b"] * 1e9,
    }


def wake(folder):
    figures = readout(folder / "wake.dat")
    long = readout(folder / "wake_long.dat")
    figures["long_settle_ns"] = long["settle_ns"]
    figures["long_col_swing_mv"] = long["col_swing_mv"]
    return figures


BENCHES = {"count": count, "packet": packet, "inject": inject, "wake": wake,
           "packet_width": packet_width, "spacing": spacing}


def main(argv):
    if len(argv) not in (2, 3) or argv[1] not in BENCHES:
        print(__doc__.strip(), file=sys.stderr)
        print("benches: " + " ".join(BENCHES), file=sys.stderr)
        return 2
    folder = Path(argv[2] if len(argv) == 3 else os.environ.get("SIGNOFF_DIR", ""))
    if not str(folder) or not folder.is_dir():
        print("post: no run folder (give one, or set SIGNOFF_DIR)", file=sys.stderr)
        return 2
    try:
        figures = BENCHES[argv[1]](folder)
    except WaveformError as error:
        print(f"post {argv[1]}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
