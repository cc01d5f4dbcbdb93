import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from bench import width_sorting
from char import spice

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "width_sorting"

STANDIN = CASES / "setflt_test.spice"
STATED = CASES / "thresholds.toml"
TYPICAL = "typ_1p20V_25C"
VDD = 1.2
COLUMNS = ["v(a)", "v(x)", "v(vdd)"]

# full swing of a straight ramp with 0.0966 ns from 20 to 80 %
RAMP = 0.161e-9


def stub(threshold, calls=None):
    def decide(widths):
        if calls is not None:
            calls.append(list(widths))
        return [width >= threshold for width in widths]
    return decide


def environment():
    return {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}


def run_bench(*arguments):
    return subprocess.run([sys.executable, "-m", "bench.width_sorting", *map(str, arguments)], cwd=ROOT,
                          env=environment(), capture_output=True, text=True)


def figures(text):
    return {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", text)}


# bracket and bisection

def test_search_finds_the_narrowest_passing_width():
    calls = []
    found = width_sorting.search(stub(950.3, calls))
    assert found["low"] < 950.3 <= found["high"]
    assert found["high"] - found["low"] <= width_sorting.RESOLUTION
    assert found["threshold"] == pytest.approx(950.3, abs=width_sorting.RESOLUTION / 2)
    assert calls[0] == list(width_sorting.WIDTHS)
    assert all(len(call) == 1 for call in calls[1:])
    assert len(calls) == found["steps"] + 1


@pytest.mark.parametrize("high, steps", [(1004.0, 1), (1004.01, 2)])
def test_search_stops_at_the_resolution(high, steps):
    found = width_sorting.search(stub(1001.0), (1000.0, high), 2.0, 12)
    assert found["steps"] == steps
    assert found["high"] - found["low"] <= 2.0


@pytest.mark.parametrize("threshold, message", [(150, "narrowest"), (5000, "widest")])
def test_search_fails_when_the_bracket_does_not_hold(threshold, message):
    with pytest.raises(ValueError, match=message):
        width_sorting.search(stub(threshold))


@pytest.mark.parametrize("high, steps, holds", [
    (1016.0, 3, True),
    (1016.0, 2, False),
    (1016.01, 3, False),
])
def test_search_steps_are_limited_by_count(high, steps, holds):
    if holds:
        assert width_sorting.search(stub(1009.0), (1000.0, high), 2.0, steps)["steps"] == steps
    else:
        with pytest.raises(ValueError, match=f"{steps} steps"):
            width_sorting.search(stub(1009.0), (1000.0, high), 2.0, steps)


def test_search_fails_on_outcomes_that_do_not_rise():
    with pytest.raises(ValueError, match="fail although"):
        width_sorting.search(lambda widths: [False, True, False, True], (200, 400, 600, 800))


@pytest.mark.parametrize("answer", [
    lambda widths: [None] * len(widths),
    lambda widths: [0.0] * len(widths),
    lambda widths: [False] * (len(widths) - 1),
])
def test_search_fails_on_an_undecided_outcome(answer):
    with pytest.raises(ValueError, match="undecided"):
        width_sorting.search(answer)


# stated thresholds

def test_stated_thresholds_are_read_per_filter_and_corner():
    assert width_sorting.stated_threshold(STATED, "setflt_m_x1", TYPICAL) == 0.95
    assert width_sorting.stated_threshold(STATED, "setflt_l_x1", "slow_1p08V_125C") == 1.95
    assert width_sorting.stated_threshold(STATED, "setflt_s_x1", "fast_1p32V_m40C") == 0.50


@pytest.mark.parametrize("name, corner, message", [
    ("missing_corner.toml", "fast_1p32V_m40C", "no thresholds for corner fast_1p32V_m40C"),
    ("missing_filter.toml", TYPICAL, "setflt_m_x1 is not a filter"),
    ("missing_value.toml", TYPICAL, "states no T2 for setflt_m_x1"),
    ("not_a_number.toml", TYPICAL, "must be a positive number"),
    ("garbled.toml", TYPICAL, "garbled.toml"),
    ("truncated.toml", TYPICAL, "truncated.toml"),
    ("absent.toml", TYPICAL, "absent.toml"),
])
def test_stated_threshold_that_is_missing_or_garbled_fails(name, corner, message):
    with pytest.raises(ValueError, match=message):
        width_sorting.stated_threshold(CASES / name, "setflt_m_x1", corner)


def test_bench_exits_non_zero_on_a_missing_stated_value(tmp_path):
    result = run_bench("setflt_test", "--corner", TYPICAL, "--netlist", STANDIN,
                       "--work", tmp_path, "--stated", CASES / "missing_value.toml")
    assert result.returncode != 0
    assert "states no T2" in result.stderr
    assert figures(result.stdout) == {}


def test_a_threshold_under_the_narrowest_width_gives_its_bound(tmp_path):
    # the stand-in without a stage passes 170 ps at typical; against 0.95 ns that is at most -82.1%
    result = run_bench("setflt_test", "--corner", TYPICAL, "--netlist", CASES / "missing_delay_stage.spice",
                       "--work", tmp_path, "--stated", STATED, "--limits", CASES / "limits.toml")
    assert result.returncode == 0, result.stderr
    assert "narrowest width 170 ps already passes" in result.stderr
    assert figures(result.stdout) == {"threshold_error_pct": pytest.approx((0.17 - 0.95) / 0.95 * 100, abs=1e-3)}


# a bound just past the limit decides the row, one just inside it decides nothing
@pytest.mark.parametrize("stated, decided", [(0.1889, True), (0.1888, False)])
def test_a_bound_decides_only_past_the_limit(stated, decided):
    if decided:
        assert width_sorting.bound_pct(0.17, stated, -10) < -10
    else:
        with pytest.raises(ValueError, match="decides nothing"):
            width_sorting.bound_pct(0.17, stated, -10)


def test_the_limit_is_the_rows_least_error():
    limits = ROOT / "signoff" / "psmon.limits.toml"
    assert width_sorting.lower_limit(limits, "setflt_s_x1") == -10
    assert width_sorting.lower_limit(limits, "setflt_m_x1") == -10


@pytest.mark.parametrize("text", ['[[spec]]\nfigure = "setflt_s.threshold_error_pct"\nmax = 10\n', "[[spec\n", ""])
def test_a_missing_or_garbled_limit_fails(tmp_path, text):
    path = tmp_path / "limits.toml"
    path.write_text(text)
    with pytest.raises(ValueError, match="limits.toml"):
        width_sorting.lower_limit(path, "setflt_s_x1")


# error sign

@pytest.mark.parametrize("measured, stated, error", [(1.0, 0.8, 25.0), (0.8, 1.0, -20.0)])
def test_error_is_positive_when_the_measurement_is_above_the_stated_value(measured, stated, error):
    assert width_sorting.error_pct(measured, stated) == pytest.approx(error)


# outcome of a run

def ramp(time, start, stop, low, high):
    if time <= start:
        return low
    if time >= stop:
        return high
    return low + (high - low) * (time - start) / (stop - start)


def pulse(time, first, second, third, fourth, level):
    return ramp(time, first, second, 0.0, level) - ramp(time, third, fourth, 0.0, level)


def synthetic_run(path, width, peak, output_start=0.0, output_end=0.0, supply=VDD, narrower=0.0,
                  end=None, points=4001):
    """A of width (s) cut short by narrower, and an X that rises from the top of A's
    rising edge to peak at the middle of A and returns by the end of A's falling edge"""
    first, second, third, fourth = width_sorting.pulse_times(width)
    third, fourth = third - narrower, fourth - narrower
    end = width_sorting.stop_time(width) if end is None else end
    middle = (second + third) / 2
    rows = []
    for index in range(points):
        time = end * index / (points - 1)
        if time < middle:
            output = output_start + (peak - output_start) * max(0.0, time - second) / (middle - second)
        else:
            output = peak + (output_end - peak) * min(1.0, (time - middle) / (fourth - middle))
        rows.append([time, pulse(time, first, second, third, fourth, VDD), output, supply])
    lines = [" ".join(["time"] + COLUMNS)]
    lines += [" ".join(f"{value:.10e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


@pytest.mark.parametrize("peak, passed", [(0.61, True), (0.59, False)])
def test_outcome_follows_the_crossing_of_half_vdd(tmp_path, peak, passed):
    path = synthetic_run(tmp_path / "run.txt", 900e-12, peak)
    result = width_sorting.outcome(path, VDD, 900)
    assert result["passed"] is passed
    assert result["peak"] == pytest.approx(peak, abs=1e-3)
    if passed:
        first, second, third, fourth = width_sorting.pulse_times(900e-12)
        middle = (second + third) / 2
        expected = second + (middle - second) * (0.6 / peak)
        assert result["crossing"] == pytest.approx(expected, abs=0.5e-12)
    else:
        assert result["crossing"] is None


@pytest.mark.parametrize("change, message", [
    ({"end": width_sorting.stop_time(900e-12) - 100e-12}, "before"),
    ({"narrower": 5e-12}, "wide at half VDD"),
    ({"output_start": 0.7}, "starts at"),
    ({"output_end": 0.7}, "still at"),
    ({"supply": 1.08}, "not the corner"),
])
def test_outcome_of_a_run_that_is_not_as_set_up_fails(tmp_path, change, message):
    path = synthetic_run(tmp_path / "run.txt", 900e-12, 1.2, **change)
    with pytest.raises(ValueError, match=message):
        width_sorting.outcome(path, VDD, 900)


@pytest.mark.parametrize("garble, message", [
    (lambda text: text.replace(text.splitlines()[2000], "1.0e-09 6.0e-01 nan 1.2e+00"), "not a number"),
    (lambda text: text.replace(text.splitlines()[2000], "1.0e-09 6.0e-01 ****** 1.2e+00"), "not a number"),
    (lambda text: text.replace("v(x)", "v(y)"), "columns"),
    (lambda text: "", "empty"),
])
def test_outcome_of_garbled_ngspice_data_fails(tmp_path, garble, message):
    path = synthetic_run(tmp_path / "run.txt", 900e-12, 1.2)
    path.write_text(garble(path.read_text()))
    with pytest.raises(ValueError, match=message):
        width_sorting.outcome(path, VDD, 900)


def test_outcome_of_a_data_file_cut_inside_a_line_fails():
    with pytest.raises(ValueError, match="fields"):
        width_sorting.outcome(CASES / "truncated_run.txt", VDD, 870.3125)


def test_outcome_without_a_data_file_fails(tmp_path):
    with pytest.raises(ValueError, match="no data"):
        width_sorting.outcome(tmp_path / "run.txt", VDD, 900)


def test_pulse_no_wider_than_its_edges_fails():
    assert width_sorting.pulse_times(RAMP + 1e-12)[2] > width_sorting.pulse_times(RAMP + 1e-12)[1]
    with pytest.raises(ValueError, match="no wider"):
        width_sorting.pulse_times(RAMP - 1e-12)


# netlist and deck

def test_ports_are_taken_in_the_netlist_order():
    ports = spice.subckt_ports(CASES / "reordered_ports.spice", "setflt_test")
    assert width_sorting.instance(ports, "setflt_test") == "xdut a vss x vdd setflt_test"


@pytest.mark.parametrize("name, cell, message", [
    ("extra_port.spice", "setflt_test", "ports"),
    ("setflt_test.spice", "setflt_m_x1", "0 subcircuits"),
    ("absent.spice", "setflt_test", "missing"),
])
def test_netlist_that_does_not_hold_the_filter_fails(tmp_path, name, cell, message):
    corner = spice.load_corners(ROOT / "signoff" / "psmon.limits.toml")[TYPICAL]
    with pytest.raises(ValueError, match=message):
        bench = width_sorting.Bench(cell, corner, CASES / name, tmp_path, spice.kit_root())
        bench.deck("bracket", [900])


def test_signoff_deck_takes_models_from_the_header_only(tmp_path):
    corner = spice.Corner("slow_1p08V_125C", "ss", 1.08, 125)
    header = tmp_path / "header.spice"
    bench = width_sorting.Bench("setflt_test", corner, STANDIN, tmp_path, spice.kit_root(), header)
    lines = bench.deck("bracket", [900, 1000])
    assert lines[0].startswith("* ")
    assert lines[1:3] == [f".include {header}", f".include {STANDIN}"]
    assert not [line for line in lines if line.startswith((".lib", ".temp"))]
    assert len([line for line in lines if line.startswith("tran ")]) == 2
    assert "alter @va[pwl] = [ 0 0 1.000000000e-10 0 2.610000000e-10 1.08 " \
           "1.000000000e-09 1.08 1.161000000e-09 0 ]" in lines


def test_bench_outside_signoff_needs_a_corner(monkeypatch):
    for name in spice.SIGNOFF:
        monkeypatch.delenv(f"SIGNOFF_{name}", raising=False)
    with pytest.raises(ValueError, match="give --corner"):
        width_sorting.main(["setflt_test", "--stated", str(STATED)])


# stand-in threshold against a second simulation

@pytest.fixture(scope="module")
def standin(tmp_path_factory):
    result = run_bench("setflt_test", "--corner", TYPICAL, "--netlist", STANDIN,
                       "--work", tmp_path_factory.mktemp("bench"), "--stated", STATED)
    assert result.returncode == 0, result.stderr
    return figures(result.stdout)


def test_bench_prints_the_threshold_and_its_error(standin):
    assert set(standin) == {"threshold_ns", "threshold_error_pct"}
    stated = 0.95
    error = 100 * (standin["threshold_ns"] - stated) / stated
    assert standin["threshold_error_pct"] == pytest.approx(error, abs=0.01)


def plain_transient(folder, widths):
    """peak of X for pulse sources of the given widths (s), in one ngspice run"""
    kit = spice.kit_root()
    lines = [
        "* setflt_test plain transients",
        f".lib {kit / 'libs.tech/ngspice/models/cornerMOSlv.lib'} mos_tt",
        f".include {kit / 'libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice'}",
        f".include {STANDIN}",
        ".temp 25",
        "xfilter x a vdd 0 setflt_test",
        "xlatch q x 0 vdd 0 sg13g2_nor2_1",
        f"vsupply vdd 0 {VDD}",
    ]
    # a pulse source is as wide at half swing as its top plus one edge
    lines += ["vin a 0 pulse(0 1 1 1 1 1 1)", ".control"]
    for index, width in enumerate(widths):
        lines += [
            f"alter @vin[pulse] = [ 0 {VDD} 3e-10 {RAMP:.4e} {RAMP:.4e} {width - RAMP:.6e} 10n ]",
            f"tran 0.47p {width + 1.2e-9:.4e} 0 0.47p",
            f"meas tran top{index} max v(x)",
            f"let peak{index} = top{index}",
            f"print peak{index}",
            "destroy all",
        ]
    lines.append(".endc")
    log = spice.run(folder, "plain", lines, kit)
    found = spice.read_prints(log, [f"peak{index}" for index in range(len(widths))])
    return [found[f"peak{index}"] for index in range(len(widths))]


def test_standin_threshold_agrees_with_plain_transients(standin, tmp_path):
    threshold = standin["threshold_ns"] * 1e-9
    margin = width_sorting.RESOLUTION * 1e-12
    above, below = plain_transient(tmp_path, [threshold + margin, threshold - margin])
    assert above > VDD / 2 > below
