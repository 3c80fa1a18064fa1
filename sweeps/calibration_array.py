"""Calibration of a model pixel array as the tester does it, outside CI.

    python3 sweeps/calibration_array.py --model rtl/pixel_model.sv --out build/calibration
"""
import argparse
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from noatally import calibrate  # noqa: E402
from noatally.calibrate import CalibrationError  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "calibration_array.sv"
GENERATOR = ROOT / "rtl" / "burst.sv"

# Step spread of the extracted pixel, sigma over mean of 30 mismatch samples at tt
STEP_SIGMA_PCT = 2.75
SEED = 1

PROBE = """module probe;
    logic low = 1'b0;
    logic high = 1'b1;
    real col;
    pixel_model pixel (.photon(low), .inj(low), .rst_n(high), .sel(high), .col(col));
    initial begin
        $display("STEP_MV = %.9f", pixel.STEP_MV);
        $finish;
    end
endmodule
"""

PORTS = ("photon", "inj", "rst_n", "sel", "take_before", "take_after", "count", "file")


class RunError(RuntimeError):
    pass


def run(command, log):
    result = subprocess.run(command, capture_output=True, text=True)
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise RunError(f"{' '.join(map(str, command))} exited {result.returncode}, see {log}")
    return result.stdout


def nominal_step(model, folder):
    """The model's own STEP_MV default, read back from Icarus."""
    probe = folder / "probe.sv"
    probe.write_text(PROBE)
    run(["iverilog", "-g2012", "-s", "probe", "-o", folder / "probe.vvp", model, probe], folder / "probe.log")
    output = run(["vvp", "-n", folder / "probe.vvp"], folder / "probe.log")
    found = re.search(r"^STEP_MV = ([-+0-9.eE]+)$", output, re.MULTILINE)
    if not found:
        raise RunError(f"the probe did not print the model's STEP_MV, see {folder / 'probe.log'}")
    return float(found.group(1))


def write_cells(path, steps):
    connections = ", ".join(f".{port}({port})" for port in PORTS)
    lines = [f"calibration_cell #(.INDEX({index}), .STEP_MV({step:.9f})) cell_{index} ({connections});"
             for index, step in enumerate(steps)]
    path.write_text("\n".join(lines) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Calibrate a model pixel array as the tester does.")
    parser.add_argument("--model", type=Path, default=ROOT / "rtl" / "pixel_model.sv")
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "calibration")
    parser.add_argument("--rows", type=int, default=64)
    parser.add_argument("--columns", type=int, default=64)
    parser.add_argument("--seed", type=int, default=SEED)
    parser.add_argument("--tick-ns", type=float, help="override the model's TICK_NS")
    arguments = parser.parse_args(argv)

    folder = arguments.out
    folder.mkdir(parents=True, exist_ok=True)
    pixels = arguments.rows * arguments.columns
    try:
        if not arguments.model.is_file():
            raise RunError(f"{arguments.model}: no such file")

        # GAINS
        nominal = nominal_step(arguments.model, folder)
        draw = np.random.default_rng(arguments.seed).standard_normal(pixels)
        steps = nominal * (1.0 + STEP_SIGMA_PCT / 100.0 * draw)
        write_cells(folder / "cells.svh", steps)

        # ARRAY RUN
        raw, exposure = folder / "raw.csv", folder / "exposure.csv"
        for stale in (raw, exposure):
            stale.unlink(missing_ok=True)
        defines = [f"-DPIXELS={pixels}"]
        if arguments.tick_ns is not None:
            defines.append(f"-DTICK_NS={arguments.tick_ns}")
        run(["iverilog", "-g2012", *defines, "-I", folder, "-s", "calibration_array",
             "-o", folder / "array.vvp", arguments.model, GENERATOR, BENCH], folder / "compile.log")
        output = run(["vvp", "-n", folder / "array.vvp", f"+raw={raw}", f"+exposure={exposure}"],
                     folder / "array.log")
        if "calibration array finished" not in output:
            raise RunError(f"the array run did not finish, see {folder / 'array.log'}")

        # CALIBRATION
        calibrations = calibrate.run(raw, folder / "table.csv")
        if len(calibrations) != pixels:
            raise RunError(f"{len(calibrations)} pixels calibrated of {pixels}")
        exposures, rejections = calibrate.read_raw(exposure)
        if rejections:
            raise CalibrationError("\n".join(str(rejection) for rejection in rejections))
        figures = calibrate.summary(calibrations)
        figures.update(calibrate.count_errors(calibrations, exposures))
    except (RunError, CalibrationError) as error:
        print(f"calibration array: {error}", file=sys.stderr)
        return 1

    # FIGURES
    gains = np.array([item.gain_mv for item in calibrations])
    correlation = np.corrcoef(steps, gains)[0, 1]
    print(f"model = {arguments.model}")
    print(f"array = {arguments.rows} x {arguments.columns}, seed {arguments.seed}")
    print(f"tick_ns = {arguments.tick_ns if arguments.tick_ns is not None else 'model default'}")
    print(f"step_nominal_mv = {nominal:.6g}")
    print(f"step_drawn_sigma_pct = {np.std(steps, ddof=1) / np.mean(steps) * 100:.4g}")
    print(f"gain_step_correlation = {correlation:.6f}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
