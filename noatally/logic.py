"""Burst generator benches in Icarus: the self-checking testbench and the reset test.

    python3 -m noatally.logic

Works in $SIGNOFF_DIR when signoff runs it, otherwise in build/logic, and
prints failures and unknown_outputs.
"""
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

BENCHES = [
    # top, sources, figure, the marker of each counted miss
    ("burst_tb", ["rtl/burst.sv", "rtl/pixel_model.sv", "benches/burst_tb.sv"], "failures", "FAIL"),
    ("burst_reset_tb", ["rtl/burst.sv", "benches/burst_reset_tb.sv"], "unknown_outputs", "UNKNOWN"),
]


class BenchError(RuntimeError):
    """A bench that did not build, did not finish or printed no readable figure."""


def read_figure(text, figure, marker):
    """The figure from a bench's output, which must have finished and listed each miss.

    The bench prints one line per miss, starting with the marker, and the
    figure once at the end; the two counts must agree.
    """
    lines = text.splitlines()
    if not any("$finish called" in line for line in lines):
        raise BenchError("the bench did not reach $finish")
    pattern = re.compile(rf"^{figure}\s*=\s*(.*)$")
    values = [match.group(1).strip() for match in map(pattern.match, lines) if match]
    if len(values) != 1:
        raise BenchError(f"{len(values)} lines of {figure} where one was expected")
    if not re.fullmatch(r"\d+", values[0]):
        raise BenchError(f"unreadable {figure} '{values[0]}'")
    value = int(values[0])
    listed = sum(1 for line in lines if line.startswith(marker))
    if listed != value:
        raise BenchError(f"{figure} is {value} but {listed} misses are listed")
    return value


def run_bench(top, sources, folder):
    for source in sources:
        if not (ROOT / source).is_file():
            raise BenchError(f"{source}: no such file")
    image = folder / f"{top}.vvp"
    compiled = subprocess.run(
        ["iverilog", "-g2012", "-Wall", "-s", top, "-o", str(image)] + [str(ROOT / s) for s in sources],
        capture_output=True, text=True, stdin=subprocess.DEVNULL)
    (folder / f"{top}.build.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0:
        raise BenchError(f"{top} did not compile:\n{compiled.stderr}")
    simulated = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True,
                               cwd=folder, stdin=subprocess.DEVNULL)
    output = simulated.stdout + simulated.stderr
    (folder / f"{top}.log").write_text(output)
    if simulated.returncode != 0:
        raise BenchError(f"{top} exited {simulated.returncode}:\n{output[-2000:]}")
    return output


def main():
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} is not installed")
    folder = Path(os.environ["SIGNOFF_DIR"]) if os.environ.get("SIGNOFF_DIR") else ROOT / "build/logic"
    folder.mkdir(parents=True, exist_ok=True)

    figures = {}
    for top, sources, figure, marker in BENCHES:
        output = run_bench(top, sources, folder)
        try:
            figures[figure] = read_figure(output, figure, marker)
        except BenchError as error:
            raise BenchError(f"{top}: {error}") from None
        for line in output.splitlines():
            if line.startswith(marker):
                print(line, file=sys.stderr)

    for figure, value in figures.items():
        print(f"{figure} = {value}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"logic: {error}", file=sys.stderr)
        sys.exit(1)
