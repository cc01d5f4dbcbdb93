import pathlib
import re
import sys

import klayout.db as db
import pytest

from char import libread

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))

import lef  # noqa: E402
import psc12  # noqa: E402
import psc4  # noqa: E402
import psc_x1  # noqa: E402
from rowcell import Rules  # noqa: E402
from conftest import without_layer  # noqa: E402

CORNERS = ("typ_1p20V_25C", "slow_1p08V_125C", "fast_1p32V_m40C")


@pytest.fixture(scope="module")
def rules():
    return Rules()


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    folder = tmp_path_factory.mktemp("arrays")
    paths = {"psc_x1": folder / "psc_x1.gds", "psc4_x1": folder / "psc4_x1.gds",
             "psc12_array": folder / "psc12_array.gds"}
    psc_x1.build().write(paths["psc_x1"])
    psc4.build().write(paths["psc4_x1"])
    psc12.build().write(paths["psc12_array"])
    return paths


def view_of(path, name, block=False):
    return lef.abstract(path, ROOT / "cells" / f"{name}.cdl", name, block=block)


def labels(path, name, rules):
    layout = db.Layout()
    layout.read(str(path))
    cell = layout.cell(name)
    found = []
    for layer in rules.layers:
        if layer.endswith(".text"):
            for shape in cell.shapes(layout.layer(*rules.layers[layer])).each():
                if shape.is_text():
                    found.append((shape.text.string, layer))
    return found


# every PSC of an array on its input and output

@pytest.mark.parametrize("name, count", [("psc4_x1", 4), ("psc12_array", 12)])
def test_array_pins_reach_every_psc(drawn, name, count):
    single = view_of(drawn["psc_x1"], "psc_x1")["antennas"]
    antennas = view_of(drawn[name], name)["antennas"]
    assert antennas["A"]["gate"] == pytest.approx(count * single["A"]["gate"], rel=1e-6)
    assert antennas["X"]["diffusion"] == pytest.approx(count * single["X"]["diffusion"], rel=1e-6)


def test_psc4_without_via1_reaches_one_psc(drawn, tmp_path, rules):
    path = without_layer(drawn["psc4_x1"], tmp_path / "cut.gds", rules.layers["Via1.drawing"])
    single = view_of(drawn["psc_x1"], "psc_x1")["antennas"]
    antennas = view_of(path, "psc4_x1")["antennas"]
    assert antennas["A"]["gate"] == pytest.approx(single["A"]["gate"], rel=1e-6)
    assert antennas["X"]["diffusion"] == pytest.approx(single["X"]["diffusion"], rel=1e-6)


@pytest.mark.parametrize("name", ["psc4_x1", "psc12_array"])
def test_one_n1_label_in_the_top_cell(drawn, rules, name):
    found = [text for text, _ in labels(drawn[name], name, rules)]
    assert found.count("n1") == 1


def test_psc12_labels_its_pins_once_on_upper_metal(drawn, rules):
    found = labels(drawn["psc12_array"], "psc12_array", rules)
    assert sorted(text for text, layer in found if text != "n1") == ["A", "VDD", "VDD", "VSS", "VSS", "X"]
    assert {layer for text, layer in found if text in ("VDD", "VSS")} == {"Metal4.text"}
    assert {layer for text, layer in found if text in ("A", "X")} == {"Metal2.text"}


# supplies of the macro

def rail(view, y):
    """the full-width Metal1 rail of the rows at y um, in the view's database units"""
    dbu = view["dbu"]
    half = 0.22
    return db.Region(db.Box(round(psc12.MARGIN_X / dbu), round((y - half) / dbu),
                            round((view["width"] - psc12.MARGIN_X) / dbu), round((y + half) / dbu)))


def test_psc12_stripes_join_every_rail_of_their_net(drawn):
    view = view_of(drawn["psc12_array"], "psc12_array", block=True)
    bottom, height = psc12.MARGIN_Y, 3.78
    heights = {"VSS": (bottom, bottom + 2 * height), "VDD": (bottom + height, bottom + 3 * height)}
    for net, other in (("VSS", "VDD"), ("VDD", "VSS")):
        metal = db.Region()
        for box in view["joined"][net]["Metal1"]:
            metal.insert(box)
        for y in heights[net]:
            assert (rail(view, y) - metal).is_empty(), (net, y)
        for y in heights[other]:
            assert (rail(view, y) & metal).is_empty(), (net, y)
        stripes = [x for stripe_net, x in psc12.STRIPES if stripe_net == net]
        assert len(view["joined"][net]["Metal4"]) == len(stripes)


def test_psc12_without_via3_leaves_the_stripes_alone(drawn, tmp_path, rules):
    path = without_layer(drawn["psc12_array"], tmp_path / "cut.gds", rules.layers["Via3.drawing"])
    view = view_of(path, "psc12_array", block=True)
    for net in ("VDD", "VSS"):
        assert set(view["joined"][net]) == {"Metal4"}


def test_psc12_boundary_holds_every_shape(drawn, rules):
    layout = db.Layout()
    layout.read(str(drawn["psc12_array"]))
    cell = layout.cell("psc12_array")
    boundaries = db.Region(cell.begin_shapes_rec(layout.layer(*rules.layers["prBoundary.boundary"])))
    assert boundaries.count() == 1
    boundary = boundaries.bbox()
    for layer in rules.layers:
        if layer.endswith(".text") or layer == "prBoundary.boundary":
            continue
        shapes = db.Region(cell.begin_shapes_rec(layout.layer(*rules.layers[layer])))
        assert (shapes - db.Region(boundary)).is_empty(), layer


# LEF of a macro

def test_block_lef_has_no_site_and_no_abutment(drawn, rules):
    text = lef.write(view_of(drawn["psc12_array"], "psc12_array", block=True), rules.row["site"], "psc12_array.gds")
    assert "  CLASS BLOCK ;" in text
    assert "SITE" not in text and "ABUTMENT" not in text
    assert re.search(r"PIN VDD\n.*?LAYER Metal4 ;", text, re.S)


def test_row_lef_keeps_site_and_abutment(drawn, rules):
    text = lef.write(view_of(drawn["psc4_x1"], "psc4_x1"), rules.row["site"], "psc4_x1.gds")
    assert "  CLASS CORE ;" in text and "  SITE CoreSite ;" in text
    assert text.count("SHAPE ABUTMENT ;") == 2


def test_committed_block_lef_is_class_block():
    text = (ROOT / "lef" / "psc12_array.lef").read_text()
    assert "  CLASS BLOCK ;" in text and "SITE" not in text


# Liberty of the arrays against psc_x1

def library(corner):
    return libread.read(ROOT / "lib" / f"psmon_{corner}.lib")


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("name, count", [("psc4_x1", 4), ("psc12_array", 12)])
def test_array_leakage_is_the_sum_of_its_pscs(corner, name, count):
    cells = library(corner)
    single = libread.cell(cells, "psc_x1").number("cell_leakage_power")
    assert libread.cell(cells, name).number("cell_leakage_power") == pytest.approx(count * single, rel=0.02)


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("name, count", [("psc4_x1", 4), ("psc12_array", 12)])
def test_array_input_capacitance_is_its_gates_and_strap(corner, name, count):
    cells = library(corner)
    single = libread.pin(libread.cell(cells, "psc_x1"), "A").number("capacitance")
    total = libread.pin(libread.cell(cells, name), "A").number("capacitance")
    # the Metal2 strap adds a few percent of wire to the gates
    assert count * single <= total <= 1.15 * count * single
