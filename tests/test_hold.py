import os
import pathlib
import re
import shutil
import subprocess

import pytest

from block import hold_check, simulate

ROOT = pathlib.Path(__file__).resolve().parent.parent
RUN = ROOT / "build" / "hold"
INPUTS = ("4_1_cts.log", "5_1_grt.log", "pre_repair_slacks.txt", "routed_slacks.txt", "readout.v")
FAST = "fast_1p32V_m40C"


@pytest.fixture
def run(tmp_path):
    """a copy of what make hold wrote and the check reads"""
    assert RUN.is_dir(), f"no {RUN}; make hold builds it"
    copy = tmp_path / "hold"
    copy.mkdir()
    for name in INPUTS:
        shutil.copy(RUN / name, copy / name)
    return copy


def verdict(run, capsys):
    status = hold_check.main(["--run", str(run)])
    return status, capsys.readouterr().out


def write_slacks(path, hold):
    """a slack file with the given hold slacks at some corners, 0.5 ns at the others"""
    lines = ["# written by tests/test_hold.py"]
    for corner in hold_check.CORNERS:
        for index, slack in enumerate(hold.get(corner, [0.5])):
            lines.append(f"{corner} hold count_bit{index}/D {slack:.6f}")
        lines.append(f"{corner} setup count_bit0/D 9.000000")
    path.write_text("\n".join(lines) + "\n")


def replace(path, pattern, new, count=1):
    text, found = re.subn(pattern, new, path.read_text(), count=count, flags=re.M)
    assert found == count, f"{pattern} is not in {path.name} {count} times"
    path.write_text(text)


def inserted(path):
    return int(re.search(r"Inserted (\d+) hold buffers", path.read_text()).group(1))


# the built run

def test_built_run_passes(capsys):
    assert RUN.is_dir(), f"no {RUN}; make hold builds it"
    assert hold_check.main([]) == 0, capsys.readouterr().out
    assert "hold check passed" in capsys.readouterr().out


def test_hold_netlist_counts_every_pulse(tmp_path):
    assert RUN.is_dir(), f"no {RUN}; make hold builds it"
    passed, _, output = simulate.simulate(RUN / "readout.v", tmp_path)
    assert passed, output


def test_hold_repair_may_take_only_the_dly_cells(tmp_path):
    # every buffer OpenSTA finds in the Liberty files that the flow reads
    assert os.environ.get("FLOW_HOME"), "FLOW_HOME is not set"
    kit = pathlib.Path(os.environ["FLOW_HOME"]) / "platforms" / "ihp-sg13g2" / "lib"
    script = tmp_path / "buffers.tcl"
    script.write_text(f"read_liberty {kit / 'sg13g2_stdcell_typ_1p20V_25C.lib'}\n"
                      f"read_liberty {ROOT / 'lib' / 'psmon_typ_1p20V_25C.lib'}\n"
                      "foreach cell [get_lib_cells */*] {\n"
                      "  if {[get_property $cell is_buffer]} { puts \"buffer [get_name $cell]\" }\n"
                      "}\n")
    listing = subprocess.run(["sta", "-no_init", "-exit", str(script)], capture_output=True, text=True, check=True)
    buffers = set(re.findall(r"^buffer (\S+)$", listing.stdout, re.M))
    assert {"sg13g2_buf_1", "sg13g2_dlygate4sd3_1", "dly2_x1"} <= buffers

    rule = "print:\n\t@echo $(PSMON_CELLS)\n\t@echo $(DONT_USE_CELLS)\n"
    printed = subprocess.run(["make", "-s", "--no-print-directory", "-f", "block/hold/config.mk", "-f", "-",
                              f"PSMON_ROOT={ROOT}", "print"], input=rule, capture_output=True, text=True,
                             cwd=ROOT, check=True).stdout.splitlines()
    cells, dont_use = set(printed[0].split()), set(printed[1].split())
    usable = buffers - dont_use
    assert usable == {cell for cell in cells if cell.startswith("dly")}
    assert usable <= set(hold_check.HOLD_CELLS)
    assert cells - usable <= dont_use


# timing of the routed netlist

def timing(folder, stage):
    """the stage's slack file, or the error that stopped it"""
    try:
        return hold_check.measure(folder, stage)
    except hold_check.HoldError as error:
        return error


@pytest.fixture
def routed(tmp_path):
    assert RUN.is_dir(), f"no {RUN}; make hold builds it"
    for name in ("readout.v", "readout.spef"):
        shutil.copy(RUN / name, tmp_path / name)
    return tmp_path


def test_routed_timing_gives_the_built_slacks(routed):
    result = timing(routed, "routed")
    assert not isinstance(result, Exception), result
    assert result.read_text() == (RUN / "routed_slacks.txt").read_text()
    corners = {line.split()[0] for line in result.read_text().splitlines() if not line.startswith("#")}
    assert corners == set(hold_check.CORNERS)


def test_unknown_stage_is_refused(routed):
    assert isinstance(timing(routed, "placed"), hold_check.HoldError)


def drop_net(text):
    net = re.search(r"(?ms)^\*D_NET .*?^\*END\s*\n", text)
    return text[:net.start()] + text[net.end():]


@pytest.mark.parametrize("damage", [None, drop_net, lambda text: text[:len(text) // 2]],
                         ids=["absent", "net_dropped", "truncated"])
def test_routed_timing_of_a_missing_or_damaged_spef_fails(routed, damage):
    spef = routed / "readout.spef"
    if damage:
        spef.write_text(damage(spef.read_text()))
    else:
        spef.unlink()
    assert isinstance(timing(routed, "routed"), hold_check.HoldError)
    assert not (routed / "routed_slacks.txt").exists()


def test_pre_repair_timing_without_its_database_fails(tmp_path):
    shutil.copy(RUN / "pre_repair.sdc", tmp_path / "pre_repair.sdc")
    assert isinstance(timing(tmp_path, "pre_repair"), hold_check.HoldError)
    assert not (tmp_path / "pre_repair_slacks.txt").exists()


# limits

@pytest.mark.parametrize("slack, status", [(-0.001, 1), (0.0, 0)])
@pytest.mark.parametrize("corner", hold_check.CORNERS)
def test_routed_hold_slack_at_each_corner(run, capsys, corner, slack, status):
    write_slacks(run / "routed_slacks.txt", {corner: [slack]})
    assert verdict(run, capsys)[0] == status


@pytest.mark.parametrize("slacks", [[-0.001, 0.3], [0.3, -0.001]])
def test_worst_of_unequal_endpoints_in_either_order(run, capsys, slacks):
    write_slacks(run / "routed_slacks.txt", {FAST: slacks})
    status, output = verdict(run, capsys)
    assert status == 1
    assert f"FAIL routed worst hold slack at {FAST}: -0.001000 ns" in output
    figures = hold_check.summary({FAST: {"hold": slacks, "setup": [9.0, 8.5]}})[FAST]
    assert figures == {"hold_slack": -0.001, "hold_violations": 1, "setup_slack": 8.5}


@pytest.mark.parametrize("slack, status", [(-0.001, 0), (0.0, 1)])
def test_violation_before_repair_is_needed(run, capsys, slack, status):
    write_slacks(run / "pre_repair_slacks.txt", {FAST: [slack]})
    assert verdict(run, capsys)[0] == status


@pytest.mark.parametrize("corner, status", [("typ_1p20V_25C", 0), (FAST, 1)])
def test_violation_before_repair_counts_only_at_the_flow_corners(run, capsys, corner, status):
    # the flow read the typical Liberty alone, as ORFS does without CORNERS
    replace(run / "4_1_cts.log", r"^read_liberty -corner (?:slow|fast) .*\n", "", count=4)
    write_slacks(run / "pre_repair_slacks.txt", {corner: [-0.05]})
    assert verdict(run, capsys)[0] == status


def test_no_inserted_buffer_fails(run, capsys):
    replace(run / "4_1_cts.log", r"^\[INFO RSZ-0032\] Inserted \d+ hold buffers\.\n", "")
    status, output = verdict(run, capsys)
    assert status == 1
    assert "FAIL hold buffers inserted: 0 in 4_1_cts.log, 0 in 5_1_grt.log" in output


@pytest.mark.parametrize("cell", ["sg13g2_dlygate4sd3_1", "sg13g2_buf_1"])
def test_kit_cell_as_hold_buffer_fails(run, capsys, cell):
    replace(run / "readout.v", r"^(\s*)dly\d_x1(\s+hold\d+\s*\()", rf"\g<1>{cell}\g<2>")
    status, output = verdict(run, capsys)
    assert status == 1
    assert re.search(rf"not dly cells: hold\d+ \({cell}\)", output)


@pytest.mark.parametrize("offset", [1, -1])
def test_log_count_one_off_fails(run, capsys, offset):
    log = run / "4_1_cts.log"
    count = inserted(log)
    replace(log, rf"Inserted {count} hold buffers", f"Inserted {count + offset} hold buffers")
    status, output = verdict(run, capsys)
    assert status == 1
    assert f"FAIL dly instances beyond the RTL: {count}, hold buffers in the logs: {count + offset}" in output


def test_unrepaired_warning_is_read_and_noted(run, capsys):
    # the routed timing decides; the warning is only reported
    warning = "[WARNING RSZ-0066] Unable to repair all hold violations."
    replace(run / "4_1_cts.log", r"^(\[INFO RSZ-0046\] .*\n)", lambda match: f"{match.group(1)}{warning}\n")
    status, output = verdict(run, capsys)
    assert status == 0
    assert "note: hold repair left violations in 4_1_cts.log" in output


# inputs that cannot be read

@pytest.mark.parametrize("name", INPUTS)
def test_missing_input_fails(run, name):
    (run / name).unlink()
    assert hold_check.main(["--run", str(run)]) == 2


def test_missing_rtl_fails(run):
    assert hold_check.main(["--run", str(run), "--rtl", str(run / "absent.v")]) == 2


@pytest.mark.parametrize("name, pattern, new", [
    ("routed_slacks.txt", r"^(fast_1p32V_m40C hold \S+) \S+$", r"\1 n/a"),
    ("routed_slacks.txt", r"^(fast_1p32V_m40C hold \S+) \S+$", r"\1 nan"),
    ("routed_slacks.txt", r"^(fast_1p32V_m40C hold \S+) \S+$", r"\1"),
    ("pre_repair_slacks.txt", r"^fast_1p32V_m40C (hold .*)$", r"nocorner \1"),
    ("4_1_cts.log", r"Inserted (\d+) hold buffers", "Inserted some hold buffers"),
    ("4_1_cts.log", r"^\[INFO RSZ-0046\] Found \d+ endpoints with hold violations\.$", "Found hold violations"),
    ("4_1_cts.log", r"^repair_timing .*\n", ""),
    ("5_1_grt.log", r"^\[INFO RSZ-0033\] No hold violations found\.\n", ""),
    ("4_1_cts.log", r"sg13g2_stdcell_fast_1p32V_m40C", "sg13g2_stdcell_nocorner"),
    ("readout.v", r"^(\s*)dly\d_x1(\s+hold\d+)\s*\(", r"\1dly4_x1\2 ;("),
])
def test_garbled_input_fails(run, name, pattern, new):
    replace(run / name, pattern, new)
    assert hold_check.main(["--run", str(run)]) == 2


def test_missing_corner_fails(run):
    path = run / "routed_slacks.txt"
    path.write_text("".join(line for line in path.read_text().splitlines(keepends=True)
                            if not line.startswith("slow_1p08V_125C ")))
    assert hold_check.main(["--run", str(run)]) == 2


def test_log_without_kit_liberty_fails(run):
    replace(run / "4_1_cts.log", r"^read_liberty .*sg13g2_stdcell.*\n", "", count=3)
    assert hold_check.main(["--run", str(run)]) == 2
