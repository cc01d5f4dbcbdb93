import pathlib
import re

import pytest

from bench import dly_pulse
from char import measure, pulses, spice

ROOT = pathlib.Path(__file__).resolve().parent.parent
SLOW = "slow_1p08V_125C"
VDD = 1.08


@pytest.fixture(scope="module")
def corners():
    return spice.load_corners(ROOT / "signoff" / "psmon.limits.toml")


def second_run(folder, cell, corner, width, high):
    """one pulse through the extracted cell on a finer step than the bench's, and the extreme of X"""
    netlist = ROOT / "build" / "extracted" / f"{cell}.spice"
    ports = spice.subckt_ports(netlist, cell)
    vdd = corner.vdd
    rest, peak = (0, vdd) if high else (vdd, 0)
    ramp = measure.ramp_time(pulses.SLEW)
    start = 0.2e-9
    lines = spice.header(f"{cell} second pulse run", corner, netlist, spice.kit_root()) + [
        f"xdut {' '.join(port.lower() for port in ports)} {cell}",
        f"cload x 0 {pulses.LOAD:.4e}", f"vvdd vdd 0 {vdd:g}", "vvss vss 0 0",
        f"va a 0 pwl(0 {rest:g} {start:.6e} {rest:g} {start + ramp:.6e} {peak:g} "
        f"{start + width:.6e} {peak:g} {start + width + ramp:.6e} {rest:g})",
        ".control", "tran 1e-12 4e-9 0 1e-12",
        "meas tran top max v(x)" if high else "meas tran top min v(x)", ".endc"]
    log = spice.run(folder, "pulse", lines, spice.kit_root())
    return float(re.search(r"^top\s*=\s*(\S+)", log, re.M).group(1))


# the stated figures against a second simulation, 10 ps either side, at the slowest corner

@pytest.mark.parametrize("cell, sense", [("dly4_x1", "high"), ("dly4_x1", "low"), ("dly1_x1", "high")])
def test_stated_pulse_is_the_edge_of_passing(tmp_path, corners, cell, sense):
    corner = corners[SLOW]
    stated = pulses.stated(cell, SLOW)[sense]
    high = sense == "high"
    wider = second_run(tmp_path / "wider", cell, corner, stated + 10e-12, high)
    narrower = second_run(tmp_path / "narrower", cell, corner, stated - 10e-12, high)
    half = corner.vdd / 2
    if high:
        assert wider > half > narrower
    else:
        assert wider < half < narrower


def test_every_delay_cell_is_stated_at_every_corner(corners):
    for cell in dly_pulse.CELLS:
        for corner in corners:
            figures = pulses.stated(cell, corner)
            assert set(figures) == {"high", "low"}


# judging one run

def trace(output, width=300e-12, high=True, end=4e-9):
    ramp = measure.ramp_time(pulses.SLEW)
    times = [index * 1e-12 for index in range(int(end / 1e-12) + 1)]
    first, last = dly_pulse.START + ramp / 2, dly_pulse.START + ramp / 2 + width
    rest, peak = (0.0, VDD) if high else (VDD, 0.0)
    pulse = [peak if first <= moment < last else rest for moment in times]
    return {"time": times, "v(a)": pulse, "v(x)": [output(moment) for moment in times]}


def test_output_pulse_passes():
    data = trace(lambda moment: VDD if 1e-9 < moment < 1.2e-9 else 0.0)
    assert dly_pulse.judge(data, VDD, 300e-12, True, 3e-9) is True


def test_output_short_of_half_fails_to_pass():
    data = trace(lambda moment: 0.53 if 1e-9 < moment < 1.2e-9 else 0.0)
    assert dly_pulse.judge(data, VDD, 300e-12, True, 3e-9) is False


def test_low_pulse_is_judged_from_the_high_rail():
    data = trace(lambda moment: 0.0 if 1e-9 < moment < 1.2e-9 else VDD, high=False)
    assert dly_pulse.judge(data, VDD, 300e-12, False, 3e-9) is True
    data = trace(lambda moment: 0.55 if 1e-9 < moment < 1.2e-9 else VDD, high=False)
    assert dly_pulse.judge(data, VDD, 300e-12, False, 3e-9) is False


@pytest.mark.parametrize("output, width, stop, message", [
    (lambda moment: VDD if moment > 1e-9 else 0.0, 300e-12, 3e-9, "still at"),
    (lambda moment: VDD, 300e-12, 3e-9, "starts at"),
    (lambda moment: 0.0, 310e-12, 3e-9, "wide at half VDD"),
    (lambda moment: 0.0, 300e-12, 5e-9, "before"),
])
def test_undecided_runs_fail(output, width, stop, message):
    with pytest.raises(ValueError, match=message):
        dly_pulse.judge(trace(output), VDD, width, True, stop)


def test_pulse_no_wider_than_its_edges_is_refused():
    with pytest.raises(ValueError, match="no wider than its"):
        dly_pulse.pulse_times(measure.ramp_time(pulses.SLEW))


def test_missing_netlist_fails(tmp_path, corners):
    with pytest.raises(ValueError, match="missing"):
        dly_pulse.Bench("dly1_x1", corners[SLOW], tmp_path / "dly1_x1.spice", tmp_path, spice.kit_root(), True)


# the stated file

@pytest.mark.parametrize("line, message", [
    ("low_ns = -0.5", "positive number"),
    ('low_ns = "0.5"', "positive number"),
    ("low_ns = true", "positive number"),
    ("low_ns = 0.5\nother = 1", "exactly"),
    ("low_ns = 0.5 0.6", "pulses.toml"),
])
def test_garbled_pulse_file_fails(tmp_path, line, message):
    text = pulses.PATH.read_text()
    section = text.index("[dly2_x1.slow_1p08V_125C]")
    found = re.compile(r"^low_ns = .*$", re.M).search(text, section)
    path = tmp_path / "pulses.toml"
    path.write_text(text[:found.start()] + line + text[found.end():])
    with pytest.raises(pulses.PulseError, match=message):
        pulses.stated("dly2_x1", SLOW, path)


def test_corner_without_a_table_fails(tmp_path):
    path = tmp_path / "pulses.toml"
    path.write_text(pulses.PATH.read_text().replace("[dly2_x1.slow_1p08V_125C]", "[dly2_x1.nocorner]"))
    with pytest.raises(pulses.PulseError, match="no \\[dly2_x1.slow_1p08V_125C\\]"):
        pulses.stated("dly2_x1", SLOW, path)


def test_missing_pulse_file_fails(tmp_path):
    with pytest.raises(pulses.PulseError):
        pulses.stated("dly2_x1", SLOW, tmp_path / "absent.toml")


def test_file_text_reads_back(tmp_path):
    figures = {"dly1_x1": {SLOW: {"high": 0.1234e-9, "low": 0.2345e-9}}}
    path = tmp_path / "pulses.toml"
    path.write_text(pulses.text(figures))
    assert path.read_text().startswith("# generated by bench/dly_pulse.py")
    assert pulses.stated("dly1_x1", SLOW, path) == pytest.approx({"high": 0.1234e-9, "low": 0.2345e-9})
