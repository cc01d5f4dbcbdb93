import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from char import datasheet

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "char" / "psmon_typ_1p20V_25C.lib"

SLEW, LOAD = 0.0966, 0.0234

# voltage, temperature, factor on every table value, factor on leakage
CORNER_SCALES = {
    "typ_1p20V_25C": (1.2, 25, 1.0, 1.0),
    "slow_1p08V_125C": (1.08, 125, 1.6, 9.0),
    "fast_1p32V_m40C": (1.32, -40, 0.7, 0.2),
}


def corner_text(corner):
    voltage, temperature, time_scale, leakage_scale = CORNER_SCALES[corner]
    text = CASE.read_text().replace("psmon_typ_1p20V_25C", f"psmon_{corner}")
    text = re.sub(r"\b(nom_voltage|voltage) : [0-9.]+;", rf"\1 : {voltage};", text)
    text = re.sub(r"\b(nom_temperature|temperature) : [-0-9.]+;", rf"\1 : {temperature};", text)

    def scale_row(match):
        numbers = ", ".join(f"{float(item) * time_scale:.6g}" for item in match.group(2).split(","))
        return f'{match.group(1)}"{numbers}"'
    text = re.sub(r'(?m)^(\s*)"([-0-9.e, ]+)"', scale_row, text)
    return re.sub(r"\b(cell_leakage_power|value) : ([0-9.]+);",
                  lambda match: f"{match.group(1)} : {float(match.group(2)) * leakage_scale:.6g};", text)


def write_corners(folder, edits=()):
    folder.mkdir(parents=True, exist_ok=True)
    for corner in datasheet.CORNERS:
        text = corner_text(corner)
        for edited, old, new in edits:
            if edited == corner:
                assert old in text, f"{old!r} is not in the {corner} copy"
                text = text.replace(old, new, 1)
        (folder / f"psmon_{corner}.lib").write_text(text)
    return folder


def table_rows(text, title):
    body = "\n" + text.split(f"\n{title}\n{'-' * len(title)}\n", 1)[1]
    body = body.split("\n\n.. list-table::", 1)[1]
    body = body.split("\n\n", 1)[1].split("\n\n", 1)[0]
    rows = []
    for line in body.splitlines():
        item = line[7:]
        if line.startswith("   * -"):
            rows.append([item])
        else:
            rows[-1].append(item)
    return rows[1:]


@pytest.fixture(scope="module")
def kit():
    return datasheet.read_kit()


@pytest.fixture(scope="module")
def project(tmp_path_factory):
    return datasheet.read_project(write_corners(tmp_path_factory.mktemp("lib")))


@pytest.fixture(scope="module")
def dly2_sheet(project, kit):
    return datasheet.datasheet(project, kit, "dly2_x1", SLEW, LOAD)


def edited_project(tmp_path, *edits):
    return datasheet.read_project(write_corners(tmp_path / "lib", edits))


# figures

@pytest.mark.parametrize("value, text", [
    (0.463611, "0.4636"), (1.61288, "1.613"), (399.858, "399.9"), (1929.36, "1929"),
    (12346.0, "12350"), (9.99961, "10.00"), (0.000151837, "0.0001518"),
    (-0.00027363, "-0.0002736"), (0.0, "0"), (45.36, "45.36"),
])
def test_four_significant_digits(value, text):
    assert datasheet.significant(value) == text


def test_kit_figures_against_the_printed_values(dly2_sheet):
    timing = table_rows(dly2_sheet, "Timing")
    # 0.463611 and 0.480173 are printed at row 0.0966 ns, column 0.0234 pF
    assert ["sg13g2_dlygate4sd3_1", "A to X", "cell_rise", "0.4636"] == timing[8][:4]
    assert ["sg13g2_dlygate4sd3_1", "A to X", "cell_fall", "0.4802"] == timing[9][:4]
    # 0.216143, 0.326765 and 0.146507 at the same point of the three corners
    assert ["sg13g2_dlygate4sd1_1", "A to X", "cell_rise", "0.2161", "0.3268", "0.1465"] == timing[4]

    # rise_power 0.0211057 plus fall_power 0.0208127 pJ
    energy = table_rows(dly2_sheet, "Internal energy")
    assert energy[2][:3] == ["sg13g2_dlygate4sd3_1", "A to X", "41.92"]

    # 0.463611, 0.708591 and 0.32346 ns rise, 0.480173, 0.73794 and 0.335524 ns fall, over 16.3296 um2
    area = table_rows(dly2_sheet, "Area")
    assert area[2] == ["sg13g2_dlygate4sd3_1", "16.33", "A to X", "0.02839", "0.02941", "0.04339", "0.04519",
                       "0.01981", "0.02055"]
    # 0.216143 ns over 14.5152 um2
    assert area[1][:4] == ["sg13g2_dlygate4sd1_1", "14.52", "A to X", "0.01489"]

    capacitance = table_rows(dly2_sheet, "Pin capacitance")
    assert capacitance[1][:4] == ["sg13g2_dlygate4sd1_1", "A", "1.472", "1.501"]

    # the kit gives the mean of its states, 186.799 pW at typ
    leakage = table_rows(dly2_sheet, "Leakage")
    assert leakage[5][:3] == ["sg13g2_dlygate4sd1_1", "cell", "186.8"]
    assert leakage[3:5] == [["sg13g2_dlygate4sd1_1", "``!A&!X``", "196.8", "1032", "341.0"],
                            ["sg13g2_dlygate4sd1_1", "``A&X``", "176.8", "797.6", "308.7"]]


def test_other_cells_keep_the_inverter_beside_them(project, kit):
    text = datasheet.datasheet(project, kit, "psc_x1", SLEW, LOAD)
    timing = table_rows(text, "Timing")
    assert ["sg13g2_inv_1", "A to Y", "cell_rise", "0.1274"] == timing[4][:4]
    assert table_rows(text, "Pin capacitance")[1][:4] == ["sg13g2_inv_1", "A", "2.919", "2.816"]
    assert table_rows(text, "Leakage")[5][:3] == ["sg13g2_inv_1", "cell", "63.00"]
    assert "sg13g2_dlygate4sd1_1" not in text
    inverting = [line for line in text.splitlines() if " inverts from " in line]
    assert inverting == ["sg13g2_inv_1 inverts from A to Y, so its cell_rise is the delay of the Y "
                         "rise that follows a falling A."]


@pytest.mark.parametrize("cell", ["dly1_x1", "dly4_x1"])
def test_every_delay_cell_sits_beside_the_kit_delay_gates(committed, kit, cell):
    text = datasheet.datasheet(committed, kit, cell, SLEW, LOAD)
    assert [row[0] for row in table_rows(text, "Area")] == [cell, "sg13g2_dlygate4sd1_1", "sg13g2_dlygate4sd3_1"]
    assert "The kit cells sg13g2_dlygate4sd1_1 and sg13g2_dlygate4sd3_1 are given beside it" in text


def test_cell_figures_per_corner(dly2_sheet):
    # 0.511591 ns in the case, scaled by 1.6 at slow and 0.7 at fast
    timing = table_rows(dly2_sheet, "Timing")
    assert timing[0] == ["dly2_x1", "A to X", "cell_rise", "0.5116", "0.8185", "0.3581"]
    leakage = table_rows(dly2_sheet, "Leakage")
    assert leakage[:3] == [["dly2_x1", "``!A``", "96.31", "866.8", "19.26"],
                           ["dly2_x1", "``A``", "88.72", "798.5", "17.74"],
                           ["dly2_x1", "cell", "92.52", "832.6", "18.50"]]
    capacitance = table_rows(dly2_sheet, "Pin capacitance")
    assert capacitance[0] == ["dly2_x1", "A", "1.510", "1.490", "1.510", "1.490", "1.510", "1.490"]
    assert table_rows(dly2_sheet, "Pins") == [["X", "output", "``A``"], ["A", "input", ""]]


def test_text_around_the_tables(dly2_sheet):
    lines = dly2_sheet.splitlines()
    assert lines[0].startswith(".. generated by char/datasheet.py ")
    assert lines[0].endswith("; do not edit")
    assert lines[2:4] == ["dly2_x1", "======="]
    assert datasheet.DESCRIPTIONS["dly2_x1"] in lines
    assert ('"characterised by char/characterise.py, ngspice-45, on the netlists of signoff extract"'
            in dly2_sheet)
    assert "input slew of 0.0966 ns and an output load of 0.0234 pF" in dly2_sheet
    assert not [line for line in lines if " inverts from " in line]
    assert os.environ["PDK_ROOT"] not in dly2_sheet


def test_psc_sheet_uses_its_own_grid(project, kit):
    text = datasheet.datasheet(project, kit, "psc_x1", SLEW, LOAD)
    # cell_fall 1.38581 ns at row 0.0966 ns, column 0.0234 pF of the 4 by 4 grid
    assert table_rows(text, "Timing")[1][:4] == ["psc_x1", "A to X", "cell_fall", "1.386"]


@pytest.fixture(scope="module")
def committed():
    return datasheet.read_project(ROOT / "lib")


@pytest.mark.parametrize("cell", ["psc_x1", "psc4_x1", "psc12_array"])
def test_psc_sheets_state_the_stretch_figures(committed, kit, cell):
    from char import stretch
    text = datasheet.datasheet(committed, kit, cell, SLEW, LOAD)
    rows = table_rows(text, "Stretch")
    assert [row[0] for row in rows] == ["typ (1.2 V, 25 C)", "slow (1.08 V, 125 C)", "fast (1.32 V, -40 C)"]
    for row, corner in zip(rows, datasheet.CORNERS):
        figures = stretch.stated(cell, corner)
        assert row[1:] == [datasheet.significant(figures["inverter1_width"] * 1e9),
                           datasheet.significant(figures["inverter2_width"] * 1e9),
                           datasheet.significant(figures["inverter1_threshold"] * 1e15),
                           datasheet.significant(figures["inverter2_threshold"] * 1e15)]
        # the wider Inverter 1 hit in the first column, so swapped sites are seen
        assert float(row[1]) > float(row[2])
    assert "Stretch" not in datasheet.datasheet(committed, kit, "dly2_x1", SLEW, LOAD)


def test_delay_sheets_state_the_narrowest_pulses(committed, kit):
    from char import pulses
    for cell in datasheet.DELAY_CELLS:
        rows = table_rows(datasheet.datasheet(committed, kit, cell, SLEW, LOAD), "Narrowest pulse")
        for row, corner in zip(rows, datasheet.CORNERS):
            figures = pulses.stated(cell, corner)
            assert row[1:] == [datasheet.significant(figures["high"] * 1e9),
                               datasheet.significant(figures["low"] * 1e9)]
    assert "Narrowest pulse" not in datasheet.datasheet(committed, kit, "setflt_m_x1", SLEW, LOAD)


def test_narrowest_pulse_of_a_missing_corner_is_refused(committed, kit, tmp_path, monkeypatch):
    from char import pulses
    text = datasheet.PULSES.read_text().replace("[dly4_x1.fast_1p32V_m40C]", "[dly4_x1.nocorner]")
    (tmp_path / "pulses.toml").write_text(text)
    monkeypatch.setattr(datasheet, "PULSES", tmp_path / "pulses.toml")
    with pytest.raises(pulses.PulseError, match="dly4_x1.fast_1p32V_m40C"):
        datasheet.datasheet(committed, kit, "dly4_x1", SLEW, LOAD)


def test_stretch_figures_of_a_missing_corner_are_refused(committed, kit, tmp_path, monkeypatch):
    text = datasheet.STRETCH.read_text().replace("[psc4_x1.slow_1p08V_125C]", "[psc4_x1.nocorner]")
    (tmp_path / "stretch.toml").write_text(text)
    monkeypatch.setattr(datasheet, "STRETCH", tmp_path / "stretch.toml")
    with pytest.raises(ValueError, match=r"no \[psc4_x1.slow_1p08V_125C\] table"):
        datasheet.datasheet(committed, kit, "psc4_x1", SLEW, LOAD)


# stated point

@pytest.mark.parametrize("cell, slew, load, problem", [
    ("dly2_x1", 0.0967, 0.0234, "not a grid point"),
    ("dly2_x1", 0.0966, 0.0235, "not a grid point"),
    ("psc_x1", 0.0966, 0.039, "outside the grid"),
], ids=["slew_off", "load_off", "next_kit_load_on_psc"])
def test_point_off_the_grid_is_refused(project, kit, cell, slew, load, problem):
    with pytest.raises(ValueError, match=problem):
        datasheet.datasheet(project, kit, cell, slew, load)


# inputs that must be refused

CORNER_FAULTS = [
    ("no_comment", "slow_1p08V_125C", '  comment : "characterised', '  revision : "characterised',
     "no comment naming"),
    ("other_run", "fast_1p32V_m40C", "ngspice-45", "ngspice-44", "differs from"),
    ("wrong_voltage", "slow_1p08V_125C", "nom_voltage : 1.08;", "nom_voltage : 1.2;",
     "nom_voltage is 1.2, the kit's slow_1p08V_125C file has 1.08"),
    ("other_area", "fast_1p32V_m40C", "area : 16.3296;", "area : 16.33;", "area 16.33 differs"),
    ("missing_cell", "slow_1p08V_125C", "cell (dly2_x1)", "cell (dly3_x1)", "no cell dly2_x1"),
    ("other_states", "fast_1p32V_m40C", 'when : "!A";\n    }\n    leakage_power () {\n      value : 17.744;',
     'when : "!A&!X";\n    }\n    leakage_power () {\n      value : 17.744;', "leakage states"),
    ("no_rise_capacitance", "typ_1p20V_25C", "      rise_capacitance : 0.00151;\n", "", "no rise_capacitance"),
    ("non_unate", "typ_1p20V_25C", "timing_sense : positive_unate;\n        timing_type : combinational;\n"
     "        cell_rise (TIMING_DELAY_7x7ds1)",
     "timing_sense : non_unate;\n        timing_type : combinational;\n        cell_rise (TIMING_DELAY_7x7ds1)",
     "non_unate is not described"),
    ("no_internal_power", "typ_1p20V_25C", "rise_power (POWER_7x7ds1)", "rise_constraint (POWER_7x7ds1)",
     "no rise_power table"),
    ("picowatt", "fast_1p32V_m40C", 'leakage_power_unit : "1pW";', 'leakage_power_unit : "1nW";',
     "leakage unit is 1nW"),
]


@pytest.mark.parametrize("corner, old, new, problem", [fault[1:] for fault in CORNER_FAULTS],
                         ids=[fault[0] for fault in CORNER_FAULTS])
def test_faulty_corner_is_refused(tmp_path, kit, corner, old, new, problem):
    project = edited_project(tmp_path, (corner, old, new))
    with pytest.raises(ValueError, match=problem) as caught:
        datasheet.datasheet(project, kit, "dly2_x1", SLEW, LOAD)
    assert f"psmon_{corner}.lib" in str(caught.value)


def test_missing_corner_file_is_refused(tmp_path):
    folder = write_corners(tmp_path / "lib")
    (folder / "psmon_fast_1p32V_m40C.lib").unlink()
    with pytest.raises(ValueError, match="psmon_fast_1p32V_m40C.lib: cannot read"):
        datasheet.read_project(folder)


def test_cell_without_description_is_refused(project, kit):
    with pytest.raises(ValueError, match="no description for pdly_x1"):
        datasheet.datasheet(project, kit, "pdly_x1", SLEW, LOAD)


# command line

def run(lib_dir, out_dir, *cells, pdk_root=None):
    environment = dict(os.environ)
    if pdk_root is None:
        environment.pop("PDK_ROOT", None)
    else:
        environment["PDK_ROOT"] = str(pdk_root)
    return subprocess.run([sys.executable, "-m", "char.datasheet", "--lib-dir", str(lib_dir),
                           "--out-dir", str(out_dir), *cells],
                          cwd=ROOT, capture_output=True, text=True, env=environment)


def test_command_writes_what_the_module_renders(tmp_path, project, kit):
    folder = write_corners(tmp_path / "lib")
    result = run(folder, tmp_path / "out", "psc_x1", "dly2_x1", pdk_root=os.environ["PDK_ROOT"])
    assert result.returncode == 0, result.stderr
    for cell in ("psc_x1", "dly2_x1"):
        written = (tmp_path / "out" / f"{cell}.rst").read_text()
        assert written == datasheet.datasheet(project, kit, cell, SLEW, LOAD)


@pytest.mark.parametrize("pdk_root, problem", [
    ("nokit", "no ihp-sg13g2 standard cell Liberty folder"),
    (None, "PDK_ROOT is not set"),
], ids=["nokit", "unset"])
def test_command_without_kit_fails(tmp_path, pdk_root, problem):
    folder = write_corners(tmp_path / "lib")
    root = None
    if pdk_root:
        root = tmp_path / pdk_root
        root.mkdir()
    result = run(folder, tmp_path / "out", "dly2_x1", pdk_root=root)
    assert result.returncode != 0
    assert problem in result.stderr
    assert not (tmp_path / "out").exists()


def test_command_fails_on_garbled_corner(tmp_path):
    folder = write_corners(tmp_path / "lib", [("slow_1p08V_125C", "  }\n}\n", "  }\n")])
    result = run(folder, tmp_path / "out", "dly2_x1", pdk_root=os.environ["PDK_ROOT"])
    assert result.returncode != 0
    assert "psmon_slow_1p08V_125C.lib" in result.stderr and "not closed" in result.stderr
    assert not (tmp_path / "out").exists()
