import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from bench import array_response as bench
from char import spice

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "array_response"
EXTRACTED = ROOT / "build" / "extracted"
NETLISTS = [EXTRACTED / f"{cell}.spice" for cell in ("psc_x1", "psc4_x1", "psc12_array")]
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


def test_sweep_holds_the_bounds_and_two_charges_between_each_pair():
    assert list(bench.SWEEP) == sorted(bench.SWEEP)
    assert set(bench.LETS) <= set(bench.SWEEP)
    for low, high in zip(bench.LETS, bench.LETS[1:]):
        assert len([let for let in bench.SWEEP if low < let < high]) >= 2
    assert bench.MIDDLE in bench.SWEEP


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



# figures of the three locked rows

def full_widths(inverter1=(3.0e-9, 2.0e-9, 1.0e-9), inverter2=(0.9e-9, 0.6e-9, 0.3e-9), step=0.01e-9):
    """widths that pass every row: each size wider than the next larger one, Inverter 1 wider than
    Inverter 2, and each charge wider than the one before"""
    widths = {}
    for index, size in enumerate(bench.ARRAYS):
        widths[size] = {
            "inverter1": {let: inverter1[index] + count * step for count, let in enumerate(bench.SWEEP)},
            "inverter2": {let: inverter2[index] + count * step for count, let in enumerate(bench.SWEEP)},
        }
    return widths


def test_widths_that_meet_every_row_count_nothing():
    widths = full_widths()
    assert bench.steps_not_wider(widths) == 0
    assert bench.inverter1_not_wider(widths) == 0
    assert bench.sizes_not_narrower(widths) == 0


@pytest.mark.parametrize("later, count", [(None, 1), (0.0, 1), (1e-18, 0)])
def test_a_step_is_counted_unless_strictly_wider(later, count):
    # the 4-cell Inverter 2 width at the second charge against the first; a third case just past
    widths = full_widths()
    first, second, third = bench.SWEEP[:3]
    by_let = widths[4]["inverter2"]
    by_let[second] = None if later is None else by_let[first] + later
    # the step after a miss is a hit again, so only the step into it can count
    assert bench.steps_not_wider(widths) == count


def test_a_narrower_step_is_counted_and_two_misses_in_a_row_too():
    widths = full_widths()
    by_let = widths[12]["inverter2"]
    by_let[bench.SWEEP[3]] = by_let[bench.SWEEP[2]] * 0.99
    assert bench.steps_not_wider(widths) == 1
    widths = full_widths()
    by_let = widths[12]["inverter2"]
    by_let[bench.SWEEP[0]] = by_let[bench.SWEEP[1]] = None
    assert bench.steps_not_wider(widths) == 1


def test_a_first_miss_then_hits_is_no_step_that_fails():
    widths = full_widths()
    widths[12]["inverter2"][bench.SWEEP[0]] = None
    assert bench.steps_not_wider(widths) == 0


@pytest.mark.parametrize("inverter1, inverter2, count", [
    (1.0e-9, 1.0e-9, 1),
    (1.0e-9, 1.0e-9 + 1e-18, 1),
    (1.0e-9 + 1e-18, 1.0e-9, 0),
    (0.5e-9, 1.0e-9, 1),
    (1.0e-9, 0.5e-9, 0),
    (None, None, 1),
    (None, 0.5e-9, 1),
    (0.5e-9, None, 0),
])
def test_inverter1_must_be_strictly_wider(inverter1, inverter2, count):
    widths = full_widths()
    let = bench.SWEEP[4]
    widths[1]["inverter1"][let], widths[1]["inverter2"][let] = inverter1, inverter2
    # keep the sweep of Inverter 1 growing around the changed point
    assert bench.inverter1_not_wider(widths) == count


@pytest.mark.parametrize("smaller, larger, count", [
    (2.0e-9, 2.0e-9, 1),
    (2.0e-9, 2.0e-9 - 1e-18, 0),
    (2.0e-9, 2.0e-9 + 1e-18, 1),
    (1.0e-9, 2.0e-9, 1),
    (2.0e-9, 1.0e-9, 0),
    (None, None, 1),
    (2.0e-9, None, 0),
    (None, 2.0e-9, 1),
])
@pytest.mark.parametrize("pair", [(1, 4), (4, 12)])
def test_a_larger_array_must_be_strictly_narrower(pair, smaller, larger, count):
    widths = full_widths(inverter1=(6e-9, 4e-9, 1e-9))
    let = bench.SWEEP[5]
    widths[pair[0]]["inverter1"][let], widths[pair[1]]["inverter1"][let] = smaller, larger
    if pair == (1, 4):
        # the 12-cell width stays below the changed 4-cell one, which a 4-cell miss leaves no room for
        widths[12]["inverter1"][let] = None if larger is None else larger / 4
        count = 1 if larger is None else count
    assert bench.sizes_not_narrower(widths) == count


def test_a_charge_where_both_pairs_fail_counts_once():
    widths = full_widths()
    let = bench.SWEEP[2]
    for size in bench.ARRAYS:
        widths[size]["inverter2"][let] = 0.5e-9
    assert bench.sizes_not_narrower(widths) == 1


@pytest.mark.parametrize("damage, message", [
    (lambda widths: widths.pop(4), "no widths of the 4-cell"),
    (lambda widths: widths[12].pop("inverter1"), "no inverter1 widths of the 12-cell"),
    (lambda widths: widths[1]["inverter2"].pop(bench.SWEEP[3]), "at LET 5"),
    (lambda widths: widths[1]["inverter2"].__setitem__(bench.SWEEP[3], float("nan")), "is nan"),
    (lambda widths: widths[1]["inverter2"].__setitem__(bench.SWEEP[3], -1e-9), "is -1e-09"),
    (lambda widths: widths[1]["inverter2"].__setitem__(bench.SWEEP[3], "0.6 ns"), "is '0.6 ns'"),
])
@pytest.mark.parametrize("figure", ["steps_not_wider", "inverter1_not_wider", "sizes_not_narrower"])
def test_a_missing_size_site_or_charge_fails(figure, damage, message):
    widths = full_widths()
    damage(widths)
    with pytest.raises(ValueError, match=re.escape(message)):
        getattr(bench, figure)(widths)


# boundaries against the stated thresholds

def boundary_widths(t2=0.7e-9, t3=0.9e-9, t1=None):
    widths = full_widths(inverter1=(6e-9, 4e-9, 2e-9))[12]
    widths["inverter2"].update({1: t1, 5: t2, 30: t3, 100: 1.0e-9})
    return widths


def test_boundary_tolerance_is_the_smaller_step_over_the_width():
    found = bench.boundaries(boundary_widths())
    # T2: steps of 0.7 ns to the miss at LET 1 and 0.2 ns to LET 30; T3: 0.2 and 0.1 ns
    assert found["T2"]["width"] == 0.7e-9 and found["T2"]["tolerance"] == pytest.approx(0.2 / 0.7)
    assert found["T3"]["width"] == 0.9e-9 and found["T3"]["tolerance"] == pytest.approx(0.1 / 0.9)
    assert found["T1"] == {"width": None, "tolerance": None}


@pytest.mark.parametrize("stated, share", [
    (0.7e-9 * (1 + 0.2 / 0.7), 100.0),
    (0.7e-9 * (1 - 0.2 / 0.7), -100.0),
    (0.7e-9 * 1.1, 0.1 / (0.2 / 0.7) * 100),
    (0.7e-9 * 0.9, -0.1 / (0.2 / 0.7) * 100),
])
def test_error_of_a_stated_threshold_is_signed_and_taken_over_the_tolerance(stated, share):
    errors = bench.boundary_errors(bench.boundaries(boundary_widths()), {"T2": stated})
    assert errors["T2"]["of_tolerance_pct"] == pytest.approx(share)
    assert errors["T2"]["error_pct"] == pytest.approx((stated / 0.7e-9 - 1) * 100)


def test_a_boundary_without_a_width_gives_no_figure():
    errors = bench.boundary_errors(bench.boundaries(boundary_widths()), {"T1": 0.35e-9, "T2": 0.7e-9})
    assert list(errors) == ["T2"]


def test_a_stated_threshold_of_no_boundary_fails():
    with pytest.raises(ValueError, match="no boundary T7"):
        bench.boundary_errors(bench.boundaries(boundary_widths()), {"T7": 1e-9})


def test_t4_lies_in_the_middle_of_the_gap_between_the_channels():
    widths = boundary_widths()
    found = bench.boundaries(widths)["T4"]
    low = max(value for value in widths["inverter2"].values() if value is not None)
    high = min(value for value in widths["inverter1"].values() if value is not None)
    assert found["width"] == pytest.approx((low + high) / 2)
    assert found["tolerance"] == pytest.approx((high - low) / (high + low))


def test_corner_figures_name_the_rows_and_omit_a_boundary_without_a_width():
    widths = full_widths()
    widths[12]["inverter2"][1] = None
    brackets = {size: {site: (9e-15, 10e-15) for site in bench.SITES} for size in bench.ARRAYS}
    figures = bench.corner_figures(widths, brackets, {"T1": 0.1e-9, "T2": widths[12]["inverter2"][5]}, None)
    assert figures["steps_not_wider"] == 0 and figures["sizes_not_narrower"] == 0
    assert figures["t2_error_of_tolerance_pct"] == 0.0
    assert "t1_error_of_tolerance_pct" not in figures and "stretch_error_pct" not in figures


@pytest.mark.parametrize("light, heavy, load", [(0.68e-9, 0.71e-9, "light"), (0.695e-9, 0.75e-9, "heavy"),
                                                 (0.75e-9, 0.695e-9, "light")])
def test_the_worst_band_edge_is_judged_in_either_order(light, heavy, load):
    by_load = {"nominal": boundary_widths(), "light": boundary_widths(t2=light), "heavy": boundary_widths(t2=heavy)}
    errors = bench.worst_errors(by_load, {"T2": 0.7e-9})
    shares = {label: bench.boundary_errors(bench.boundaries(by_site), {"T2": 0.7e-9})["T2"]["of_tolerance_pct"]
              for label, by_site in by_load.items()}
    assert errors["T2"]["load"] == load
    assert errors["T2"]["of_tolerance_pct"] == max(shares.values(), key=abs)


def test_corner_figures_take_the_worst_load_and_refuse_a_short_spread():
    widths = full_widths(inverter1=(6e-9, 4e-9, 2e-9))
    brackets = {size: {site: (9e-15, 10e-15) for site in bench.SITES} for size in bench.ARRAYS}
    stated = {"T2": widths[12]["inverter2"][5]}
    shifted = {site: dict(by_let) for site, by_let in widths[12].items()}
    shifted["inverter2"][5] *= 1.01
    figures = bench.corner_figures(widths, brackets, stated, None, {"high": shifted})
    assert figures["t2_error_pct"] == pytest.approx((1 / 1.01 - 1) * 100)
    del shifted["inverter1"]
    with pytest.raises(ValueError, match="no inverter1 widths of the 12-cell array under the high load"):
        bench.corner_figures(widths, brackets, stated, None, {"high": shifted})


def test_stated_thresholds_come_from_the_thresholds_file(tmp_path):
    values = bench.stated_thresholds(bench.THRESHOLDS, "typ_1p20V_25C")
    assert set(values) == {"T1", "T2", "T3"}
    assert all(0.1e-9 < value < 3e-9 for value in values.values())
    with pytest.raises(ValueError, match="no .thresholds.nocorner. table"):
        bench.stated_thresholds(bench.THRESHOLDS, "nocorner")
    garbled = tmp_path / "thresholds.toml"
    garbled.write_text(bench.THRESHOLDS.read_text().replace("[thresholds.typ_1p20V_25C]\nT1 = ",
                                                             "[thresholds.typ_1p20V_25C]\nT1 = -"))
    with pytest.raises(ValueError, match="positive number"):
        bench.stated_thresholds(garbled, "typ_1p20V_25C")


# stretch figures

def stretch_file(tmp_path, route=5.2497e-15, change=None):
    figures = {cell: {"typ_1p20V_25C": {"inverter1_width": 4e-9, "inverter2_width": 0.9e-9,
                                          "inverter1_threshold": 10e-15, "inverter2_threshold": 40e-15}}
               for cell in bench.ARRAYS.values()}
    if change:
        change(figures)
    path = tmp_path / "stretch.toml"
    path.write_text(bench.stretch.text(figures, bench.MIDDLE, bench.charge(bench.MIDDLE), bench.LOAD, route))
    return path, figures


def test_stretch_file_reads_back_what_was_written(tmp_path):
    path, figures = stretch_file(tmp_path)
    stated = bench.load_stretch(path, "typ_1p20V_25C", 5.2497e-15)
    for cell in bench.ARRAYS.values():
        for key, value in figures[cell]["typ_1p20V_25C"].items():
            assert stated[cell][key] == pytest.approx(value, rel=1e-4)


def test_stretch_file_of_another_load_or_corner_fails(tmp_path):
    path, _ = stretch_file(tmp_path)
    bench.load_stretch(path, "typ_1p20V_25C", 5.2497e-15 + 0.0499e-15)
    bench.load_stretch(path, "typ_1p20V_25C", 5.2497e-15 - 0.0499e-15)
    with pytest.raises(ValueError, match="5.2497 fF, but"):
        bench.load_stretch(path, "typ_1p20V_25C", 5.2497e-15 + 0.0501e-15)
    with pytest.raises(ValueError, match="5.2497 fF, but"):
        bench.load_stretch(path, "typ_1p20V_25C", 5.2497e-15 - 0.0501e-15)
    with pytest.raises(ValueError, match=r"no \[psc_x1.slow_1p08V_125C\] table"):
        bench.load_stretch(path, "slow_1p08V_125C", 5.2497e-15)


@pytest.mark.parametrize("old, new, message", [
    ("inverter2_threshold_fc = 40.0000", "inverter2_threshold_fc = 0", "positive number"),
    ("inverter2_threshold_fc = 40.0000", "inverter2_threshold_fc = \"40\"", "positive number"),
    ("inverter2_threshold_fc = 40.0000", "", "must give exactly"),
    ('load = "sg13g2_or2_1"', "", "must give exactly"),
    ("[conditions]", "[conditions", "stretch.toml"),
])
def test_a_garbled_stretch_file_fails(tmp_path, old, new, message):
    path, _ = stretch_file(tmp_path)
    path.write_text(path.read_text().replace(old, new, 1))
    with pytest.raises(ValueError, match=message):
        bench.load_stretch(path, "typ_1p20V_25C", 5.2497e-15)


def test_a_stretch_figure_without_a_hit_cannot_be_stated(tmp_path):
    with pytest.raises(ValueError, match="no hit for inverter1_width"):
        stretch_file(tmp_path, change=lambda figures: figures["psc4_x1"]["typ_1p20V_25C"].update(inverter1_width=None))


@pytest.mark.parametrize("first, second, key", [
    (1.02, 1.005, "psc_x1 inverter1_width"),
    (1.005, 1.02, "psc4_x1 inverter1_width"),
    (0.98, 1.005, "psc_x1 inverter1_width"),
    (1.005, 0.98, "psc4_x1 inverter1_width"),
])
def test_largest_stretch_error_is_found_in_either_order(first, second, key):
    stated = {cell: {"inverter1_width": 4e-9, "inverter2_threshold": 40e-15} for cell in ("psc_x1", "psc4_x1")}
    measured = {"psc_x1": {"inverter1_width": 4e-9 * first, "inverter2_threshold": 40e-15},
                "psc4_x1": {"inverter1_width": 4e-9 * second, "inverter2_threshold": 40e-15}}
    error, found = bench.stretch_error(measured, stated)
    assert found == key
    assert error == pytest.approx(0.02)


def test_a_stretch_figure_without_a_hit_is_infinitely_far():
    stated = {"psc_x1": {"inverter1_width": 4e-9}}
    assert bench.stretch_error({"psc_x1": {"inverter1_width": None}}, stated)[0] == float("inf")


def test_a_stretch_figure_without_a_hit_leaves_the_figure_out(capsys):
    widths = full_widths()
    widths[12]["inverter1"][bench.MIDDLE] = None
    brackets = {size: {site: (9e-15, 10e-15) for site in bench.SITES} for size in bench.ARRAYS}
    stated = {cell: {"inverter1_width": 4e-9, "inverter2_width": 1e-9, "inverter1_threshold": 10e-15,
                     "inverter2_threshold": 10e-15} for cell in bench.ARRAYS.values()}
    figures = bench.corner_figures(widths, brackets, {}, stated)
    assert "stretch_error_pct" not in figures
    assert "psc12_array inverter1_width has no hit" in capsys.readouterr().err


# stated detector load

def load_file(tmp_path, text):
    path = tmp_path / "detector_load.toml"
    path.write_text(text)
    return path


def test_detector_load_is_the_stated_one_and_its_band():
    loads = bench.detector_load()
    assert loads["low"] < loads["nominal"] < loads["high"]


def band(route="0.5", edges="[0.1, 0.9]", gate="sg13g2_or2_1", pin="A"):
    return f'[load]\ngate = "{gate}"\npin = "{pin}"\nroute_ff = {route}\nband_ff = {edges}\n'


@pytest.mark.parametrize("text, message", [
    (band(edges="[0.5, 0.9]"), "inside"),
    (band(edges="[0.1, 0.5]"), "inside"),
    (band(route="-0.5"), "number"),
    (band(route='"0.5"'), "number"),
    (band(edges="[0.1]"), "two"),
    (band(gate="sg13g2_and2_1"), "input A of sg13g2_or2_1"),
    (band(pin="B"), "input A of sg13g2_or2_1"),
    ('[nets]\n"a" = 2.5\n', "no \\[load\\]"),
    ("[load\n", "detector_load.toml"),
])
def test_a_garbled_detector_load_fails(tmp_path, text, message):
    with pytest.raises(ValueError, match=message):
        bench.detector_load(load_file(tmp_path, text))


def test_a_missing_detector_load_fails(tmp_path):
    with pytest.raises(ValueError, match="detector_load.toml"):
        bench.detector_load(tmp_path / "detector_load.toml")


# netlist and deck

def test_the_probed_copies_add_n1_and_keep_every_device(tmp_path):
    joined = tmp_path / "cells.spice"
    joined.write_text(bench.joined_netlists(NETLISTS))
    ports, text = bench.probed_netlist(joined, tuple(bench.ARRAYS.values()))
    for cell in bench.ARRAYS.values():
        assert [port.lower() for port in ports[cell]] == ["x", "a", "vdd", "vss"]
        headers = re.findall(rf"(?im)^\.subckt\s+({cell}(?:_n1)?)\s+(.*)$", text)
        assert headers == [(cell, " ".join(ports[cell])), (f"{cell}_n1", " ".join(ports[cell]) + " n1")]
        original = re.search(rf"(?ims)^\.subckt {cell} .*?^\.ends", text).group(0)
        copy = re.search(rf"(?ims)^\.subckt {cell}_n1 .*?^\.ends", text).group(0)
        devices = re.compile(r"(?im)^[xc]\S*\s")
        assert len(devices.findall(copy)) == len(devices.findall(original)) > 0


def test_the_arrays_hold_one_four_and_twelve_sensitive_pairs():
    for size, cell in bench.ARRAYS.items():
        text = (EXTRACTED / f"{cell}.spice").read_text()
        body = re.search(rf"(?ims)^\.subckt {cell} .*?^\.ends", text).group(0)
        nmos1 = re.findall(r"(?im)^x\S*\s+\S+\s+A\s+\S+\s+VSS\s+sg13_lv_nmos\b", body)
        assert len(nmos1) == size, cell


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(ValueError, match="missing"):
        bench.probed_netlist(tmp_path / "psc_x1.spice")
    with pytest.raises(ValueError, match="missing"):
        bench.joined_netlists([NETLISTS[0], tmp_path / "psc4_x1.spice"])


def test_netlist_without_n1_fails():
    with pytest.raises(ValueError, match=r"no net n1"):
        bench.probed_netlist(CASES / "psc_x1_no_n1.spice")


def test_netlist_without_one_of_the_arrays_fails():
    with pytest.raises(ValueError, match="0 subcircuits named psc4_x1"):
        bench.probed_netlist(NETLISTS[0], tuple(bench.ARRAYS.values()))


@pytest.mark.parametrize("netlist, message", [
    ("missing/psc_x1.spice", "missing"),
    (str(CASES / "psc_x1_no_n1.spice"), "no net n1"),
])
def test_command_exits_non_zero_on_a_bad_netlist(tmp_path, netlist, message):
    others = [str(path) for path in NETLISTS[1:]]
    result = subprocess.run([sys.executable, "-m", "bench.array_response", "--corners", "typ_1p20V_25C",
                             "--netlist", netlist, *others, "--work", str(tmp_path / "work")],
                            capture_output=True, text=True, cwd=ROOT)
    assert result.returncode != 0
    assert message in result.stderr
    assert not result.stdout


def test_command_outside_signoff_without_corners_fails(tmp_path):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, "-m", "bench.array_response"], capture_output=True, text=True,
                            cwd=ROOT, env=environment)
    assert result.returncode != 0
    assert "SIGNOFF_CORNER" in result.stderr


def test_deck_holds_the_array_and_its_load(kit, typical, tmp_path):
    ports = {"psc4_x1": ["X", "A", "VDD", "VSS"]}
    setup = bench.Setup(typical, "", kit, 5.25e-15)
    head = setup.head("title", tmp_path / "cells.spice")
    lines = bench.deck(typical, head, kit, setup.array("psc4_x1", ports["psc4_x1"]), "inverter1",
                       bench.charge(1), bench.STEP)
    instances = [line.split() for line in lines if line.lower().startswith("x")]
    assert instances == [["xhit", "out", "a", "vdd", "vss", "n1hit", "psc4_x1_n1"],
                         ["xload", "load", "out", "vss", "vdd", "vss", "sg13g2_or2_1"]]
    assert "croute out vss 5.250000e-15" in lines
    assert "va a 0 0" in lines
    assert lines[0] == "* title"


def test_deck_under_signoff_includes_its_header(kit, typical, tmp_path):
    header = tmp_path / "header.spice"
    lines = bench.head_lines("title", typical, tmp_path / "cells.spice", kit, header)
    assert lines == ["* title", f".include {header.resolve()}", f".include {(tmp_path / 'cells.spice').resolve()}"]


def test_a_negative_route_load_fails():
    with pytest.raises(ValueError, match="negative"):
        bench.array_lines("psc_x1", ["X", "A", "VDD", "VSS"], -1e-15)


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
    # the netlist without the probed copy, so the deck names a subcircuit that is not there
    setup = bench.Setup(typical, NETLISTS[1].read_text(), kit, 5.25e-15)
    with pytest.raises(ValueError, match="ngspice"):
        bench.strike(tmp_path, setup, "psc4_x1", ["X", "A", "VDD", "VSS"], "inverter2", bench.charge(5))


def test_a_detection_run_of_this_bench_lasts_its_whole_window():
    # 3 ns was enough for twelve copies, but one cell near its threshold needs longer to fall back
    time = [index * 1e-11 for index in range(301)]
    wave = {"time": time, "v(out)": [0.4 * min(moment / 1e-9, 1.0) for moment in time],
            "v(n1hit)": [VDD - 0.4 * min(moment / 1e-9, 1.0) for moment in time]}
    with pytest.raises(ValueError, match="short of 1e-08"):
        bench.decide(wave, "inverter1", VDD)


# second simulations

def test_four_cell_width_matches_a_second_simulation_at_half_step(tmp_path, kit, typical):
    """psc4_x1, Inverter 2 at LET 5: the bench's width at its step against a run at half the
    step whose width ngspice measures itself"""
    joined = tmp_path / "cells.spice"
    joined.write_text(bench.joined_netlists(NETLISTS))
    ports, text = bench.probed_netlist(joined, tuple(bench.ARRAYS.values()))
    setup = bench.Setup(typical, text, kit, bench.detector_load()["nominal"])
    amount = bench.charge(5)
    measured = bench.strike(tmp_path / "bench", setup, "psc4_x1", ports["psc4_x1"], "inverter2", amount)["width"]

    folder = tmp_path / "half"
    folder.mkdir()
    netlist = folder / "cells.spice"
    netlist.write_text(text)
    lines = bench.deck(typical, setup.head("second", netlist), kit, setup.array("psc4_x1", ports["psc4_x1"]),
                       "inverter2", amount, bench.STEP / 2)
    lines[-1:-1] = [f"meas tran hit trig v(out) val={typical.vdd / 2:g} rise=1 "
                    f"targ v(out) val={typical.vdd / 2:g} fall=1", "print hit"]
    second = spice.read_prints(spice.run(folder, "hit", lines, kit), ["hit"])["hit"]

    # an Inverter 1 width would be about 5 ns here, the 1-cell width 1.6 ns and the 12-cell 0.7 ns
    assert 0.3e-9 < second < 1.5e-9
    assert measured * 1e9 == pytest.approx(second * 1e9, rel=bench.STEP_TOLERANCE)


def test_one_cell_inverter2_threshold_matches_the_hand_charge(tmp_path, kit, typical):
    """X of one psc_x1, the OR input and the routed net charged to VDD/2 against the bisection at
    typical; a factor of two either way falls outside the band"""
    from char import libread
    from bench.resizing import KIT_LIBERTY
    from tests.test_resizing import hand_node_capacitance
    library = libread.read(kit / KIT_LIBERTY.format(corner=typical.name))
    load = libread.pin_data(libread.cell(library, bench.LOAD), "A")["capacitance"] * 1e-12
    route = bench.detector_load()["nominal"]
    hand = (hand_node_capacitance(NETLISTS[0], "X") + load + route) * typical.vdd / 2

    ports, text = bench.probed_netlist(NETLISTS[0])
    setup = bench.Setup(typical, text, kit, route)
    low, high = bench.threshold(tmp_path, setup, "psc_x1", ports, "inverter2")
    assert 0.7 < high / hand < 1.4, (high * 1e15, hand * 1e15)
