"""Thick-oxide area rules of the kit that the sign-off deck does not make.

diff/tap.22: HVI encloses the diffusion and taps that it holds by 0.18 um.
diff/tap.23: HVI stands 0.18 um from the diffusion and taps outside it.
No diffusion or tap straddles an HVI edge. Each rule is measured on the drawn
pixel and on its abutted 2 by 2 array, as the layout script writes them.
"""
import importlib.util
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
RULE_NM = 180  # diff/tap.22 and diff/tap.23, 0.18 um


def load_layout_script():
    spec = importlib.util.spec_from_file_location("pixel_layout", ROOT / "layout" / "pixel.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def layers(path, numbers):
    """HVI and diffusion with taps, merged, from one drawing."""
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cell()

    def region(key):
        return db.Region(top.begin_shapes_rec(layout.layer(*numbers[key]))).merged()

    hvi = region("hvi")
    difftap = (region("diff") + region("tap")).merged()
    # an empty layer would let every rule below hold trivially
    assert not hvi.is_empty() and not difftap.is_empty()
    return hvi, difftap


@pytest.fixture(scope="module")
def drawings(tmp_path_factory):
    folder = tmp_path_factory.mktemp("gds")
    script = load_layout_script()
    canvas, _ = script.build()
    paths = {"pixel": folder / "pixel.gds", "array": folder / "array.gds"}
    canvas.write(str(paths["pixel"]))
    canvas.write_array(str(paths["array"]), 2, 2)
    return {name: layers(path, script.LAYERS) for name, path in paths.items()}


def where(pairs):
    return [str(pair.bbox().center().to_dtype(0.001)) for pair in pairs.each()]


@pytest.mark.parametrize("name", ["pixel", "array"])
def test_thick_oxide_areas_stand_clear_of_diffusion_outside_them(drawings, name):
    hvi, difftap = drawings[name]
    outside = difftap.not_interacting(hvi)
    assert not outside.is_empty()
    found = hvi.separation_check(outside, RULE_NM)
    assert found.count() == 0, where(found)


@pytest.mark.parametrize("name", ["pixel", "array"])
def test_thick_oxide_areas_enclose_their_diffusion(drawings, name):
    hvi, difftap = drawings[name]
    inside = difftap.inside(hvi)
    assert not inside.is_empty()
    found = hvi.enclosing_check(inside, RULE_NM)
    assert found.count() == 0, where(found)


@pytest.mark.parametrize("name", ["pixel", "array"])
def test_no_diffusion_straddles_a_thick_oxide_edge(drawings, name):
    hvi, difftap = drawings[name]
    straddling = difftap.interacting(hvi) - difftap.inside(hvi)
    assert straddling.is_empty(), [str(polygon.bbox().to_dtype(0.001)) for polygon in straddling.each()]
