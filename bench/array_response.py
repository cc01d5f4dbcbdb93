import argparse
import concurrent.futures
import json
import math
import os
import pathlib
import re
import shlex
import sys
import time as clock

from block import route_load as routed
from char import measure, spice, stretch, thresholds

ROOT = pathlib.Path(__file__).resolve().parent.parent

# array size and the cell that holds it; each is struck in its first PSC
ARRAYS = {1: "psc_x1", 4: "psc4_x1", 12: "psc12_array"}
NODE = "n1"
STDCELL = "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
LOAD = "sg13g2_or2_1"
DETECTOR_LOAD = routed.STATED
EDGES = {"nominal": "stated load", "low": "band's low edge", "high": "band's high edge"}
STRETCH = stretch.PATH
THRESHOLDS = thresholds.PATH

# deposited charge per um of track per MeV cm2/mg of LET in silicon
CHARGE_PER_LET = 10.35e-15
# collection depth in um
DEPTH = 2.0
# LET bounds of the ranges of Table 2, MeV cm2/mg
LETS = (1, 5, 30, 100)
# The swept LETs hold the bounds and two or more between each pair. The two below LET 5 lie
# above the Inverter 2 detection threshold of every array at every corner, so that each step
# compares two widths (doc/array_response.rst, section Bench).
SWEEP = (1, 3.5, 4.25, 5, 10, 20, 30, 50, 70, 100)
# the stretch figures that the datasheets state are widths at this LET
MIDDLE = 30

# double exponential, whose charge is the peak parameter times (FALL - RISE)
RISE = 10e-12
FALL = 100e-12
DELAY = 100e-12

SITES = ("inverter1", "inverter2")

# The PSP models give ngspice no truncation error, so the step is fixed at STEP.
# --halve repeats every case at half of it and fails on a width that moves by
# STEP_TOLERANCE or more.
STEP = 2e-12
STEP_TOLERANCE = 0.01

# run control, simulated time
QUIET = DELAY + 20 * FALL
TAIL = 1e-9
LIMIT = 200e-9

# X counts as settled below this share of VDD
SETTLED = 0.05

# delivered charge against the nominal one
CHARGE_TOLERANCE = 0.01

# detection threshold charge, bisected on a log scale between the bounds by count
LOW_CHARGE = 1e-15
HIGH_CHARGE = CHARGE_PER_LET * DEPTH * LETS[-1]
BISECTIONS = 10

# A detection run ends at the first crossing of VDD/2, or at DETECT_END. Without a crossing
# it is a miss only if the output has by then fallen DECIDED of VDD below its peak or stays
# below FAR of VDD, so a slow crossing after the end cannot be missed.
DETECT_END = 10e-9
DECIDED = 0.05
FAR = 0.25

# The stated stretch figures hold for a routed load within ROUTE_TOLERANCE of the bench's, which
# moves a width by under 1 ps.
ROUTE_TOLERANCE = 0.05e-15

# readout boundaries: channel 2 sorts Inverter 2 hits, channel 1 Inverter 1 hits
BOUNDARIES = (("T1", "inverter2", 1), ("T2", "inverter2", 5), ("T3", "inverter2", 30),
              ("T4", None, None), ("T5", "inverter1", 5), ("T6", "inverter1", 30))

COLUMNS = ("v(out)", "v(n1hit)", "i(vinj)")

# Table 2 of the paper, 12-cell array at 1.2 V and 27 C, widths in ns
PAPER_RANGES = {
    "inverter1": ((1, 5, 4.24, 4.46), (5, 30, 4.46, 4.65), (30, 100, 4.65, 4.79)),
    "inverter2": ((1, 5, 0.24, 0.94), (5, 30, 0.94, 1.17), (30, 100, 1.17, 1.30)),
}
PAPER_SPREAD = 550e-12



def charge(let):
    return CHARGE_PER_LET * DEPTH * let


def peak_current(amount):
    return amount / (FALL - RISE)


# netlist

def probed_name(cell):
    return f"{cell}_{NODE}"


def probed(path, cell):
    """ports of the cell in a netlist file and a copy of it with n1 as a fifth port"""
    path = pathlib.Path(path)
    ports = spice.subckt_ports(path, cell)
    if sorted(port.lower() for port in ports) != ["a", "vdd", "vss", "x"]:
        raise ValueError(f"{path}: {cell} has ports {ports}, expected X, A, VDD and VSS")
    if NODE not in spice.inner_nodes(path, cell):
        raise ValueError(f"{path}: {cell} has no net {NODE}, so Inverter 1 cannot be struck")
    body = re.search(rf"(?ims)^\s*\.subckt\s+{re.escape(cell)}\s+[^\n]*\n(.*?)^\s*\.ends\b[^\n]*",
                     path.read_text()).group(1)
    copy = [f".subckt {probed_name(cell)} {' '.join(ports)} {NODE}", body.rstrip("\n"),
            f".ends {probed_name(cell)}"]
    return ports, "\n".join(copy) + "\n"


def probed_netlist(path, cells=(ARRAYS[1],)):
    """the netlist followed by a probed copy of each cell, and the ports of each"""
    path = pathlib.Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: netlist is missing")
    ports, copies = {}, []
    for cell in cells:
        ports[cell], copy = probed(path, cell)
        copies.append(copy)
    text = path.read_text().rstrip("\n") + "\n\n" + "\n".join(copies)
    return (ports[cells[0]] if len(cells) == 1 else ports), text


def joined_netlists(paths):
    """one netlist text from several files, each of which must exist"""
    texts = []
    for path in map(pathlib.Path, paths):
        if not path.is_file():
            raise ValueError(f"{path}: netlist is missing")
        texts.append(path.read_text().rstrip("\n"))
    return "\n\n".join(texts) + "\n"


def detector_load(path=DETECTOR_LOAD):
    """the stated routed capacitance in F on an array output besides its leaf gate, and the two edges of
    its band, at which the boundaries are judged as well"""
    stated = routed.stated_load(path)
    if stated["gate"] != LOAD or stated["pin"] != "A":
        raise ValueError(f"{path}: the bench loads X with input A of {LOAD}, not {stated['pin']} of {stated['gate']}")
    return {"nominal": stated["nominal"], "low": stated["low"], "high": stated["high"]}


# deck

def source_lines(site, amount):
    """Inverter 1 draws the current out of n1 to VSS, Inverter 2 drives it from VDD into X.
    vinj carries the same current, positive in the sense of the strike."""
    if site == "inverter1":
        plus, minus = "n1hit", "vss"
    elif site == "inverter2":
        plus, minus = "vdd", "out"
    else:
        raise ValueError(f"no site {site!r}, expected one of {SITES}")
    wave = f"EXP(0 {peak_current(amount):.6e} {DELAY:.4e} {RISE:.4e} {DELAY:.4e} {FALL:.4e})"
    return [f"iinj {plus} inj {wave}", f"vinj inj {minus} 0"]


def array_lines(cell, ports, route):
    """the struck array, the OR input that its output drives and the routed net"""
    if route < 0:
        raise ValueError(f"a route load of {route:.4g} F is negative")
    nodes = {"x": "out", "a": "a", "vdd": "vdd", "vss": "vss"}
    pins = " ".join(nodes[port.lower()] for port in ports)
    lines = [f"xhit {pins} n1hit {probed_name(cell)}", f"xload load out vss vdd vss {LOAD}"]
    if route > 0:
        lines.append(f"croute out vss {route:.6e}")
    return lines


def head_lines(title, corner, netlist, kit, header=None):
    """models and netlist, from the header that signoff writes when it gives one"""
    if header is None:
        return spice.header(title, corner, netlist, kit)
    return [f"* {title}", f".include {pathlib.Path(header).resolve()}", f".include {pathlib.Path(netlist).resolve()}"]


def bench_lines(corner, head, kit, array, site, amount):
    """models, supplies, the array and the strike, without run control"""
    lines = list(head)
    lines += [
        f".include {kit / STDCELL}",
        f"vvdd vdd 0 {corner.vdd:g}",
        "vvss vss 0 0",
        "va a 0 0",
    ]
    lines += array
    lines += source_lines(site, amount)
    return lines


def deck(corner, head, kit, array, site, amount, step):
    band = SETTLED * corner.vdd
    lines = bench_lines(corner, head, kit, array, site, amount)
    lines += [
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"stop when time > {QUIET:.4e}",
        f"tran {step:.4e} {LIMIT:.4e} 0 {step:.4e}",
        "delete all",
        f"stop when v(out) < {band:.6g}",
        "resume",
        f"let tnext = time[length(time) - 1] + {TAIL:.4e}",
        "delete all",
        "stop when time > $&tnext",
        "resume",
        f"wrdata wave.txt {' '.join(COLUMNS)}",
        ".endc",
    ]
    return lines


def detect_deck(corner, head, kit, array, site, amount, step, end=DETECT_END):
    lines = bench_lines(corner, head, kit, array, site, amount)
    lines += [
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"stop when v(out) > {corner.vdd / 2:.6g}",
        f"tran {step:.4e} {end:.4e} 0 {step:.4e}",
        "wrdata detect.txt v(out) v(n1hit)",
        ".endc",
    ]
    return lines


# measurement

def width(time, values, level):
    """time above level from the first rise through it to the fall that follows,
    None when values never rise above it"""
    if values[0] > level:
        raise ValueError(f"X starts at {values[0]:.4g} V, above {level:.4g} V")

    def at(index):
        before, after = values[index - 1], values[index]
        share = (level - before) / (after - before)
        return time[index - 1] + share * (time[index] - time[index - 1])

    rise = None
    for index in range(1, len(time)):
        before, after = values[index - 1], values[index]
        if rise is None and before <= level < after:
            rise = at(index)
        elif rise is not None and before > level >= after:
            fall = at(index)
            break
    else:
        if rise is None:
            return None
        raise ValueError(f"X rises through {level:.4g} V at {rise:.4g} s and is still above it "
                         f"at the end, {time[-1]:.4g} s")

    again = next((time[later] for later in range(index + 1, len(time)) if values[later] > level), None)
    if again is not None:
        raise ValueError(f"X is above {level:.4g} V again at {again:.4g} s, after the hit")
    return fall - rise


def check_sense(site, wave):
    """the struck node must move further in the sense of the strike than against it"""
    if site == "inverter1":
        values, sense, name = wave["v(n1hit)"], -1, "n1"
    else:
        values, sense, name = wave["v(out)"], 1, "X"
    toward = max(sense * (value - values[0]) for value in values)
    against = max(-sense * (value - values[0]) for value in values)
    if toward <= against:
        direction = "low" if sense < 0 else "high"
        raise ValueError(f"{site}: {name} moves {toward:.4g} V {direction} and {against:.4g} V the "
                         f"other way, so the strike has the wrong sense")


def check_charge(wave, amount):
    time = wave["time"]
    delivered = measure.integral(time, wave["i(vinj)"], time[0], time[-1])
    if abs(delivered / amount - 1) >= CHARGE_TOLERANCE:
        raise ValueError(f"the source delivered {delivered * 1e15:.5g} fC, not {amount * 1e15:.5g} fC")
    return delivered


def check_settled(time, values, vdd):
    band = SETTLED * vdd
    above = [index for index, value in enumerate(values) if value >= band]
    if above and above[-1] == len(values) - 1:
        raise ValueError(f"X at {values[-1]:.4g} V has not settled below {band:.4g} V "
                         f"by {time[-1]:.4g} s")
    settled = time[above[-1] + 1] if above else time[0]
    if time[-1] - max(settled, QUIET) < TAIL * (1 - 1e-6):
        raise ValueError(f"the record ends {time[-1] - max(settled, QUIET):.4g} s after X settled, "
                         f"short of {TAIL:.4g} s")
    return settled


def read_wave(folder):
    return spice.read_columns(pathlib.Path(folder) / "wave.txt", COLUMNS)


def strike_figures(folder, site, amount, vdd):
    """width at VDD/2, the highest output and the lowest n1 of the struck cell, from one run"""
    wave = read_wave(folder)
    check_charge(wave, amount)
    check_sense(site, wave)
    check_settled(wave["time"], wave["v(out)"], vdd)
    return {"width": width(wave["time"], wave["v(out)"], 0.5 * vdd),
            "out_peak": max(wave["v(out)"]), "n1_low": min(wave["v(n1hit)"])}


def evaluate(folder, site, amount, vdd):
    return strike_figures(folder, site, amount, vdd)["width"]


def decide(wave, site, vdd, end=DETECT_END):
    """whether one detection run saw a hit; a run that cannot tell fails"""
    time, out = wave["time"], wave["v(out)"]
    check_sense(site, wave)
    if max(out) > vdd / 2:
        return True
    if time[-1] < end * (1 - 1e-6):
        raise ValueError(f"the run ends at {time[-1]:.4g} s without a crossing, short of {end:.4g} s")
    if out[-1] > max(out) - DECIDED * vdd and max(out) >= FAR * vdd:
        raise ValueError(f"X is still at {out[-1]:.4g} V of its {max(out):.4g} V peak at {time[-1]:.4g} s, "
                         f"so the run cannot tell a hit")
    return False


def bisect(detect, low, high, count):
    """least charge found to give a hit, on a log scale, as (highest miss, lowest hit);
    None when even high gives no hit"""
    if not 0 < low < high or count < 1:
        raise ValueError(f"bisection from {low:.4g} to {high:.4g} in {count} steps")
    if not detect(high):
        return None
    if detect(low):
        raise ValueError(f"a hit already at the lower bound of {low * 1e15:.4g} fC, so the threshold is not bracketed")
    for _ in range(count):
        middle = math.sqrt(low * high)
        if detect(middle):
            high = middle
        else:
            low = middle
    return low, high


# runs

def run_in_folder(folder, name, text, kit, lines, judge):
    """Write the netlist text into the run's own folder, run the deck that lines(netlist) gives,
    and judge its ngspice log; an error names the folder."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / "cells.spice"
    netlist.write_text(text)
    log = spice.run(folder, name, lines(netlist), kit)
    try:
        return judge(log)
    except ValueError as error:
        raise ValueError(f"{folder}: {error}") from None


class Setup:
    """what every run of one corner shares: models, netlist text and the load"""

    def __init__(self, corner, text, kit, route, header=None):
        self.corner, self.text, self.kit, self.route, self.header = corner, text, kit, route, header

    def head(self, title, netlist):
        return head_lines(title, self.corner, netlist, self.kit, self.header)

    def array(self, cell, ports):
        return array_lines(cell, ports, self.route)


def strike(folder, setup, cell, ports, site, amount, step=STEP):
    """one run of an array struck in its first PSC, as strike_figures() gives it"""
    title = f"{cell} {site} hit of {amount * 1e15:.4g} fC at {setup.corner.name}"
    return run_in_folder(folder, "hit", setup.text, setup.kit,
                         lambda netlist: deck(setup.corner, setup.head(title, netlist), setup.kit,
                                              setup.array(cell, ports), site, amount, step),
                         lambda log: strike_figures(folder, site, amount, setup.corner.vdd))


def detect(folder, setup, cell, ports, site, amount, step=STEP, end=DETECT_END):
    title = f"{cell} {site} detection at {amount * 1e15:.5g} fC at {setup.corner.name}"

    def judge(log):
        wave = spice.read_columns(pathlib.Path(folder) / "detect.txt", ("v(out)", "v(n1hit)"))
        return decide(wave, site, setup.corner.vdd, end)

    return run_in_folder(folder, "detect", setup.text, setup.kit,
                         lambda netlist: detect_deck(setup.corner, setup.head(title, netlist), setup.kit,
                                                     setup.array(cell, ports), site, amount, step, end),
                         judge)


def threshold(folder, setup, cell, ports, site, end=DETECT_END):
    runs = iter(range(BISECTIONS + 2))

    def probe(amount):
        return detect(pathlib.Path(folder) / f"run{next(runs)}", setup, cell, ports, site, amount, end=end)

    return bisect(probe, LOW_CHARGE, HIGH_CHARGE, BISECTIONS)


def corner_runs(pool, folder, setup, ports, step=STEP, searches=True, spread=None):
    """futures of every strike of the sweep and every threshold search at one corner, and of the
    12-cell strikes at the LET bounds again under each load of spread"""
    futures = {}
    cell = ARRAYS[max(ARRAYS)]
    for label, route in (spread or {}).items():
        loaded = Setup(setup.corner, setup.text, setup.kit, route, setup.header)
        for site in SITES:
            for let in LETS:
                futures["spread", label, site, let] = pool.submit(
                    strike, pathlib.Path(folder) / f"cells{max(ARRAYS)}_{label}" / f"{site}_let{let:g}", loaded,
                    cell, ports[cell], site, charge(let), step)
    for size, cell in ARRAYS.items():
        for site in SITES:
            for let in SWEEP:
                futures["strike", size, site, let] = pool.submit(
                    strike, pathlib.Path(folder) / f"cells{size}" / f"{site}_let{let:g}", setup, cell, ports[cell],
                    site, charge(let), step)
            if searches:
                futures["threshold", size, site, None] = pool.submit(
                    threshold, pathlib.Path(folder) / f"cells{size}" / f"{site}_threshold", setup, cell,
                    ports[cell], site)
    return futures


def collect(futures):
    """widths by size, site and LET, threshold brackets by size and site, and 12-cell widths by
    routed load, site and LET"""
    widths, brackets, spread = {}, {}, {}
    for (kind, key, site, let), future in futures.items():
        if kind == "strike":
            widths.setdefault(key, {}).setdefault(site, {})[let] = future.result()["width"]
        elif kind == "spread":
            spread.setdefault(key, {}).setdefault(site, {})[let] = future.result()["width"]
        else:
            brackets.setdefault(key, {})[site] = future.result()
    return widths, brackets, spread


# figures

def hit(value):
    return 0.0 if value is None else value


def check_sweep(by_site, what, lets=SWEEP):
    """both sites at every LET, each a width in s or None for a miss"""
    for site in SITES:
        by_let = by_site.get(site)
        if by_let is None:
            raise ValueError(f"no {site} widths of {what}")
        missing = [f"{let:g}" for let in lets if let not in by_let]
        if missing:
            raise ValueError(f"no {site} width of {what} at LET {', '.join(missing)}")
        for let, value in by_let.items():
            if value is not None and (isinstance(value, bool) or not isinstance(value, (int, float))
                                      or not math.isfinite(value) or value <= 0):
                raise ValueError(f"the {site} width of {what} at LET {let:g} is {value!r}")


def check_widths(widths):
    """every size, site and swept LET"""
    for size in ARRAYS:
        if size not in widths:
            raise ValueError(f"no widths of the {size}-cell array")
        check_sweep(widths[size], f"the {size}-cell array")


def steps_not_wider(widths):
    """charge steps, per site and size, whose width is not strictly above the one before;
    a miss counts as zero width, so two misses in a row are a step that is not wider"""
    check_widths(widths)
    count = 0
    for by_site in (widths[size] for size in ARRAYS):
        for site in SITES:
            ordered = [hit(by_site[site][let]) for let in SWEEP]
            count += sum(1 for before, after in zip(ordered, ordered[1:]) if not after > before)
    return count


def inverter1_not_wider(widths):
    """charges and sizes where the Inverter 1 width is not strictly above the Inverter 2 width"""
    check_widths(widths)
    return sum(1 for size in ARRAYS for let in SWEEP
               if not hit(widths[size]["inverter1"][let]) > hit(widths[size]["inverter2"][let]))


def sizes_not_narrower(widths):
    """charges and sites where a larger array is not strictly narrower than the next smaller one"""
    check_widths(widths)
    sizes = sorted(ARRAYS)
    count = 0
    for site in SITES:
        for let in SWEEP:
            values = [hit(widths[size][site][let]) for size in sizes]
            if any(not larger < smaller for smaller, larger in zip(values, values[1:])):
                count += 1
    return count


def spread(by_let):
    first, last = by_let.get(LETS[0]), by_let.get(LETS[-1])
    return None if first is None or last is None else last - first


def boundary(by_site, site, let):
    """width at a boundary of the 12-cell array and the share of it that a threshold may be off
    and still leave both neighbouring ranges; a miss below counts as zero, for T4 the midpoint of
    the gap between the channels"""
    if site is None:
        low = max((value for value in by_site["inverter2"].values() if value is not None), default=None)
        high = min((value for value in by_site["inverter1"].values() if value is not None), default=None)
        if low is None or high is None or high <= low:
            return {"width": None, "tolerance": None}
        return {"width": (low + high) / 2, "tolerance": (high - low) / (high + low)}
    index = LETS.index(let)
    here = by_site[site][let]
    if here is None:
        return {"width": None, "tolerance": None}
    below = hit(by_site[site][LETS[index - 1]]) if index > 0 else 0.0
    above = by_site[site][LETS[index + 1]] if index + 1 < len(LETS) else None
    if above is None:
        return {"width": here, "tolerance": None}
    return {"width": here, "tolerance": min(here - below, above - here) / here}


def boundaries(by_site):
    return {name: boundary(by_site, site, let) for name, site, let in BOUNDARIES}


def boundary_errors(found, stated):
    """error of each stated threshold against the boundary width, in % and as a share of the
    boundary's tolerance in %; a boundary without a width or tolerance gives none"""
    errors = {}
    for name, value in stated.items():
        entry = found.get(name)
        if entry is None:
            raise ValueError(f"no boundary {name}, expected one of {', '.join(found)}")
        if entry["width"] is None or entry["tolerance"] is None:
            continue
        error = value / entry["width"] - 1
        errors[name] = {"error_pct": error * 100, "tolerance_pct": entry["tolerance"] * 100,
                        "of_tolerance_pct": error / entry["tolerance"] * 100}
    return errors


def stretch_figures(widths, brackets):
    """the figures the datasheets state, by cell: widths at MIDDLE in s, threshold charges in C"""
    figures = {}
    for size, cell in ARRAYS.items():
        entry = {}
        for site in SITES:
            entry[f"{site}_width"] = widths[size][site][MIDDLE]
            bracket = brackets[size][site]
            entry[f"{site}_threshold"] = None if bracket is None else bracket[1]
        figures[cell] = entry
    return figures


def load_stretch(path, corner, route):
    """stated stretch figures of one corner, by cell, in s and C, which must have been taken
    under this bench's conditions"""
    try:
        conditions = stretch.conditions(path)
        figures = {cell: stretch.stated(cell, corner, path) for cell in ARRAYS.values()}
    except stretch.StretchError as error:
        raise ValueError(str(error)) from None
    taken = (conditions["let"], round(conditions["charge_fc"], 4), conditions["load"], conditions["route_ff"])
    if taken[:3] != (MIDDLE, round(charge(MIDDLE) * 1e15, 4), LOAD) or \
            abs(taken[3] * 1e-15 - route) > ROUTE_TOLERANCE:
        raise ValueError(f"{path}: stated at LET {taken[0]:g} ({taken[1]} fC) into {taken[2]} and {taken[3]} fF, but "
                         f"the bench strikes {charge(MIDDLE) * 1e15:.4f} fC at LET {MIDDLE} into {LOAD} and "
                         f"{route * 1e15:.4f} fF")
    return figures


def stretch_error(measured, stated):
    """largest relative difference of a measured stretch figure from the stated one, and its key;
    a figure that was not measured (no hit) counts as infinitely far"""
    worst = (0.0, None)
    for cell, entry in stated.items():
        for key, value in entry.items():
            found = measured[cell][key]
            error = math.inf if found is None else abs(found / value - 1)
            if worst[1] is None or error > worst[0]:
                worst = (error, f"{cell} {key}")
    return worst


def largest_change(pairs):
    """largest relative change of a width between two steps, and its key"""
    worst = (0.0, None)
    for key, (coarse, fine) in pairs.items():
        if (coarse is None) != (fine is None):
            raise ValueError(f"{key}: a hit at one step and none at the other")
        if coarse is None:
            continue
        change = abs(coarse / fine - 1)
        if change > worst[0] or worst[1] is None:
            worst = (change, key)
    return worst


# report

def width_text(value):
    return "no hit" if value is None else f"{value * 1e9:.3f} ns"


def comparison_lines(label, site, by_let):
    lines = []
    for low, high, paper_low, paper_high in PAPER_RANGES[site]:
        lines.append(f"{label} {site} LET {low} to {high}: {width_text(by_let[low])} to "
                     f"{width_text(by_let[high])}, paper {paper_low:.2f} to {paper_high:.2f} ns")
    value = spread(by_let)
    text = "undefined" if value is None else f"{value * 1e12:.0f} ps"
    lines.append(f"{label} {site} spread LET {LETS[0]} to {LETS[-1]}: {text}, "
                 f"paper almost {PAPER_SPREAD * 1e12:.0f} ps")
    return lines


def figure_lines(figures):
    return [f"{name} = {value:.6g}" for name, value in figures.items()]


def worst_errors(by_load, stated):
    """boundary errors of the stated thresholds under each load, and for each boundary the
    one furthest from its width as a share of its tolerance, with the load it was found under"""
    worst = {}
    for label, by_site in by_load.items():
        for name, entry in boundary_errors(boundaries(by_site), stated).items():
            if name not in worst or abs(entry["of_tolerance_pct"]) > abs(worst[name]["of_tolerance_pct"]):
                worst[name] = dict(entry, load=label)
    return worst


def corner_figures(widths, brackets, stated, stated_stretch, spread=None):
    """the figures signoff judges at one corner, by name; the boundaries are judged at the nominal
    load and at each one of spread"""
    figures = {"steps_not_wider": steps_not_wider(widths), "inverter1_not_wider": inverter1_not_wider(widths),
               "sizes_not_narrower": sizes_not_narrower(widths)}
    by_load = {"nominal": widths[max(ARRAYS)]}
    for label, by_site in (spread or {}).items():
        check_sweep(by_site, f"the {max(ARRAYS)}-cell array under the {label} load", LETS)
        by_load[label] = by_site
    errors = worst_errors(by_load, stated)
    for name, entry in errors.items():
        key = name.lower()
        figures[f"{key}_error_pct"] = entry["error_pct"]
        figures[f"{key}_tolerance_pct"] = entry["tolerance_pct"]
        figures[f"{key}_error_of_tolerance_pct"] = entry["of_tolerance_pct"]
    if stated_stretch is not None:
        error, key = stretch_error(stretch_figures(widths, brackets), stated_stretch)
        if math.isfinite(error):
            figures["stretch_error_pct"] = error * 100
        else:
            # no number to print, so the row fails for want of its figure
            print(f"array_response: {key} has no hit, so the stretch figures cannot be compared", file=sys.stderr)
    return figures


def table(results, corners):
    """one list-table of widths in ns a corner, a row per site and size, a column per swept LET"""
    lines = []
    for name in corners:
        lines += [name, "", ".. list-table::", "   :header-rows: 1", "", "   * - Site", "     - Cells"]
        lines += [f"     - LET {let:g}" for let in SWEEP]
        for site in SITES:
            for size in ARRAYS:
                lines += [f"   * - Inverter {site[-1]}", f"     - {size}"]
                for let in SWEEP:
                    value = results[name]["widths"][size][site][let]
                    lines.append("     - no hit" if value is None else f"     - {value * 1e9:.3f}")
        lines.append("")
    return "\n".join(lines)


def stated_thresholds(path, corner):
    """the stated thresholds of one corner in s, by boundary name"""
    try:
        table = thresholds.load(path)["thresholds"].get(corner)
    except thresholds.ThresholdError as error:
        raise ValueError(str(error)) from None
    if not table:
        raise ValueError(f"{path}: no [thresholds.{corner}] table")
    return {name: value * 1e-9 for name, value in table.items()}


def run_corners(jobs, work, setups, ports, step=STEP, searches=True, spread=None):
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {name: corner_runs(pool, pathlib.Path(work) / name, setup, ports, step, searches, spread)
                   for name, setup in setups.items()}
        return {name: collect(by_run) for name, by_run in futures.items()}


def main(argv=None):
    parser = argparse.ArgumentParser(description="output width of psc_x1, psc4_x1 and psc12_array struck in one PSC")
    parser.add_argument("--corners", nargs="+", help="corners of the limits file (default: the one signoff sets)")
    parser.add_argument("--netlist", nargs="+", help="extracted netlists holding the three cells "
                                                      "(default: build/extracted/CELL.spice)")
    parser.add_argument("--limits", default=str(ROOT / "signoff" / "psmon.limits.toml"))
    parser.add_argument("--load", default=str(DETECTOR_LOAD), help="the stated detector load and its band")
    parser.add_argument("--thresholds", default=str(THRESHOLDS))
    parser.add_argument("--stated", default=str(STRETCH), help="stated stretch figures")
    parser.add_argument("--work", help="run folder (default: build/bench/array_response)")
    parser.add_argument("--jobs", type=int, default=os.cpu_count() or 1, help="ngspice runs at once")
    parser.add_argument("--halve", action="store_true", help="repeat every strike at half the step")
    parser.add_argument("--stretch", help="write the stretch figures of every corner run to this file")
    args = parser.parse_args(argv)
    if args.jobs < 1:
        raise ValueError("--jobs must be at least 1")

    kit = spice.kit_root()
    if not (kit / STDCELL).is_file():
        raise ValueError(f"{kit / STDCELL} is missing")
    loads = detector_load(args.load)
    route = loads["nominal"]
    spread = {label: loads[label] for label in ("low", "high")}
    if args.corners:
        corners = spice.load_corners(args.limits)
        for name in args.corners:
            if name not in corners:
                raise ValueError(f"no corner {name} in {args.limits}")
        work = pathlib.Path(args.work or ROOT / "build" / "bench" / "array_response")
        paths = args.netlist or [ROOT / "build" / "extracted" / f"{cell}.spice" for cell in ARRAYS.values()]
        work.mkdir(parents=True, exist_ok=True)
        netlist = work / "cells.spice"
        netlist.write_text(joined_netlists(paths))
        header = None
        selected = {name: corners[name] for name in args.corners}
    else:
        if args.netlist or args.work or args.halve or args.stretch:
            raise ValueError("--netlist, --work, --halve and --stretch go with --corners, because signoff "
                             "sets its own")
        settings = spice.signoff_settings("--corners")
        corner = spice.Corner(settings["CORNER"], settings["PROCESS"], settings["VDD"], settings["TEMP"])
        work, netlist, header = pathlib.Path(settings["DIR"]), pathlib.Path(settings["NETLIST"]), settings["HEADER"]
        selected = {corner.name: corner}

    ports, text = probed_netlist(netlist, tuple(ARRAYS.values()))
    stated = {name: stated_thresholds(args.thresholds, name) for name in selected}
    stated_stretch = {}
    for name in selected:
        try:
            stated_stretch[name] = None if args.stretch else load_stretch(args.stated, name, route)
        except ValueError as error:
            # only the stretch row can be judged without them, and it fails for want of its figure
            print(f"array_response: {error}", file=sys.stderr)
            stated_stretch[name] = None
    ngspice = spice.version()

    began = clock.monotonic()
    setups = {name: Setup(corner, text, kit, route, header) for name, corner in selected.items()}
    runs = run_corners(args.jobs, work, setups, ports, spread=spread)
    results = {}
    for name, (widths, brackets, by_load) in runs.items():
        figures = corner_figures(widths, brackets, stated[name], stated_stretch[name], by_load)
        results[name] = {"widths": widths, "thresholds": brackets, "figures": figures,
                         "boundaries": boundaries(widths[max(ARRAYS)]),
                         "spread": {label: boundaries(by_site) for label, by_site in by_load.items()},
                         "stretch": stretch_figures(widths, brackets)}

    if args.halve:
        finer = run_corners(args.jobs, work / "half_step", setups, ports, STEP / 2, searches=False)
        for name in selected:
            pairs = {(size, site, let): (results[name]["widths"][size][site][let], finer[name][0][size][site][let])
                     for size in ARRAYS for site in SITES for let in SWEEP}
            change, key = largest_change(pairs)
            results[name]["half_step_change"] = {"change": change, "case": key}
            print(f"{name} largest change at half step: {change * 100:.3f} %"
                  + ("" if key is None else f" ({key[0]} cells, {key[1]} LET {key[2]:g})"), file=sys.stderr)
            if change >= STEP_TOLERANCE:
                raise ValueError(f"{name}: halving the step moves a width by {change * 100:.3f} %")

    report(results, selected, args.corners is None)
    if args.corners:
        command = ["python3", "-m", "bench.array_response"] + [shlex.quote(argument) for argument in
                                                             (argv if argv is not None else sys.argv[1:])]
        record = {"command": " ".join(command), "ngspice": ngspice, "load": LOAD, "route": loads, "step": STEP,
                  "netlists": [str(pathlib.Path(path).resolve()) for path in paths], "corners": results}
        (work / "results.json").write_text(json.dumps(jsonable(record), indent=1) + "\n")
        (work / "widths.rst").write_text(table(results, list(selected)))
        if args.stretch:
            figures = {cell: {name: results[name]["stretch"][cell] for name in selected} for cell in ARRAYS.values()}
            try:
                pathlib.Path(args.stretch).write_text(stretch.text(figures, MIDDLE, charge(MIDDLE), LOAD, route))
            except stretch.StretchError as error:
                raise ValueError(str(error)) from None
    count = len(selected) * len(SITES) * (len(ARRAYS) * (len(SWEEP) * (2 if args.halve else 1) + BISECTIONS + 2)
                                          + len(spread) * len(LETS))
    print(f"{len(selected)} corners, at most {count} ngspice runs, {clock.monotonic() - began:.1f} s", file=sys.stderr)


def report(results, selected, under_signoff):
    """figures on stdout, as signoff reads them; the rest on stderr"""
    for name, entry in results.items():
        for size, cell in ARRAYS.items():
            for site in SITES:
                by_let = entry["widths"][size][site]
                print(f"{name} {cell} {site}: " + ", ".join(f"LET {let:g} {width_text(by_let[let])}"
                                                             for let in SWEEP), file=sys.stderr)
                for line in comparison_lines(f"{name} {cell}", site, by_let):
                    print(line, file=sys.stderr)
                bracket = entry["thresholds"][size][site]
                print(f"{name} {cell} {site} detection threshold: "
                      + ("no hit up to LET 100" if bracket is None else
                         f"{bracket[0] * 1e15:.4g} to {bracket[1] * 1e15:.4g} fC"), file=sys.stderr)
        for load, found in [("nominal", entry["boundaries"])] + list(entry["spread"].items()):
            for label, value in found.items():
                tolerance = "undefined" if value["tolerance"] is None else f"{value['tolerance'] * 100:.1f} %"
                print(f"{name} {EDGES[load]}, boundary {label} at {width_text(value['width'])}, tolerance {tolerance}",
                      file=sys.stderr)
        prefix = "" if under_signoff else f"{name} "
        for line in figure_lines(entry["figures"]):
            print(prefix + line)


def jsonable(value):
    if isinstance(value, dict):
        return {str(key): jsonable(item) for key, item in value.items()}
    if isinstance(value, (list, tuple)):
        return [jsonable(item) for item in value]
    return value


if __name__ == "__main__":
    try:
        main()
    except ValueError as error:
        sys.exit(f"array_response: {error}")
