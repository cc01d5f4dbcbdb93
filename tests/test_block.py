import os
import pathlib
import re
import shutil
import subprocess

import pytest

from block import cell_counts, simulate

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
RTL = ROOT / "block" / "readout.v"
ROUTED = ROOT / "build" / "block" / "readout.v"
SYNTHESISED = ROOT / "build" / "block" / "readout_synth.v"
PDN_STAGE = ROOT / "build" / "orfs" / "results" / "ihp-sg13g2" / "readout" / "base" / "2_3_floorplan_tapcell.odb"

PLANNED = {"psc_x1": 1, "psc4_x1": 1, "psc12_array": 4, "dly1_x1": 1, "dly2_x1": 1, "dly4_x1": 1,
           "setflt_s_x1": 1, "setflt_m_x1": 1, "srcap_x1": 2}
CORNERS = ("typ_1p20V_25C", "slow_1p08V_125C", "fast_1p32V_m40C")


def statement(text, cell, name):
    match = re.search(rf"^\s*{cell}\s+{name}\s*\(.*?\);\n", text, re.M | re.S)
    assert match, f"no {cell} {name} in the netlist"
    return match


# project-cell counts

def test_plan_places_the_stated_counts():
    counts = cell_counts.instances(RTL)
    assert {cell: counts[cell] for cell in PLANNED} == PLANNED
    assert cell_counts.library_cells() == list(PLANNED)


def test_routed_netlist_keeps_every_project_cell(capsys):
    assert cell_counts.main([str(RTL), str(ROUTED)]) == 0
    assert "psc12_array: planned 4, routed 4" in capsys.readouterr().out


@pytest.mark.parametrize("cell, instance, planned", [
    ("psc_x1", "ref_psc1", 1),
    ("psc12_array", "sense0", 4),
    ("srcap_x1", "rung1_latch", 2),
])
def test_routed_netlist_with_one_more_fails(tmp_path, capsys, cell, instance, planned):
    text = ROUTED.read_text()
    extra = statement(text, cell, instance)
    copy = extra.group(0).replace(instance, f"{instance}_extra", 1)
    planted = tmp_path / "one_more.v"
    planted.write_text(text[:extra.end()] + copy + text[extra.end():])
    assert cell_counts.main([str(RTL), str(planted)]) == 1
    assert f"{cell}: planned {planned}, routed {planned + 1} MISMATCH" in capsys.readouterr().out


@pytest.mark.parametrize("cell, instance, planned", [
    ("psc12_array", "sense3", 4),
    ("dly2_x1", "commit_delay", 1),
    ("setflt_m_x1", "rung2_filter", 1),
    ("setflt_s_x1", "rung1_filter", 1),
])
def test_routed_netlist_with_one_fewer_fails(tmp_path, capsys, cell, instance, planned):
    text = ROUTED.read_text()
    gone = statement(text, cell, instance)
    planted = tmp_path / "one_fewer.v"
    planted.write_text(text[:gone.start()] + text[gone.end():])
    assert cell_counts.main([str(RTL), str(planted)]) == 1
    assert f"{cell}: planned {planned}, routed {planned - 1} MISMATCH" in capsys.readouterr().out


def test_counts_read_escaped_names_and_comments(tmp_path):
    path = tmp_path / "escaped.v"
    path.write_text("module readout (a);\n input a; // port\n /* kept */ psc_x1 \\sense[0]  (.A(a), .X());\n"
                    " psc_x1 other (.A(a),\n    .X());\nendmodule\n")
    assert cell_counts.instances(path)["psc_x1"] == 2


@pytest.mark.parametrize("text, message", [
    ("module readout (a);\n input a;\n psc_x1 ;\nendmodule\n", "cannot read"),
    ("module readout (a);\n input a;\n always @(a) b = a;\nendmodule\n", "cannot read"),
    ("psc_x1 sense0 (.A(a));\n", "no module"),
    ("module other (a);\n input a;\nendmodule\n", "module readout"),
])
def test_counts_refuse_a_garbled_netlist(tmp_path, text, message):
    path = tmp_path / "garbled.v"
    path.write_text(text)
    with pytest.raises(cell_counts.NetlistError, match=message):
        cell_counts.instances(path, "readout")


def test_counts_refuse_a_missing_netlist(tmp_path):
    assert cell_counts.main([str(RTL), str(tmp_path / "absent.v")]) == 2


def test_counts_refuse_a_plan_without_a_library_cell(tmp_path):
    config = tmp_path / "psmon.toml"
    config.write_text('[library]\ncells = ["psc_x1", "dly2_x1", "srcap_x1", "setflt_l_x1"]\n')
    assert cell_counts.main([str(RTL), str(ROUTED), "--config", str(config)]) == 2


# power grid check

def macro_halo():
    match = re.search(r"^export MACRO_PLACE_HALO = (.+)$", (ROOT / "block" / "config.mk").read_text(), re.M)
    assert match, "block/config.mk sets no MACRO_PLACE_HALO"
    return match.group(1).strip()


def openroad(tmp_path, script):
    assert shutil.which("openroad"), "openroad is not on PATH"
    assert os.environ.get("FLOW_HOME"), "FLOW_HOME is not set"
    path = tmp_path / "run.tcl"
    path.write_text(script)
    environment = dict(os.environ, PLATFORM_DIR=str(pathlib.Path(os.environ["FLOW_HOME"]) / "platforms" / "ihp-sg13g2"),
                       MACRO_PLACE_HALO=macro_halo())
    run = subprocess.run(["openroad", "-no_init", "-exit", str(path)], capture_output=True, text=True,
                         cwd=tmp_path, env=environment)
    return run.returncode, run.stdout + run.stderr


def power_grid(tmp_path, pdn):
    """the flow's PDN step and block/power_check.tcl on a copy of the database that enters it"""
    assert PDN_STAGE.is_file(), f"no {PDN_STAGE}"
    database = tmp_path / "pdn_stage.odb"
    shutil.copy(PDN_STAGE, database)
    return openroad(tmp_path, f"read_db {database}\nsource {pdn}\npdngen\n"
                              f"source {ROOT / 'block' / 'power_check.tcl'}\n")


def test_power_grid_reaches_every_macro(tmp_path):
    status, output = power_grid(tmp_path, ROOT / "block" / "pdn.tcl")
    assert status == 0, output
    assert "All shapes on net VDD are connected" in output
    assert "All shapes on net VSS are connected" in output


def test_power_grid_without_the_macro_grid_fails(tmp_path):
    sources = [line for line in (ROOT / "block" / "pdn.tcl").read_text().splitlines() if line.startswith("source ")]
    assert len(sources) == 1
    planted = tmp_path / "pdn.tcl"
    planted.write_text("# Deliberate test bug, written by tests/test_block.py: block/pdn.tcl without its macro grid,\n"
                       "# so no psc12_array supply reaches the platform grid.\n" + sources[0] + "\n")
    status, output = power_grid(tmp_path, planted)
    assert status != 0
    assert "Check connectivity failed on VDD" in output
    for macro in ("sense0", "sense1", "sense2", "sense3"):
        assert f"Unconnected instance {macro}/VDD" in output


@pytest.mark.parametrize("results, passes", [
    ({"VDD": "1", "VSS": "1"}, True),
    ({"VDD": "0", "VSS": "1"}, False),
    ({"VDD": "1", "VSS": "0"}, False),
    ({"VDD": "1", "VSS": ""}, False),
    ({"VDD": "error", "VSS": "1"}, False),
])
def test_power_check_stops_on_any_open_supply(tmp_path, results, passes):
    # check_power_grid replaced by a stand-in that answers each net as listed
    answers = " ".join(f"{net} {{{value}}}" for net, value in results.items())
    status, output = openroad(tmp_path, f"""proc check_power_grid {{option net}} {{
  set answer [dict get {{{answers}}} $net]
  if {{$answer == "error"}} {{ error "PSM-0069 stand-in" }}
  return $answer
}}
source {ROOT / 'block' / 'power_check.tcl'}
puts "power check passed"
""")
    assert (status == 0 and "power check passed" in output) == passes, output


def test_power_check_on_a_missing_database_fails(tmp_path):
    status, output = openroad(tmp_path, f"read_db {tmp_path / 'absent.odb'}\n"
                                        f"source {ROOT / 'block' / 'power_check.tcl'}\n")
    assert status != 0


# readout simulation

def planted_rtl(tmp_path, patch):
    copy = tmp_path / "copy"
    (copy / "block").mkdir(parents=True)
    shutil.copy(RTL, copy / "block" / "readout.v")
    subprocess.run(["patch", "-p1", "-s", "-i", str(CASES / "readout" / patch)], cwd=copy, check=True)
    return copy / "block" / "readout.v"


def psc_delays(cell):
    text = (ROOT / "verilog" / f"{cell}.v").read_text()
    rise, fall = re.search(r"\(A => X\) = \(([\d.]+), ([\d.]+)\);", text).groups()
    return float(rise), float(fall)


def test_routed_netlist_counts_every_pulse(tmp_path):
    passed, detail, output = simulate.simulate(ROUTED, tmp_path)
    assert passed, output
    assert "pulses 255 of 1.200 ns: hits 263, count 255" in output
    assert "pulses 1 of 3.000 ns: hits 264, count 0" in output


def test_synthesised_netlist_counts_every_pulse(tmp_path):
    # the netlist that Yosys alone writes, as a fault rebuilt only through synthesis will
    assert cell_counts.main([str(RTL), str(SYNTHESISED)]) == 0
    passed, detail, output = simulate.simulate(SYNTHESISED, tmp_path)
    assert passed, output


def test_plan_counts_every_pulse(tmp_path):
    passed, detail, output = simulate.simulate(RTL, tmp_path)
    assert passed, output


@pytest.mark.parametrize("corner", CORNERS)
def test_routed_rung_sorts_pulses_around_its_boundary_at_each_corner(tmp_path, corner):
    passed, detail, output = simulate.simulate(ROUTED, tmp_path, CASES / "readout" / "boundaries.txt", corner=corner)
    assert passed, output
    assert output.count("boundary pulse") == 8


@pytest.mark.parametrize("patch", ["rung1_bypassed.patch", "rung_bypassed.patch"])
def test_rung_bypassed_fails_the_boundary_cases(tmp_path, patch):
    netlist = planted_rtl(tmp_path, patch)
    passed, _, output = simulate.simulate(netlist, tmp_path / "run", CASES / "readout" / "boundaries.txt",
                                          corner="slow_1p08V_125C")
    assert not passed
    assert "rung differs" in output


def test_boundary_case_without_a_stated_boundary_fails(tmp_path):
    with pytest.raises(simulate.SimulationError, match="nocorner states no boundary"):
        simulate.simulate(RTL, tmp_path, CASES / "readout" / "boundaries.txt", corner="nocorner")


@pytest.mark.parametrize("output_port, cell", [("ref1", "psc_x1"), ("ref4", "psc4_x1")])
def test_reference_stretch_matches_the_psc_model(tmp_path, output_port, cell):
    # hand figure: the reference output rises one rise delay after ref_in and falls one fall delay after it
    rise, fall = psc_delays(cell)
    passed, _, output = simulate.simulate(ROUTED, tmp_path)
    width = float(re.search(rf"ref 2\.000 ns: .*\b{output_port} high for ([\d.]+) ns", output).group(1))
    assert width == pytest.approx(2.0 + fall - rise, abs=0.002)


def test_reference_delay_line_matches_the_dly_models(tmp_path):
    # hand figure: the kit's models carry no delay here, so refd rises the two rise delays after
    # ref_in and stays high for the pulse plus the two fall delays less the two rise delays
    rises, falls = zip(psc_delays("dly1_x1"), psc_delays("dly4_x1"))
    passed, _, output = simulate.simulate(ROUTED, tmp_path)
    width, delay = map(float, re.search(r"ref 2\.000 ns: .*\brefd high for ([\d.]+) ns after ([\d.]+) ns",
                                        output).groups())
    assert delay == pytest.approx(sum(rises), abs=0.002)
    assert width == pytest.approx(2.0 + sum(falls) - sum(rises), abs=0.002)


# listed miss: the rung's boundary at typical is 0.632 ns, so a case 10% below it is narrower
# than the 0.75 ns that the commit delay of the first block counts (library:readout:narrow_hits);
# the bypass is caught by the boundary cases at slow
BYPASS_MISS = pytest.mark.xfail(strict=True, reason="no typical case below the rung's boundary that the counter counts")


@pytest.mark.parametrize("patch, symptom", [
    ("wrong_ripple_clock.patch", "counter differs"),
    ("test_pulse_cut.patch", "hit count differs"),
    pytest.param("rung_bypassed.patch", "rung differs", marks=BYPASS_MISS),
])
def test_planted_netlist_bug_fails(tmp_path, patch, symptom):
    netlist = planted_rtl(tmp_path, patch)
    passed, detail, output = simulate.simulate(netlist, tmp_path / "run")
    assert not passed
    assert symptom in output


@pytest.mark.parametrize("text, message", [
    ("pulses 2 1.0\n", "takes 3 values"),
    ("pulses two 1.0 10\n", "cannot read"),
    ("pulses 2 -1.0 10\n", "positive"),
    ("burst 2 1.0 10\n", "unknown case"),
    ("# nothing\n\n", "no cases"),
])
def test_garbled_cases_fail(tmp_path, text, message):
    cases = tmp_path / "cases.txt"
    cases.write_text(text)
    with pytest.raises(simulate.SimulationError, match=message):
        simulate.simulate(RTL, tmp_path / "run", cases)


def test_missing_netlist_fails(tmp_path):
    assert simulate.main([str(tmp_path / "absent.v"), "--work", str(tmp_path)]) == 2


def test_netlist_that_does_not_build_fails(tmp_path):
    netlist = tmp_path / "broken.v"
    netlist.write_text("module readout (hit);\n output hit;\n nokit_or2 gate (.X(hit));\nendmodule\n")
    with pytest.raises(simulate.SimulationError, match="iverilog failed"):
        simulate.simulate(netlist, tmp_path / "run")


@pytest.mark.parametrize("output, message", [
    ("pulses 1 of 1.000 ns\n", "0 RESULT lines"),
    ("RESULT PASS 3 checks\nRESULT PASS 3 checks\n", "2 RESULT lines"),
    ("RESULT ERROR cannot open cases\n", "stopped"),
])
def test_verdict_needs_one_result_line(output, message):
    with pytest.raises(simulate.SimulationError, match=message):
        simulate.verdict(output)


def test_verdict_reads_pass_and_fail():
    assert simulate.verdict("RESULT PASS 12 checks\n") == (True, "12 checks")
    assert simulate.verdict("RESULT FAIL 1 of 12 checks\n") == (False, "1 of 12 checks")
