import klayout.db as db
import pytest

from conftest import CASES, compare, row_edit

GDS_KEYS = ["nwell_bottom", "nwell_top", "nwell_overhang", "substrate_psd_half_height",
            "pmos_psd_bottom", "pmos_psd_top", "psd_overhang", "rail_contact_offset"]
PITCH_KEYS = ["metal1_pitch", "metal1_offset", "metal2_pitch", "metal2_offset"]


@pytest.fixture(scope="module")
def kit_layout(kit):
    return compare.load_layout(kit["gds"])


@pytest.fixture(scope="module")
def kit_cells(table, kit_layout):
    return [cell.name for cell in compare.row_cells(table, kit_layout)]


@pytest.fixture(scope="module")
def core_macros(kit):
    library = compare.read_lef(kit["cell_lef"])
    return [macro.name for macro in library.children("MACRO")
            if any(tokens[1].upper() == "CORE" for tokens in macro.find("CLASS"))]


def reported_cells(mismatches):
    return {mismatch.split(":")[0].split()[0] for mismatch in mismatches}


# kit agreement

def test_kit_lefs_agree(table, kit):
    assert compare.compare_row_lef(table, kit["tech_lef"], kit["cell_lef"]) == []


def test_kit_gds_agrees(table, kit_layout, kit_cells):
    assert len(kit_cells) > 0
    assert compare.compare_row_gds(table, kit_layout) == []


# row record changes against the kit LEFs

@pytest.mark.parametrize("direction", [1, -1], ids=["above", "below"])
def test_rail_width_off(table_copy, table, kit, core_macros, direction):
    path = table_copy(row_edit("rail_width", table["row"]["rail_width"] + direction * 0.005))
    mismatches = compare.compare_row_lef(compare.load_table(path), kit["tech_lef"], kit["cell_lef"])
    widths = [mismatch for mismatch in mismatches if " rail width: " in mismatch]
    assert len(widths) == 2 * len(core_macros) == len(mismatches)
    assert reported_cells(widths) == set(core_macros)


@pytest.mark.parametrize("direction", [1, -1], ids=["above", "below"])
@pytest.mark.parametrize("key", PITCH_KEYS)
def test_pitch_or_offset_off(table_copy, table, kit, key, direction):
    value = table["row"][key] + direction * 0.005
    path = table_copy(row_edit(key, value))
    mismatches = compare.compare_row_lef(compare.load_table(path), kit["tech_lef"], kit["cell_lef"])
    layer, quantity = key.split("_")
    assert mismatches == [f"{layer.capitalize()} {quantity}: kit {compare.fmt(table['row'][key])}, "
                          f"row {compare.fmt(value)}"]


@pytest.mark.parametrize("key, label", [("site_width", "width"), ("height", "height")])
def test_site_size_off(table_copy, table, kit, key, label):
    path = table_copy(row_edit(key, table["row"][key] + 0.005))
    mismatches = compare.compare_row_lef(compare.load_table(path), kit["tech_lef"], kit["cell_lef"])
    assert f"site {table['row']['site']} {label}: kit {compare.fmt(table['row'][key])}, " \
           f"row {compare.fmt(table['row'][key] + 0.005)}" in mismatches


def test_site_name_off(table_copy, kit):
    path = table_copy(("[row]", "site", 'site = "NokitSite"'))
    mismatches = compare.compare_row_lef(compare.load_table(path), kit["tech_lef"], kit["cell_lef"])
    assert mismatches[0].startswith("site NokitSite: not in the cell LEF")


# LEF excerpts

def excerpt(tmp_path, case, old=None, new=None, count=1):
    text = (CASES / case).read_text()
    if old is not None:
        assert text.count(old) == count, old
        text = text.replace(old, new)
    path = tmp_path / case
    path.write_text(text)
    return path


def test_excerpts_agree(table):
    assert compare.compare_row_lef(table, CASES / "tech_excerpt.lef", CASES / "cell_excerpt.lef") == []


@pytest.mark.parametrize("old, new, expected", [
    ("RECT 0 3.56 1.44 4 ;", "RECT 0 3.555 1.44 4 ;", ["sg13g2_inv_1 VDD rail width: kit 0.445, row 0.44",
                                                        "sg13g2_inv_1 VDD rail centre: kit 3.7775, row 3.78"]),
    ("RECT 0 3.56 1.44 4 ;", "RECT 0 3.565 1.44 4.005 ;", ["sg13g2_inv_1 VDD rail centre: kit 3.785, row 3.78"]),
    ("RECT 0 -0.22 1.44 0.22 ;", "RECT 0 -0.22 1.44 0.225 ;", ["sg13g2_inv_1 VSS rail width: kit 0.445, row 0.44",
                                                                "sg13g2_inv_1 VSS rail centre: kit 0.0025, row 0"]),
    ("RECT 0 -0.22 1.44 0.22 ;", "RECT 0 -0.22 1.445 0.22 ;",
     ["sg13g2_inv_1 VSS rail: runs from x 0 to 1.445, expected 0 to 1.44"]),
    ("RECT 0 -0.22 1.44 0.22 ;", "RECT 0 -0.22 1.2 0.22 ;",
     ["sg13g2_inv_1 VSS rail: 0 Metal1 RECTs span the cell width, expected 1"]),
    ("SIZE 0.48 BY 3.78 ;", "SIZE 0.485 BY 3.78 ;", ["site CoreSite width: kit 0.485, row 0.48"]),
    ("SIZE 1.44 BY 3.78 ;", "SIZE 1.44 BY 3.785 ;", ["sg13g2_inv_1 height: kit 3.785, row 3.78"]),
    ("SIZE 1.44 BY 3.78 ;", "SIZE 1.445 BY 3.78 ;",
     ["sg13g2_inv_1: width 1.445 is not a whole number of 0.48 sites",
      "sg13g2_inv_1 VDD rail: 0 Metal1 RECTs span the cell width, expected 1",
      "sg13g2_inv_1 VSS rail: 0 Metal1 RECTs span the cell width, expected 1"]),
    ("  SITE CoreSite ;", "  SITE OtherSite ;", ["sg13g2_inv_1: site OtherSite, row CoreSite"]),
])
def test_cell_excerpt_off(tmp_path, table, old, new, expected):
    cells = excerpt(tmp_path, "cell_excerpt.lef", old, new)
    assert compare.compare_row_lef(table, CASES / "tech_excerpt.lef", cells) == expected


@pytest.mark.parametrize("old, new, expected", [
    ("PITCH 0.42 ;", "PITCH 0.425 ;", "Metal1 pitch: kit 0.425, row 0.42"),
    ("PITCH 0.42 ;", "PITCH 0.415 ;", "Metal1 pitch: kit 0.415, row 0.42"),
    ("PITCH 0.48 ;", "PITCH 0.485 ;", "Metal2 pitch: kit 0.485, row 0.48"),
    ("PITCH 0.48 ;", "PITCH 0.475 ;", "Metal2 pitch: kit 0.475, row 0.48"),
    ("HORIZONTAL ;\n  PITCH 0.42 ;\n  OFFSET 0.0 ;", "HORIZONTAL ;\n  PITCH 0.42 ;\n  OFFSET 0.005 ;",
     "Metal1 offset: kit 0.005, row 0"),
    ("VERTICAL ;\n  PITCH 0.48 ;\n  OFFSET 0.0 ;", "VERTICAL ;\n  PITCH 0.48 ;\n  OFFSET 0.005 ;",
     "Metal2 offset: kit 0.005, row 0"),
    ("MANUFACTURINGGRID 0.005 ;", "MANUFACTURINGGRID 0.001 ;", "manufacturing grid: kit 0.001, table 0.005"),
])
def test_tech_excerpt_off(tmp_path, table, old, new, expected):
    tech = excerpt(tmp_path, "tech_excerpt.lef", old, new)
    assert compare.compare_row_lef(table, tech, CASES / "cell_excerpt.lef") == [expected]


def test_rail_end_exception_hides_nothing_else(tmp_path, table):
    text = (CASES / "cell_excerpt.lef").read_text().replace("sg13g2_inv_1", "sg13g2_nor3_2")
    text = text.replace("SIZE 1.44 BY 3.78", "SIZE 4.32 BY 3.78").replace("RECT 0 3.56 1.44 4", "RECT 0 3.56 4.32 4")
    path = tmp_path / "nor3_2.lef"
    path.write_text(text.replace("RECT 0 -0.22 1.44 0.22", "RECT 0 -0.22 4.325 0.22"))
    assert compare.compare_row_lef(table, CASES / "tech_excerpt.lef", path) == []

    path.write_text(text.replace("RECT 0 -0.22 1.44 0.22", "RECT 0 -0.22 4.32 0.22"))
    assert compare.compare_row_lef(table, CASES / "tech_excerpt.lef", path) == [
        "sg13g2_nor3_2 VSS rail: runs from x 0 to 4.32, expected 0 to 4.325"]

    path.write_text(text.replace("RECT 0 -0.22 1.44 0.22", "RECT 0 -0.22 4.325 0.225"))
    assert compare.compare_row_lef(table, CASES / "tech_excerpt.lef", path) == [
        "sg13g2_nor3_2 VSS rail width: kit 0.445, row 0.44", "sg13g2_nor3_2 VSS rail centre: kit 0.0025, row 0"]


@pytest.mark.parametrize("case, old, new, message", [
    ("no_site.lef", None, None, "has no SITE"),
    ("cell_excerpt.lef", "  CLASS CORE ;\n  ORIGIN", "  CLASS BLOCK ;\n  ORIGIN", "has no CORE macro"),
    ("cell_excerpt.lef", "END sg13g2_inv_1\n", "", "END LIBRARY closes MACRO sg13g2_inv_1"),
    ("cell_excerpt.lef", "END sg13g2_inv_1\n\nEND LIBRARY\n", "", "MACRO sg13g2_inv_1 opened on line 11 has no END"),
    ("cell_excerpt.lef", "RECT 0 3.56 1.44 4 ;", "RECT 0 3.56 1.44 ;", "cannot parse RECT"),
    ("cell_excerpt.lef", "RECT 0 3.56 1.44 4 ;", "RECT 0 3.56 1.44 four ;", "expected a number"),
    ("cell_excerpt.lef", "SIZE 1.44 BY 3.78 ;\n", "", "MACRO sg13g2_inv_1 has no SIZE"),
    ("cell_excerpt.lef", "  END VSS", "  END VDD", "END VDD closes PIN VSS"),
])
def test_garbled_cell_lef(tmp_path, table, case, old, new, message):
    cells = excerpt(tmp_path, case, old, new)
    with pytest.raises(compare.CompareError, match=message):
        compare.compare_row_lef(table, CASES / "tech_excerpt.lef", cells)


@pytest.mark.parametrize("old, new, message", [
    ("MANUFACTURINGGRID 0.005 ;\n", "", "has no MANUFACTURINGGRID"),
    ("LAYER Metal2\n", "LAYER Metal9\n", "END Metal2 closes LAYER Metal9"),
    ("  PITCH 0.48 ;\n", "", "LAYER Metal2 has no PITCH"),
    ("  PITCH 0.48 ;\n", "  PITCH 0.48 0.48 ;\n", "cannot parse PITCH"),
    ("  OFFSET 0.0 ;\n  WIDTH 0.16", "  WIDTH 0.16", "LAYER Metal1 has no OFFSET"),
    ("END Via1_XX\n", "", "has no END Via1_XX"),
])
def test_garbled_tech_lef(tmp_path, table, old, new, message):
    tech = excerpt(tmp_path, "tech_excerpt.lef", old, new)
    with pytest.raises(compare.CompareError, match=message):
        compare.compare_row_lef(table, tech, CASES / "cell_excerpt.lef")


def test_tech_lef_without_metal2(tmp_path, table):
    text = (CASES / "tech_excerpt.lef").read_text()
    start = text.index("LAYER Metal2")
    end = text.index("END Metal2\n") + len("END Metal2\n")
    path = tmp_path / "tech.lef"
    path.write_text(text[:start] + text[end:])
    with pytest.raises(compare.CompareError, match="no LAYER Metal2"):
        compare.compare_row_lef(table, path, CASES / "cell_excerpt.lef")


def test_missing_lef(tmp_path, table):
    with pytest.raises(compare.CompareError, match="cannot read"):
        compare.compare_row_lef(table, CASES / "tech_excerpt.lef", tmp_path / "absent.lef")


# row record changes against the kit GDS

def expected_cells(key, cells):
    if key == "nwell_overhang":
        bands = ["NWell"]
    elif key == "psd_overhang":
        bands = ["pSD substrate", "pSD pmos"]
    else:
        return set(cells)
    return {cell for cell in cells
            if not all((cell, band, side) in compare.KIT_OVERHANGS for band in bands for side in ("left", "right"))}


@pytest.mark.parametrize("direction", [1, -1], ids=["above", "below"])
@pytest.mark.parametrize("key", GDS_KEYS)
def test_gds_row_value_off(table_copy, table, kit_layout, kit_cells, key, direction):
    path = table_copy(row_edit(key, table["row"][key] + direction * 0.005))
    mismatches = compare.compare_row_gds(compare.load_table(path), kit_layout)
    assert reported_cells(mismatches) == expected_cells(key, kit_cells)


@pytest.mark.parametrize("direction", [1, -1], ids=["above", "below"])
def test_gds_tap_width_off(table_copy, table, kit_layout, kit_cells, direction):
    for change, message in ((0.01, "tap"), (0.005, "cannot be centred")):
        path = table_copy(row_edit("tap_width", table["row"]["tap_width"] + direction * change))
        mismatches = compare.compare_row_gds(compare.load_table(path), kit_layout)
        assert reported_cells(mismatches) == set(kit_cells)
        assert all(message in mismatch for mismatch in mismatches)


@pytest.mark.parametrize("direction", [1, -1], ids=["above", "below"])
def test_gds_contact_pitch_off(table_copy, table, kit_layout, direction):
    row = table["row"]
    path = table_copy(row_edit("rail_contact_pitch", row["rail_contact_pitch"] + direction * 0.005))
    mismatches = compare.compare_row_gds(compare.load_table(path), kit_layout)
    boundary = kit_layout.layer(*table["layers"][compare.GDS_LAYERS["boundary"]])
    wide = {cell.name for cell in compare.row_cells(table, kit_layout)
            if cell.dbbox_per_layer(boundary).width() > row["rail_contact_offset"] + row["rail_contact_pitch"]}
    assert reported_cells(mismatches) == wide


# every kit exception is in use

EXCEPTIONS = ([("overhang", key) for key in compare.KIT_OVERHANGS]
              + [("inner", name) for name in sorted(compare.INNER_BOTTOM_FREE)]
              + [("contacts", key) for key in compare.KIT_MISSING_RAIL_CONTACTS])


@pytest.mark.parametrize("kind, key", EXCEPTIONS, ids=[str(key) for _, key in EXCEPTIONS])
def test_every_exception_is_needed(monkeypatch, table, kit_layout, kind, key):
    if kind == "overhang":
        monkeypatch.delitem(compare.KIT_OVERHANGS, key)
    elif kind == "inner":
        monkeypatch.setattr(compare, "INNER_BOTTOM_FREE", compare.INNER_BOTTOM_FREE - {key})
    else:
        monkeypatch.delitem(compare.KIT_MISSING_RAIL_CONTACTS, key)
    cell = key if kind == "inner" else key[0]
    assert reported_cells(compare.compare_row_gds(table, kit_layout, cells=[cell])) == {cell}


def test_rail_end_exception_is_needed(monkeypatch, table, kit):
    monkeypatch.setattr(compare, "KIT_RAIL_ENDS", {})
    assert compare.compare_row_lef(table, kit["tech_lef"], kit["cell_lef"]) == [
        "sg13g2_nor3_2 VSS rail: runs from x 0 to 4.325, expected 0 to 4.32"]


# generated row cells

def row_cell(table, sites, name="row_cell"):
    row = table["row"]
    width = sites * row["site_width"]
    height = row["height"]
    half = row["tap_width"] / 2
    overhang = row["nwell_overhang"]
    psd = row["psd_overhang"]
    substrate = row["substrate_psd_half_height"]
    lattice = []
    x = row["rail_contact_offset"]
    while x < width - 1e-9:
        lattice.append(round(x, 6))
        x += row["rail_contact_pitch"]
    return {
        "name": name,
        "boundary": [(0, 0, width, height)],
        "nwell": [(-overhang, row["nwell_bottom"], width + overhang, row["nwell_top"])],
        "active": [(0, -half, width, half), (0, height - half, width, height + half),
                   (0.16, half, 0.32, 1.03)],
        "contact": [(x - 0.08, y - 0.08, x + 0.08, y + 0.08) for y in (0, height) for x in lattice],
        "psd": [(-psd, -substrate, width + psd, substrate),
                (-psd, row["pmos_psd_bottom"], width + psd, row["pmos_psd_top"])],
    }


def write_gds(path, table, cells):
    layout = db.Layout()
    layout.dbu = 0.001
    for shapes in cells:
        cell = layout.create_cell(shapes["name"])
        for role, boxes in shapes.items():
            if role == "name":
                continue
            index = layout.layer(*table["layers"][compare.GDS_LAYERS[role]])
            for box in boxes:
                cell.shapes(index).insert(db.DBox(*box))
    layout.write(str(path))
    return path


def set_box(shapes, role, index, **edges):
    left, bottom, right, top = shapes[role][index]
    values = {"left": left, "bottom": bottom, "right": right, "top": top}
    values.update(edges)
    shapes[role][index] = (values["left"], values["bottom"], values["right"], values["top"])


def drop_contacts(shapes, y, xs):
    kept = [box for box in shapes["contact"]
            if not (abs((box[1] + box[3]) / 2 - y) < 1e-6
                    and any(abs((box[0] + box[2]) / 2 - x) < 1e-6 for x in xs))]
    assert len(kept) == len(shapes["contact"]) - len(xs)
    shapes["contact"] = kept


def generated(tmp_path, table, *cells):
    return compare.compare_row_gds(table, compare.load_layout(write_gds(tmp_path / "row.gds", table, cells)))


def test_generated_cell_agrees(tmp_path, table):
    assert generated(tmp_path, table, row_cell(table, 3)) == []


EDGE_CASES = {
    "nwell-bottom-up": (lambda s, r: set_box(s, "nwell", 0, bottom=r["nwell_bottom"] + 0.005), "NWell at the left side"),
    "nwell-bottom-down": (lambda s, r: set_box(s, "nwell", 0, bottom=r["nwell_bottom"] - 0.005), "NWell at the left side"),
    "nwell-top-up": (lambda s, r: set_box(s, "nwell", 0, top=r["nwell_top"] + 0.005), "NWell at the left side"),
    "nwell-top-down": (lambda s, r: set_box(s, "nwell", 0, top=r["nwell_top"] - 0.005), "NWell at the left side"),
    "nwell-left-wide": (lambda s, r: set_box(s, "nwell", 0, left=-r["nwell_overhang"] - 0.005),
                        "NWell past the left side is (-0.245, 1.75; 0, 4.17)"),
    "nwell-right-narrow": (lambda s, r: set_box(s, "nwell", 0, right=1.44 + r["nwell_overhang"] - 0.005),
                           "NWell past the right side is (1.44, 1.75; 1.675, 4.17)"),
    "nwell-dip": (lambda s, r: s["nwell"].append((0.5, r["nwell_bottom"] - 0.05, 1.0, r["nwell_bottom"])),
                  "NWell inside the cell departs from the row over (0.5, 1.7; 1, 1.75)"),
    "nwell-absent": (lambda s, r: s.pop("nwell"), "NWell at the left side spans y nothing"),
    "tap-outer": (lambda s, r: set_box(s, "active", 0, bottom=-r["tap_width"] / 2 - 0.005),
                  "VSS tap Activ reaches (0, -0.155; 1.44, -0.15)"),
    "tap-inner-wide": (lambda s, r: set_box(s, "active", 0, top=r["tap_width"] / 2 + 0.005),
                       "VSS tap strip inner edge at y 0.155, row 0.15"),
    "tap-inner-narrow": (lambda s, r: set_box(s, "active", 1, bottom=r["height"] - r["tap_width"] / 2 + 0.005),
                         "VDD tap Activ leaves (0, 3.63; 1.44, 3.635)"),
    "tap-past-side": (lambda s, r: set_box(s, "active", 1, right=1.445), "VDD tap Activ runs past a side"),
    "contact-shift": (lambda s, r: set_box(s, "contact", 0, left=s["contact"][0][0] + 0.005,
                                           right=s["contact"][0][2] + 0.005),
                      "VSS rail contacts off the 0.24 + k * 0.48 pattern at x 0.245"),
    "contact-missing": (lambda s, r: drop_contacts(s, r["height"], [0.72]),
                        "VDD rail contacts of the 0.24 + k * 0.48 pattern missing at x 0.72"),
    "contact-off-rail": (lambda s, r: set_box(s, "contact", 0, bottom=-0.075, top=0.085),
                         "VSS rail contact at x 0.24 is centred at y 0.005"),
    "psd-substrate": (lambda s, r: set_box(s, "psd", 0, top=r["substrate_psd_half_height"] + 0.005), "pSD at the left side"),
    "psd-pmos-bottom": (lambda s, r: set_box(s, "psd", 1, bottom=r["pmos_psd_bottom"] - 0.005), "pSD at the left side"),
    "psd-pmos-top": (lambda s, r: set_box(s, "psd", 1, top=r["pmos_psd_top"] + 0.005), "pSD at the left side"),
    "psd-right": (lambda s, r: set_box(s, "psd", 1, right=1.44 + r["psd_overhang"] + 0.005),
                  "pSD past the right side is (1.44, -0.18; 1.51, 0.18), (1.44, 1.76; 1.515, 3.6)"),
}


@pytest.mark.parametrize("case", EDGE_CASES)
def test_generated_cell_off(tmp_path, table, case):
    edit, message = EDGE_CASES[case]
    shapes = row_cell(table, 3)
    edit(shapes, table["row"])
    mismatches = generated(tmp_path, table, shapes)
    assert mismatches, case
    assert all(mismatch.startswith("row_cell: ") for mismatch in mismatches)
    assert any(message in mismatch for mismatch in mismatches), mismatches


# kit exceptions hide nothing else

def sequential_cell(table, name):
    row = table["row"]
    shapes = row_cell(table, 6, name)
    shapes["nwell"].append((1.0, row["nwell_bottom"] - 0.1, 2.0, row["nwell_bottom"]))
    shapes["psd"].append((1.0, row["pmos_psd_bottom"] - 0.1, 2.0, row["pmos_psd_bottom"]))
    return shapes


def test_inner_bottom_exception(tmp_path, table):
    row = table["row"]
    others = {key[0] for key in compare.KIT_OVERHANGS} | {key[0] for key in compare.KIT_MISSING_RAIL_CONTACTS}
    name = sorted(compare.INNER_BOTTOM_FREE - others)[0]
    assert generated(tmp_path, table, sequential_cell(table, name)) == []
    assert reported_cells(generated(tmp_path, table, sequential_cell(table, "row_cell"))) == {"row_cell"}

    shapes = sequential_cell(table, name)
    set_box(shapes, "nwell", 0, top=row["nwell_top"] + 0.005)
    assert generated(tmp_path, table, shapes)

    shapes = sequential_cell(table, name)
    shapes["nwell"].append((0, row["nwell_bottom"] - 0.005, 0.5, row["nwell_bottom"]))
    assert any("NWell at the left side spans y 1.745 to 4.17" in mismatch
               for mismatch in generated(tmp_path, table, shapes))

    shapes = sequential_cell(table, name)
    shapes["nwell"].append((1.0, row["nwell_top"], 1.5, row["nwell_top"] + 0.005))
    assert any("NWell inside the cell departs from the row over (1, 1.65; 2, 4.175)" in mismatch
               for mismatch in generated(tmp_path, table, shapes))

    shapes = sequential_cell(table, name)
    shapes["psd"].append((1.0, row["substrate_psd_half_height"], 1.5, row["substrate_psd_half_height"] + 0.2))
    assert any("pSD inside the cell" in mismatch for mismatch in generated(tmp_path, table, shapes))


def overhang_cell(table, name, nwell_left=0.27, psd_left=0.10):
    shapes = row_cell(table, 5, name)
    set_box(shapes, "nwell", 0, left=-nwell_left)
    set_box(shapes, "psd", 1, left=-psd_left)
    return shapes


def test_overhang_exception(tmp_path, table):
    row = table["row"]
    assert generated(tmp_path, table, overhang_cell(table, "sg13g2_nor2b_1")) == []
    assert reported_cells(generated(tmp_path, table, overhang_cell(table, "row_cell"))) == {"row_cell"}
    assert generated(tmp_path, table, overhang_cell(table, "sg13g2_nor2b_1", nwell_left=0.275)) == [
        "sg13g2_nor2b_1: NWell past the left side is (-0.275, 1.75; 0, 4.17), row (-0.27, 1.75; 0, 4.17)"]
    assert generated(tmp_path, table, overhang_cell(table, "sg13g2_nor2b_1", nwell_left=row["nwell_overhang"]))
    assert generated(tmp_path, table, overhang_cell(table, "sg13g2_nor2b_1", psd_left=row["psd_overhang"]))

    shapes = overhang_cell(table, "sg13g2_nor2b_1")
    set_box(shapes, "nwell", 0, bottom=row["nwell_bottom"] + 0.005)
    assert any("NWell at the left side spans y 1.755 to 4.17" in mismatch
               for mismatch in generated(tmp_path, table, shapes))

    shapes = overhang_cell(table, "sg13g2_nor2b_1")
    set_box(shapes, "psd", 0, left=-row["psd_overhang"] - 0.005)
    assert any("pSD past the left side" in mismatch for mismatch in generated(tmp_path, table, shapes))


def test_missing_contact_exception(tmp_path, table):
    height = table["row"]["height"]
    listed = compare.KIT_MISSING_RAIL_CONTACTS[("sg13g2_a21oi_1", "VDD")]

    shapes = row_cell(table, 5, "sg13g2_a21oi_1")
    drop_contacts(shapes, height, listed)
    assert generated(tmp_path, table, shapes) == []

    shapes = row_cell(table, 5, "row_cell")
    drop_contacts(shapes, height, listed)
    assert reported_cells(generated(tmp_path, table, shapes)) == {"row_cell"}

    shapes = row_cell(table, 5, "sg13g2_a21oi_1")
    drop_contacts(shapes, height, listed + (2.16,))
    assert generated(tmp_path, table, shapes) == [
        "sg13g2_a21oi_1: VDD rail contacts of the 0.24 + k * 0.48 pattern missing at x 2.16"]

    shapes = row_cell(table, 5, "sg13g2_a21oi_1")
    drop_contacts(shapes, height, listed)
    drop_contacts(shapes, 0, (0.24,))
    assert generated(tmp_path, table, shapes) == [
        "sg13g2_a21oi_1: VSS rail contacts of the 0.24 + k * 0.48 pattern missing at x 0.24"]


# unreadable GDS

def test_gds_missing_file(tmp_path, table):
    with pytest.raises(compare.CompareError, match="no such file"):
        compare.compare_row_gds(table, tmp_path / "absent.gds")


def test_gds_garbled(tmp_path, table):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"not a stream file\n" * 8)
    with pytest.raises(compare.CompareError, match="cannot read GDS"):
        compare.compare_row_gds(table, path)


def test_gds_without_row_cell(tmp_path, table):
    shapes = row_cell(table, 3)
    set_box(shapes, "boundary", 0, top=table["row"]["height"] * 2)
    path = write_gds(tmp_path / "tall.gds", table, [shapes])
    with pytest.raises(compare.CompareError, match="no cell with a prBoundary"):
        compare.compare_row_gds(table, path)


def test_gds_table_without_layer(table_copy, kit_layout):
    path = table_copy(("[layers]", "NWell.drawing", None))
    with pytest.raises(compare.CompareError, match="has no NWell.drawing"):
        compare.compare_row_gds(compare.load_table(path), kit_layout)
