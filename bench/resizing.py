import argparse
import concurrent.futures
import json
import math
import os
import pathlib
import shlex
import sys
import time as clock
import tomllib

from bench import array_response as strike
from char import libread, measure, spice

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))

import psc4  # noqa: E402
import psc_x1  # noqa: E402
from rowcell import Rules  # noqa: E402

CANDIDATES = ROOT / "bench" / "resizing.toml"
CELL = strike.ARRAYS[1]
CELLS = 12
GROUPS = ("nmos1", "pmos1", "pmos2", "nmos2")
KIT_CELL = "sg13g2_inv_1"
KIT_LIBERTY = "libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_{corner}.lib"

# a hit is full swing when the array output rises above FULL_HIGH of VDD and, for an
# Inverter 1 strike, n1 of the struck cell also falls below FULL_LOW of VDD
FULL_HIGH = 0.9
FULL_LOW = 0.1

# strap and route on the output of twelve copies, about 11.3 um of strap and 40 um of route
# (design review finding 37)
STRAP = 4.8e-15

# layers that the X strap of psc4_x1 and psc12_array may take
STRAP_LAYERS = tuple(psc4.STRAP_RULES)

# a detection run of this study ends at the first crossing of VDD/2, or here
DETECT_END = 3e-9

# the array that must see an Inverter 2 strike of LET 1 in the study on extracted arrays
SMALL = strike.ARRAYS[4]

# adoption rule
GAP = 1.25
MAX_SITES = 25
FILTER_TOLERANCE = 0.10

# input edge and settling of the single cell for capacitance and leakage
INPUT_SLEW = 0.0966e-9
INPUT_START = 0.1e-9
INPUT_END = 2.1e-9
INPUT_SETTLED = 0.02

# boundaries of the readout ladder: channel 2 sorts Inverter 2 hits, channel 1 Inverter 1 hits
BOUNDARIES = (("T1", "inverter2", 1), ("T2", "inverter2", 5), ("T3", "inverter2", 30),
              ("T4", None, None), ("T5", "inverter1", 5), ("T6", "inverter1", 30))


# candidates

def check_group(name, group, sizes):
    keys = {"width", "fingers"} if group in ("nmos1", "pmos2") else {"width", "length", "stack"}
    if not isinstance(sizes, dict) or set(sizes) != keys:
        raise ValueError(f"candidate {name}: {group} must give exactly {sorted(keys)}")
    for key, value in sizes.items():
        counted = key in ("fingers", "stack")
        if isinstance(value, bool) or not isinstance(value, int if counted else (int, float)):
            raise ValueError(f"candidate {name}: {group} {key} is {value!r}, not a number")
        if not math.isfinite(value) or value <= 0:
            raise ValueError(f"candidate {name}: {group} {key} must be positive, not {value!r}")


def load_candidates(path=CANDIDATES):
    try:
        data = tomllib.loads(pathlib.Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise ValueError(f"{path}: {error}") from None
    entries = data.get("candidate")
    if not isinstance(entries, list) or not entries:
        raise ValueError(f"{path}: no [[candidate]] entries")
    candidates = {}
    for entry in entries:
        name = entry.get("name")
        if not isinstance(name, str) or not name:
            raise ValueError(f"{path}: a candidate has no name")
        if name in candidates:
            raise ValueError(f"{path}: candidate {name} is given twice")
        if set(entry) - {"strap"} != {"name", *GROUPS}:
            raise ValueError(f"{path}: candidate {name} must give exactly {', '.join(GROUPS)}, and may give strap")
        for group in GROUPS:
            check_group(name, group, entry[group])
        candidates[name] = {group: dict(entry[group]) for group in GROUPS}
        if "strap" in entry:
            if entry["strap"] not in STRAP_LAYERS:
                raise ValueError(f"{path}: candidate {name} has its strap on {entry['strap']!r}, not on one of "
                                 f"{', '.join(STRAP_LAYERS)}")
            candidates[name]["strap"] = entry["strap"]
    return candidates


def number(value):
    return f"{value:.6g}u"


def stack_lines(prefix, drain, gate, source, body, model, sizes):
    count = sizes["stack"]
    nodes = [drain] + [f"{prefix[1:].lower()}s{index}" for index in range(1, count)] + [source]
    return [f"x{prefix}{'' if count == 1 else chr(ord('a') + index)} {nodes[index]} {gate} {nodes[index + 1]} "
            f"{body} {model} w={number(sizes['width'])} l={number(sizes['length'])} ng=1"
            for index in range(count)]


def schematic(sizes, name=CELL):
    """the candidate as a subcircuit with the port order and node names of cells/psc_x1.cdl"""
    nmos1, pmos2 = sizes["nmos1"], sizes["pmos2"]
    lines = [f".subckt {name} X A VDD VSS",
             f"xMN1 n1 A VSS VSS sg13_lv_nmos w={number(nmos1['width'])} l=0.13u ng={nmos1['fingers']}"]
    lines += stack_lines("MP1", "n1", "A", "VDD", "VDD", "sg13_lv_pmos", sizes["pmos1"])
    lines.append(f"xMP2 X n1 VDD VDD sg13_lv_pmos w={number(pmos2['width'])} l=0.13u ng={pmos2['fingers']}")
    lines += stack_lines("MN2", "X", "n1", "VSS", "VSS", "sg13_lv_nmos", sizes["nmos2"])
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"


def layout_site_area():
    """area of one site of the row in um2"""
    row = Rules().row
    return row["site_width"] * row["height"]


def drawn(sizes):
    """sites and sensitive drain areas as the generator draws the candidate, or None where it cannot"""
    try:
        sites = psc_x1.build(sizes).sites
        areas = psc_x1.sensitive_areas(sizes)
    except ValueError as error:
        return {"sites": None, "areas": None, "why": str(error)}
    return {"sites": sites, "areas": areas, "why": None}


# judgement of one strike

def swing(site, result, vdd):
    """none, partial or full, by the criterion stated once above"""
    if result["width"] is None:
        return "none"
    high = result["out_peak"] > FULL_HIGH * vdd
    low = site != "inverter1" or result["n1_low"] < FULL_LOW * vdd
    return "full" if high and low else "partial"


def array_lines(ports, cells, strap):
    """twelve copies of the cell on one output, the first struck, with the OR input and the strap"""
    if cells < 1:
        raise ValueError(f"an array needs at least one cell, not {cells}")
    if strap < 0:
        raise ValueError(f"a strap of {strap:.4g} F is negative")
    nodes = {"x": "out", "a": "a", "vdd": "vdd", "vss": "vss"}
    pins = " ".join(nodes[port.lower()] for port in ports)
    lines = strike.array_lines(CELL, ports, strap)
    lines[1:1] = [f"xcell{index} {pins} {CELL}" for index in range(1, cells)]
    return lines


class Copies(strike.Setup):
    """the array of this study: CELLS copies of one psc_x1 and a stated strap"""

    def __init__(self, corner, text, kit, strap=STRAP):
        super().__init__(corner, text, kit, strap)

    def array(self, cell, ports):
        return array_lines(ports, CELLS, self.route)


def threshold(folder, corner, ports, text, kit, site, strap=STRAP):
    return strike.threshold(folder, Copies(corner, text, kit, strap), CELL, ports, site, end=DETECT_END)


# input capacitance and leakage of one cell

def input_lines(corner, netlist, kit, ports):
    ramp = measure.ramp_time(INPUT_SLEW)
    nodes = {"x": "x", "a": "a", "vdd": "vdd", "vss": "vss"}
    pins = " ".join(nodes[port.lower()] for port in ports)
    lines = spice.header(f"{CELL} input edge and leakage at {corner.name}", corner, netlist, kit)
    lines += [
        f".include {kit / strike.STDCELL}",
        f"vvdd vdd 0 {corner.vdd:g}",
        f"vload supply 0 {corner.vdd:g}",
        "vvss vss 0 0",
        f"va a 0 PWL(0 0 {INPUT_START:.4e} 0 {INPUT_START + ramp:.4e} {corner.vdd:g})",
        f"xcell {pins} n1 {strike.probed_name(CELL)}",
        f"xload load x vss supply vss {strike.LOAD}",
        ".control",
        "op",
        f"let leakage = -i(vvdd) * {corner.vdd:g}",
        "print leakage",
        "set wr_singlescale",
        "set wr_vecnames",
        f"tran {strike.STEP:.4e} {INPUT_END:.4e} 0 {strike.STEP:.4e}",
        "wrdata input.txt v(n1) v(x) i(va)",
        ".endc",
    ]
    return lines


def input_figures(wave, leakage, vdd):
    """capacitance of A on its rising edge and leakage power with A low, in F and W"""
    time = wave["time"]
    band = INPUT_SETTLED * vdd
    if wave["v(n1)"][-1] > band or wave["v(x)"][-1] < vdd - band:
        raise ValueError(f"n1 at {wave['v(n1)'][-1]:.4g} V and X at {wave['v(x)'][-1]:.4g} V have not settled "
                         f"by {time[-1]:.4g} s")
    charge = -measure.integral(time, wave["i(va)"], time[0], time[-1])
    if charge <= 0:
        raise ValueError(f"A drew {charge:.4g} C on a rising edge")
    if leakage <= 0:
        raise ValueError(f"leakage of {leakage:.4g} W with A low is not positive")
    return {"capacitance": charge / vdd, "leakage": leakage}


def input_run(folder, corner, ports, text, kit):
    def judge(log):
        leakage = spice.read_prints(log, ["leakage"])["leakage"]
        wave = spice.read_columns(pathlib.Path(folder) / "input.txt", ("v(n1)", "v(x)", "i(va)"))
        return input_figures(wave, leakage, corner.vdd)

    return strike.run_in_folder(folder, "input", text, kit,
                                lambda netlist: input_lines(corner, netlist, kit, ports), judge)


# figures of one candidate

def hit_width(result):
    return 0.0 if result["width"] is None else result["width"]


def steps_not_wider(strikes):
    """LET steps of one site whose output is not strictly wider than the step before; no hit counts as zero"""
    widths = [hit_width(strikes[let]) for let in strike.LETS]
    return sum(1 for before, after in zip(widths, widths[1:]) if not after > before)


def narrowest(strikes):
    widths = [result["width"] for result in strikes.values() if result["width"] is not None]
    return min(widths) if widths else None


def widest(strikes):
    widths = [result["width"] for result in strikes.values() if result["width"] is not None]
    return max(widths) if widths else None


def boundary(strikes, site, let):
    """width at a boundary and the share of it that a threshold may be off and still leave
    both neighbouring ranges; for T4, the midpoint of the gap between the channels"""
    if site is None:
        low, high = widest(strikes["inverter2"]), narrowest(strikes["inverter1"])
        if low is None or high is None or high <= low:
            return {"width": None, "tolerance": None}
        return {"width": (low + high) / 2, "tolerance": (high - low) / (high + low)}
    lets = strike.LETS
    index = lets.index(let)
    here = strikes[site][let]["width"]
    if here is None:
        return {"width": None, "tolerance": None}
    below = hit_width(strikes[site][lets[index - 1]]) if index > 0 else 0.0
    above = strikes[site][lets[index + 1]]["width"] if index + 1 < len(lets) else None
    if above is None:
        return {"width": here, "tolerance": None}
    return {"width": here, "tolerance": min(here - below, above - here) / here}


def corner_figures(strikes, thresholds, inputs, vdd):
    swings = {site: {let: swing(site, strikes[site][let], vdd) for let in strike.LETS} for site in strike.SITES}
    steps = {site: [None if strikes[site][low]["width"] is None or strikes[site][high]["width"] is None
                    else strikes[site][high]["width"] - strikes[site][low]["width"]
                    for low, high in zip(strike.LETS, strike.LETS[1:])] for site in strike.SITES}
    narrow, wide = narrowest(strikes["inverter1"]), widest(strikes["inverter2"])
    gap = None if narrow is None else (math.inf if wide is None else narrow / wide)
    return {
        "strikes": strikes,
        "swings": swings,
        "steps": steps,
        "steps_not_wider": sum(steps_not_wider(strikes[site]) for site in strike.SITES),
        "gap": gap,
        "boundaries": {name: boundary(strikes, site, let) for name, site, let in BOUNDARIES},
        "thresholds": thresholds,
        "inputs": inputs,
    }


def parts(figures, sites):
    """the adoption rule, part by part, over every corner"""
    corners = figures.values()
    return [
        all(entry["steps_not_wider"] == 0 for entry in corners),
        all(entry["swings"]["inverter1"][let] == "full" for entry in corners for let in strike.LETS),
        all(entry["swings"]["inverter2"][let] == "full" for entry in corners for let in strike.LETS[1:]),
        all(entry["gap"] is not None and entry["gap"] >= GAP for entry in corners),
        sites is not None and sites <= MAX_SITES,
    ] + ([all(entry["small_let1"]["width"] is not None for entry in corners)]
         if all("small_let1" in entry for entry in corners) else [])


def worst_threshold(figures, site):
    """highest threshold charge of a site over the corners, infinite where a corner has none"""
    values = [entry["thresholds"][site] for entry in figures.values()]
    return max(math.inf if value is None else value[1] for value in values)


def resolved(figures):
    """boundaries whose tolerance reaches FILTER_TOLERANCE at every corner"""
    return [name for name, _, _ in BOUNDARIES
            if all(entry["boundaries"][name]["tolerance"] is not None
                   and entry["boundaries"][name]["tolerance"] >= FILTER_TOLERANCE for entry in figures.values())]


def rank(met, figures, sites):
    """Parts in order. The rule leaves ties open, so more boundaries that a 10% filter resolves
    come next, then the lower Inverter 2 threshold (LET 1 sought), then fewer sites."""
    return (tuple(met), len(resolved(figures)), -worst_threshold(figures, "inverter2"),
            -(sites if sites is not None else math.inf))


def adopt(ranks, today):
    """the best rank; today's sizes stay unless a candidate ranks strictly above them"""
    if today not in ranks:
        raise ValueError(f"today's sizes {today} are not among the candidates")
    best = today
    for name, value in ranks.items():
        if value > ranks[best]:
            best = name
    return best


# runs

def plan(name, text, corners, work):
    jobs = []
    for corner in corners.values():
        base = pathlib.Path(work) / name / corner.name
        for site in strike.SITES:
            for let in strike.LETS:
                jobs.append(("strike", corner.name, site, let, base / f"{site}_let{let}"))
            jobs.append(("threshold", corner.name, site, None, base / f"{site}_threshold"))
        jobs.append(("input", corner.name, None, None, base / "input"))
    return jobs


def run_job(job, corners, ports, text, kit):
    kind, corner, site, let, folder = job
    if kind == "strike":
        return strike.strike(folder, Copies(corners[corner], text, kit), CELL, ports, site, strike.charge(let))
    if kind == "threshold":
        return threshold(folder, corners[corner], ports, text, kit, site)
    return input_run(folder, corners[corner], ports, text, kit)


def gathered(results, corners):
    """the figures of every corner from the results of its runs"""
    figures = {}
    for corner in corners:
        strikes = {site: {let: results["strike", corner, site, let] for let in strike.LETS} for site in strike.SITES}
        thresholds = {site: results["threshold", corner, site, None] for site in strike.SITES}
        figures[corner] = corner_figures(strikes, thresholds, results["input", corner, None, None],
                                         corners[corner].vdd)
    return figures


def evaluate(name, netlist, corners, kit, work, pool):
    ports, text = strike.probed_netlist(netlist)
    futures = {job[:4]: pool.submit(run_job, job, corners, ports, text, kit) for job in plan(name, text, corners, work)}
    return gathered({key: future.result() for key, future in futures.items()}, corners)


def arrays_text(folder):
    """the three extracted cells of one candidate, joined, with their ports and n1 copies"""
    folder = pathlib.Path(folder)
    paths = [folder / f"{cell}.spice" for cell in strike.ARRAYS.values()]
    netlist = folder / "cells.spice"
    netlist.write_text(strike.joined_netlists(paths))
    return strike.probed_netlist(netlist, tuple(strike.ARRAYS.values()))


def arrays_job(job, corners, ports, text, kit, route):
    kind, corner, site, let, folder = job
    setup = strike.Setup(corners[corner], text, kit, route)
    big = strike.ARRAYS[CELLS]
    if kind == "strike":
        return strike.strike(folder, setup, big, ports[big], site, strike.charge(let))
    if kind == "threshold":
        return strike.threshold(folder, setup, big, ports[big], site)
    if kind == "small":
        return strike.strike(folder, setup, SMALL, ports[SMALL], "inverter2", strike.charge(strike.LETS[0]))
    return input_run(folder, corners[corner], ports[CELL], text, kit)


def evaluate_arrays(name, folder, corners, kit, work, pool, route):
    """the figures of evaluate() on the extracted psc12_array under the routed load, and the
    Inverter 2 strike of LET 1 on the extracted psc4_x1"""
    ports, text = arrays_text(folder)
    jobs = plan(name, text, corners, work)
    jobs += [("small", corner, None, None, pathlib.Path(work) / name / corner / "small_let1") for corner in corners]
    futures = {job[:4]: pool.submit(arrays_job, job, corners, ports, text, kit, route) for job in jobs}
    results = {key: future.result() for key, future in futures.items()}
    figures = gathered(results, corners)
    for corner in corners:
        figures[corner]["small_let1"] = results["small", corner, None, None]
    return figures


def kit_reference(kit, corners):
    """area, input capacitance and leakage with A low of the kit's inverter, from its Liberty files"""
    reference = {}
    for name in corners:
        library = libread.read(kit / KIT_LIBERTY.format(corner=name))
        libread.require_units(library, capacitance="1pf", leakage="1pW")
        cell = libread.cell(library, KIT_CELL)
        low = [value for when, value in libread.leakage(cell)["states"].items() if "!A" in when.split("&")]
        if len(low) != 1:
            raise ValueError(f"{KIT_CELL} gives {len(low)} leakage states with A low at {name}, expected one")
        reference[name] = {"area": libread.area(cell),
                           "capacitance": libread.pin_data(cell, "A")["rise_capacitance"] * 1e-12,
                           "leakage": low[0] * 1e-12}
    return reference


# report

def width_text(result, site, vdd):
    state = swing(site, result, vdd)
    return "no hit" if state == "none" else f"{result['width'] * 1e9:.3f} {state}"


def charge_text(bracket):
    return "above LET 100" if bracket is None else f"{bracket[1] * 1e15:.2f} fC"


def report_lines(name, sizes, layout, figures, corners, met, typical):
    lines = [f"{name}: {json.dumps(sizes, sort_keys=True)}",
             f"{name}: sites {layout['sites'] if layout['sites'] is not None else 'not drawn (' + layout['why'] + ')'}"]
    if layout["areas"]:
        lines.append(f"{name}: sensitive drain area inverter1 {layout['areas']['inverter1']:.4f} um2, "
                     f"inverter2 {layout['areas']['inverter2']:.4f} um2")
    for corner, entry in figures.items():
        vdd = corners[corner].vdd
        for site in strike.SITES:
            widths = ", ".join(f"LET {let} {width_text(entry['strikes'][site][let], site, vdd)}"
                               for let in strike.LETS)
            lines.append(f"{name} {corner} {site}: threshold {charge_text(entry['thresholds'][site])}; {widths}")
            steps = ", ".join("undefined" if step is None else f"{step * 1e9:+.3f}" for step in entry["steps"][site])
            lines.append(f"{name} {corner} {site} steps (ns): {steps}")
        for label, value in entry["boundaries"].items():
            width = "undefined" if value["width"] is None else f"{value['width'] * 1e9:.3f} ns"
            tolerance = "undefined" if value["tolerance"] is None else f"{value['tolerance'] * 100:.1f} %"
            ratio = ""
            base = figures[typical]["boundaries"][label]["width"]
            if corner != typical and value["width"] is not None and base:
                ratio = f", {value['width'] / base:.3f} of typical"
            lines.append(f"{name} {corner} {label} at {width}, tolerance {tolerance}{ratio}")
        if "small_let1" in entry:
            lines.append(f"{name} {corner} {SMALL} inverter2: LET 1 "
                         f"{width_text(entry['small_let1'], 'inverter2', vdd)}")
        gap = "undefined" if entry["gap"] is None else f"{entry['gap']:.3f}"
        lines.append(f"{name} {corner} narrowest Inverter 1 over widest Inverter 2: {gap}; "
                     f"input {entry['inputs']['capacitance'] * 1e15:.3f} fF, "
                     f"leakage with A low {entry['inputs']['leakage'] * 1e12:.2f} pW")
    lines.append(f"{name}: parts met {''.join('1' if part else '0' for part in met)}, "
                 f"resolved by a 10% filter at every corner: {', '.join(resolved(figures)) or 'none'}")
    return lines


def sizes_text(sizes, group):
    entry = sizes[group]
    if "fingers" in entry:
        return f"{entry['width']:g} ({entry['fingers']})"
    return f"{entry['width']:g}/{entry['length']:g} × {entry['stack']}"


def table_lines(heading, rows):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [heading] + rows:
        lines += [f"   * - {row[0]}"] + [f"     - {cell}".rstrip() for cell in row[1:]]
    return lines


def summary_table(results, reference, typical, site_area):
    """one row per candidate, and the kit's inverter last: sizes, area, parts met, resolved
    boundaries, worst threshold charges, and A capacitance and leakage at typical"""
    heading = ["Candidate", "NMOS1 W (fingers)", "PMOS1 W/L × stack", "PMOS2 W (fingers)", "NMOS2 W/L × stack",
               "Sites", "Area (µm²)", "Parts met", "Resolved", "Inverter 1 Q (fC)", "Inverter 2 Q (fC)",
               "A (fF)", "Leakage (pW)"]
    rows = []
    for name, entry in results.items():
        sites = entry["layout"]["sites"]
        charges = [worst_threshold(entry["figures"], site) for site in strike.SITES]
        inputs = entry["figures"][typical]["inputs"]
        rows.append([name] + [sizes_text(entry["sizes"], group) for group in GROUPS]
                    + ["not drawn" if sites is None else str(sites),
                       "" if sites is None else f"{sites * site_area:.2f}",
                       "".join("1" if part else "0" for part in entry["parts"]),
                       ", ".join(resolved(entry["figures"])) or "none"]
                    + ["above LET 100" if math.isinf(charge) else f"{charge * 1e15:.1f}" for charge in charges]
                    + [f"{inputs['capacitance'] * 1e15:.2f}", f"{inputs['leakage'] * 1e12:.1f}"])
    kit = reference[typical]
    rows.append([KIT_CELL] + ["kit cell"] * 4 + [f"{kit['area'] / site_area:.0f}", f"{kit['area']:.2f}"]
                + [""] * 4 + [f"{kit['capacitance'] * 1e15:.2f}", f"{kit['leakage'] * 1e12:.1f}"])
    return table_lines(heading, rows)


def detail_table(entry, corners):
    """one candidate, one column per corner"""
    figures = entry["figures"]
    names = list(figures)
    rows = []
    for site in strike.SITES:
        label = f"Inverter {site[-1]}"
        rows.append([f"{label} threshold (fC)"] + [charge_text(figures[name]["thresholds"][site]).replace(" fC", "")
                                                   for name in names])
        for let in strike.LETS:
            rows.append([f"{label}, LET {let} (ns)"] + [width_text(figures[name]["strikes"][site][let], site,
                                                                  corners[name].vdd) for name in names])
    for label in (name for name, _, _ in BOUNDARIES):
        rows.append([f"{label} width (ns), tolerance"] + [
            "undefined" if figures[name]["boundaries"][label]["width"] is None else
            f"{figures[name]['boundaries'][label]['width'] * 1e9:.3f}, "
            + ("undefined" if figures[name]["boundaries"][label]["tolerance"] is None else
               f"{figures[name]['boundaries'][label]['tolerance'] * 100:.1f} %") for name in names])
    if all("small_let1" in figures[name] for name in names):
        rows.append([f"{SMALL} Inverter 2, LET 1 (ns)"] + [width_text(figures[name]["small_let1"], "inverter2",
                                                                     corners[name].vdd) for name in names])
    rows.append(["Narrowest Inverter 1 over widest Inverter 2"] + [
        "undefined" if figures[name]["gap"] is None else f"{figures[name]['gap']:.2f}" for name in names])
    rows.append(["A capacitance, rising (fF)"] + [f"{figures[name]['inputs']['capacitance'] * 1e15:.2f}"
                                                  for name in names])
    rows.append(["Leakage, A low (pW)"] + [f"{figures[name]['inputs']['leakage'] * 1e12:.1f}" for name in names])
    return table_lines(["Figure"] + names, rows)


def jsonable(value):
    if isinstance(value, float) and not math.isfinite(value):
        return None
    if isinstance(value, dict):
        return {str(key): jsonable(item) for key, item in value.items()}
    if isinstance(value, (list, tuple)):
        return [jsonable(item) for item in value]
    return value


def main(argv=None):
    parser = argparse.ArgumentParser(description="resizing study of psc_x1 on twelve cells sharing one output")
    parser.add_argument("--candidates", default=str(CANDIDATES))
    parser.add_argument("--only", nargs="+", help="candidates to run, default every one")
    parser.add_argument("--netlist", help="an extracted psc_x1 to judge in place of the schematic of the one "
                                          "candidate that --only names")
    parser.add_argument("--arrays", nargs="+", metavar="NAME=FOLDER",
                        help="judge each named candidate on the extracted psc_x1, psc4_x1 and psc12_array in its "
                             "folder (python3 -m bench.candidate_arrays), under the routed load")
    parser.add_argument("--load", default=str(strike.DETECTOR_LOAD), help="the stated detector load")
    parser.add_argument("--today", default="paper", help="the candidate that holds today's sizes")
    parser.add_argument("--limits", default=str(ROOT / "signoff" / "psmon.limits.toml"))
    parser.add_argument("--corners", nargs="+", help="default every corner of the limits file")
    parser.add_argument("--work", default=str(ROOT / "build" / "bench" / "resizing"))
    parser.add_argument("--jobs", type=int, default=os.cpu_count() or 1, help="ngspice runs at once")
    args = parser.parse_args(argv)

    candidates = load_candidates(args.candidates)
    folders = {}
    for pair in args.arrays or []:
        name, _, folder = pair.partition("=")
        if not name or not folder:
            raise ValueError(f"--arrays takes NAME=FOLDER, not {pair!r}")
        folders[name] = pathlib.Path(folder)
    if folders and (args.only or args.netlist):
        raise ValueError("--arrays names its own candidates, without --only or --netlist")
    names = list(folders) or args.only or list(candidates)
    for name in names:
        if name not in candidates:
            raise ValueError(f"no candidate {name} in {args.candidates}")
    if args.netlist and len(names) != 1:
        raise ValueError("--netlist judges exactly one candidate, named by --only")
    if args.jobs < 1:
        raise ValueError("--jobs must be at least 1")
    corners = spice.load_corners(args.limits)
    for name in args.corners or []:
        if name not in corners:
            raise ValueError(f"no corner {name} in {args.limits}")
    if args.corners:
        corners = {name: corners[name] for name in args.corners}
    typical = next((name for name, corner in corners.items() if corner.process == "tt"), None)
    if typical is None:
        raise ValueError(f"{args.limits} has no typical corner")
    kit = spice.kit_root()
    ngspice = spice.version()
    reference = kit_reference(kit, corners)

    began = clock.monotonic()
    work = pathlib.Path(args.work)
    source = "arrays" if folders else "extracted" if args.netlist else "schematic"
    route = strike.detector_load(args.load)["nominal"] if folders else None
    results = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=args.jobs) as pool:
        for name in names:
            if folders:
                figures = evaluate_arrays(name, folders[name], corners, kit, work / source, pool, route)
            else:
                netlist = pathlib.Path(args.netlist) if args.netlist else work / name / "schematic.spice"
                if not args.netlist:
                    netlist.parent.mkdir(parents=True, exist_ok=True)
                    netlist.write_text(schematic(candidates[name]))
                figures = evaluate(name, netlist, corners, kit, work / source, pool)
            layout = drawn(candidates[name])
            met = parts(figures, layout["sites"])
            results[name] = {"sizes": candidates[name], "layout": layout, "figures": figures, "parts": met,
                             "rank": rank(met, figures, layout["sites"])}
            for line in report_lines(name, candidates[name], layout, figures, corners, met, typical):
                print(line, flush=True)

    for corner, values in reference.items():
        print(f"{KIT_CELL} {corner}: area {values['area']:.3f} um2, input {values['capacitance'] * 1e15:.3f} fF, "
              f"leakage with A low {values['leakage'] * 1e12:.2f} pW")
    adopted = None
    if not args.netlist and args.today in results:
        adopted = adopt({name: entry["rank"] for name, entry in results.items()}, args.today)
        print(f"adopted: {adopted} (parts met "
              f"{''.join('1' if part else '0' for part in results[adopted]['parts'])})")

    command = ["python3", "-m", "bench.resizing"] + [shlex.quote(argument) for argument in
                                                        (argv if argv is not None else sys.argv[1:])]
    record = {"command": " ".join(command), "ngspice": ngspice, "source": source, "cells": CELLS,
              "strap": None if folders else STRAP, "route": route, "step": strike.STEP, "netlist": args.netlist,
              "arrays": {name: str(folder.resolve()) for name, folder in folders.items()}, "adopted": adopted,
              "kit_reference": reference, "candidates": results}
    work.mkdir(parents=True, exist_ok=True)
    label = "arrays" if folders else f"extracted_{names[0]}" if args.netlist else "schematic"
    (work / f"results_{label}.json").write_text(json.dumps(jsonable(record), indent=1) + "\n")
    site_area = layout_site_area()
    tables = summary_table(results, reference, typical, site_area)
    for name, entry in results.items():
        tables += ["", name, ""] + detail_table(entry, corners)
    (work / f"tables_{label}.rst").write_text("\n".join(tables) + "\n")
    runs = len(names) * len(corners) * (len(strike.SITES) * (len(strike.LETS) + strike.BISECTIONS + 2) + 1)
    print(f"{len(names)} candidates, {len(corners)} corners, {CELLS} cells, at most {runs} ngspice runs, "
          f"{clock.monotonic() - began:.1f} s")


if __name__ == "__main__":
    try:
        main()
    except ValueError as error:
        sys.exit(f"resizing: {error}")
