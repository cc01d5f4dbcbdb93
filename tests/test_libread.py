import os
import time
from pathlib import Path

import pytest

from char import libread

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "char" / "psmon_typ_1p20V_25C.lib"


def kit_liberty():
    return (Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "lib"
            / "sg13g2_stdcell_typ_1p20V_25C.lib")


@pytest.fixture(scope="module")
def kit_timed():
    start = time.perf_counter()
    library = libread.read(kit_liberty())
    return library, time.perf_counter() - start


@pytest.fixture(scope="module")
def kit(kit_timed):
    return kit_timed[0]


@pytest.fixture(scope="module")
def case():
    return libread.read(CASE)


def write_copy(tmp_path, old, new, count=1):
    text = CASE.read_text()
    assert text.count(old) >= count, f"{old!r} is not in the case"
    path = tmp_path / "psmon_typ_1p20V_25C.lib"
    path.write_text(text.replace(old, new, count))
    return path


# the kit's own file

def test_kit_parses_in_a_few_seconds(kit_timed):
    library, seconds = kit_timed
    assert len(libread.cells(library)) == 84
    assert seconds < 5


def test_kit_dlygate_corner_values_as_printed(kit):
    arc = libread.arc(libread.cell(kit, "sg13g2_dlygate4sd3_1"), "X", "A")
    assert libread.lookup(arc.table("cell_rise"), 0.0186, 0.001) == 0.345051
    assert libread.lookup(arc.table("cell_fall"), 2.5074, 0.3) == 1.61288
    assert libread.lookup(arc.table("rise_transition"), 0.0966, 0.0234) == 0.112584


def test_kit_inverter_pins_leakage_and_power(kit):
    cell = libread.cell(kit, "sg13g2_inv_1")
    assert libread.area(cell) == 5.4432
    assert libread.pins(cell) == ["Y", "A"]
    assert libread.pin_data(cell, "A") == {
        "direction": "input", "function": None, "capacitance": 0.00286745,
        "rise_capacitance": 0.0029192, "fall_capacitance": 0.00281571}
    output = libread.pin_data(cell, "Y")
    assert (output["direction"], output["function"], output["capacitance"]) == ("output", "!(A)", None)
    assert libread.leakage(cell) == {"cell_leakage_power": 63.0032,
                                     "states": {"A&!Y": 82.469, "!A&Y": 43.5374}}
    assert libread.arc(cell, "Y", "A").timing_sense == "negative_unate"
    power = libread.internal_power(cell, "Y", "A")
    assert libread.lookup(power.table("rise_power"), 0.0186, 0.001) == 0.00151837


def test_kit_units(kit):
    assert libread.units(kit) == {"time": "1ns", "capacitance": "1pf", "leakage": "1pW", "voltage": "1V"}


# the case file

def test_case_cells_and_figures(case):
    assert libread.cells(case) == ["psc_x1", "dly2_x1"]
    cell = libread.cell(case, "psc_x1")
    assert libread.area(cell) == 45.36
    assert libread.leakage(cell) == {"cell_leakage_power": 1142.75, "states": {"!A": 412.5, "A": 1873.0}}
    assert libread.pins(cell, "input") == ["A"]
    assert libread.pins(cell, "output") == ["X"]
    assert libread.pin_data(cell, "A")["rise_capacitance"] == 0.00612
    arc = libread.arc(cell, "X", "A")
    table = arc.table("cell_fall")
    assert (arc.timing_sense, arc.timing_type) == ("positive_unate", "combinational")
    assert table.index_1 == [0.0186, 0.0966, 0.3294, 1.263]
    assert table.index_2 == [0.001, 0.004, 0.010, 0.0234]
    assert table.values[3] == [0.857998, 1.00373, 1.2952, 1.94615]
    assert sorted(libread.internal_power(cell, "X", "A").tables) == ["fall_power", "rise_power"]


def test_stated_point_from_cells_table(tmp_path):
    assert libread.stated_point() == (0.0966, 0.0234)
    path = tmp_path / "cells.toml"
    path.write_text("[stated]\nslew = 0.0966\n")
    with pytest.raises(ValueError, match="cells.toml"):
        libread.stated_point(path)


# lookup

def test_lookup_on_grid_returns_printed_value(case):
    table = libread.arc(libread.cell(case, "psc_x1"), "X", "A").table("cell_rise")
    assert libread.lookup(table, 0.3294, 0.01, exact=True) == 0.172797
    assert libread.lookup(table, 1.263, 0.0234) == 0.45


def test_lookup_bilinear_against_hand_calculation(case):
    table = libread.arc(libread.cell(case, "psc_x1"), "X", "A").table("cell_rise")
    # slew 0.05 is 0.0314/0.078 of the way from 0.0186 to 0.0966, load 0.007 halfway
    # from 0.004 to 0.010
    near = (0.0805878 + 0.104111) / 2
    far = (0.097311 + 0.121349) / 2
    fraction = 0.0314 / 0.078
    expected = near + fraction * (far - near)
    assert libread.lookup(table, 0.05, 0.007) == pytest.approx(expected, rel=1e-12)
    assert libread.lookup(table, 0.05, 0.007) == pytest.approx(0.0991852, abs=1e-7)


def test_lookup_on_one_axis_is_linear(case):
    table = libread.arc(libread.cell(case, "psc_x1"), "X", "A").table("cell_fall")
    assert libread.lookup(table, 0.0966, 0.007) == pytest.approx((0.579162 + 0.82864) / 2, rel=1e-12)
    assert libread.lookup(table, 0.2130, 0.0234) == pytest.approx((1.38581 + 1.49764) / 2, rel=1e-12)


@pytest.mark.parametrize("slew, load", [
    (0.0186, 0.00099), (0.0186, 0.02341), (0.0185, 0.001), (1.2631, 0.0234),
], ids=["load_below", "load_above", "slew_below", "slew_above"])
def test_lookup_just_outside_grid_is_refused(case, slew, load):
    table = libread.arc(libread.cell(case, "psc_x1"), "X", "A").table("cell_rise")
    with pytest.raises(ValueError, match="outside the grid"):
        libread.lookup(table, slew, load)


def test_lookup_exact_refuses_point_between_grid_points(case):
    table = libread.arc(libread.cell(case, "psc_x1"), "X", "A").table("cell_rise")
    with pytest.raises(ValueError, match="not a grid point"):
        libread.lookup(table, 0.0966, 0.0233, exact=True)


def test_lookup_follows_template_variable_order():
    text = """library (swapped) {
      lu_table_template (LOAD_FIRST) {
        variable_1 : total_output_net_capacitance;
        variable_2 : input_net_transition;
      }
      cell (probe) {
        pin (X) {
          direction : output;
          timing () {
            related_pin : "A";
            cell_rise (LOAD_FIRST) {
              index_1 ("0.001, 0.01");
              index_2 ("0.1, 0.5, 0.9");
              values ("1, 2, 3", "4, 5, 6");
            }
          }
        }
      }
    }"""
    table = libread.arc(libread.cell(libread.parse(text), "probe"), "X", "A").table("cell_rise")
    assert libread.lookup(table, 0.5, 0.01) == 5
    assert libread.lookup(table, 0.9, 0.001) == 3


# syntax

def test_comments_continuations_and_strings():
    text = """/* head */ library (probe) { /* a { brace in a comment */
      comment : "a ; colon : and { brace";
      capacitive_load_unit (1, pf) ;
      define ("x", "cell", "string");
      long_text : "one \\
two";
    }"""
    library = libread.parse(text)
    assert library.get("comment") == "a ; colon : and { brace"
    assert library.complex["capacitive_load_unit"] == [["1", "pf"]]
    assert library.complex["define"] == [["x", "cell", "string"]]
    assert library.get("long_text") == "one two"


# garbled input

GARBLED = [
    ("unclosed_group", "    }\n  }\n  cell (dly2_x1) {", "    }\n  cell (dly2_x1) {", "not closed"),
    ("extra_brace", "  }\n}\n", "  }\n}\n}\n", "closes no group"),
    ("short_row", '"0.0852923, 0.097311, 0.121349, 0.175032"', '"0.0852923, 0.097311, 0.121349"',
     "row 2 has 3 entries for 4 points"),
    ("missing_row", '"0.0852923, 0.097311, 0.121349, 0.175032", \\\n', "", "3 rows for 4 points"),
    ("long_index", 'index_1 ("0.0186, 0.0966, 0.3294, 1.263");\n          index_2 ("0.001, 0.004, 0.01, 0.0234");\n'
     '          values ( \\\n            "0.0688265',
     'index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5");\n          index_2 ("0.001, 0.004, 0.01, 0.0234");\n'
     '          values ( \\\n            "0.0688265', "4 rows for 5 points"),
    ("falling_index", '"0.0186, 0.0966, 0.3294, 1.263"', '"0.0186, 0.3294, 0.0966, 1.263"', "does not rise"),
    ("bad_number", "0.0805878", "0.08O5878", "not a number"),
    ("open_string", '"psc";', '"psc;', "string is not closed"),
    ("open_comment", "library (", "/* library (", "comment is not closed"),
    ("missing_semicolon", "area : 45.36;", "area : 45.36", "expected ';'"),
    ("no_template", "cell_rise (TIMING_DELAY_4x4psc)", "cell_rise (TIMING_DELAY_9x9)", "not defined"),
    ("twice", "area : 45.36;", "area : 45.36;\n    area : 45.37;", "given twice"),
    ("stray_backslash", "values ( \\\n", "values ( \\ x\n", "backslash"),
]


@pytest.mark.parametrize("old, new, problem", [entry[1:] for entry in GARBLED],
                         ids=[entry[0] for entry in GARBLED])
def test_garbled_file_is_refused(tmp_path, old, new, problem):
    path = write_copy(tmp_path, old, new)
    with pytest.raises(ValueError, match=problem) as caught:
        libread.read(path)
    assert str(path) in str(caught.value)


def test_error_names_the_line(tmp_path):
    path = write_copy(tmp_path, '"0.0852923, 0.097311, 0.121349, 0.175032"', '"0.0852923, 0.097311"')
    line = CASE.read_text().splitlines().index("        cell_rise (TIMING_DELAY_4x4psc) {") + 1
    with pytest.raises(ValueError, match=f"line {line}: cell_rise"):
        libread.read(path)


@pytest.mark.parametrize("text, problem", [
    ("", "no library group"),
    ("/* nothing */\n", "no library group"),
    ("cell (x) { }", "top group is cell"),
    ("library (a) { }\nlibrary (b) { }", "outside the library group"),
    ("area : 1;", "outside the library group"),
], ids=["empty", "comment_only", "no_library", "two_libraries", "stray_attribute"])
def test_file_without_one_library_is_refused(text, problem):
    with pytest.raises(ValueError, match=problem):
        libread.parse(text, "probe.lib")


def test_missing_file_is_refused(tmp_path):
    with pytest.raises(ValueError, match="absent.lib"):
        libread.read(tmp_path / "absent.lib")


def test_missing_cell_pin_arc_and_table(case):
    with pytest.raises(ValueError, match=f"{CASE}.*no cell psc_x2"):
        libread.cell(case, "psc_x2")
    cell = libread.cell(case, "psc_x1")
    with pytest.raises(ValueError, match=f"{CASE}.*no pin B"):
        libread.pin(cell, "B")
    with pytest.raises(ValueError, match="no timing arc from B to X"):
        libread.arc(cell, "X", "B")
    with pytest.raises(ValueError, match="no rise_constraint table"):
        libread.arc(cell, "X", "A").table("rise_constraint")


def test_repeated_leakage_state_is_refused(tmp_path):
    path = write_copy(tmp_path, 'when : "A";', 'when : "!A";')
    cell = libread.cell(libread.read(path), "psc_x1")
    with pytest.raises(ValueError, match="leakage state !A is given twice"):
        libread.leakage(cell)


def test_other_units_are_refused(tmp_path):
    path = write_copy(tmp_path, 'time_unit : "1ns";', 'time_unit : "1ps";')
    with pytest.raises(ValueError, match="time unit is 1ps"):
        libread.require_units(libread.read(path), time="1ns")
