import re
import subprocess
import sys
from pathlib import Path

import pytest

from bench import array_response as bench
from char import spice

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "array_response"
NETLIST = ROOT / "build" / "extracted" / "psc_x1.spice"
LIMITS = ROOT / "signoff" / "psmon.limits.toml"

VDD = 1.2
LEVEL = 0.6

# fC, LET times 10.35 fC per um per MeV cm2/mg times 2 um, as fixed numbers apart from the bench's formula
HAND_CHARGES = {1: 20.7, 5: 103.5, 30: 621.0, 100: 2070.0}


@pytest.fixture(scope="module")
def kit():
    return spice.kit_root()


@pytest.fixture(scope="module")
def typical():
    return spice.load_corners(LIMITS)["typ_1p20V_25C"]


def wave(time, out, probe=None, current=None):
    return {"time": time, "v(out)": out, "v(n1hit)": probe or [VDD] * len(time),
            "i(vinj)": current or [0.0] * len(time)}


# Comparisons are in fC and ns, because pytest.approx also accepts any
# difference below 1e-12 and so cannot tell femtocoulombs apart.

# charge

def test_charges_are_the_hand_figures():
    for let, amount in HAND_CHARGES.items():
        assert bench.charge(let) * 1e15 == pytest.approx(amount, rel=1e-9)
    assert bench.LETS == tuple(HAND_CHARGES)


@pytest.mark.parametrize("site, node, sense", [("inverter1", "n1hit", -1), ("inverter2", "out", 1)])
def test_source_delivers_the_hand_charge_in_the_strike_sense(tmp_path, kit, site, node, sense):
    lines = ["* injected charge", "vvdd vdd 0 1.2", "vvss vss 0 0", "rn1 n1hit 0 1k", "rout out 0 1k"]
    lines += bench.source_lines(site, bench.charge(5))
    lines += [".control", "tran 1p 3n 0 1p", "meas tran delivered integ i(vinj) from=0 to=3n",
              f"let swing = {sense} * {'vecmax' if sense > 0 else 'vecmin'}(v({node}))",
              "print delivered", "print swing", ".endc"]
    log = spice.run(tmp_path, "source", lines, kit)
    printed = spice.read_prints(log, ["delivered", "swing"])
    assert printed["delivered"] * 1e15 == pytest.approx(HAND_CHARGES[5], rel=2e-3)
    assert printed["swing"] > 0.1


def test_unknown_site_fails():
    with pytest.raises(ValueError, match="no site"):
        bench.source_lines("inverter3", 1e-15)


def check_charge_at(share):
    time = [0.0, 1e-9, 2e-9]
    amount = 100e-15
    current = [0.0, 2 * amount * share / 2e-9, 0.0]
    return bench.check_charge(wave(time, [0.0] * 3, current=current), amount) * 1e15


def test_charge_just_inside_the_tolerance_passes():
    assert check_charge_at(1.0099) == pytest.approx(100.99)
    assert check_charge_at(0.9901) == pytest.approx(99.01)


@pytest.mark.parametrize("share", [1.0101, 0.9899, -1.0, 0.5, 2.0])
def test_charge_past_the_tolerance_or_reversed_fails(share):
    with pytest.raises(ValueError, match="delivered"):
        check_charge_at(share)


# width

def pulse(peak, rise_at=1.0, fall_at=3.0, edge=0.1, end=5.0, points=5001):
    time = [end * index / (points - 1) for index in range(points)]

    def value(moment):
        if moment <= rise_at or moment >= fall_at + edge:
            return 0.0
        if moment < rise_at + edge:
            return peak * (moment - rise_at) / edge
        if moment <= fall_at:
            return peak
        return peak * (fall_at + edge - moment) / edge

    return time, [value(moment) for moment in time]


def test_width_of_a_trapezoid_is_the_hand_figure():
    # crossings at 1.05 and 3.05 s
    time, values = pulse(VDD)
    assert bench.width(time, values, LEVEL) == pytest.approx(2.0, abs=1e-9)


def test_width_just_above_the_level_is_a_hit():
    # peak 1 uV above the level, so the crossings lie just outside the top, 1.1 to 3.0 s
    time, values = pulse(LEVEL + 1e-6)
    expected = 1.9 + 2 * 0.1 * 1e-6 / (LEVEL + 1e-6)
    assert bench.width(time, values, LEVEL) == pytest.approx(expected, abs=1e-9)


@pytest.mark.parametrize("peak", [LEVEL - 1e-6, LEVEL, 0.0, -0.3])
def test_no_crossing_is_no_hit(peak):
    time, values = pulse(peak)
    assert bench.width(time, values, LEVEL) is None


def test_an_unclosed_pulse_fails():
    time, values = pulse(VDD, fall_at=10.0)
    with pytest.raises(ValueError, match="still above"):
        bench.width(time, values, LEVEL)


def test_a_pulse_that_ends_just_at_the_record_end_is_closed():
    time, values = pulse(VDD, fall_at=4.9)
    assert bench.width(time, values, LEVEL) == pytest.approx(4.9 - 1.0, abs=1e-9)


def test_a_start_above_the_level_fails():
    time, values = pulse(VDD)
    values[0] = LEVEL + 1e-6
    with pytest.raises(ValueError, match="starts"):
        bench.width(time, values, LEVEL)


def test_a_second_pulse_fails():
    time, values = pulse(VDD, fall_at=2.0)
    for index, moment in enumerate(time):
        if 3.0 < moment < 3.5:
            values[index] = LEVEL + 1e-3
    with pytest.raises(ValueError, match="again"):
        bench.width(time, values, LEVEL)


# sense of the strike

@pytest.mark.parametrize("toward, against, passes", [(0.3, 0.29, True), (0.29, 0.3, False), (0.0, 0.0, False)])
def test_inverter1_must_pull_n1_low(toward, against, passes):
    probe = [VDD, VDD - toward, VDD + against, VDD]
    record = wave([0.0, 1.0, 2.0, 3.0], [0.0] * 4, probe=probe)
    if passes:
        bench.check_sense("inverter1", record)
    else:
        with pytest.raises(ValueError, match="wrong sense"):
            bench.check_sense("inverter1", record)


@pytest.mark.parametrize("toward, against, passes", [(0.3, 0.29, True), (0.29, 0.3, False)])
def test_inverter2_must_pull_x_high(toward, against, passes):
    out = [0.0, -against, toward, 0.0]
    record = wave([0.0, 1.0, 2.0, 3.0], out)
    if passes:
        bench.check_sense("inverter2", record)
    else:
        with pytest.raises(ValueError, match="wrong sense"):
            bench.check_sense("inverter2", record)


# settling

def settling(last_high, end, high=VDD, low=0.0, step=1e-12):
    count = round(end / step) + 1
    time = [index * step for index in range(count)]
    return time, [high if moment <= last_high + step / 2 else low for moment in time]


def test_settled_with_the_full_tail_passes():
    time, values = settling(5e-9, 5.001e-9 + bench.TAIL)
    assert bench.check_settled(time, values, VDD) * 1e9 == pytest.approx(5.001)


def test_a_tail_one_step_short_fails():
    time, values = settling(5e-9, 5.001e-9 + bench.TAIL - 1e-12)
    with pytest.raises(ValueError, match="short of"):
        bench.check_settled(time, values, VDD)


def test_a_record_that_ends_above_the_band_fails():
    time, values = settling(8e-9, 8e-9)
    with pytest.raises(ValueError, match="not settled"):
        bench.check_settled(time, values, VDD)


def test_settling_is_just_below_the_band():
    band = bench.SETTLED * VDD
    time, values = settling(5e-9, 5.001e-9 + bench.TAIL, low=band * (1 - 1e-6))
    assert bench.check_settled(time, values, VDD) * 1e9 == pytest.approx(5.001)
    time, values = settling(5e-9, 5.001e-9 + bench.TAIL, low=band)
    with pytest.raises(ValueError, match="not settled"):
        bench.check_settled(time, values, VDD)


def test_a_quiet_record_counts_its_tail_from_the_injection():
    time, values = settling(-1.0, bench.QUIET + bench.TAIL)
    assert bench.check_settled(time, values, VDD) == 0.0
    time, values = settling(-1.0, bench.QUIET + bench.TAIL - 1e-12)
    with pytest.raises(ValueError, match="short of"):
        bench.check_settled(time, values, VDD)


# step halving

@pytest.mark.parametrize("pairs, key", [
    ({"a": (1.010, 1.0), "b": (1.002, 1.0)}, "a"),
    ({"a": (1.002, 1.0), "b": (1.010, 1.0)}, "b"),
    ({"a": (0.990, 1.0), "b": (1.005, 1.0)}, "a"),
    ({"a": (1.005, 1.0), "b": (0.990, 1.0)}, "b"),
])
def test_largest_change_is_found_in_either_order(pairs, key):
    change, found = bench.largest_change(pairs)
    assert found == key
    assert change == pytest.approx(0.010, rel=1e-6)


def test_largest_change_skips_cases_without_a_hit():
    assert bench.largest_change({"a": (None, None), "b": (1.001, 1.0)}) == (pytest.approx(1e-3), "b")
    assert bench.largest_change({"a": (None, None)}) == (0.0, None)


@pytest.mark.parametrize("pair", [(None, 1.0), (1.0, None)])
def test_a_hit_at_one_step_only_fails(pair):
    with pytest.raises(ValueError, match="one step"):
        bench.largest_change({"a": pair})


def test_width_matches_a_second_simulation_at_half_step(tmp_path, kit, typical):
    """one cell, Inverter 2 at LET 5: the bench's width at its step against a
    run at half the step whose width ngspice measures itself"""
    ports, text = bench.probed_netlist(NETLIST)
    amount = bench.charge(5)
    measured = bench.simulate(tmp_path / "bench", typical, ports, text, kit, 1, "inverter2", amount, bench.STEP)

    folder = tmp_path / "half"
    folder.mkdir()
    netlist = folder / "cells.spice"
    netlist.write_text(text)
    lines = bench.deck(typical, netlist, kit, ports, 1, "inverter2", amount, bench.STEP / 2)
    lines[-1:-1] = [f"meas tran hit trig v(out) val={typical.vdd / 2:g} rise=1 "
                    f"targ v(out) val={typical.vdd / 2:g} fall=1", "print hit"]
    second = spice.read_prints(spice.run(folder, "hit", lines, kit), ["hit"])["hit"]

    assert second > 1e-9
    assert measured * 1e9 == pytest.approx(second * 1e9, rel=bench.STEP_TOLERANCE)


# netlist and deck

def test_the_probed_copy_adds_n1_and_keeps_every_device():
    ports, text = bench.probed_netlist(NETLIST)
    assert [port.lower() for port in ports] == ["x", "a", "vdd", "vss"]
    headers = re.findall(r"(?im)^\.subckt\s+(\S+)\s+(.*)$", text)
    assert headers == [("psc_x1", " ".join(ports)), ("psc_x1_n1", " ".join(ports) + " n1")]
    original, copy = re.split(r"(?im)^\.subckt\s+psc_x1_n1\b", text)
    devices = re.compile(r"(?im)^[xc]\S*\s")
    assert len(devices.findall(copy)) == len(devices.findall(original)) > 0


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(ValueError, match="missing"):
        bench.probed_netlist(tmp_path / "psc_x1.spice")


def test_netlist_without_n1_fails():
    with pytest.raises(ValueError, match=r"no net n1"):
        bench.probed_netlist(CASES / "psc_x1_no_n1.spice")


@pytest.mark.parametrize("netlist, message", [
    ("missing/psc_x1.spice", "missing"),
    (str(CASES / "psc_x1_no_n1.spice"), "no net n1"),
])
def test_command_exits_non_zero_on_a_bad_netlist(tmp_path, netlist, message):
    result = subprocess.run([sys.executable, str(ROOT / "bench" / "array_response.py"), "--netlist", netlist,
                             "--work", str(tmp_path)], capture_output=True, text=True, cwd=tmp_path)
    assert result.returncode != 0
    assert message in result.stderr
    assert not list(tmp_path.iterdir())


def test_deck_holds_the_array_and_its_load(kit, typical, tmp_path):
    ports, _ = bench.probed_netlist(NETLIST)
    lines = bench.deck(typical, tmp_path / "cells.spice", kit, ports, 12, "inverter1", bench.charge(1),
                       bench.STEP)
    instances = [line.split() for line in lines if line.lower().startswith("x")]
    hit = [fields for fields in instances if fields[-1] == "psc_x1_n1"]
    plain = [fields for fields in instances if fields[-1] == "psc_x1"]
    load = [fields for fields in instances if fields[-1] == "sg13g2_or2_1"]
    assert len(hit) == 1 and len(plain) == 11 and len(load) == 1
    assert hit[0][1:6] == ["out", "a", "vdd", "vss", "n1hit"]
    assert all(fields[1:5] == ["out", "a", "vdd", "vss"] for fields in plain)
    assert load[0][1:6] == ["load", "out", "vss", "vdd", "vss"]
    assert "va a 0 0" in lines
    assert lines[0].startswith("* ")


def test_an_empty_array_fails():
    with pytest.raises(ValueError, match="at least one cell"):
        bench.array_lines(["X", "A", "VDD", "VSS"], 0)


# ngspice output

@pytest.mark.parametrize("name, message", [
    ("wave_garbled.txt", "not a number"),
    ("wave_nan.txt", "not a number"),
    ("wave_short_row.txt", "fields"),
    ("wave_no_current.txt", "columns"),
])
def test_garbled_ngspice_output_fails(tmp_path, name, message):
    (tmp_path / "wave.txt").write_text((CASES / name).read_text())
    with pytest.raises(ValueError, match=message):
        bench.evaluate(tmp_path, "inverter1", bench.charge(1), VDD)


def test_missing_ngspice_output_fails(tmp_path):
    with pytest.raises(ValueError, match="wrote no data"):
        bench.evaluate(tmp_path, "inverter1", bench.charge(1), VDD)


def test_a_failed_ngspice_run_fails(tmp_path, kit, typical):
    ports, _ = bench.probed_netlist(NETLIST)
    text = NETLIST.read_text()
    with pytest.raises(ValueError, match="ngspice"):
        bench.simulate(tmp_path, typical, ports, text, kit, 1, "inverter2", bench.charge(5), bench.STEP)


def documented_width(site, let, corner):
    """width in ns of one row of the results table in doc/array_response.rst"""
    text = (ROOT / "doc" / "array_response.rst").read_text()
    results = text[text.index("Results\n-------"):]
    header = re.search(r"\.\. list-table::.*?\n\n((?:   [*\s] - .*\n)+)", results, re.S).group(1)
    rows = re.findall(r"   \* - (.*?)\n((?:     - .*\n)+)", header)
    names = [rows[0][0]] + re.findall(r"     - (.*)", rows[0][1])
    column = names.index(f"{corner} (ns)")
    for first, rest in rows[1:]:
        cells = [first] + re.findall(r"     - (.*)", rest)
        if cells[0] == f"Inverter {site[-1]}" and cells[1] == str(let):
            return None if cells[column] == "no hit" else float(cells[column])
    raise ValueError(f"no row for {site} at LET {let}")


def test_twelve_cell_width_matches_the_documented_run(tmp_path, kit, typical):
    # one row of the table in doc/array_response.rst, run again; swapped sites would give
    # an Inverter 1 width of about 4.1 ns here
    ports, text = bench.probed_netlist(NETLIST)
    width = bench.simulate(tmp_path / "doc", typical, ports, text, kit, 12, "inverter2",
                           bench.charge(5), bench.STEP)
    documented = documented_width("inverter2", 5, "typ_1p20V_25C")
    assert documented == 0.624
    assert width * 1e9 == pytest.approx(documented, abs=0.0006)


def test_documented_table_reader_refuses_a_missing_row():
    assert documented_width("inverter1", 100, "slow_1p08V_125C") == 7.437
    assert documented_width("inverter2", 1, "fast_1p32V_m40C") is None
    with pytest.raises(ValueError, match="no row"):
        documented_width("inverter2", 7, "typ_1p20V_25C")
