import subprocess
from pathlib import Path

import pytest

from char import characterise, latch, liberty, libread, spice, verilog

ROOT = Path(__file__).resolve().parents[1]

VDD = 1.2
CELL = {"name": "srcap_x1", "set": "S", "clear": "RESET_B", "output": "Q", "inputs": ["S", "RESET_B"],
        "grid": "latch", "slews": [0.0186, 0.0966], "loads": [0.001, 0.0234], "constraint_slews": [0.0186, 0.0966],
        "storage": ["fb", "qn"], "footprint": "srcap"}


def level(points, moment):
    for (left, low), (right, high) in zip(points, points[1:]):
        if left <= moment <= right:
            return low + (high - low) * (moment - left) / (right - left)
    return points[-1][1]


# waveforms

def test_pulse_half_as_wide_as_its_ramp_peaks_at_half_swing():
    # ramp 0.1 ns (slew 0.06 ns); the fall starts half way up the rise, so the sum stays at half
    points = latch.waveform(0, [(1.0e-9, 0.06e-9), (1.05e-9, 0.06e-9)], VDD)
    assert max(value for _, value in points) == pytest.approx(VDD / 2, rel=1e-6)
    assert level(points, 1.025e-9) == pytest.approx(VDD / 2, rel=1e-6)
    assert points[-1][1] == pytest.approx(0.0, abs=1e-12)


def test_pulse_wider_than_its_ramp_reaches_the_rail_between_half_swing_points():
    points = latch.waveform(0, [(1.0e-9, 0.06e-9), (1.3e-9, 0.06e-9)], VDD)
    assert level(points, 1.0e-9) == pytest.approx(VDD / 2)
    assert level(points, 1.3e-9) == pytest.approx(VDD / 2)
    assert level(points, 1.15e-9) == pytest.approx(VDD)
    times = [moment for moment, _ in points]
    assert all(later > earlier for earlier, later in zip(times, times[1:]))


def test_falling_start_runs_the_edges_downward():
    points = latch.waveform(1, [(1.0e-9, 0.06e-9)], VDD)
    assert points[0][1] == pytest.approx(VDD)
    assert points[-1][1] == pytest.approx(0.0, abs=1e-12)


def test_points_closer_than_a_tenth_of_a_picosecond_are_merged():
    points = latch.waveform(0, [(1.0e-9, 0.06e-9), (1.0e-9 + 0.05e-12 + 0.1e-9, 0.06e-9)], VDD)
    times = [moment for moment, _ in points]
    assert all(later - earlier > 1e-13 for earlier, later in zip(times, times[1:]))


# outcome of one trial

@pytest.mark.parametrize("end, expected", [(VDD * 0.9, True), (VDD * 0.9 - 0.001, False)])
def test_end_band_of_a_set_trial(end, expected):
    assert latch.works(VDD, end, VDD, 0.0, 1, None) is expected


@pytest.mark.parametrize("end, expected", [(VDD * 0.1, True), (VDD * 0.1 + 0.001, False)])
def test_end_band_of_a_clear_trial(end, expected):
    assert latch.works(VDD, end, VDD, 0.0, 0, None) is expected


@pytest.mark.parametrize("top, expected", [(VDD * 0.4 - 0.001, True), (VDD * 0.4, False)])
def test_glitch_of_a_standing_low_output(top, expected):
    assert latch.works(VDD, 0.0, top, 0.0, 0, 0) is expected


@pytest.mark.parametrize("bottom, expected", [(VDD * 0.6 + 0.001, True), (VDD * 0.6, False)])
def test_glitch_of_a_standing_high_output(bottom, expected):
    assert latch.works(VDD, VDD, VDD, bottom, 1, 1) is expected


# boundary search

def searcher(limits):
    calls = []

    def run(gaps):
        calls.append(list(gaps))
        return [gap >= limits[index % len(limits)] for index, gap in enumerate(gaps)]

    return run, calls


def test_search_finds_each_boundary_within_the_resolution():
    plan = [{"kind": "pulse_set", "bracket": (0.0, 600e-12)}, {"kind": "removal", "bracket": (-400e-12, 400e-12)}]
    run, calls = searcher([37.3e-12, -58.1e-12])
    found = latch.search(plan, run, lambda item: item["kind"])
    assert 37.3e-12 <= found[0] <= 37.3e-12 + latch.RESOLUTION
    assert -58.1e-12 <= found[1] <= -58.1e-12 + latch.RESOLUTION
    assert len(calls[0]) == 4 and all(len(gaps) == 2 for gaps in calls[1:])


def test_search_refuses_a_cell_that_works_at_the_low_end():
    run, _ = searcher([-1e-12])
    with pytest.raises(ValueError, match="works at 0.0 ps, the start"):
        latch.search([{"kind": "pulse_set", "bracket": (0.0, 600e-12)}], run, lambda item: item["kind"])


def test_search_refuses_a_cell_that_fails_at_the_high_end():
    run, _ = searcher([600.001e-12])
    with pytest.raises(ValueError, match="still fails at 600.0 ps"):
        latch.search([{"kind": "pulse_set", "bracket": (0.0, 600e-12)}], run, lambda item: item["kind"])


def test_boundary_exactly_at_the_high_end_is_found():
    run, _ = searcher([600e-12])
    found = latch.search([{"kind": "pulse_set", "bracket": (0.0, 600e-12)}], run, lambda item: item["kind"])
    assert found[0] == pytest.approx(600e-12)


def test_garbled_ngspice_output_fails_the_constraints(monkeypatch, tmp_path):
    monkeypatch.setattr(spice, "run", lambda *args: "end_0 = 1.2\ntop_0 = nonsense\n")
    corner = spice.Corner("typ_1p20V_25C", "tt", VDD, 25)
    with pytest.raises(ValueError, match="ngspice printed"):
        latch.constraints(CELL, corner, tmp_path / "cell.spice", tmp_path, tmp_path, ["Q", "RESET_B", "S", "VDD", "VSS"])


# tables

def figures(clear_low, clear_high):
    """made-up delay runs: every entry 1 ps, the clear delay of each side state as given"""
    found = {}
    for name, run in latch.runs(CELL).items():
        delay = {"clear_set_low": clear_low, "clear_set_high": clear_high}.get(run["scenario"], 1e-12)
        found[name] = {"delay": delay, "slew": 1e-12, "energy": (2e-15 if run["other"] == 0 else 9e-15),
                       "capacitance": 1e-15}
    return found


@pytest.mark.parametrize("low, high", [(150e-12, 140e-12), (140e-12, 150e-12)])
def test_clear_delay_takes_the_slower_side_state_in_either_order(low, high):
    tables = latch.delay_tables(CELL, figures(low, high))
    assert tables["clear"]["cell_fall"][0][0] == pytest.approx(0.150)


@pytest.mark.parametrize("low, high", [(150e-12, 140e-12), (140e-12, 150e-12)])
def test_clear_energy_follows_the_set_low_state(low, high):
    tables = latch.delay_tables(CELL, figures(low, high))
    assert tables["clear"]["fall_power"][1][1] == pytest.approx(2e-3)


def constraint_tables():
    found = []
    for item in latch.constraint_plan(CELL):
        value = {"pulse_set": 40e-12, "pulse_clear": 70e-12, "recovery": 60e-12, "removal": -50e-12}[item["kind"]]
        value += 10e-12 * sum(item["point"])
        found.append(dict(item, least=value, stated=value))
    return latch.constraint_tables(CELL, found)


def result():
    tables = latch.delay_tables(CELL, figures(150e-12, 140e-12))
    states = latch.leakage_states(CELL)
    return {
        "cell": "srcap_x1", "kind": "latch", "corner": "typ_1p20V_25C", "grid": "latch", "area": 18.144,
        "slews": CELL["slews"], "loads": CELL["loads"], "constraint_slews": CELL["constraint_slews"],
        "set": "S", "clear": "RESET_B", "output": "Q", "inputs": ["S", "RESET_B"], "footprint": "srcap",
        "arcs": tables, "input_power": latch.input_power(CELL, figures(150e-12, 140e-12)),
        "capacitance": latch.capacitances(CELL, figures(150e-12, 140e-12)),
        "constraints": constraint_tables(),
        "leakage": [{"state": state, "power": (index + 1) * 1e-10} for index, state in enumerate(states)],
    }


@pytest.fixture()
def written(tmp_path):
    path = tmp_path / "psmon_typ_1p20V_25C.lib"
    liberty.write(path, spice.Corner("typ_1p20V_25C", "tt", VDD, 25), [result()], "ngspice-45")
    return path


def test_liberty_holds_the_latch_and_its_constraints(written):
    cell = libread.cell(libread.read(written), "srcap_x1")
    group = cell.children("latch")[0]
    assert group.get("clear") == "!RESET_B" and group.get("enable") == "S" and group.get("data_in") == "S"
    assert "preset" not in group.attributes
    kinds = sorted((arc.related_pin, arc.timing_type) for arc in libread.arcs(cell) if arc.pin == "Q")
    assert kinds == [("RESET_B", "clear"), ("RESET_B", "preset"), ("S", "preset")]
    # rows are the RESET_B slew, columns the S slew
    assert libread.constraint_table(cell, "RESET_B", "S", "recovery_falling", "rise_constraint").values[0][1] \
        == pytest.approx(0.070)
    assert libread.constraint(cell, "RESET_B", "S", "removal_falling", "rise_constraint", 0.0966) == pytest.approx(-0.030)
    assert libread.constraint(cell, "S", "S", "min_pulse_width", "rise_constraint", 0.0186) == pytest.approx(0.040)
    assert libread.constraint(cell, "RESET_B", "RESET_B", "min_pulse_width", "fall_constraint", 0.0966) \
        == pytest.approx(0.080)
    assert libread.leakage(cell)["cell_leakage_power"] == pytest.approx(500.0)


def test_constraint_off_the_grid_is_refused_when_exact(written):
    cell = libread.cell(libread.read(written), "srcap_x1")
    with pytest.raises(libread.LibertyError, match="not a grid point"):
        libread.constraint(cell, "S", "S", "min_pulse_width", "rise_constraint", 0.05)
    assert libread.constraint(cell, "S", "S", "min_pulse_width", "rise_constraint", 0.0576, exact=False) \
        == pytest.approx(0.045)


def test_verilog_latch_model_carries_the_timing_checks(written, tmp_path):
    text = verilog.model(libread.read(written), "srcap_x1", 0.0966, 0.0234, written.name)
    assert "$width (posedge S, 0.050);" in text
    assert "$width (negedge RESET_B, 0.080);" in text
    assert "$recrem (posedge RESET_B, negedge S, 0.080, -0.030);" in text


def test_verilog_latch_model_sets_clears_and_lets_the_clear_win(written, tmp_path):
    model = tmp_path / "srcap_x1.v"
    model.write_text(verilog.model(libread.read(written), "srcap_x1", 0.0966, 0.0234, written.name))
    bench = tmp_path / "bench.v"
    bench.write_text("""`timescale 1ns/1ps
module bench;
  reg s = 0, r = 0;
  wire q;
  srcap_x1 dut (.Q(q), .RESET_B(r), .S(s));
  initial begin
    #5 r = 1;
    #5 $display("released %b", q);
    s = 1; #0.05 s = 0;
    #5 $display("set %b", q);
    s = 1; #1 r = 0;
    #5 $display("both %b", q);
    r = 1;
    #5 $display("released with S high %b", q);
    s = 0; r = 0;
    #5 $display("cleared %b", q);
    $finish;
  end
endmodule
""")
    subprocess.run(["iverilog", "-gspecify", "-o", str(tmp_path / "bench"), str(bench), str(model)], check=True)
    shown = subprocess.run(["vvp", "-n", str(tmp_path / "bench")], capture_output=True, text=True, check=True).stdout
    assert "released 0" in shown
    assert "set 1" in shown and "both 0" in shown and "released with S high 1" in shown and "cleared 0" in shown


def test_config_refuses_a_latch_without_storage_nodes(tmp_path):
    config = tmp_path / "cells.toml"
    config.write_text("""[grid.latch]
slews = [0.0186, 0.0966]
loads = [0.001, 0.0234]
[stated]
slew = 0.0966
load = 0.0234
[[cell]]
name = "srcap_x1"
kind = "latch"
set = "S"
clear = "RESET_B"
output = "Q"
constraint_slews = [0.0186]
grid = "latch"
""")
    with pytest.raises(ValueError, match="lacks \\['storage'\\]"):
        characterise.load_config(config)


def test_config_refuses_an_unknown_kind(tmp_path):
    config = tmp_path / "cells.toml"
    config.write_text("""[grid.latch]
slews = [0.0186]
loads = [0.001]
[[cell]]
name = "srcap_x1"
kind = "flop"
""")
    with pytest.raises(ValueError, match="kind 'flop'"):
        characterise.load_config(config)


# a second simulation of one constraint

NETLIST = ROOT / "build" / "extracted" / "srcap_x1.spice"
LIBERTY = ROOT / "lib" / "psmon_typ_1p20V_25C.lib"


def pulse_sets_q(width, slew, folder):
    """an S pulse from ngspice's own PULSE source on the extracted latch; whether Q ends high"""
    kit = spice.kit_root()
    corner = spice.load_corners(ROOT / "signoff" / "psmon.limits.toml")["typ_1p20V_25C"]
    edge = slew / 0.6
    lines = spice.header("srcap_x1 set pulse", corner, NETLIST, kit)
    lines += ["xdut q reset_b s vdd vss srcap_x1", f"vvdd vdd 0 {VDD}", "vvss vss 0 0",
              f"vr reset_b 0 pulse(0 {VDD} 0.2n 20p 20p 10n 20n)",
              f"vs s 0 pulse(0 {VDD} {1e-9 - edge / 2:.6e} {edge:.6e} {edge:.6e} {width - edge:.6e} 20n)",
              "cq q 0 1f", ".control", "tran 1p 3n", "let last = v(q)[length(v(q)) - 1]", "print last", ".endc"]
    log = spice.run(folder, "pulse", lines, kit)
    return spice.read_prints(log, ["last"])["last"] > VDD / 2


def test_stated_set_pulse_sets_q_and_one_a_fifth_shorter_does_not(tmp_path):
    assert NETLIST.is_file(), f"{NETLIST} is missing; make extract writes it"
    cell = libread.cell(libread.read(LIBERTY), "srcap_x1")
    stated = libread.constraint(cell, "S", "S", "min_pulse_width", "rise_constraint", 0.0186) * 1e-9
    assert pulse_sets_q(stated, 0.0186e-9, tmp_path / "stated")
    assert not pulse_sets_q(0.8 * stated, 0.0186e-9, tmp_path / "short")
