import pathlib
import sys

import klayout.db as db
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "layout"
sys.path.insert(0, str(ROOT / "layout"))

import dly  # noqa: E402
import lef  # noqa: E402
import psc_x1  # noqa: E402
from rowcell import RowCell, Rules  # noqa: E402


@pytest.fixture(scope="module")
def rules():
    return Rules()


@pytest.fixture(scope="module")
def psc_gds(tmp_path_factory):
    path = tmp_path_factory.mktemp("psc") / "psc_x1.gds"
    psc_x1.build().write(path)
    return path


# grid and device guards

def test_box_on_grid_is_drawn(rules):
    cell = RowCell("probe", 2, rules)
    assert cell.box("Metal1.drawing", 0.30, 1.00, 0.46, 1.30) == (0.30, 1.00, 0.46, 1.30)


def test_box_one_nanometre_off_grid_is_refused(rules):
    cell = RowCell("probe", 2, rules)
    with pytest.raises(ValueError, match="grid"):
        cell.box("Metal1.drawing", 0.301, 1.00, 0.46, 1.30)


def test_empty_box_is_refused(rules):
    cell = RowCell("probe", 2, rules)
    with pytest.raises(ValueError, match="empty"):
        cell.box("Metal1.drawing", 0.30, 1.00, 0.30, 1.30)


def test_strip_refuses_a_channel_as_wide_as_its_pad(rules):
    cell = RowCell("probe", 20, rules)
    cell.strip(0.30, 1.0, 0.29, 1.0)
    with pytest.raises(ValueError, match="strip"):
        cell.strip(0.30, 2.5, 0.30, 1.0)


def test_contact_stack_needs_one_contact_of_room(rules):
    cell = RowCell("probe", 2, rules)
    assert cell.contact_stack(0.5, 1.0, 1.16) == (1.0, 1.16)
    with pytest.raises(ValueError, match="no room"):
        cell.contact_stack(0.5, 1.0, 1.155)


def test_contact_stack_fills_the_span(rules):
    cell = RowCell("probe", 2, rules)
    low, high = cell.contact_stack(0.5, 2.17, 3.23)
    assert round((high - low + 0.18) / 0.34) == 3


# Metal2 track cover

@pytest.mark.parametrize("low, high, expected", [
    (0.375, 0.585, True),
    (0.380, 0.585, False),
    (0.375, 0.580, False),
    (3.71, 4.01, True),
])
def test_track_cover(low, high, expected):
    assert dly.covers_track(low, high, 0.48) is expected


def test_dly2_pins_cover_tracks(tmp_path, rules):
    cell = dly.build("dly2_x1")
    for net in ("A", "X"):
        box = cell.pins[net][0]
        assert dly.covers_track(box[0], box[2], rules.row["metal2_pitch"]), net


# row frame

def test_psc_frame_follows_row_record(psc_gds, rules):
    layout = db.Layout()
    layout.read(str(psc_gds))
    top = layout.cell("psc_x1")
    row = rules.row
    boundary = db.Region(top.begin_shapes_rec(layout.layer(*rules.layers["prBoundary.boundary"]))).bbox()
    assert boundary.width() % round(row["site_width"] * 1000) == 0
    assert boundary.height() == round(row["height"] * 1000)
    well = db.Region(top.begin_shapes_rec(layout.layer(*rules.layers["NWell.drawing"]))).bbox()
    assert (well.bottom, well.top) == (round(row["nwell_bottom"] * 1000), round(row["nwell_top"] * 1000))
    assert well.left == -round(row["nwell_overhang"] * 1000)


def test_psc_labels_the_inverter1_node(psc_gds, rules):
    layout = db.Layout()
    layout.read(str(psc_gds))
    top = layout.cell("psc_x1")
    texts = [shape.text.string for shape in top.each_shape(layout.layer(*rules.layers["Metal1.text"]))]
    assert "n1" in texts


# LEF writer

def test_lef_pins_follow_the_subckt_order(psc_gds):
    view = lef.abstract(psc_gds, ROOT / "cells" / "psc_x1.cdl", "psc_x1")
    assert list(view["pins"]) == ["X", "A", "VDD", "VSS"]
    assert "n1" not in view["pins"]
    assert view["obstruction"]


@pytest.mark.parametrize("case, message", [
    ("no_pininfo.cdl", "PININFO"),
    ("pininfo_mismatch.cdl", "differ"),
    ("unknown_direction.cdl", "direction"),
    ("other_cell.cdl", "no subcircuit"),
])
def test_lef_refuses_a_garbled_schematic(psc_gds, case, message):
    with pytest.raises(ValueError, match=message):
        lef.abstract(psc_gds, CASES / case, "psc_x1")


def test_lef_refuses_a_missing_schematic(psc_gds):
    with pytest.raises(FileNotFoundError):
        lef.abstract(psc_gds, CASES / "absent.cdl", "psc_x1")


def test_lef_refuses_a_pin_without_a_label(tmp_path, rules):
    cell = RowCell("bare", 4, rules)
    cell.metal(0.40, 1.50, 0.60, 2.00)
    cell.box("Metal1.pin", 0.40, 1.50, 0.60, 2.00)
    path = cell.write(tmp_path / "bare.gds")
    schematic = tmp_path / "bare.cdl"
    schematic.write_text(".SUBCKT bare A VDD VSS\n*.PININFO A:I VDD:B VSS:B\n.ENDS\n")
    with pytest.raises(ValueError, match="pin A has no label"):
        lef.abstract(path, schematic, "bare")


def test_lef_refuses_a_label_off_its_pin(tmp_path, rules):
    cell = RowCell("stray", 4, rules)
    cell.metal(0.40, 1.50, 0.60, 2.00)
    cell.box("Metal1.pin", 0.40, 1.50, 0.60, 2.00)
    cell.label("Metal1.text", "A", 1.20, 1.75)
    path = cell.write(tmp_path / "stray.gds")
    schematic = tmp_path / "stray.cdl"
    schematic.write_text(".SUBCKT stray A VDD VSS\n*.PININFO A:I VDD:B VSS:B\n.ENDS\n")
    with pytest.raises(ValueError, match="on no pin shape"):
        lef.abstract(path, schematic, "stray")


def test_lef_refuses_a_missing_cell(psc_gds):
    with pytest.raises(ValueError, match="no cell"):
        lef.abstract(psc_gds, ROOT / "cells" / "psc_x1.cdl", "dly2_x1")
