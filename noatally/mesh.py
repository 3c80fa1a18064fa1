"""Supply drop of the drawn VDD and VSS mesh over the whole array.

    python3 -m noatally.mesh [FOLDER]

Run as a signoff command bench, which sets SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST.
"""
import importlib.util
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from .model import SimulationError, deck_text, ngspice, spiceinit

ROOT = Path(__file__).resolve().parent.parent
CURRENT_DECK = ROOT / "benches" / "mesh" / "current.spice"
LAYOUT = ROOT / "layout" / "pixel.py"

ROWS = 256
COLUMNS = 256
# figure suffix: events a microsecond in every pixel, more in the middle
# column alone, and whether the middle row is selected
CASES = {"": (1, 0, 1), "_10m": (10, 0, 1), "_bright": (0, 10, 0)}
ROW_LAYER = "m4"
COLUMN_LAYER = "m5"
CURRENTS = ("vdd_idle", "vdd_counting", "vdd_selected", "vss_idle", "vss_counting", "vss_selected")


class MeshError(ValueError):
    """A drawing, a current or a solution that the mesh figures cannot come from."""


@dataclass
class Net:
    name: str
    column_width: float   # um of metal 5 along y in each pixel
    row_width: float      # um of metal 4 along x in each pixel
    idle: float           # A a pixel, column off, no events
    event: float          # A a pixel more at 1 Mcount/s
    selected: float       # A more in the selected pixel of each column


def drawing(path=LAYOUT):
    """Pitch and mesh widths as the layout script draws them."""
    spec = importlib.util.spec_from_file_location("pixel_layout", path)
    layout = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(layout)
    return layout.CELL_WIDTH, layout.CELL_HEIGHT, layout.MESH_COLUMNS, layout.MESH_ROWS


def parse_currents(text):
    """The current run's printed averages, as magnitudes in A."""
    found = {}
    for name in CURRENTS:
        match = re.search(rf"^{name}\s*=\s*(\S+)", text, re.MULTILINE)
        if not match:
            raise MeshError(f"current run: no {name} in its log")
        found[name] = abs(float(match.group(1)))
    return found


def supply_nets(currents, columns, rows):
    """VDD and VSS with their drawn widths and per-pixel loads.

    The follower's current leaves VDD in the selected pixel and returns
    through the column source at the array's foot, outside the VSS mesh.
    """
    result = []
    for name in ("VDD", "VSS"):
        key = name.lower()
        idle = currents[f"{key}_idle"]
        event = currents[f"{key}_counting"] - idle
        selected = currents[f"{key}_selected"] - idle if name == "VDD" else 0.0
        if idle <= 0 or event <= 0 or selected < 0:
            raise MeshError(f"{name}: the current does not rise from idle to counting and to selected")
        result.append(Net(name, columns[name][1], rows[name][1], idle, event, selected))
    return result


def netlist(nets, pitch_x, pitch_y, rows=ROWS, columns=COLUMNS):
    """A resistor mesh a net, each pixel a node, fed by a ring on all four sides.

    Metal 5 joins each pixel to the one above and metal 4 to the one beside,
    each as the kit's metal resistor with the drawn width and one pitch of
    length, so the corner's sheet resistance and temperature apply. The ring
    is one pitch beyond the edge pixels. The selected row and the bright
    column are the middle ones.
    """
    selected_row, bright_column = rows // 2, columns // 2
    lines = []
    for net in nets:
        tag = net.name.lower()
        ring = f"{tag}_ring"
        lines.append(f"V{tag}_ring {ring} 0 0")
        along_x = f"sky130_fd_pr__res_generic_{ROW_LAYER} w={net.row_width} l={pitch_x}"
        along_y = f"sky130_fd_pr__res_generic_{COLUMN_LAYER} w={net.column_width} l={pitch_y}"

        def node(row, column):
            if row < 0 or column < 0 or row >= rows or column >= columns:
                return ring
            return f"{tag}_{row}_{column}"

        for row in range(rows):
            for column in range(columns):
                here = node(row, column)
                lines.append(f"Rx{tag}_{row}_{column} {here} {node(row, column + 1)} {along_x}")
                lines.append(f"Ry{tag}_{row}_{column} {here} {node(row + 1, column)} {along_y}")
                if column == 0:
                    lines.append(f"Rx{tag}_{row}_ring {ring} {here} {along_x}")
                if row == 0:
                    lines.append(f"Ry{tag}_ring_{column} {ring} {here} {along_y}")
                selected = net.selected if row == selected_row else 0.0
                rate = "rate + bright" if column == bright_column else "rate"
                # VDD's load leaves its node, VSS's enters it
                ends = f"{here} 0" if net.name == "VDD" else f"0 {here}"
                lines.append(f"I{tag}_{row}_{column} {ends} "
                             f"{{{net.idle:.6e} + select*{selected:.6e} + ({rate})*{net.event:.6e}}}")
    return "\n".join(lines)


def mesh_deck(nets, pitch_x, pitch_y, header):
    lines = ["mesh: VDD and VSS of the whole array", f".include {header}", ".options klu",
             ".param rate = 1 bright = 0 select = 1", netlist(nets, pitch_x, pitch_y), ".control",
             "set num_threads=1", "set filetype=ascii"]
    for suffix, (rate, bright, select) in CASES.items():
        lines += [f"alterparam rate = {rate}", f"alterparam bright = {bright}",
                  f"alterparam select = {select}", "reset", "op", f"write mesh{suffix}.raw all"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_raw(path):
    """Node voltages of an ASCII raw file of one operating point."""
    names, values = [], []
    section = None
    for line in Path(path).read_text().splitlines():
        if line.startswith("Variables:"):
            section = "variables"
            continue
        if line.startswith("Values:"):
            section = "values"
            continue
        if section == "variables":
            fields = line.split()
            if len(fields) >= 3:
                names.append(fields[1])
        elif section == "values":
            fields = line.split()
            if fields:
                values.append(float(fields[-1]))
    if not names or len(names) != len(values):
        raise MeshError(f"{path}: {len(names)} variables and {len(values)} values")
    return dict(zip(names, values))


def worst(levels, tag, count):
    """Largest excursion of a net's pixel nodes from its ring, in V."""
    found = [abs(value) for name, value in levels.items() if re.fullmatch(rf"v\({tag}_\d+_\d+\)", name)]
    if len(found) != count:
        raise MeshError(f"{tag}: {len(found)} pixel nodes in the solution, {count} expected")
    return max(found)


def bench(folder):
    spiceinit(folder)
    header = os.environ["SIGNOFF_HEADER"]
    replacements = {"SIGNOFF_HEADER": header, "SIGNOFF_NETLIST": os.environ["SIGNOFF_NETLIST"]}
    log = ngspice(folder, "current", deck_text(CURRENT_DECK, replacements))
    currents = parse_currents(log.read_text())

    pitch_x, pitch_y, columns, rows = drawing()
    nets = supply_nets(currents, columns, rows)
    for suffix in CASES:
        path = folder / f"mesh{suffix}.raw"
        if path.exists():
            path.unlink()
    ngspice(folder, "mesh", mesh_deck(nets, pitch_x, pitch_y, header))

    figures = {}
    for net in nets:
        figures[f"{net.name.lower()}_idle_na"] = net.idle * 1e9
        figures[f"{net.name.lower()}_event_na"] = net.event * 1e9
    figures["vdd_follower_ua"] = nets[0].selected * 1e6
    for suffix in CASES:
        levels = read_raw(folder / f"mesh{suffix}.raw")
        drops = {net.name: worst(levels, net.name.lower(), ROWS * COLUMNS) for net in nets}
        figures[f"vdd_drop{suffix}_mv"] = drops["VDD"] * 1e3
        figures[f"vss_rise{suffix}_mv"] = drops["VSS"] * 1e3
        figures[f"supply_drop{suffix}_mv"] = max(drops.values()) * 1e3

    # A bench that draws a bright column's other pixels at one node, half
    # their current there, sees the mesh's rise through this resistance.
    for net in nets:
        tag = net.name.lower()
        rise = figures[f"{'vdd_drop' if net.name == 'VDD' else 'vss_rise'}_bright_mv"] * 1e-3
        half_column = (ROWS - 1) / 2 * (net.idle + CASES["_bright"][1] * net.event)
        figures[f"{tag}_bright_ohm"] = rise / half_column
    return figures


def main(argv):
    if len(argv) > 2:
        print(__doc__.strip(), file=sys.stderr)
        return 2
    folder = Path(argv[1] if len(argv) == 2 else os.environ.get("SIGNOFF_DIR", ""))
    missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST") if not os.environ.get(name)]
    if not str(folder) or not folder.is_dir() or missing:
        print("mesh: needs a run folder and SIGNOFF_HEADER and SIGNOFF_NETLIST", file=sys.stderr)
        return 2
    try:
        figures = bench(folder.resolve())
    except (MeshError, SimulationError) as error:
        print(f"mesh: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
