import math
import re
from pathlib import Path

import pytest

from bench import array_response as strike
from bench import resizing
from char import spice

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "resizing"

VDD = 1.2
LETS = (1, 5, 30, 100)


def result(width, out_peak=VDD, n1_low=0.0):
    return {"width": width, "out_peak": out_peak, "n1_low": n1_low}


# full-swing judgement

@pytest.mark.parametrize("peak, expected", [(0.9 * VDD + 1e-6, "full"), (0.9 * VDD, "partial"),
                                            (0.9 * VDD - 1e-6, "partial")])
def test_output_must_pass_ninety_percent(peak, expected):
    assert resizing.swing("inverter2", result(1e-9, out_peak=peak), VDD) == expected
    assert resizing.swing("inverter1", result(1e-9, out_peak=peak, n1_low=0.0), VDD) == expected


@pytest.mark.parametrize("low, expected", [(0.1 * VDD - 1e-6, "full"), (0.1 * VDD, "partial"),
                                           (0.1 * VDD + 1e-6, "partial")])
def test_inverter1_needs_n1_below_ten_percent(low, expected):
    assert resizing.swing("inverter1", result(1e-9, n1_low=low), VDD) == expected


def test_inverter2_ignores_n1():
    assert resizing.swing("inverter2", result(1e-9, n1_low=VDD), VDD) == "full"


def test_no_crossing_is_no_hit_however_high_the_peak():
    assert resizing.swing("inverter1", result(None), VDD) == "none"


# bisection

def fake(threshold):
    calls = []

    def detect(amount):
        calls.append(amount)
        return amount >= threshold

    return detect, calls


@pytest.mark.parametrize("threshold", [20e-15, 1.0001e-15, 2069.9e-15])
def test_bisection_brackets_the_threshold_in_its_count(threshold):
    detect, calls = fake(threshold)
    low, high = strike.bisect(detect, 1e-15, 2070e-15, 10)
    assert low < threshold <= high
    assert high / low == pytest.approx(2070 ** (1 / 1024), rel=1e-9)
    assert len(calls) == 12


def test_bisection_just_above_the_top_is_no_threshold():
    detect, calls = fake(2070.1e-15)
    assert strike.bisect(detect, 1e-15, 2070e-15, 10) is None
    assert len(calls) == 1


@pytest.mark.parametrize("threshold", [1e-15, 0.9999e-15])
def test_a_hit_at_the_lower_bound_is_not_bracketed(threshold):
    detect, _ = fake(threshold)
    with pytest.raises(ValueError, match="not bracketed"):
        strike.bisect(detect, 1e-15, 2070e-15, 10)


@pytest.mark.parametrize("low, high, count", [(0.0, 1.0, 10), (2.0, 1.0, 10), (1.0, 2.0, 0)])
def test_a_bisection_without_room_or_steps_fails(low, high, count):
    detect, _ = fake(1.5)
    with pytest.raises(ValueError, match="bisection"):
        strike.bisect(detect, low, high, count)


# detection runs

def detection(out, n1=None, end=resizing.DETECT_END, points=301):
    time = [end * index / (points - 1) for index in range(points)]
    return {"time": time, "v(out)": [out(moment) for moment in time],
            "v(n1hit)": [VDD if n1 is None else n1(moment) for moment in time]}


def bump(peak, fall):
    """rises to peak at 0.5 ns, then falls by fall until the end"""
    def value(moment):
        if moment <= 0.5e-9:
            return peak * moment / 0.5e-9
        return peak - fall * (moment - 0.5e-9) / (resizing.DETECT_END - 0.5e-9)
    return value


def test_a_crossing_is_a_hit():
    assert strike.decide(detection(bump(0.7, 0.5)), "inverter2", VDD, resizing.DETECT_END) is True


@pytest.mark.parametrize("fall, decided", [(0.05 * VDD + 1e-4, True), (0.05 * VDD - 1e-4, False)])
def test_a_miss_near_the_level_must_have_fallen_from_its_peak(fall, decided):
    wave = detection(bump(0.55, fall))
    if decided:
        assert strike.decide(wave, "inverter2", VDD, resizing.DETECT_END) is False
    else:
        with pytest.raises(ValueError, match="cannot tell"):
            strike.decide(wave, "inverter2", VDD, resizing.DETECT_END)


@pytest.mark.parametrize("peak, decided", [(0.25 * VDD - 1e-4, True), (0.25 * VDD + 1e-4, False)])
def test_a_low_peak_is_a_miss_even_while_it_holds(peak, decided):
    wave = detection(bump(peak, 0.0))
    if decided:
        assert strike.decide(wave, "inverter2", VDD, resizing.DETECT_END) is False
    else:
        with pytest.raises(ValueError, match="cannot tell"):
            strike.decide(wave, "inverter2", VDD, resizing.DETECT_END)


def test_a_run_that_ends_early_without_a_crossing_fails():
    wave = detection(bump(0.2, 0.1), end=resizing.DETECT_END * 0.99)
    with pytest.raises(ValueError, match="short of"):
        strike.decide(wave, "inverter2", VDD, resizing.DETECT_END)


def test_a_strike_in_the_wrong_sense_fails():
    wave = detection(lambda moment: -0.2 * min(moment / 1e-9, 1.0))
    with pytest.raises(ValueError, match="wrong sense"):
        strike.decide(wave, "inverter2", VDD, resizing.DETECT_END)


# figures from widths

def strikes(widths):
    return {let: result(width) for let, width in zip(LETS, widths)}


def test_equal_widths_count_as_not_wider():
    assert resizing.steps_not_wider(strikes([1.0, 2.0, 3.0, 4.0])) == 0
    assert resizing.steps_not_wider(strikes([1.0, 2.0, 2.0, 4.0])) == 1
    assert resizing.steps_not_wider(strikes([None, None, 3.0, 4.0])) == 1
    assert resizing.steps_not_wider(strikes([None, 2.0, 3.0, 2.9])) == 1


@pytest.mark.parametrize("widths", [[1.0, 3.0, None, 2.0], [2.0, None, 3.0, 1.0]])
def test_narrowest_and_widest_in_either_order(widths):
    assert resizing.narrowest(strikes(widths)) == 1.0
    assert resizing.widest(strikes(widths)) == 3.0


def test_boundary_tolerance_is_the_nearer_step_over_the_width():
    # Inverter 2 at 0, 0.6, 0.8 and 0.9 ns: T2 has min(0.6, 0.2) / 0.6, T3 min(0.2, 0.1) / 0.8
    by_site = {"inverter2": strikes([None, 0.6, 0.8, 0.9]), "inverter1": strikes([3.0, 3.3, 3.5, 3.6])}
    assert resizing.boundary(by_site, "inverter2", 1) == {"width": None, "tolerance": None}
    assert resizing.boundary(by_site, "inverter2", 5)["tolerance"] == pytest.approx(0.2 / 0.6)
    assert resizing.boundary(by_site, "inverter2", 30)["tolerance"] == pytest.approx(0.1 / 0.8)
    assert resizing.boundary(by_site, "inverter1", 5)["tolerance"] == pytest.approx(0.2 / 3.3)
    # T4 at the middle of 0.9 and 3.0 ns
    gap = resizing.boundary(by_site, None, None)
    assert gap["width"] == pytest.approx(1.95)
    assert gap["tolerance"] == pytest.approx(2.1 / 3.9)


def test_a_gap_of_one_quarter_gives_a_t4_tolerance_just_above_ten_percent():
    by_site = {"inverter2": strikes([None, 0.6, 0.8, 1.0]), "inverter1": strikes([1.25, 3.3, 3.5, 3.6])}
    assert resizing.boundary(by_site, None, None)["tolerance"] == pytest.approx(0.25 / 2.25)


def test_overlapping_channels_leave_t4_undefined():
    by_site = {"inverter2": strikes([None, 0.6, 0.8, 1.0]), "inverter1": strikes([0.9, 3.3, 3.5, 3.6])}
    assert resizing.boundary(by_site, None, None) == {"width": None, "tolerance": None}


# adoption rule

def corner(inverter1, inverter2, full=True, threshold=30e-15):
    by_site = {"inverter1": strikes(inverter1), "inverter2": strikes(inverter2)}
    if not full:
        by_site["inverter1"][1] = result(inverter1[0], out_peak=0.8 * VDD)
    thresholds = {"inverter1": (9e-15, 10e-15), "inverter2": (threshold * 0.99, threshold)}
    return resizing.corner_figures(by_site, thresholds, {"capacitance": 1e-15, "leakage": 1e-12}, VDD)


GOOD = ([2.5, 2.8, 3.0, 3.1], [None, 0.6, 0.8, 1.0])


def test_a_candidate_that_meets_every_part():
    assert resizing.parts({"typ": corner(*GOOD)}, 17) == [True] * 5


@pytest.mark.parametrize("narrow, met", [(1.25, True), (1.2499, False)])
def test_channel_gap_just_past_its_limit(narrow, met):
    figures = {"typ": corner([narrow, 2.8, 3.0, 3.1], GOOD[1])}
    assert resizing.parts(figures, 17)[3] is met


@pytest.mark.parametrize("sites, met", [(25, True), (26, False), (None, False)])
def test_sites_just_past_their_limit(sites, met):
    assert resizing.parts({"typ": corner(*GOOD)}, sites)[4] is met


def test_each_part_fails_on_its_own_case():
    assert resizing.parts({"typ": corner([2.5, 2.5, 3.0, 3.1], GOOD[1])}, 17) == [False, True, True, True, True]
    assert resizing.parts({"typ": corner(*GOOD, full=False)}, 17) == [True, False, True, True, True]
    slow = corner(*GOOD)
    slow["swings"]["inverter2"][5] = "partial"
    assert resizing.parts({"typ": corner(*GOOD), "slow": slow}, 17) == [True, True, False, True, True]


def test_an_inverter2_miss_at_let1_is_allowed():
    figures = {"typ": corner(*GOOD)}
    assert figures["typ"]["swings"]["inverter2"][1] == "none"
    assert resizing.parts(figures, 17)[2] is True


def with_small(entry, width):
    entry["small_let1"] = result(width)
    return entry


def test_the_small_array_part_follows_the_other_five_on_extracted_arrays():
    figures = {"typ": with_small(corner(*GOOD), 0.05e-9), "fast": with_small(corner(*GOOD), 0.03e-9)}
    assert resizing.parts(figures, 17) == [True] * 6


@pytest.mark.parametrize("order", [("typ", "fast"), ("fast", "typ")])
def test_a_small_array_miss_at_one_corner_fails_the_sixth_part_in_either_order(order):
    values = {"typ": with_small(corner(*GOOD), 0.3e-9), "fast": with_small(corner(*GOOD), None)}
    assert resizing.parts({name: values[name] for name in order}, 17) == [True] * 5 + [False]


def test_the_sixth_part_ranks_ahead_of_resolved_boundaries():
    today = ((True,) * 5 + (False,), 3, -50e-15, -12)
    candidate = ((True,) * 6, 2, -60e-15, -13)
    assert resizing.adopt({"today": today, "candidate": candidate}, "today") == "candidate"


@pytest.mark.parametrize("strap, passes", [("Metal3", True), ("Metal2", True), ("Metal4", False), (3, False)])
def test_a_strap_layer_must_be_one_the_generators_draw(tmp_path, strap, passes):
    path = tmp_path / "candidates.toml"
    strap_text = f'"{strap}"' if isinstance(strap, str) else str(strap)
    path.write_text('[[candidate]]\nname = "x"\nnmos1 = {width = 0.75, fingers = 1}\n'
                    'pmos1 = {width = 0.15, length = 2.0, stack = 2}\npmos2 = {width = 1.0, fingers = 2}\n'
                    f'nmos2 = {{width = 0.15, length = 4.5, stack = 1}}\nstrap = {strap_text}\n')
    if passes:
        assert resizing.load_candidates(path)["x"]["strap"] == strap
    else:
        with pytest.raises(ValueError, match="strap on"):
            resizing.load_candidates(path)


def test_a_candidates_cdl_for_the_extracted_arrays_is_the_cells_cdl():
    from bench import candidate_arrays

    cdl = devices((ROOT / "cells" / "psc_x1.cdl").read_text())
    matches = [name for name, sizes in resizing.load_candidates().items()
               if "strap" not in sizes and devices(candidate_arrays.schematic("psc_x1", name, sizes, 1)) == cdl]
    assert len(matches) == 1, matches
    four = devices((ROOT / "cells" / "psc4_x1.cdl").read_text())
    sizes = resizing.load_candidates()[matches[0]]
    assert devices(candidate_arrays.schematic("psc4_x1", matches[0], sizes, 4)) == four


@pytest.mark.parametrize("order", [("typ", "slow"), ("slow", "typ")])
def test_worst_threshold_is_the_highest_corner_in_either_order(order):
    values = {"typ": corner(*GOOD, threshold=30e-15), "slow": corner(*GOOD, threshold=40e-15)}
    figures = {name: values[name] for name in order}
    assert resizing.worst_threshold(figures, "inverter2") == pytest.approx(40e-15)


def test_a_corner_without_a_threshold_is_the_worst():
    figures = {"typ": corner(*GOOD)}
    figures["typ"]["thresholds"]["inverter2"] = None
    assert resizing.worst_threshold(figures, "inverter2") == math.inf


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_adoption_takes_the_best_rank_in_either_order(order):
    ranks = {"a": ((True, True, False, True, True), 3, -30e-15, -17),
             "b": ((True, True, True, False, False), 1, -50e-15, -30),
             "today": ((True, False, True, False, True), 1, -50e-15, -25)}
    assert resizing.adopt({name: ranks[name] for name in order + ("today",)}, "today") == "b"


@pytest.mark.parametrize("tolerance, count", [(0.10, 3), (0.0999, 2)])
def test_a_boundary_is_resolved_from_ten_percent(tolerance, count):
    # T3 sits at 1.0 ns between 1.0 - 10 tolerance and 1.0 + 10 tolerance ns
    figures = {"typ": corner([2.5, 2.8, 3.0, 3.1], [None, 0.6, 1.0, 1.0 + tolerance])}
    assert figures["typ"]["boundaries"]["T3"]["tolerance"] == pytest.approx(tolerance)
    assert len(resizing.resolved(figures)) == count


def test_resolved_needs_every_corner():
    good = corner(*GOOD)
    narrow = corner([2.5, 2.8, 3.0, 3.1], [None, 0.6, 0.8, 0.85])
    assert "T3" in resizing.resolved({"typ": good})
    assert "T3" not in resizing.resolved({"typ": good, "slow": narrow})
    assert "T3" not in resizing.resolved({"slow": narrow, "typ": good})


def test_resolved_boundaries_then_a_lower_inverter2_threshold_then_fewer_sites_break_a_tie():
    met = [True] * 5
    figures = {"typ": corner(*GOOD, threshold=30e-15)}
    lower = {"typ": corner(*GOOD, threshold=29e-15)}
    unresolved = {"typ": corner([2.5, 2.8, 3.0, 3.1], [None, 0.6, 0.8, 0.85], threshold=20e-15)}
    assert resizing.rank(met, figures, 17) > resizing.rank(met, unresolved, 12)
    assert resizing.rank(met, lower, 20) > resizing.rank(met, figures, 17)
    assert resizing.rank(met, figures, 16) > resizing.rank(met, figures, 17)


def test_today_stays_on_a_tie():
    same = ((True,) * 5, 3, -30e-15, -17)
    assert resizing.adopt({"other": same, "today": same}, "today") == "today"
    assert resizing.adopt({"today": same, "other": same}, "today") == "today"


def test_adoption_without_today_fails():
    with pytest.raises(ValueError, match="not among"):
        resizing.adopt({"a": ((True,) * 5, 3, 0, 0)}, "today")


# tables

def test_summary_row_gives_parts_resolved_boundaries_and_worst_charges():
    sizes = resizing.load_candidates()["base"]
    entry = {"sizes": sizes, "layout": {"sites": None}, "parts": [True, False, True, True, False],
             "figures": {"typ": corner(*GOOD, threshold=30e-15), "slow": corner(*GOOD, threshold=40e-15)}}
    reference = {"typ": {"area": 5.4432, "capacitance": 2.9e-15, "leakage": 43.5e-12}}
    lines = resizing.summary_table({"base": entry}, reference, "typ", 1.8144)
    row = lines[lines.index("   * - base"):]
    assert row[1:5] == ["     - 1.5 (2)", "     - 0.15/2 × 2", "     - 1.2 (1)", "     - 0.15/4 × 1"]
    assert row[5:13] == ["     - not drawn", "     -", "     - 10110", "     - T2, T3, T4", "     - 10.0",
                         "     - 40.0", "     - 1.00", "     - 1.0"]
    kit = lines[lines.index("   * - sg13g2_inv_1"):]
    assert kit[5:7] == ["     - 3", "     - 5.44"]
    assert kit[11:13] == ["     - 2.90", "     - 43.5"]


# candidates

def test_every_candidate_is_read():
    candidates = resizing.load_candidates()
    assert "paper" in candidates and len(candidates) >= 20
    assert candidates["paper"]["nmos2"] == {"width": 0.15, "length": 6.0, "stack": 1}


@pytest.mark.parametrize("text, message", [
    ("", "no \\[\\[candidate\\]\\]"),
    ('[[candidate]]\nname = "a"\nnmos1 = {width = 1.0, fingers = 1}\n', "exactly"),
    ('[[candidate]]\nname = "a"\nnmos1 = {width = -1.0, fingers = 1}\npmos1 = {width = 0.15, length = 2.0, stack = 1}\n'
     'pmos2 = {width = 1.2, fingers = 1}\nnmos2 = {width = 0.15, length = 4.0, stack = 1}\n', "positive"),
    ('[[candidate]]\nname = "a"\nnmos1 = {width = 1.0, fingers = 1.5}\npmos1 = {width = 0.15, length = 2.0, stack = 1}\n'
     'pmos2 = {width = 1.2, fingers = 1}\nnmos2 = {width = 0.15, length = 4.0, stack = 1}\n', "not a number"),
    ('[[candidate]]\nname = "a"\nnmos1 = {width = 1.0, fingers = 1}\npmos1 = {width = 0.15, length = "2u", stack = 1}\n'
     'pmos2 = {width = 1.2, fingers = 1}\nnmos2 = {width = 0.15, length = 4.0, stack = 1}\n', "not a number"),
    ("[[candidate]\n", "Expected"),
])
def test_garbled_candidates_fail(tmp_path, text, message):
    path = tmp_path / "candidates.toml"
    path.write_text(text)
    with pytest.raises(ValueError, match=message):
        resizing.load_candidates(path)


def test_a_missing_candidate_file_fails(tmp_path):
    with pytest.raises(ValueError, match="No such file"):
        resizing.load_candidates(tmp_path / "absent.toml")


def test_a_stack_gets_inner_nodes():
    sizes = resizing.load_candidates()["nmos2_2ux3"]
    lines = [line.split() for line in resizing.schematic(sizes).splitlines() if line.startswith("xMN2")]
    assert [fields[1:4] for fields in lines] == [["X", "n1", "n2s1"], ["n2s1", "n1", "n2s2"], ["n2s2", "n1", "VSS"]]
    assert all("l=2u" in fields and "w=0.15u" in fields for fields in lines)


def si(text):
    match = re.fullmatch(r"([0-9.eE+-]+)([upnf]?)", text)
    assert match, text
    return float(match.group(1)) * {"": 1.0, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}[match.group(2)]


def um(text):
    return round(si(text) * 1e6, 6)


def devices(text):
    """sorted (group, width, length, fingers) of every device of a CDL or schematic"""
    found = []
    for line in text.splitlines():
        match = re.match(r"(?i)^x?(m[np][12])\S*\s+(.*)$", line)
        if match:
            fields = dict(re.findall(r"(\w+)=(\S+)", match.group(2)))
            found.append((match.group(1).upper(), um(fields["w"]), um(fields["l"]), int(fields.get("ng", 1))))
    return sorted(found)


def test_the_schematic_of_one_candidate_is_the_cells_cdl():
    cdl = devices((ROOT / "cells" / "psc_x1.cdl").read_text())
    matches = [name for name, sizes in resizing.load_candidates().items()
               if "strap" not in sizes and devices(resizing.schematic(sizes)) == cdl]
    assert len(matches) == 1, matches


# input capacitance and leakage

def edge(current, end=resizing.INPUT_END, n1_end=0.0, x_end=VDD, points=101):
    time = [end * index / (points - 1) for index in range(points)]
    return {"time": time, "v(n1)": [VDD] * (points - 1) + [n1_end], "v(x)": [0.0] * (points - 1) + [x_end],
            "i(va)": [-current] * points}


def test_input_capacitance_is_the_hand_charge_over_vdd():
    # 1 uA out of the source for 2.1 ns is 2.1 fC, 1.75 fF at 1.2 V
    figures = resizing.input_figures(edge(1e-6), 50e-12, VDD)
    assert figures["capacitance"] * 1e15 == pytest.approx(1.75)
    assert figures["leakage"] == 50e-12


@pytest.mark.parametrize("n1_end, x_end", [(0.02 * VDD + 1e-6, VDD), (0.0, 0.98 * VDD - 1e-6)])
def test_an_unsettled_edge_fails(n1_end, x_end):
    with pytest.raises(ValueError, match="not settled"):
        resizing.input_figures(edge(1e-6, n1_end=n1_end, x_end=x_end), 50e-12, VDD)


def test_a_reversed_edge_or_leakage_fails():
    with pytest.raises(ValueError, match="rising edge"):
        resizing.input_figures(edge(-1e-6), 50e-12, VDD)
    with pytest.raises(ValueError, match="not positive"):
        resizing.input_figures(edge(1e-6), -1e-12, VDD)


# ngspice output

@pytest.mark.parametrize("name, message", [("detect_garbled.txt", "not a number"),
                                           ("detect_short_row.txt", "fields")])
def test_garbled_detection_output_fails(tmp_path, name, message):
    text = (CASES / name).read_text()
    with pytest.raises(ValueError, match=message):
        (tmp_path / "detect.txt").write_text(text)
        strike.decide(spice.read_columns(tmp_path / "detect.txt", ("v(out)", "v(n1hit)")), "inverter2", VDD, resizing.DETECT_END)


def test_missing_detection_output_fails(tmp_path):
    with pytest.raises(ValueError, match="wrote no data"):
        spice.read_columns(tmp_path / "detect.txt", ("v(out)", "v(n1hit)"))


def test_an_unknown_kit_fails(tmp_path):
    corners = spice.load_corners(ROOT / "signoff" / "psmon.limits.toml")
    with pytest.raises(ValueError):
        resizing.kit_reference(tmp_path / "nokit", corners)


# threshold charge against a hand calculation

EXTRACTED = ROOT / "build" / "extracted" / "psc_x1.spice"
EPSILON0 = 8.854e-12

# zero-bias PSP parameters of the kit's low-voltage MOS models at pre_layout = 0, SI units:
# oxide thickness (toxo), relative permittivity (epsroxo), bottom and STI-edge junction
# capacitance (cjorbot, cjorsti) and gate overlap length (lov less its pre-layout share)
MODEL = {"sg13_lv_nmos": {"oxide": 2.2404e-9, "bottom": 0.97636e-3, "edge": 2.5279e-11, "overlap": 2.9423e-8 - 9e-9},
         "sg13_lv_pmos": {"oxide": 1.9704e-9, "bottom": 0.86306e-3, "edge": 3.1915e-11, "overlap": 2.5254e-8 - 8.85e-9}}
PERMITTIVITY = 3.9


def extracted_elements(netlist):
    """fields and named values of every element line of the extracted psc_x1"""
    text = netlist.read_text()
    body = re.search(r"(?ims)^\.subckt psc_x1 [^\n]*\n(.*?)^\.ends", text).group(1)
    for line in body.splitlines():
        fields = line.split()
        if fields:
            yield fields, {key: si(value) for key, value in re.findall(r"(\w+)=(\S+)", line)}


def hand_node_capacitance(netlist, node):
    """Capacitance of one cell's node from the extracted netlist: wiring, drain junctions at zero
    bias, gate overlaps, and half the channel of an NMOS that is on with its drain there. The
    gates on the node's devices are taken as held, which n1 through the long PMOS1 is not, so
    this is an upper estimate."""
    total = 0.0
    for fields, values in extracted_elements(netlist):
        if fields[0][0].lower() == "c" and node in (fields[1], fields[2]):
            total += si(fields[3])
        elif fields[0][0].lower() == "x":
            drain, gate, source, _, model = fields[1:6]
            if node not in (drain, source):
                continue
            kind = MODEL[model]
            oxide = PERMITTIVITY * EPSILON0 / kind["oxide"]
            area, perimeter = (values["ad"], values["pd"]) if drain == node else (values["as"], values["ps"])
            total += area * kind["bottom"] + perimeter * kind["edge"] + values["w"] * kind["overlap"] * oxide
            if model == "sg13_lv_nmos" and gate == "n1":
                total += oxide * values["w"] * values["l"] / 2
    return total


def test_inverter2_threshold_matches_the_hand_charge(tmp_path):
    """Twelve X nodes, the OR input and the strap charged to VDD/2 against the bisection of the
    extracted cell at typical; a factor of two either way falls outside the band. On the
    resized cell the hand figure is 46.9 fC (5.91 fF a node) and the bisection 38.6 fC."""
    from char import libread
    kit = spice.kit_root()
    corner = spice.load_corners(ROOT / "signoff" / "psmon.limits.toml")["typ_1p20V_25C"]
    library = libread.read(kit / resizing.KIT_LIBERTY.format(corner=corner.name))
    load = libread.pin_data(libread.cell(library, strike.LOAD), "A")["capacitance"] * 1e-12
    node = hand_node_capacitance(EXTRACTED, "X")
    hand = (resizing.CELLS * node + load + resizing.STRAP) * corner.vdd / 2

    ports, text = strike.probed_netlist(EXTRACTED)
    low, high = resizing.threshold(tmp_path, corner, ports, text, kit, "inverter2")
    assert 0.7 < high / hand < 1.4, (high * 1e15, hand * 1e15, node * 1e15)


# figures against second measurements of the adopted cell

def extracted_drain_area(netlist, model, gate, node):
    total = 0.0
    for fields, values in extracted_elements(netlist):
        if fields[0][0].lower() == "x" and fields[5] == model and fields[2] == gate:
            total += values["ad"] if fields[1] == node else values["as"] if fields[3] == node else 0.0
    return total * 1e12


def test_sensitive_areas_match_the_extraction():
    import psc_x1
    areas = psc_x1.sensitive_areas(psc_x1.SIZES)
    assert areas["inverter1"] == pytest.approx(extracted_drain_area(EXTRACTED, "sg13_lv_nmos", "A", "n1"), abs=1e-4)
    assert areas["inverter2"] == pytest.approx(extracted_drain_area(EXTRACTED, "sg13_lv_pmos", "n1", "X"), abs=1e-4)


def test_input_capacitance_and_leakage_match_the_liberty_file(tmp_path):
    """the bench's one-cell run against the characteriser's figures of the same extracted cell"""
    from char import libread
    kit = spice.kit_root()
    corner = spice.load_corners(ROOT / "signoff" / "psmon.limits.toml")["typ_1p20V_25C"]
    ports, text = strike.probed_netlist(EXTRACTED)
    figures = resizing.input_run(tmp_path, corner, ports, text, kit)

    cell = libread.cell(libread.read(ROOT / "lib" / f"psmon_{corner.name}.lib"), "psc_x1")
    rise = libread.pin_data(cell, "A")["rise_capacitance"] * 1e-12
    low = libread.leakage(cell)["states"]["!A"] * 1e-12
    assert figures["capacitance"] == pytest.approx(rise, rel=0.02)
    assert figures["leakage"] == pytest.approx(low, rel=0.01)


def test_twelve_copies_share_one_output_and_the_strap():
    lines = resizing.array_lines(["X", "A", "VDD", "VSS"], resizing.CELLS, resizing.STRAP)
    instances = [line.split() for line in lines if line.startswith("x")]
    assert instances[0] == ["xhit", "out", "a", "vdd", "vss", "n1hit", "psc_x1_n1"]
    assert [fields[1:] for fields in instances[1:resizing.CELLS]] == [["out", "a", "vdd", "vss", "psc_x1"]] * 11
    assert instances[-1][-1] == "sg13g2_or2_1"
    assert f"croute out vss {resizing.STRAP:.6e}" in lines


@pytest.mark.parametrize("cells, strap, message", [(0, 4.8e-15, "at least one cell"), (12, -1e-15, "negative")])
def test_an_empty_array_or_a_negative_strap_fails(cells, strap, message):
    with pytest.raises(ValueError, match=message):
        resizing.array_lines(["X", "A", "VDD", "VSS"], cells, strap)
