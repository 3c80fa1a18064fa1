"""Counts read from each pixel of the 2 by 2 array bench, from array.dat in $SIGNOFF_DIR.

    python3 -m noatally.array [FOLDER]
"""
import os
import sys
from pathlib import Path

import numpy as np

from .waveform import WaveformError, crossings, read_wrdata

ROWS = ("0", "1")
COLUMNS = ("0", "1")
PIXELS = tuple(row + column for row in ROWS for column in COLUMNS)
READ_WINDOW = 100e-9
READ_GUARD = 10e-9
TRIGGER_THRESHOLD_V = 0.5


def window_mean(time, signal, start, end):
    """Time average of a signal from start to end, over the solver's own time points."""
    if start < time[0] or end > time[-1] or end <= start:
        raise WaveformError(f"read window {start:.4g} to {end:.4g} s lies outside the waveform")
    inside = (time > start) & (time < end)
    points = np.r_[start, time[inside], end]
    values = np.interp(points, time, signal)
    return float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(points)) / (end - start))


def high_window(time, line):
    """Rise and fall of the one high pulse of a logic line, at half its swing."""
    half = 0.5 * (np.min(line) + np.max(line))
    rises = crossings(time, line, half, rising=True)
    falls = crossings(time, line, half, rising=False)
    if len(rises) != 1 or len(falls) != 1 or falls[0] <= rises[0]:
        raise WaveformError(f"expected one high window, found {len(rises)} rising and {len(falls)} falling edges")
    return float(rises[0]), float(falls[0])


def read_windows(time, select, reset):
    """Rise of SEL and the ends of the two reads in its window.

    The first read ends READ_GUARD before RST_N falls and the second
    READ_GUARD before SEL falls. Each read is averaged over READ_WINDOW, and
    both must lie wholly inside the select window, with the second after the
    reset has ended.
    """
    start, end = high_window(time, select)
    half = 0.5 * (np.min(reset) + np.max(reset))
    falls = crossings(time, reset, half, rising=False)
    rises = crossings(time, reset, half, rising=True)
    falls = falls[(falls > start) & (falls < end)]
    rises = rises[(rises > start) & (rises < end)]
    if len(falls) != 1 or len(rises) != 1 or rises[0] <= falls[0]:
        raise WaveformError("expected one reset pulse inside the select window")
    first_end, second_end = falls[0] - READ_GUARD, end - READ_GUARD
    if first_end - READ_WINDOW < start or second_end - READ_WINDOW < rises[0]:
        raise WaveformError("a read window overlaps the select edge or the reset pulse")
    return start, first_end, second_end


def events(time, trigger):
    """Rising edges of a SPAD trigger; a trigger that never rises has none."""
    return len(crossings(time, trigger, TRIGGER_THRESHOLD_V, rising=True))


def array(folder):
    names = ([f"col{column}" for column in COLUMNS] + [f"sel{row}" for row in ROWS]
             + [f"rst_n{row}" for row in ROWS] + [f"trig{pixel}" for pixel in PIXELS]
             + [f"store{pixel}" for pixel in PIXELS])
    time, traces = read_wrdata(Path(folder) / "array.dat", names)
    waves = dict(zip(names, traces))

    reads, kicks = {}, {}
    for row in ROWS:
        select, first, second = read_windows(time, waves[f"sel{row}"], waves[f"rst_n{row}"])
        for column in COLUMNS:
            col, store = waves[f"col{column}"], waves[f"store{row}{column}"]
            reads[row + column] = (window_mean(time, col, second - READ_WINDOW, second)
                                   - window_mean(time, col, first - READ_WINDOW, first))
            kicks[row + column] = (window_mean(time, store, first - READ_WINDOW, first)
                                   - window_mean(time, store, select - READ_GUARD - READ_WINDOW,
                                                 select - READ_GUARD))
    given = {pixel: events(time, waves[f"trig{pixel}"]) for pixel in PIXELS}

    # STEP AND OFFSET FROM THE DARKEST AND FULLEST PIXELS
    # The in-window reset also removes the select edge's kick on STORE, so the
    # difference carries an offset, which the tester's calibration takes from
    # its burst of 0. Here the line through the two end pixels of the same run
    # stands in for it. Their own counts are then exact by construction, but a
    # wrong read on either moves every other pixel's count away from its own.
    dark = min(PIXELS, key=lambda pixel: given[pixel])
    full = max(PIXELS, key=lambda pixel: given[pixel])
    if given[full] == given[dark]:
        raise WaveformError("every pixel was given the same number of events, so the step is unknown")
    step = (reads[full] - reads[dark]) / (given[full] - given[dark])
    if step <= 0:
        raise WaveformError(f"pixel {full} read {(reads[full] - reads[dark]) * 1e3:.3g} mV more than "
                            f"pixel {dark}, so the step is not positive")
    offset = reads[dark] - given[dark] * step

    figures = {"col_step_mv": step * 1e3, "offset_mv": offset * 1e3, "offset_counts": offset / step,
               "select_kick_mv": kicks[dark] * 1e3}
    errors = []
    for pixel in PIXELS:
        count = (reads[pixel] - offset) / step
        figures[f"events{pixel}"] = given[pixel]
        figures[f"count{pixel}"] = count
        errors.append(abs(count - given[pixel]))
    figures["count_error"] = float(np.max(errors))
    return figures


def main(argv):
    if len(argv) > 2:
        print(__doc__.strip(), file=sys.stderr)
        return 2
    folder = argv[1] if len(argv) == 2 else os.environ.get("SIGNOFF_DIR", "")
    if not folder or not Path(folder).is_dir():
        print("array: no run folder (give one, or set SIGNOFF_DIR)", file=sys.stderr)
        return 2
    try:
        figures = array(folder)
    except WaveformError as error:
        print(f"array: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
