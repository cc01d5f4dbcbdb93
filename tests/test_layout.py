import pathlib
import re
import sys

import klayout.db as db
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "layout"
sys.path.insert(0, str(ROOT / "layout"))

import dly  # noqa: E402
import lef  # noqa: E402
import psc_x1  # noqa: E402
import srcap  # noqa: E402
from rowcell import RowCell, Rules, series_gates  # noqa: E402
from conftest import without_layer  # noqa: E402


@pytest.fixture(scope="module")
def rules():
    return Rules()


@pytest.fixture(scope="module")
def psc_gds(tmp_path_factory):
    path = tmp_path_factory.mktemp("psc") / "psc_x1.gds"
    psc_x1.build().write(path)
    return path


@pytest.fixture(scope="module")
def srcap_gds(tmp_path_factory):
    path = tmp_path_factory.mktemp("srcap") / "srcap_x1.gds"
    srcap.build().write(path)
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


def test_series_gates_meet_in_one_bar_beyond_the_end_cap(rules):
    cell = RowCell("probe", 10, rules)
    gates = series_gates(rules, 1.0, 0.5, 3)
    assert gates[1][0] - gates[0][1] == pytest.approx(rules["Gat.b"])
    bar = cell.joined_gates(gates, (1.0, 1.15), "top")
    assert bar == pytest.approx((1.0, 1.15 + rules["Gat.c"], gates[-1][1], 1.15 + rules["Gat.c"] + rules["Gat.a"]))
    poly = db.Region(cell.cell.begin_shapes_rec(cell.layer("GatPoly.drawing"))).merged()
    assert poly.count() == 1
    assert poly.bbox().bottom == round((1.0 - rules["Gat.c"]) * 1000)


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


@pytest.mark.parametrize("name", sorted(dly.VARIANTS))
def test_dly_pins_cover_tracks(tmp_path, rules, name):
    cell = dly.build(name)
    for net in ("A", "X"):
        box = cell.pins[net][0]
        assert dly.covers_track(box[0], box[2], rules.row["metal2_pitch"]), net


def test_srcap_pins_cover_tracks(rules):
    cell = srcap.build()
    for net in ("S", "RESET_B", "Q"):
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


def test_srcap_width_is_whole_sites(srcap_gds, rules):
    layout = db.Layout()
    layout.read(str(srcap_gds))
    top = layout.cell("srcap_x1")
    boundary = db.Region(top.begin_shapes_rec(layout.layer(*rules.layers["prBoundary.boundary"]))).bbox()
    site = round(rules.row["site_width"] * 1000)
    assert boundary.width() % site == 0
    assert boundary.width() // site <= 10


def test_srcap_nmos_gates_fit_between_substrate_psd_and_nwell(srcap_gds, rules):
    layout = db.Layout()
    layout.read(str(srcap_gds))
    top = layout.cell("srcap_x1")

    def region(name):
        return db.Region(top.begin_shapes_rec(layout.layer(*rules.layers[name])))

    gates = (region("Activ.drawing") & region("GatPoly.drawing")) - region("pSD.drawing")
    low = round((rules.row["substrate_psd_half_height"] + rules["pSD.j"]) * 1000)
    high = round((rules.row["nwell_bottom"] - rules["NW.d"]) * 1000)
    assert gates.count() == 7
    for gate in gates.each():
        assert low <= gate.bbox().bottom and gate.bbox().top <= high


def test_psc_labels_the_inverter1_node(psc_gds, rules):
    layout = db.Layout()
    layout.read(str(psc_gds))
    top = layout.cell("psc_x1")
    texts = [shape.text.string for shape in top.each_shape(layout.layer(*rules.layers["Metal1.text"]))]
    assert "n1" in texts


# psc_x1 sizes

PSC_SIZES = [
    ("adopted", psc_x1.SIZES),
    ("paper", {"nmos1": {"width": 6.0, "fingers": 8}, "pmos1": {"width": 0.15, "length": 1.0, "stack": 1},
               "pmos2": {"width": 6.0, "fingers": 5}, "nmos2": {"width": 0.15, "length": 6.0, "stack": 1}}),
    ("stacked_nmos2", {"nmos1": {"width": 0.75, "fingers": 1}, "pmos1": {"width": 0.15, "length": 4.0, "stack": 1},
                       "pmos2": {"width": 2.4, "fingers": 2}, "nmos2": {"width": 0.15, "length": 2.0, "stack": 2}}),
    ("wide_channels", {"nmos1": {"width": 3.0, "fingers": 4}, "pmos1": {"width": 0.2, "length": 2.0, "stack": 2},
                       "pmos2": {"width": 3.6, "fingers": 3}, "nmos2": {"width": 0.2, "length": 4.0, "stack": 1}}),
    ("long_stacks", {"nmos1": {"width": 1.5, "fingers": 2}, "pmos1": {"width": 0.15, "length": 3.0, "stack": 2},
                     "pmos2": {"width": 1.2, "fingers": 1}, "nmos2": {"width": 0.15, "length": 1.5, "stack": 4}}),
]


@pytest.mark.parametrize("sizes", [sizes for _, sizes in PSC_SIZES], ids=[name for name, _ in PSC_SIZES])
def test_psc_boundary_is_its_sites(sizes, rules):
    cell = psc_x1.build(sizes)
    boundary = db.Region(cell.cell.begin_shapes_rec(cell.layer("prBoundary.boundary"))).bbox()
    assert cell.sites <= psc_x1.MAX_SITES
    assert boundary.width() == round(cell.sites * rules.row["site_width"] * 1000)


@pytest.mark.parametrize("device, sizes, message", [
    ("nmos1", {"width": 0.8, "fingers": 1}, "finger"),
    ("pmos2", {"width": 2.6, "fingers": 2}, "finger"),
    ("nmos1", {"width": 1.0, "fingers": 3}, "grid"),
    ("nmos2", {"width": 0.15, "length": 6.0, "stack": 4}, "sites"),
])
def test_psc_refuses_sizes_it_cannot_draw(device, sizes, message):
    with pytest.raises(ValueError, match=message):
        psc_x1.build(dict(psc_x1.SIZES, **{device: sizes}))


@pytest.mark.parametrize("device, inverter, first, second", [
    ("nmos1", "inverter1", {"width": 1.5, "fingers": 2}, {"width": 3.0, "fingers": 4}),
    ("nmos1", "inverter1", {"width": 3.0, "fingers": 4}, {"width": 1.5, "fingers": 2}),
    ("pmos2", "inverter2", {"width": 1.2, "fingers": 1}, {"width": 3.6, "fingers": 3}),
    ("pmos2", "inverter2", {"width": 3.6, "fingers": 3}, {"width": 1.2, "fingers": 1}),
])
def test_psc_sensitive_areas_follow_the_sensitive_device(device, inverter, first, second):
    before, after = (psc_x1.sensitive_areas(dict(psc_x1.SIZES, **{device: sizes})) for sizes in (first, second))
    other = "inverter2" if inverter == "inverter1" else "inverter1"
    assert (after[inverter] > before[inverter]) == (second["width"] > first["width"])
    assert (after[inverter] < before[inverter]) == (second["width"] < first["width"])
    assert after[other] == before[other]


def test_psc_sensitive_areas_count_drain_columns_whole(rules):
    areas = psc_x1.sensitive_areas()
    assert areas["inverter1"] == pytest.approx(drain_columns(psc_x1.SIZES["nmos1"], rules))
    assert areas["inverter2"] == pytest.approx(drain_columns(psc_x1.SIZES["pmos2"], rules))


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


# antenna data

KIT_MACRO = re.compile(r"^MACRO (\S+)\n(.*?)^END \1$", re.M | re.S)
KIT_PIN = re.compile(r"^  PIN (\S+)\n(.*?)^  END \1$", re.M | re.S)
KIT_RECT = re.compile(r"RECT (\S+) (\S+) (\S+) (\S+) ;")


def layer_regions(layout, cell, rules):
    return [db.Region(cell.begin_shapes_rec(layout.layer(*rules.layers[name])))
            for name in ("Metal1.drawing", "Cont.drawing", "GatPoly.drawing", "Activ.drawing")]


def drain_columns(device, rules):
    """Activ of the drain columns of a fingered device that starts and ends on its source where it can;
    an odd count leaves one drain on an edge column. Fingers at least as wide as a contact pad."""
    between = 2 * rules["Cnt.f"] + rules["Cnt.a"]
    edge = rules["Cnt.c"] + rules["Cnt.a"] + rules["Cnt.f"]
    fingers = device["fingers"]
    edges = fingers % 2
    inner = (fingers + 1) // 2 - edges
    return device["width"] / fingers * (inner * between + edges * edge)


def psc_hand_figures(rules):
    nmos1, pmos1, pmos2, nmos2 = (psc_x1.SIZES[device] for device in ("nmos1", "pmos1", "pmos2", "nmos2"))
    gate = nmos1["width"] * 0.13 + pmos1["stack"] * pmos1["width"] * pmos1["length"]

    # X reaches the PMOS2 drains and the NMOS2 end pad with the strip between pad and gate
    pad = rules["Cnt.a"] + 2 * rules["Cnt.c"]
    drain = drain_columns(pmos2, rules) + pad * pad + rules["Gat.d"] * nmos2["width"]
    return gate, drain


def test_psc_antenna_matches_the_hand_figures(psc_gds, rules):
    gate, drain = psc_hand_figures(rules)
    view = lef.abstract(psc_gds, ROOT / "cells" / "psc_x1.cdl", "psc_x1")
    assert view["antennas"]["A"] == {"gate": pytest.approx(gate, abs=1e-4), "diffusion": 0}
    assert view["antennas"]["X"] == {"gate": 0, "diffusion": pytest.approx(drain, abs=1e-4)}


@pytest.mark.parametrize("name", sorted(dly.VARIANTS))
def test_dly_antenna_matches_the_schematic(tmp_path, name):
    path = dly.build(name).write(tmp_path / f"{name}.gds")
    view = lef.abstract(path, ROOT / "cells" / f"{name}.cdl", name)
    assert view["antennas"]["A"]["gate"] == pytest.approx((0.2 + 0.3) * 0.13, abs=1e-4)
    assert view["antennas"]["X"]["diffusion"] > 0
    assert view["antennas"]["X"]["gate"] == 0


def test_srcap_inputs_reach_both_fingers(srcap_gds):
    view = lef.abstract(srcap_gds, ROOT / "cells" / "srcap_x1.cdl", "srcap_x1")
    widths = srcap.WIDTHS
    assert view["antennas"]["S"]["gate"] == pytest.approx((widths["MNS"] + widths["MPS"]) * 0.13, abs=1e-4)
    assert view["antennas"]["RESET_B"]["gate"] == pytest.approx((widths["MNR"] + widths["MPR"]) * 0.13, abs=1e-4)
    assert view["antennas"]["Q"]["diffusion"] > 0


def test_lef_writes_antenna_data_in_the_kit_form(psc_gds, rules):
    view = lef.abstract(psc_gds, ROOT / "cells" / "psc_x1.cdl", "psc_x1")
    text = lef.write(view, "CoreSite", "psc_x1.gds")
    pin_a = KIT_PIN.search(text[text.index("  PIN A"):]).group(2)
    gate, drain = psc_hand_figures(rules)
    assert f"    ANTENNAMODEL OXIDE1 ;\n      ANTENNAGATEAREA {lef.number(gate, 4)} LAYER Metal1 ;\n" in pin_a
    assert "ANTENNADIFFAREA" not in pin_a
    pin_x = KIT_PIN.search(text[text.index("  PIN X"):]).group(2)
    assert f"    ANTENNADIFFAREA {lef.number(drain, 4)} LAYER Metal1 ;\n" in pin_x
    assert "ANTENNAGATEAREA" not in pin_x
    for power in ("VDD", "VSS"):
        assert "ANTENNA" not in KIT_PIN.search(text[text.index(f"  PIN {power}"):]).group(2)


def test_antenna_reproduces_every_kit_figure(kit, rules):
    layout = db.Layout()
    layout.read(str(kit["gds"]))
    checked = 0
    for macro in KIT_MACRO.finditer(kit["cell_lef"].read_text()):
        cell = layout.cell(macro.group(1))
        assert cell is not None, macro.group(1)
        regions = layer_regions(layout, cell, rules)
        for pin in KIT_PIN.finditer(macro.group(2)):
            body = pin.group(2)
            expected = {kind: float(value) for kind, value in
                        re.findall(r"ANTENNA(GATE|DIFF)AREA (\S+) LAYER Metal1", body)}
            if not expected:
                continue
            start = db.Region()
            port = body[body.index("PORT"):]
            for rect in KIT_RECT.findall(port[:port.index("END")]):
                start.insert(db.Box(*[round(float(value) * 1000) for value in rect]))
            gate, drain = (area * 1e-6 for area in lef.antenna(*regions, start))
            assert gate == pytest.approx(expected.get("GATE", 0), abs=1e-4), (macro.group(1), pin.group(1))
            assert drain == pytest.approx(expected.get("DIFF", 0), abs=1e-4), (macro.group(1), pin.group(1))
            checked += 1
    assert checked > 250


@pytest.mark.parametrize("layer, message", [
    ("Cont.drawing", "output X reaches no diffusion"),
    ("GatPoly.drawing", "input A reaches no gate"),
])
def test_lef_refuses_a_layout_with_a_pin_cut_off(psc_gds, tmp_path, rules, layer, message):
    path = without_layer(psc_gds, tmp_path / "garbled.gds", rules.layers[layer])
    with pytest.raises(ValueError, match=message):
        lef.abstract(path, ROOT / "cells" / "psc_x1.cdl", "psc_x1")


def test_lef_refuses_an_output_that_reaches_no_drain(tmp_path, rules):
    cell = RowCell("open", 4, rules)
    cell.metal(0.40, 1.50, 0.60, 2.00)
    cell.pin("X", 0.40, 1.50, 0.60, 2.00)
    path = cell.write(tmp_path / "open.gds")
    schematic = tmp_path / "open.cdl"
    schematic.write_text(".SUBCKT open X VDD VSS\n*.PININFO X:O VDD:B VSS:B\n.ENDS\n")
    with pytest.raises(ValueError, match="output X reaches no diffusion"):
        lef.abstract(path, schematic, "open")
