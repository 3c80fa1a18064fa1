"""Per-pixel gain calibration from a tester's injected bursts.

    python3 -m noatally.calibrate RAW.csv -o TABLE.csv
"""
import argparse
import math
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

HEADER = ("pixel", "count", "col_before_v", "col_after_v")
TRAILER = "end"
MAX_COUNT = 255
MIN_BURSTS = 4
MIN_COUNTS = 3
GAIN_MIN_MV = 2.8
GAIN_MAX_MV = 5.6
RESIDUAL_MAX_PCT = 2.0
TABLE_HEADER = ("pixel", "bursts", "gain_mv_per_count", "offset_mv", "reset_v", "residual_pct", "flags")


class CalibrationError(ValueError):
    """A raw file, or some of its records, that cannot be calibrated."""

    def __init__(self, message, rejections=(), calibrations=()):
        super().__init__(message)
        self.rejections = list(rejections)
        self.calibrations = list(calibrations)


@dataclass
class Burst:
    line: int
    count: int
    before_v: float
    after_v: float

    @property
    def drop_mv(self):
        return (self.before_v - self.after_v) * 1e3


@dataclass
class Rejection:
    path: Path
    line: int
    pixel: int | None
    reason: str

    def __str__(self):
        pixel = "" if self.pixel is None else f" pixel {self.pixel}:"
        return f"{self.path}:{self.line}:{pixel} {self.reason}"


@dataclass
class Calibration:
    pixel: int
    bursts: int
    gain_mv: float
    offset_mv: float
    reset_v: float
    residual_pct: float
    flags: list = field(default_factory=list)

    def counts(self, drop_mv):
        """Counts that a COL drop stands for, with this pixel's own gain and offset."""
        return (drop_mv - self.offset_mv) / self.gain_mv


# RAW FILE
def _integer(text, low, high):
    value = int(text)
    if not low <= value <= high:
        raise ValueError
    return value


def _finite(text):
    value = float(text)
    if not math.isfinite(value):
        raise ValueError
    return value


def read_raw(path):
    """Bursts of each pixel in a tester's raw file, and the records that were rejected.

    A missing file or a wrong header raises CalibrationError at once, since
    nothing can be read. A bad record, a missing or wrong end line and
    anything after the end line are returned as rejections, and every pixel
    named in a bad record is left out of the bursts.
    """
    path = Path(path)
    if not path.is_file():
        raise CalibrationError(f"{path}: no such file")

    bursts, rejections = {}, []
    header_line = end_line = None
    records = 0
    last_pixel = None
    with path.open() as handle:
        for number, line in enumerate(handle, start=1):
            text = line.strip()
            if not text or text.startswith("#"):
                continue
            fields = [part.strip() for part in text.split(",")]
            if header_line is None:
                if tuple(fields) != HEADER:
                    raise CalibrationError(f"{path}:{number}: header is {text!r}, expected {','.join(HEADER)!r}")
                header_line = number
                continue
            if end_line is not None:
                rejections.append(Rejection(path, number, None, "record after the end line"))
                continue

            # END LINE
            if fields[0] == TRAILER:
                end_line = number
                if len(fields) != 2 or not fields[1].isdigit() or int(fields[1]) != records:
                    rejections.append(Rejection(
                        path, number, None,
                        f"end line {text!r} does not match the {records} records read"))
                continue

            # RECORD
            records += 1
            try:
                pixel = _integer(fields[0], 0, sys.maxsize)
            except ValueError:
                pixel = None
            if len(fields) != len(HEADER):
                rejections.append(Rejection(
                    path, number, pixel, f"{len(fields)} fields where the header has {len(HEADER)}"))
                continue
            try:
                if pixel is None:
                    raise ValueError
                count = _integer(fields[1], 0, MAX_COUNT)
                before, after = _finite(fields[2]), _finite(fields[3])
            except ValueError:
                rejections.append(Rejection(
                    path, number, pixel,
                    f"expected a pixel index, a count from 0 to {MAX_COUNT} and two voltages, read {text!r}"))
                continue
            bursts.setdefault(pixel, []).append(Burst(number, count, before, after))
            last_pixel = pixel

    if header_line is None:
        raise CalibrationError(f"{path}: no header, so no records")
    if end_line is None:
        # The pixel of the last whole record may have lost bursts after it.
        rejections.append(Rejection(
            path, number, last_pixel,
            f"no end line, so the file is cut short after {records} records"))

    for bad in {rejection.pixel for rejection in rejections if rejection.pixel is not None}:
        bursts.pop(bad, None)
    return bursts, rejections


# FIT
def fit(pixel, bursts):
    """Gain and offset of one pixel's COL drop against its burst counts, and its flags."""
    counts = np.array([burst.count for burst in bursts], dtype=float)
    drops = np.array([burst.drop_mv for burst in bursts])
    gain, offset = np.polyfit(counts, drops, 1)
    residual = float(np.max(np.abs(drops - (gain * counts + offset))))
    swing = gain * (np.max(counts) - np.min(counts))
    residual_pct = residual / swing * 100.0 if swing > 0 else math.inf

    flags = []
    if gain < GAIN_MIN_MV:
        flags.append("gain_low")
    if gain > GAIN_MAX_MV:
        flags.append("gain_high")
    if residual_pct > RESIDUAL_MAX_PCT:
        flags.append("nonlinear")
    return Calibration(pixel, len(bursts), float(gain), float(offset),
                       float(np.mean([burst.before_v for burst in bursts])), residual_pct, flags)


def check_pixel(path, pixel, bursts):
    """Reasons to refuse a pixel's bursts before any fit, as rejections."""
    rejections = []
    for burst in bursts:
        if burst.count > 0 and burst.after_v > burst.before_v:
            rejections.append(Rejection(
                path, burst.line, pixel,
                f"COL rose by {-burst.drop_mv:.3f} mV after a burst of {burst.count} pulses"))
    distinct = len({burst.count for burst in bursts})
    if len(bursts) < MIN_BURSTS or distinct < MIN_COUNTS:
        rejections.append(Rejection(
            path, bursts[-1].line, pixel,
            f"{len(bursts)} bursts of {distinct} counts, where at least {MIN_BURSTS} bursts "
            f"of {MIN_COUNTS} counts are needed"))
    return rejections


def calibrate(path):
    """Calibration of every good pixel in a raw file, and the rejected records."""
    bursts, rejections = read_raw(path)
    calibrations = []
    for pixel in sorted(bursts):
        refused = check_pixel(Path(path), pixel, bursts[pixel])
        if refused:
            rejections.extend(refused)
        else:
            calibrations.append(fit(pixel, bursts[pixel]))
    return calibrations, rejections


# ARRAY FIGURES
def _extreme(values, pixels, largest=True):
    index = int(np.argmax(values) if largest else np.argmin(values))
    return float(values[index]), int(pixels[index])


def summary(calibrations):
    """Array figures of a calibration table, each extreme with the pixel that sets it."""
    if not calibrations:
        raise CalibrationError("no pixel was calibrated")
    pixels = np.array([item.pixel for item in calibrations])
    gains = np.array([item.gain_mv for item in calibrations])
    residuals = np.array([item.residual_pct for item in calibrations])
    mean = float(np.mean(gains))
    lowest, lowest_pixel = _extreme(gains, pixels, largest=False)
    highest, highest_pixel = _extreme(gains, pixels)
    residual, residual_pixel = _extreme(residuals, pixels)
    return {
        "pixels": len(calibrations),
        "flagged": sum(1 for item in calibrations if item.flags),
        "gain_mean_mv": mean,
        "gain_sigma_pct": float(np.std(gains, ddof=1)) / mean * 100.0 if len(gains) > 1 else 0.0,
        "gain_lowest_mv": lowest,
        "gain_lowest_pixel": lowest_pixel,
        "gain_highest_mv": highest,
        "gain_highest_pixel": highest_pixel,
        "residual_worst_pct": residual,
        "residual_worst_pixel": residual_pixel,
    }


def count_errors(calibrations, exposures):
    """Count error of each pixel's exposure, with its own calibration and with the array's mean.

    `exposures` maps a pixel to its bursts of a known count. The one gain and
    offset for all are the means of the calibrated pixels. Every calibrated
    pixel must have an exposure, and every burst of a pixel is converted.
    """
    if not calibrations:
        raise CalibrationError("no pixel was calibrated")
    missing = [item.pixel for item in calibrations if item.pixel not in exposures]
    if missing:
        raise CalibrationError(f"no exposure for pixel {missing[0]} and {len(missing) - 1} more")
    mean_gain = float(np.mean([item.gain_mv for item in calibrations]))
    mean_offset = float(np.mean([item.offset_mv for item in calibrations]))

    pixels, own, common = [], [], []
    for item in calibrations:
        for burst in exposures[item.pixel]:
            pixels.append(item.pixel)
            own.append(item.counts(burst.drop_mv) - burst.count)
            common.append((burst.drop_mv - mean_offset) / mean_gain - burst.count)
    pixels, own, common = np.array(pixels), np.array(own), np.array(common)

    figures = {"exposures": len(pixels), "common_gain_mv": mean_gain}
    for name, errors in (("calibrated", own), ("common", common)):
        worst, pixel = _extreme(np.abs(errors), pixels)
        figures[f"{name}_rms_counts"] = float(np.sqrt(np.mean(errors**2)))
        figures[f"{name}_worst_counts"] = worst
        figures[f"{name}_worst_pixel"] = pixel
    return figures


# TABLE
def write_table(path, calibrations):
    lines = [",".join(TABLE_HEADER)]
    for item in calibrations:
        lines.append(f"{item.pixel},{item.bursts},{item.gain_mv:.6f},{item.offset_mv:.6f},"
                     f"{item.reset_v:.6f},{item.residual_pct:.4f},{';'.join(item.flags) or 'ok'}")
    Path(path).write_text("\n".join(lines) + "\n")


def run(raw, table):
    """Calibrate a raw file and write the table of its good pixels.

    The table is written even when records were rejected, and then a
    CalibrationError lists every rejected record. Nothing is written when
    the file is missing or has no header.
    """
    calibrations, rejections = calibrate(raw)
    write_table(table, calibrations)
    if rejections:
        listed = "\n".join(f"  {rejection}" for rejection in rejections)
        raise CalibrationError(
            f"{len(rejections)} rejections, {len(calibrations)} good pixels written to {table}:\n{listed}",
            rejections, calibrations)
    if not calibrations:
        raise CalibrationError(f"{raw}: no pixel to calibrate")
    return calibrations


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m noatally.calibrate",
                                     description="Per-pixel gain calibration from a tester's raw file.")
    parser.add_argument("raw", help="tester's raw file (CSV)")
    parser.add_argument("-o", "--output", required=True, help="calibration table to write (CSV)")
    arguments = parser.parse_args(argv)

    try:
        calibrations = run(arguments.raw, arguments.output)
    except CalibrationError as error:
        print(f"calibrate: {error}", file=sys.stderr)
        return 1
    for name, value in summary(calibrations).items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
