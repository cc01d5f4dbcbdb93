import shutil
from pathlib import Path

import pytest

from char import characterise, liberty, libread, logic, measure, spice

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "char"

VDD = 1.2
COLUMNS = ["v(a)", "v(x)", "i(vvdd)", "i(va)"]


def write_columns(path, rows, names=COLUMNS):
    lines = [" ".join(["time"] + names)]
    lines += [" ".join(f"{value:.10e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


def ramp(time, start, stop, low, high):
    if time <= start:
        return low
    if time >= stop:
        return high
    return low + (high - low) * (time - start) / (stop - start)


def synthetic_edge(rising_out=True, supply=-10e-6, drive=-2e-6, end=1e-9, points=2001):
    """input ramp 0 to 100 ps, output ramp 200 to 300 ps, square currents 0 to 400 ps"""
    time = [end * index / (points - 1) for index in range(points)]
    low, high = (0.0, VDD) if rising_out else (VDD, 0.0)
    return {
        "time": time,
        "input": [ramp(t, 0.0, 100e-12, 0.0, VDD) for t in time],
        "output": [ramp(t, 200e-12, 300e-12, low, high) for t in time],
        "supply": [supply if t < 400e-12 else 0.0 for t in time],
        "drive": [drive if t < 100e-12 else 0.0 for t in time],
    }


# waveform measures

def test_crossing_interpolates_between_points():
    assert measure.crossing([0, 1, 2], [0, 0.4, 1.2], 0.8, True) == pytest.approx(1.5)


def test_crossing_finds_a_fall_after_the_start():
    time, values = [0, 1, 2, 3, 4], [1, 0, 1, 1, 0]
    assert measure.crossing(time, values, 0.5, False) == pytest.approx(0.5)
    assert measure.crossing(time, values, 0.5, False, start=2) == pytest.approx(3.5)


def test_crossing_that_never_happens_fails():
    with pytest.raises(ValueError, match="no rise"):
        measure.crossing([0, 1, 2], [0, 0.3, 0.4], 0.6, True)


def test_integral_of_a_triangle():
    assert measure.integral([0, 1, 2], [0, 2, 0], 0, 2) == pytest.approx(2.0)
    assert measure.integral([0, 1, 2], [0, 2, 0], 0.5, 1.5) == pytest.approx(1.5)


def test_integral_outside_the_data_fails():
    with pytest.raises(ValueError, match="outside"):
        measure.integral([0, 1, 2], [0, 2, 0], 0, 2.1)


@pytest.mark.parametrize("last, settled", [
    (VDD - 0.0019 * VDD, True),
    (VDD - 0.0021 * VDD, False),
])
def test_settling_band_edge(last, settled):
    time, values = [0, 1, 2], [0.0, 0.5, last]
    if settled:
        assert measure.settle_time(time, values, VDD, VDD, 0) == 2
    else:
        with pytest.raises(ValueError, match="not settled"):
            measure.settle_time(time, values, VDD, VDD, 0)


def test_settling_of_a_fall_uses_the_low_rail():
    assert measure.settle_time([0, 1, 2], [VDD, 0.5, 0.0019 * VDD], 0.0, VDD, 0) == 2
    with pytest.raises(ValueError):
        measure.settle_time([0, 1, 2], [VDD, 0.5, 0.0021 * VDD], 0.0, VDD, 0)


@pytest.mark.parametrize("settled, ramp_time, expected", [
    (5.0, 1.0, 10.0),
    (1.0, 5.0, 10.0),
])
def test_window_end_takes_the_later_rule_in_both_orders(settled, ramp_time, expected):
    assert measure.window_end(0.0, settled, ramp_time) == expected


def test_edge_figures_against_hand_calculation():
    wave = synthetic_edge()
    load = 10e-15
    figures = measure.edge(wave, VDD, 0.06e-9, load, True, True, 0.0, 0.0, 0.0)

    # input half at 50 ps, output half at 250 ps, output 20-80 in 60 ps
    assert figures["delay"] == pytest.approx(200e-12, rel=1e-6)
    assert figures["slew"] == pytest.approx(60e-12, rel=1e-6)

    # 10 uA for 400 ps from 1.2 V is 4.8 fJ, less C V^2 of 14.4 fJ
    assert figures["energy"] == pytest.approx(4.8e-15 - load * VDD ** 2, rel=1e-6)

    # 2 uA for 100 ps is 0.2 fC over 1.2 V
    assert figures["capacitance"] == pytest.approx(0.2e-15 / VDD, rel=1e-6)


def test_falling_output_keeps_its_energy():
    wave = synthetic_edge(rising_out=False)
    figures = measure.edge(wave, VDD, 0.06e-9, 10e-15, True, False, 0.0, 0.0, 0.0)
    assert figures["energy"] == pytest.approx(4.8e-15, rel=1e-6)


def test_leakage_is_split_at_the_output_crossing():
    wave = synthetic_edge()
    base = measure.edge(wave, VDD, 0.06e-9, 0.0, True, True, 0.0, 0.0, 0.0)["energy"]
    before = measure.edge(wave, VDD, 0.06e-9, 0.0, True, True, 1e-6, 0.0, 0.0)["energy"]
    after = measure.edge(wave, VDD, 0.06e-9, 0.0, True, True, 0.0, 1e-6, 0.0)["energy"]

    # the window ends at twice the settling time
    stop = measure.window_end(0.0, 300e-12, measure.ramp_time(0.06e-9))
    assert base - before == pytest.approx(VDD * 1e-6 * 250e-12, rel=1e-6)
    assert base - after == pytest.approx(VDD * 1e-6 * (stop - 250e-12), rel=1e-6)


def test_edge_whose_data_stops_short_of_the_window_fails():
    wave = synthetic_edge(end=0.59e-9, points=1181)
    with pytest.raises(ValueError, match="window end"):
        measure.edge(wave, VDD, 0.06e-9, 0.0, True, True, 0.0, 0.0, 0.0)
    wave = synthetic_edge(end=0.6e-9, points=1201)
    measure.edge(wave, VDD, 0.06e-9, 0.0, True, True, 0.0, 0.0, 0.0)


def test_quiet_time_takes_the_later_node_in_both_orders():
    time = [index * 1e-12 for index in range(1001)]
    early = [ramp(t, 100e-12, 200e-12, 0.0, VDD) for t in time]
    late = [ramp(t, 100e-12, 500e-12, VDD, 0.0) for t in time]
    # the late node is within 5% of its rail from 481 ps
    expected = 481e-12
    assert measure.quiet_time(time, {"a": early, "b": late}, VDD) == pytest.approx(expected, abs=1.5e-12)
    assert measure.quiet_time(time, {"b": late, "a": early}, VDD) == pytest.approx(expected, abs=1.5e-12)


def test_quiet_band_is_five_percent_of_vdd():
    time = [0.0, 1e-12, 2e-12, 3e-12, 10e-12]
    inside = [0.0, 0.0, 0.0599, 0.0, 0.0]
    outside = [0.0, 0.0, 0.0601, 0.0, 0.0]
    assert measure.quiet_time(time, {"x": inside}, VDD) == 0.0
    assert measure.quiet_time(time, {"x": outside}, VDD) == 3e-12


def test_node_moving_near_the_end_of_the_record_fails():
    time = [index * 1e-12 for index in range(101)]
    measure.check_quiet(time, 79.9e-12)
    with pytest.raises(ValueError, match="still moving"):
        measure.check_quiet(time, 80.1e-12)


def test_energy_window_runs_to_the_quiet_inner_nodes():
    # supply current flows on to 700 ps, after the output has settled at 300 ps
    wave = synthetic_edge(end=1.6e-9, points=3201)
    wave["supply"] = [-10e-6 if t < 700e-12 else 0.0 for t in wave["time"]]
    short = measure.edge(wave, VDD, 0.06e-9, 0.0, True, True, 0.0, 0.0, 0.0)
    full = measure.edge(wave, VDD, 0.06e-9, 0.0, True, True, 0.0, 0.0, 0.0, until=1.5e-9)
    assert short["energy"] == pytest.approx(10e-6 * 600e-12 * VDD, rel=1e-6)
    assert full["energy"] == pytest.approx(10e-6 * 700e-12 * VDD, rel=1e-6)
    with pytest.raises(ValueError, match="window end"):
        measure.edge(wave, VDD, 0.06e-9, 0.0, True, True, 0.0, 0.0, 0.0, until=1.7e-9)


def test_input_charge_of_the_wrong_sign_fails():
    wave = synthetic_edge(drive=2e-6)
    with pytest.raises(ValueError, match="input drew"):
        measure.edge(wave, VDD, 0.06e-9, 0.0, True, True, 0.0, 0.0, 0.0)


def test_fastest_transition_in_both_orders():
    time = [index * 1e-12 for index in range(1001)]
    slow = [ramp(t, 100e-12, 700e-12, 0.0, VDD) for t in time]
    fast = [ramp(t, 200e-12, 300e-12, VDD, 0.0) for t in time]
    small = [ramp(t, 0, 1e-12, 0.0, 0.5 * VDD - 0.01) for t in time]
    expected = 0.6 * 100e-12
    assert measure.fastest_transition(time, {"a": slow, "b": fast}, VDD) == pytest.approx(expected)
    assert measure.fastest_transition(time, {"b": fast, "a": slow}, VDD) == pytest.approx(expected)
    assert measure.fastest_transition(time, {"a": slow, "c": small}, VDD) == pytest.approx(0.6 * 600e-12)


def test_no_full_transition_fails():
    time = [0, 1, 2]
    with pytest.raises(ValueError, match="no node"):
        measure.fastest_transition(time, {"a": [0, 0.1, 0.2]}, VDD)


# ngspice output

def test_columns_are_read(tmp_path):
    path = write_columns(tmp_path / "wave.txt", [[0, 0, 0, 0, 0], [1e-12, 0.1, 0, 0, 0], [2e-12, 0.2, 0, 0, 0]])
    data = spice.read_columns(path, COLUMNS)
    assert data["v(a)"] == [0, 0.1, 0.2]


@pytest.mark.parametrize("text, problem", [
    ("", "empty"),
    ("time v(a) v(x) i(vvdd)\n0 0 0 0\n", "columns"),
    ("time v(a) v(x) i(vvdd) i(va)\n0 0 0 0 0\n1 0 0 nan? 0\n2 0 0 0 0\n", "not a number"),
    ("time v(a) v(x) i(vvdd) i(va)\n0 0 0 0 0\n1 0 nan 0 0\n2 0 0 0 0\n", "not a number"),
    ("time v(a) v(x) i(vvdd) i(va)\n0 0 0 0 0\n1 0 0 0\n2 0 0 0 0\n", "fields"),
    ("time v(a) v(x) i(vvdd) i(va)\n0 0 0 0 0\n2 0 0 0 0\n1 0 0 0 0\n", "does not increase"),
    ("time v(a) v(x) i(vvdd) i(va)\n0 0 0 0 0\n1 0 0 0 0\n", "time points"),
])
def test_garbled_columns_fail(tmp_path, text, problem):
    path = tmp_path / "wave.txt"
    path.write_text(text)
    with pytest.raises(ValueError, match=problem):
        spice.read_columns(path, COLUMNS)


def test_missing_columns_file_fails(tmp_path):
    with pytest.raises(ValueError, match="no data"):
        spice.read_columns(tmp_path / "absent.txt", COLUMNS)


def test_prints_are_read_once():
    log = "leak_0 = 3.2e-10\npower_0 = 1.0e-9\n"
    assert spice.read_prints(log, ["leak_0", "power_0"]) == {"leak_0": 3.2e-10, "power_0": 1.0e-9}


@pytest.mark.parametrize("log, problem", [
    ("power_0 = 1\n", "0 times"),
    ("leak_0 = 1\nleak_0 = 2\n", "2 times"),
    ("leak_0 = nan?\n", "leak_0 = "),
    ("leak_0 = nan\n", "leak_0 = "),
])
def test_garbled_prints_fail(log, problem):
    with pytest.raises(ValueError, match=problem):
        spice.read_prints(log, ["leak_0"])


def test_ngspice_error_voids_the_run(tmp_path):
    kit = spice.kit_root()
    lines = ["* broken deck", "xdut a b nokit_cell", ".control", "op", ".endc"]
    with pytest.raises(ValueError, match="ngspice"):
        spice.run(tmp_path, "broken", lines, kit)


# netlists and corners

NETLIST = """* cell
.subckt buf_case X A VDD VSS
X0 X A VSS VSS sg13_lv_nmos w=1u l=0.13u
X1 X A VDD VDD sg13_lv_pmos w=1u l=0.13u
Cw0 A n7 1e-16
.ends buf_case
"""


def test_ports_and_inner_nodes(tmp_path):
    path = tmp_path / "buf_case.spice"
    path.write_text(NETLIST)
    assert spice.subckt_ports(path, "buf_case") == ["X", "A", "VDD", "VSS"]
    assert spice.inner_nodes(path, "buf_case") == ["n7"]


@pytest.mark.parametrize("text, problem", [
    (NETLIST.replace("buf_case X", "other X"), "0 subcircuits"),
    (NETLIST + NETLIST, "2 subcircuits"),
    (NETLIST.replace("sg13_lv_nmos", "res").replace("sg13_lv_pmos", "res"), "no transistor"),
    (NETLIST.replace(".ends buf_case\n", ""), "no .ends"),
    (NETLIST.replace("sg13_lv_nmos", "res").replace("sg13_lv_pmos", "res")
     + ".subckt other A\nX0 A A 0 0 sg13_lv_nmos w=1u l=0.13u\n.ends other\n", "no transistor"),
])
def test_garbled_netlist_fails(tmp_path, text, problem):
    path = tmp_path / "buf_case.spice"
    path.write_text(text)
    with pytest.raises(ValueError, match=problem):
        spice.subckt_ports(path, "buf_case")


def test_unknown_element_fails(tmp_path):
    path = tmp_path / "buf_case.spice"
    path.write_text(NETLIST.replace("Cw0", "L0"))
    with pytest.raises(ValueError, match="element"):
        spice.inner_nodes(path, "buf_case")


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(ValueError, match="missing"):
        spice.subckt_ports(tmp_path / "absent.spice", "buf_case")


def test_corners_of_the_limits_file():
    corners = spice.load_corners(ROOT / "signoff" / "psmon.limits.toml")
    assert sorted(corners) == ["fast_1p32V_m40C", "slow_1p08V_125C", "typ_1p20V_25C"]
    assert corners["slow_1p08V_125C"].models == "mos_ss"
    assert corners["slow_1p08V_125C"].vdd == 1.08


@pytest.mark.parametrize("text, problem", [
    ("[[corner]]\nname = 'a'\nprocess = 'nokit'\nvdd = 1.2\ntemp = 25\n", "no models"),
    ("[[corner]]\nname = 'a'\nprocess = 'tt'\nvdd = 1.2\n", "lacks"),
    ("kind = 'cells'\n", "no \\[\\[corner\\]\\]"),
    ("[[corner]\n", "psmon"),
])
def test_garbled_corners_fail(tmp_path, text, problem):
    path = tmp_path / "psmon.limits.toml"
    path.write_text(text)
    with pytest.raises(ValueError, match=problem):
        spice.load_corners(path)


def test_kit_root_needs_pdk_root(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(ValueError, match="PDK_ROOT"):
        spice.kit_root()


# cell functions

def test_liberty_operator_order():
    evaluate, names = logic.parse("A&B^C")
    assert names == ["A", "B", "C"]
    assert evaluate({"A": 1, "B": 1, "C": 0}) and not evaluate({"A": 1, "B": 1, "C": 1})
    assert evaluate({"A": 1, "B": 0, "C": 1}) and not evaluate({"A": 0, "B": 0, "C": 1})
    evaluate, _ = logic.parse("A B + !C")
    assert evaluate({"A": 0, "B": 0, "C": 0}) and not evaluate({"A": 0, "B": 1, "C": 1})


def test_side_states_and_sense():
    assert logic.side_states("A", ["A"], "A") == ([{}], "positive_unate")
    assert logic.side_states("!(A&B)", ["A", "B"], "A") == ([{"B": 1}], "negative_unate")


@pytest.mark.parametrize("function, problem", [
    ("A^B", "not unate"),
    ("B", "does not depend"),
    ("A&C", "not inputs"),
    ("A&", "expected a pin name"),
    ("(A", "unbalanced"),
    ("A$", "cannot read"),
])
def test_bad_functions_fail(function, problem):
    with pytest.raises(ValueError, match=problem):
        logic.side_states(function, ["A", "B"], "A")


def test_slowest_side_state_in_both_orders():
    first = [[1.0, 5.0], [3.0, 2.0]]
    second = [[2.0, 4.0], [1.0, 6.0]]
    expected = [[2.0, 5.0], [3.0, 6.0]]
    assert logic.slowest([first, second]) == expected
    assert logic.slowest([second, first]) == expected


def test_slowest_refuses_no_state_and_odd_shapes():
    with pytest.raises(ValueError):
        logic.slowest([])
    with pytest.raises(ValueError, match="shape"):
        logic.slowest([[[1.0, 2.0]], [[1.0]]])


# configuration

CONFIG = (ROOT / "char" / "cells.toml").read_text()


def test_configuration_of_the_library():
    cells = characterise.load_config(ROOT / "char" / "cells.toml")
    assert cells["dly2_x1"]["loads"][-1] == 0.3
    assert len(cells["psc_x1"]["slews"]) == 4


@pytest.mark.parametrize("old, new, problem", [
    ("slew = 0.0966", "slew = 0.0967", "stated point"),
    ("loads = [0.001, 0.004,", "loads = [0.004, 0.001,", "must rise"),
    ('grid = "psc"', 'grid = "nokit"', "not defined"),
    ('function = "A"\ngrid = "kit"', 'grid = "kit"', "lacks"),
    ("tail = 5.0", "tail = -0.1", "tail"),
    ("tail = 5.0", "tail = true", "tail"),
])
def test_garbled_configuration_fails(tmp_path, old, new, problem):
    assert old in CONFIG
    path = tmp_path / "cells.toml"
    path.write_text(CONFIG.replace(old, new, 1))
    with pytest.raises(ValueError, match=problem):
        characterise.load_config(path)


def test_netlist_with_other_ports_is_refused():
    cell = {"name": "buf_case", "inputs": ["A"], "output": "X"}
    with pytest.raises(ValueError, match="ports"):
        characterise.instance(cell, ["X", "B", "VDD", "VSS"], VDD)


def test_lef_area(tmp_path):
    path = tmp_path / "case.lef"
    path.write_text("MACRO dly2_x1\n  SIZE 4.32 BY 3.78 ;\nEND dly2_x1\n")
    assert characterise.lef_area(path, "dly2_x1") == 16.3296
    with pytest.raises(ValueError, match="no SIZE"):
        characterise.lef_area(path, "psc_x1")


# Liberty writer

def result_case(powers):
    table = [[0.1]]
    return {
        "cell": "buf_case", "slews": [0.0966], "loads": [0.0234], "grid": "case",
        "function": "A", "inputs": ["A"], "output": "X", "footprint": None, "area": 16.3296,
        "arcs": {"A": {"sense": "positive_unate", **{kind: table for kind in characterise.KINDS}}},
        "capacitance": {"A": {"rise": [0.0017], "fall": [0.0018]}},
        "leakage": [{"state": {"A": 0}, "power": powers[0]}, {"state": {"A": 1}, "power": powers[1]}],
    }


@pytest.mark.parametrize("powers", [(300e-12, 400e-12), (400e-12, 300e-12)])
def test_cell_leakage_is_the_largest_state_in_both_orders(tmp_path, powers):
    corner = spice.Corner("typ_1p20V_25C", "tt", 1.2, 25)
    path = tmp_path / "case.lib"
    liberty.write(path, corner, [result_case(powers)], "ngspice-45")
    cell = libread.cell(libread.read(path), "buf_case")
    figures = libread.leakage(cell)
    assert figures["cell_leakage_power"] == pytest.approx(400)
    assert figures["states"]["!A"] == pytest.approx(powers[0] * 1e12)
    assert figures["states"]["A"] == pytest.approx(powers[1] * 1e12)
    capacitance = libread.pin_data(cell, "A")
    assert capacitance["capacitance"] == pytest.approx(0.00175)


# one cell through ngspice

@pytest.fixture(scope="module")
def one_point(tmp_path_factory):
    netlist = ROOT / "build" / "extracted" / "dly2_x1.spice"
    if not netlist.is_file():
        raise FileNotFoundError(f"{netlist} is missing; make extract writes it")
    cell = dict(characterise.load_config(ROOT / "char" / "cells.toml")["dly2_x1"],
                slews=[0.0966], loads=[0.0234])
    corner = spice.load_corners(ROOT / "signoff" / "psmon.limits.toml")["typ_1p20V_25C"]
    folder = tmp_path_factory.mktemp("char")
    return characterise.characterise(cell, corner, netlist, folder, spice.kit_root()), folder


def test_one_point_matches_the_committed_table(one_point):
    result, _ = one_point
    library = libread.read(ROOT / "lib" / "psmon_typ_1p20V_25C.lib")
    arc = libread.arc(libread.cell(library, "dly2_x1"), "X", "A")
    for kind in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
        committed = libread.lookup(arc.table(kind), 0.0966, 0.0234)
        assert result["arcs"]["A"][kind][0][0] == pytest.approx(committed, rel=0.005), kind


def test_garbled_data_of_a_run_fails(one_point, tmp_path):
    _, folder = one_point
    fine = tmp_path / "fine"
    shutil.copytree(folder / "fine", fine)
    log = (fine / "dly2_x1.out").read_text()
    data = fine / "A_0_0_0_rise.txt"
    rows = data.read_text().splitlines()
    rows[len(rows) // 2] = rows[len(rows) // 2].replace("e", "x", 1)
    data.write_text("\n".join(rows) + "\n")
    cell = dict(characterise.load_config(ROOT / "char" / "cells.toml")["dly2_x1"],
                slews=[0.0966], loads=[0.0234])
    corner = spice.load_corners(ROOT / "signoff" / "psmon.limits.toml")["typ_1p20V_25C"]
    inner = spice.inner_nodes(ROOT / "build" / "extracted" / "dly2_x1.spice", "dly2_x1")
    with pytest.raises(ValueError, match="not a number"):
        characterise.measure_edges(cell, corner, fine, log, inner, final=True)


def test_missing_netlist_stops_characterisation(tmp_path):
    cell = characterise.load_config(ROOT / "char" / "cells.toml")["dly2_x1"]
    corner = spice.load_corners(ROOT / "signoff" / "psmon.limits.toml")["typ_1p20V_25C"]
    with pytest.raises(ValueError, match="missing"):
        characterise.characterise(cell, corner, tmp_path / "dly2_x1.spice", tmp_path, spice.kit_root())
