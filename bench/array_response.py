import argparse
import concurrent.futures
import json
import pathlib
import re
import shlex
import sys
import time as clock

from char import measure, spice

ROOT = pathlib.Path(__file__).resolve().parent.parent

CELL = "psc_x1"
PROBED = "psc_x1_n1"
NODE = "n1"
STDCELL = "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
LOAD = "sg13g2_or2_1"

# deposited charge per um of track per MeV cm2/mg of LET in silicon
CHARGE_PER_LET = 10.35e-15
# collection depth in um
DEPTH = 2.0
# LET bounds of the ranges of Table 2, MeV cm2/mg
LETS = (1, 5, 30, 100)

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

# strap and route on the array output until psc12_array and its routed net exist, about
# 11.3 um of strap and 40 um of route (design review finding 37)
STRAP = 4.8e-15

# delivered charge against the nominal one
CHARGE_TOLERANCE = 0.01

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

def probed_netlist(netlist):
    """the extracted netlist followed by a copy of the cell with n1 as a fifth port"""
    path = pathlib.Path(netlist)
    ports = spice.subckt_ports(path, CELL)
    if sorted(port.lower() for port in ports) != ["a", "vdd", "vss", "x"]:
        raise ValueError(f"{path}: {CELL} has ports {ports}, expected X, A, VDD and VSS")
    if NODE not in spice.inner_nodes(path, CELL):
        raise ValueError(f"{path}: {CELL} has no net {NODE}, so Inverter 1 cannot be struck")

    text = path.read_text()
    body = re.search(rf"(?ims)^\s*\.subckt\s+{re.escape(CELL)}\s+[^\n]*\n(.*?)^\s*\.ends\b[^\n]*",
                     text).group(1)
    copy = [f".subckt {PROBED} {' '.join(ports)} {NODE}", body.rstrip("\n"), f".ends {PROBED}"]
    return ports, text.rstrip("\n") + "\n\n" + "\n".join(copy) + "\n"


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


def array_lines(ports, cells, strap=STRAP):
    if cells < 1:
        raise ValueError(f"an array needs at least one cell, not {cells}")
    if strap < 0:
        raise ValueError(f"a strap of {strap:.4g} F is negative")
    nodes = {"x": "out", "a": "a", "vdd": "vdd", "vss": "vss"}
    pins = " ".join(nodes[port.lower()] for port in ports)
    lines = [f"xhit {pins} n1hit {PROBED}"]
    lines += [f"xcell{index} {pins} {CELL}" for index in range(1, cells)]
    lines.append(f"xload load out vss vdd vss {LOAD}")
    if strap > 0:
        lines.append(f"cstrap out vss {strap:.6e}")
    return lines


def bench_lines(corner, netlist, kit, ports, cells, site, amount, strap, title):
    """models, supplies, the array and the strike, without run control"""
    lines = spice.header(title, corner, netlist, kit)
    lines += [
        f".include {kit / STDCELL}",
        f"vvdd vdd 0 {corner.vdd:g}",
        "vvss vss 0 0",
        "va a 0 0",
    ]
    lines += array_lines(ports, cells, strap)
    lines += source_lines(site, amount)
    return lines


def deck(corner, netlist, kit, ports, cells, site, amount, step, strap=STRAP):
    band = SETTLED * corner.vdd
    title = f"{CELL} array of {cells}, {site} hit of {amount * 1e15:.4g} fC at {corner.name}"
    lines = bench_lines(corner, netlist, kit, ports, cells, site, amount, strap, title)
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


def strike(folder, corner, ports, text, kit, cells, site, amount, step, strap=STRAP):
    """one run of the array struck in one cell, as strike_figures() gives it"""
    return run_in_folder(folder, "hit", text, kit,
                         lambda netlist: deck(corner, netlist, kit, ports, cells, site, amount, step, strap),
                         lambda log: strike_figures(folder, site, amount, corner.vdd))


def simulate(folder, corner, ports, text, kit, cells, site, amount, step, strap=STRAP):
    return strike(folder, corner, ports, text, kit, cells, site, amount, step, strap)["width"]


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


def comparison_lines(corner, site, widths):
    lines = []
    for low, high, paper_low, paper_high in PAPER_RANGES[site]:
        lines.append(f"{corner} {site} LET {low} to {high}: {width_text(widths[low])} to "
                     f"{width_text(widths[high])}, paper {paper_low:.2f} to {paper_high:.2f} ns")
    first, last = widths[LETS[0]], widths[LETS[-1]]
    spread = "undefined" if first is None or last is None else f"{(last - first) * 1e12:.0f} ps"
    lines.append(f"{corner} {site} spread LET {LETS[0]} to {LETS[-1]}: {spread}, "
                 f"paper almost {PAPER_SPREAD * 1e12:.0f} ps")
    return lines


def table(results, corners):
    """list-table of widths, one row per site and LET, one column per corner"""
    lines = [".. list-table::", "   :header-rows: 1", "", "   * - Site", "     - LET (MeV cm²/mg)",
             "     - Charge (fC)"]
    lines += [f"     - {name} (ns)" for name in corners]
    for site in SITES:
        for let in LETS:
            lines += [f"   * - Inverter {site[-1]}", f"     - {let}", f"     - {charge(let) * 1e15:g}"]
            for name in corners:
                value = results[name][site][let]
                lines.append("     - no hit" if value is None else f"     - {value * 1e9:.3f}")
    return "\n".join(lines) + "\n"


def run_all(jobs, cases, work, corners, ports, text, kit, cells, step):
    widths = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {}
        for name, site, let in cases:
            folder = pathlib.Path(work) / name / f"{site}_let{let}"
            futures[(name, site, let)] = pool.submit(simulate, folder, corners[name], ports, text, kit,
                                                     cells, site, charge(let), step)
        for key, future in futures.items():
            widths[key] = future.result()
    return widths


def main(argv=None):
    parser = argparse.ArgumentParser(description="output width of a psc_x1 array struck in one cell")
    parser.add_argument("--netlist", default=str(ROOT / "build" / "extracted" / f"{CELL}.spice"))
    parser.add_argument("--limits", default=str(ROOT / "signoff" / "psmon.limits.toml"))
    parser.add_argument("--corners", nargs="+", help="default every corner of the limits file")
    parser.add_argument("--cells", type=int, default=12)
    parser.add_argument("--work", default=str(ROOT / "build" / "bench" / "array_response"))
    parser.add_argument("--jobs", type=int, default=2, help="ngspice runs at once")
    parser.add_argument("--halve", action="store_true", help="repeat every case at half the step")
    args = parser.parse_args(argv)

    ports, text = probed_netlist(args.netlist)
    kit = spice.kit_root()
    if not (kit / STDCELL).is_file():
        raise ValueError(f"{kit / STDCELL} is missing")
    corners = spice.load_corners(args.limits)
    names = args.corners or list(corners)
    for name in names:
        if name not in corners:
            raise ValueError(f"no corner {name} in {args.limits}")
    if args.cells < 1 or args.jobs < 1:
        raise ValueError("--cells and --jobs must be at least 1")
    ngspice = spice.version()

    began = clock.monotonic()
    work = pathlib.Path(args.work)
    cases = [(name, site, let) for name in names for site in SITES for let in LETS]
    widths = run_all(args.jobs, cases, work, corners, ports, text, kit, args.cells, STEP)
    runs = len(cases)
    for name, site, let in cases:
        print(f"{name} {site} LET {let} ({charge(let) * 1e15:g} fC): {width_text(widths[name, site, let])}")

    results = {name: {site: {let: widths[name, site, let] for let in LETS} for site in SITES}
               for name in names}
    record = {"cell": CELL, "cells": args.cells, "load": LOAD, "strap": STRAP, "step": STEP, "ngspice": ngspice,
              "netlist": str(pathlib.Path(args.netlist).resolve()),
              "widths": {name: {site: {str(let): value for let, value in by_let.items()}
                                for site, by_let in by_site.items()} for name, by_site in results.items()}}

    if args.halve:
        finer = run_all(args.jobs, cases, work / "half_step", corners, ports, text, kit, args.cells, STEP / 2)
        runs += len(cases)
        for key in cases:
            coarse, fine = widths[key], finer[key]
            change = "" if coarse is None or fine is None else f", {(coarse / fine - 1) * 100:+.3f} %"
            print(f"{' '.join(map(str, key))} at {STEP / 2 * 1e12:g} ps: {width_text(fine)}{change}")
        for name in names:
            change, key = largest_change({key: (widths[key], finer[key]) for key in cases if key[0] == name})
            print(f"{name} largest change at half step: {change * 100:.3f} %"
                  + ("" if key is None else f" ({key[1]} LET {key[2]})"))
            record.setdefault("half_step_change", {})[name] = change
            if change >= STEP_TOLERANCE:
                raise ValueError(f"{name}: halving the step moves a width by {change * 100:.3f} %")

    for name in names:
        for site in SITES:
            for line in comparison_lines(name, site, results[name][site]):
                print(line)

    command = ["python3", "bench/array_response.py"] + [shlex.quote(argument) for argument in
                                                         (argv if argv is not None else sys.argv[1:])]
    record["command"] = " ".join(command)
    (work / "results.json").write_text(json.dumps(record, indent=1) + "\n")
    (work / "widths.rst").write_text(table(results, names))
    print(f"{len(names)} corners, {args.cells} cells, {runs} ngspice runs, {clock.monotonic() - began:.1f} s")


if __name__ == "__main__":
    try:
        main()
    except ValueError as error:
        sys.exit(f"array_response: {error}")
