import re

import pytest

from noatally import mesh

LOG = """
vdd_idle = -4.1e-08
vdd_counting = -4.5e-07
vdd_selected = -5.1e-06
vss_idle = 4.2e-08
vss_counting = 4.6e-07
vss_selected = 4.3e-08
"""
COLUMNS = {"VDD": (7.6, 3.0), "VSS": (16.6, 3.0)}
ROWS = {"VSS": (0.6, 1.2), "VDD": (5.2, 1.4)}


# CURRENTS

def test_currents_are_read_as_magnitudes():
    currents = mesh.parse_currents(LOG)
    assert currents["vdd_counting"] == pytest.approx(4.5e-7)
    assert currents["vss_idle"] == pytest.approx(4.2e-8)


def test_a_missing_current_fails():
    with pytest.raises(mesh.MeshError):
        mesh.parse_currents(LOG.replace("vdd_selected", "vdd_sel"))


def test_nets_take_the_event_and_follower_currents_above_idle():
    vdd, vss = mesh.supply_nets(mesh.parse_currents(LOG), COLUMNS, ROWS)
    assert vdd.event == pytest.approx(4.09e-7)
    assert vdd.selected == pytest.approx(5.059e-6)
    assert vss.selected == 0.0
    assert (vdd.column_width, vdd.row_width) == (3.0, 1.4)


def test_counting_below_idle_fails():
    log = LOG.replace("vdd_counting = -4.5e-07", "vdd_counting = -2.0e-08")
    with pytest.raises(mesh.MeshError):
        mesh.supply_nets(mesh.parse_currents(log), COLUMNS, ROWS)


# NETLIST

def test_three_by_three_mesh_has_every_segment_and_load():
    nets = mesh.supply_nets(mesh.parse_currents(LOG), COLUMNS, ROWS)
    text = mesh.netlist(nets, 22.0, 21.0, rows=3, columns=3)
    for tag in ("vdd", "vss"):
        resistors = [line for line in text.splitlines() if re.match(rf"R[xy]{tag}_", line)]
        # 3 x 3 nodes, each joined right and up, plus the left and bottom edges
        assert len(resistors) == 2 * 9 + 3 + 3
        assert sum(f"{tag}_ring" in line for line in resistors) == 12
    assert "Rxvdd_1_2 vdd_1_2 vdd_ring sky130_fd_pr__res_generic_m4 w=1.4 l=22.0" in text
    assert "Ryvss_0_1 vss_0_1 vss_1_1 sky130_fd_pr__res_generic_m5 w=3.0 l=21.0" in text


def test_follower_current_only_in_the_middle_row_and_vss_enters_its_node():
    nets = mesh.supply_nets(mesh.parse_currents(LOG), COLUMNS, ROWS)
    text = mesh.netlist(nets, 22.0, 21.0, rows=3, columns=3)
    middle = re.search(r"^Ivdd_1_0 vdd_1_0 0 \{\S+ \+ select\*(\S+) \+", text, re.MULTILINE)
    edge = re.search(r"^Ivdd_0_0 vdd_0_0 0 \{\S+ \+ select\*(\S+) \+", text, re.MULTILINE)
    assert float(middle.group(1)) == pytest.approx(5.059e-6)
    assert float(edge.group(1)) == 0.0
    assert re.search(r"^Ivss_2_2 0 vss_2_2 ", text, re.MULTILINE)


def test_only_the_middle_column_takes_the_bright_rate():
    nets = mesh.supply_nets(mesh.parse_currents(LOG), COLUMNS, ROWS)
    text = mesh.netlist(nets, 22.0, 21.0, rows=3, columns=3)
    bright = [line.split()[0] for line in text.splitlines() if "(rate + bright)" in line]
    assert sorted(bright) == sorted(f"I{tag}_{row}_1" for tag in ("vdd", "vss") for row in range(3))


# SOLUTION

RAW = """Title: mesh
Plotname: Operating Point
No. Variables: 4
No. Points: 1
Variables:
	0	v(vdd_0_0)	voltage
	1	v(vdd_0_1)	voltage
	2	v(vss_0_0)	voltage
	3	v(vss_0_1)	voltage
Values:
 0	{}
	{}
	{}
	{}
"""


def raw(tmp_path, values):
    path = tmp_path / "mesh.raw"
    path.write_text(RAW.format(*values))
    return path


@pytest.mark.parametrize("values, vdd, vss", [
    ((-3e-4, -7e-4, 2e-4, 6e-4), 7e-4, 6e-4),
    ((-7e-4, -3e-4, 6e-4, 2e-4), 7e-4, 6e-4),
])
def test_worst_node_is_found_in_either_order(tmp_path, values, vdd, vss):
    levels = mesh.read_raw(raw(tmp_path, values))
    assert mesh.worst(levels, "vdd", 2) == pytest.approx(vdd)
    assert mesh.worst(levels, "vss", 2) == pytest.approx(vss)


def test_a_solution_short_of_nodes_fails(tmp_path):
    levels = mesh.read_raw(raw(tmp_path, (-3e-4, -7e-4, 2e-4, 6e-4)))
    with pytest.raises(mesh.MeshError):
        mesh.worst(levels, "vdd", 3)


def test_a_truncated_raw_file_fails(tmp_path):
    path = raw(tmp_path, (-3e-4, -7e-4, 2e-4, 6e-4))
    path.write_text(path.read_text().rsplit("\n", 3)[0])
    with pytest.raises(mesh.MeshError):
        mesh.read_raw(path)


def test_the_drawing_gives_the_mesh_tables():
    pitch_x, pitch_y, columns, rows = mesh.drawing()
    assert (pitch_x, pitch_y) == (22.0, 21.0)
    assert set(columns) == set(rows) == {"VDD", "VSS"}
