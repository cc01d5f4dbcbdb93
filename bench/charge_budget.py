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

from bench import array_response as strike
from block import route_load as routed
from char import measure, spice

ROOT = pathlib.Path(__file__).resolve().parent.parent
ARRAYS = strike.ARRAYS
SINGLE = ARRAYS[1]
OUTPUT = "X"
NODE = strike.NODE

# charge on X at VDD/2 by part, then the charge that leaves X before and after its peak
CAPACITIVE = ("pmos2_drain", "nmos2_drain", "psc_wiring", "strap", "route", "or_input")
PARTS = CAPACITIVE + ("nmos2_sink", "strike_tail")
LABELS = {"pmos2_drain": "PMOS2 drains", "nmos2_drain": "NMOS2 drains", "psc_wiring": "wiring inside the PSCs",
          "strap": "Metal2 straps", "route": "routed net", "or_input": "OR input",
          "nmos2_sink": "NMOS2 conduction to the peak", "strike_tail": "strike after the peak"}

# two ramps of X to VDD/2 whose difference removes the NMOS2 conduction, which grows with the ramp time
RAMPS = (10e-12, 20e-12)
RAMP_START = 100e-12
RAMP_STEP = 0.1e-12

# one NMOS2 stack's current on a grid of X and n1; n1 rises above VDD as X couples into it
DC_STEP = 0.01
GATE_BELOW = 0.1
GATE_ABOVE = 0.5

# the strike at the threshold charge runs past the peak of X
PEAK_END = 1.5e-9
PEAK_STEP = 1e-12

# the budget must come within this share of the bisected threshold
CLOSURE = 0.10

NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?)([a-zA-Z]*)$")
SCALE = {"": 1.0, "t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
         "f": 1e-15, "a": 1e-18}
DEVICE = re.compile(r"^([xm]\S*)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sg13_lv_[np]mos)((?:\s+\S+=\S+)*)\s*$", re.I)
CAPACITOR = re.compile(r"^(c\S*)\s+(\S+)\s+(\S+)\s+(\S+)\s*$", re.I)


def value(text, what):
    match = NUMBER.match(text)
    unit = match.group(2).lower() if match else None
    if unit is not None and unit not in SCALE:
        unit = next((prefix for prefix in ("meg", "t", "g", "k", "m", "u", "n", "p", "f", "a")
                     if unit.startswith(prefix)), None)
    if not match or unit is None:
        raise ValueError(f"{what}: {text!r} is not a number")
    number = float(match.group(1)) * SCALE[unit]
    if not math.isfinite(number):
        raise ValueError(f"{what}: {text!r} is not a number")
    return number


# netlists

def elements(path, cell):
    """transistors and capacitors of a flat extracted subcircuit; any other line fails"""
    path = pathlib.Path(path)
    ports = spice.subckt_ports(path, cell)
    body = re.search(rf"(?ims)^\s*\.subckt\s+{re.escape(cell)}\s[^\n]*\n(.*?)^\s*\.ends\b", path.read_text())
    devices, capacitors = [], []
    for number, line in enumerate(body.group(1).splitlines(), 1):
        text = line.strip()
        if not text or text.startswith("*"):
            continue
        where = f"{path}: {cell} line {number}"
        device = DEVICE.match(text)
        capacitor = CAPACITOR.match(text)
        if device:
            name, drain, gate, source, bulk, model, parameters = device.groups()
            devices.append({"name": name, "d": drain, "g": gate, "s": source, "b": bulk,
                            "type": model[-4].lower(), "line": text})
        elif capacitor:
            name, first, second, amount = capacitor.groups()
            farad = value(amount, where)
            if farad < 0 or first == second:
                raise ValueError(f"{where}: capacitor {name} must join two nets with a positive value")
            capacitors.append((first, second, farad))
        else:
            raise ValueError(f"{where}: cannot read {text!r}")
    if OUTPUT not in ports:
        raise ValueError(f"{path}: {cell} has no port {OUTPUT}")
    return ports, devices, capacitors


def on_output(device):
    return OUTPUT in (device["d"], device["s"])


def output_devices(devices, path, cell):
    """PMOS2 and NMOS2: the transistors with a channel end on X; X on a gate fails"""
    found = {"pmos2": [], "nmos2": []}
    for device in devices:
        if device["g"] == OUTPUT:
            raise ValueError(f"{path}: {cell} {device['name']} has its gate on {OUTPUT}")
        if on_output(device):
            found["pmos2" if device["type"] == "p" else "nmos2"].append(device)
    for kind, members in found.items():
        if not members:
            raise ValueError(f"{path}: {cell} has no {kind.upper()} on {OUTPUT}")
    return found


def output_wiring(capacitors):
    return sum(farad for first, second, farad in capacitors if OUTPUT in (first, second))


def wiring_parts(single, array, cells):
    """wiring inside the PSCs and the straps, in F: the strap is what the array's X carries beyond
    its cells' own"""
    inside = cells * single
    strap = array - inside
    if strap < 0:
        raise ValueError(f"the array carries {array * 1e15:.4g} fF on {OUTPUT}, less than its {cells} PSCs "
                         f"alone ({inside * 1e15:.4g} fF)")
    return inside, strap


def sink_network(devices, path, cell):
    """the NMOS2 of one PSC: the n-channel devices gated by n1, with X, n1 and VSS as they stand"""
    network = [device for device in devices if device["type"] == "n" and device["g"] == NODE]
    if not network or not any(on_output(device) for device in network):
        raise ValueError(f"{path}: {cell} has no NMOS2 gated by {NODE} on {OUTPUT}")
    return network


def probed_copy(path, cell, name):
    """the cell with every PMOS2 and NMOS2 channel end on X moved to the ports xp and xn"""
    ports, devices, capacitors = elements(path, cell)
    output_devices(devices, path, cell)
    lines = [f".subckt {name} {' '.join(ports)} xp xn"]
    body = re.search(rf"(?ims)^\s*\.subckt\s+{re.escape(cell)}\s[^\n]*\n(.*?)^\s*\.ends\b",
                     pathlib.Path(path).read_text()).group(1)
    for line in body.splitlines():
        device = DEVICE.match(line.strip())
        if device and OUTPUT in (device.group(2), device.group(4)):
            fields = line.split()
            probe = "xp" if device.group(6).lower().endswith("pmos") else "xn"
            fields[1] = probe if fields[1] == OUTPUT else fields[1]
            fields[3] = probe if fields[3] == OUTPUT else fields[3]
            line = " ".join(fields)
        lines.append(line)
    lines.append(f".ends {name}")
    return ports, "\n".join(lines) + "\n"


def routed_net(load=strike.DETECTOR_LOAD, spef=None, at="nominal"):
    """the stated detector load in F or one edge of its band, or the mean capacitance of the psc12_array
    output nets of a SPEF"""
    if spef is None:
        return strike.detector_load(load)[at]
    path = pathlib.Path(spef)
    if not path.is_file():
        raise ValueError(f"{path}: SPEF is missing")
    try:
        nets = routed.nets(path.read_text())
    except ValueError as error:
        raise ValueError(f"{path}: {error}") from None
    return sum(nets.values()) / len(nets)


# decks

def ramp_lines(corner, head, kit, cell, ports, ramp):
    """X ramped to VDD/2 through probes on PMOS2, NMOS2 and the OR input, A low and n1 free"""
    nodes = {"x": "x", "a": "a", "vdd": "vdd", "vss": "vss"}
    pins = " ".join(nodes[port.lower()] for port in ports)
    half = corner.vdd / 2
    end = RAMP_START + ramp
    lines = list(head) + [
        f".include {kit / strike.STDCELL}",
        f"vvdd vdd 0 {corner.vdd:g}",
        "vvss vss 0 0",
        "va a 0 0",
        f"xdut {pins} xp xn {cell}_probes",
        "vpp x xp 0",
        "vpn x xn 0",
        "vpo x xo 0",
        f"xload load xo vss vdd vss {strike.LOAD}",
        f"vx x 0 PWL(0 0 {RAMP_START:.4e} 0 {end:.4e} {half:.6g})",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"tran {RAMP_STEP:.4e} {end:.4e} 0 {RAMP_STEP:.4e}",
        "wrdata ramp.txt v(x) i(vpp) i(vpn) i(vpo)",
        ".endc",
    ]
    return lines


def sink_lines(corner, head, network):
    """the current of one NMOS2 stack from X to VSS over a grid of X and n1"""
    nodes = {OUTPUT: "dx", NODE: "dg"}
    lines = list(head) + ["vx dx 0 0", f"vg dg 0 {corner.vdd:g}"]
    for device in network:
        terminals = [nodes.get(device[terminal], "0" if device[terminal] == "VSS" else f"i_{device[terminal]}")
                     for terminal in ("d", "g", "s", "b")]
        model_and_sizes = device["line"].split(None, 5)[5]
        lines.append(f"{device['name']} {' '.join(terminals)} {model_and_sizes}")
    low, high = corner.vdd - GATE_BELOW, corner.vdd + GATE_ABOVE
    lines += [
        ".control",
        f"dc vx 0 {corner.vdd:.6g} {DC_STEP:g} vg {low:.6g} {high:.6g} {2 * DC_STEP:g}",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata sink.txt v(dg) i(vx)",
        ".endc",
    ]
    return lines


def peak_lines(corner, head, kit, array, amount):
    lines = strike.bench_lines(corner, head, kit, array, "inverter2", amount)
    lines += [
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"tran {PEAK_STEP:.4e} {PEAK_END:.4e} 0 {PEAK_STEP:.4e}",
        "wrdata peak.txt v(out) v(n1hit) i(vinj)",
        ".endc",
    ]
    return lines


# measurements

def ramp_charges(folder):
    """charge in C into PMOS2, NMOS2 and the OR input over one ramp"""
    wave = spice.read_columns(pathlib.Path(folder) / "ramp.txt", ("v(x)", "i(vpp)", "i(vpn)", "i(vpo)"))
    time = wave["time"]
    return {name: measure.integral(time, wave[column], time[0], time[-1])
            for name, column in (("pmos2_drain", "i(vpp)"), ("nmos2_drain", "i(vpn)"), ("or_input", "i(vpo)"))}


def extrapolated(short, long):
    """the charge of a step, from two ramps of which the second takes twice as long"""
    return {name: 2 * short[name] - long[name] for name in short}


class Table:
    """current of one NMOS2 stack in A against X and n1, interpolated on its grid"""

    def __init__(self, drains, gates, currents):
        self.drains, self.gates, self.currents = drains, gates, currents

    @classmethod
    def read(cls, path, vdd):
        path = pathlib.Path(path)
        if not path.is_file():
            raise ValueError(f"{path}: ngspice wrote no data")
        rows = path.read_text().splitlines()
        if not rows or rows[0].split() != ["v-sweep", "v(dg)", "i(vx)"]:
            raise ValueError(f"{path}: columns {rows[0].split() if rows else []}, expected the X sweep, n1 and "
                             f"i(vx)")
        points = []
        for number, row in enumerate(rows[1:], 2):
            fields = row.split()
            if len(fields) != 3:
                raise ValueError(f"{path}:{number}: {len(fields)} fields, expected 3")
            try:
                points.append(tuple(float(field) for field in fields))
            except ValueError:
                raise ValueError(f"{path}:{number}: not a number in {row.strip()!r}") from None
        drains = sorted({round(point[0], 6) for point in points})
        gates = sorted({round(point[1], 6) for point in points})
        currents = {(round(drain, 6), round(gate, 6)): -current for drain, gate, current in points}
        if len(currents) != len(drains) * len(gates) or len(drains) < 2 or len(gates) < 2:
            raise ValueError(f"{path}: the sweep is not a full grid")
        if drains[0] > 1e-9 or drains[-1] < vdd - 1e-6:
            raise ValueError(f"{path}: X spans {drains[0]:.4g} to {drains[-1]:.4g} V, not 0 to {vdd:.4g} V")
        return cls(drains, gates, currents)

    def __call__(self, drain, gate):
        if not self.gates[0] <= gate <= self.gates[-1]:
            raise ValueError(f"n1 at {gate:.4g} V lies off the table's {self.gates[0]:.4g} to {self.gates[-1]:.4g} V")
        drain = min(max(drain, self.drains[0]), self.drains[-1])

        def cell(axis, point):
            index = min(max(sum(1 for edge in axis if edge <= point) - 1, 0), len(axis) - 2)
            share = (point - axis[index]) / (axis[index + 1] - axis[index])
            return axis[index], axis[index + 1], share

        d0, d1, u = cell(self.drains, drain)
        g0, g1, v = cell(self.gates, gate)
        at = self.currents
        return ((1 - u) * (1 - v) * at[d0, g0] + u * (1 - v) * at[d1, g0]
                + (1 - u) * v * at[d0, g1] + u * v * at[d1, g1])


def peak_figures(folder, table, cells):
    """time and level of the peak of X, the NMOS2 conduction up to it and the strike charge after it"""
    wave = spice.read_columns(pathlib.Path(folder) / "peak.txt", ("v(out)", "v(n1hit)", "i(vinj)"))
    time, out = wave["time"], wave["v(out)"]
    top = max(range(len(out)), key=out.__getitem__)
    if top == len(out) - 1:
        raise ValueError(f"{folder}: X still rises at the end of the run, {time[-1]:.4g} s")
    conduction = [cells * table(x, n1) for x, n1 in zip(out, wave["v(n1hit)"])]
    return {"peak_time": time[top], "peak": out[top], "n1_high": max(wave["v(n1hit)"]),
            "nmos2_sink": measure.integral(time, conduction, time[0], time[top]),
            "strike_tail": measure.integral(time, wave["i(vinj)"], time[top], time[-1]),
            "delivered": measure.integral(time, wave["i(vinj)"], time[0], time[-1])}


def budget(parts, threshold, let_charge):
    """the sum of the parts against the bisected threshold, the largest part, and the threshold left
    without each part"""
    missing = [part for part in PARTS if part not in parts]
    if missing:
        raise ValueError(f"the budget lacks {', '.join(missing)}")
    if threshold is None or threshold <= 0:
        raise ValueError("the array has no threshold charge to compare the budget with")
    total = sum(parts[part] for part in PARTS)
    largest = max(PARTS, key=lambda part: parts[part])
    without = {part: threshold - parts[part] for part in PARTS}
    return {"total": total, "ratio": total / threshold, "closes": abs(total / threshold - 1) <= CLOSURE,
            "largest": largest, "without": without,
            "let1_parts": sorted(part for part in PARTS if without[part] <= let_charge)}


# runs

def corner_runs(pool, folder, corner, kit, text, ports, route, cells, single_network, header=None):
    """futures of the ramps and the bisection of every array, and of the sink table, at one corner"""
    folder = pathlib.Path(folder)
    setup = strike.Setup(corner, text, kit, route, header)
    futures = {}
    futures["sink"] = pool.submit(
        strike.run_in_folder, folder / "sink", "sink", text, kit,
        lambda netlist: sink_lines(corner, setup.head(f"NMOS2 of {SINGLE} at {corner.name}", netlist),
                                   single_network),
        lambda log: Table.read(folder / "sink" / "sink.txt", corner.vdd))
    for cell in cells:
        for ramp in RAMPS:
            run = folder / cell / f"ramp{ramp * 1e12:g}ps"
            futures["ramp", cell, ramp] = pool.submit(
                strike.run_in_folder, run, "ramp", text, kit,
                lambda netlist, cell=cell, ramp=ramp: ramp_lines(
                    corner, setup.head(f"{cell} X ramp of {ramp * 1e12:g} ps at {corner.name}", netlist), kit,
                    cell, ports[cell], ramp),
                lambda log, run=run: ramp_charges(run))
        futures["threshold", cell] = pool.submit(strike.threshold, folder / cell / "threshold", setup, cell,
                                                 ports[cell], "inverter2")
    return futures


def peak_run(folder, corner, kit, text, ports, route, cell, amount, table, cells, header=None):
    setup = strike.Setup(corner, text, kit, route, header)
    run = pathlib.Path(folder) / cell / "peak"
    return strike.run_in_folder(
        run, "peak", text, kit,
        lambda netlist: peak_lines(corner, setup.head(f"{cell} Inverter 2 strike of {amount * 1e15:.5g} fC at "
                                                      f"{corner.name}", netlist), kit,
                                   setup.array(cell, ports[cell]), amount),
        lambda log: peak_figures(run, table, cells))


def netlist_text(paths):
    """the three cells, a copy of each with n1 as a port for the strike and one with probes for the ramp"""
    joined = strike.joined_netlists(paths)
    found = {}
    for path in paths:
        for cell in ARRAYS.values():
            if re.search(rf"(?im)^\s*\.subckt\s+{re.escape(cell)}\s", pathlib.Path(path).read_text()):
                found[cell] = pathlib.Path(path)
    missing = [cell for cell in ARRAYS.values() if cell not in found]
    if missing:
        raise ValueError(f"no netlist holds {', '.join(missing)}")
    copies = []
    for cell, path in found.items():
        copies.append(strike.probed(path, cell)[1])
        copies.append(probed_copy(path, cell, f"{cell}_probes")[1])
    ports = {cell: spice.subckt_ports(path, cell) for cell, path in found.items()}
    return found, ports, joined.rstrip("\n") + "\n\n" + "\n".join(copies)


def wiring(found):
    """wiring inside the PSCs and the straps of each array, in F"""
    single = output_wiring(elements(found[SINGLE], SINGLE)[2])
    parts = {}
    for cells, cell in ARRAYS.items():
        ports, devices, capacitors = elements(found[cell], cell)
        kinds = output_devices(devices, found[cell], cell)
        for kind, members in kinds.items():
            if len(members) % cells:
                raise ValueError(f"{found[cell]}: {cell} has {len(members)} {kind.upper()} channel ends on "
                                 f"{OUTPUT}, not a multiple of its {cells} PSCs")
        parts[cell] = wiring_parts(single, output_wiring(capacitors), cells)
    return parts


def run(jobs, work, corners, kit, paths, route):
    found, ports, text = netlist_text(paths)
    wires = wiring(found)
    _, single_devices, _ = elements(found[SINGLE], SINGLE)
    network = sink_network(single_devices, found[SINGLE], SINGLE)
    results = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {name: corner_runs(pool, pathlib.Path(work) / name, corner, kit, text, ports, route,
                                     list(ARRAYS.values()), network)
                   for name, corner in corners.items()}
        peaks = {}
        for name, corner in corners.items():
            table = futures[name]["sink"].result()
            for cells, cell in ARRAYS.items():
                bracket = futures[name]["threshold", cell].result()
                if bracket is None:
                    raise ValueError(f"{name}: {cell} gives no Inverter 2 hit up to LET 100")
                peaks[name, cell] = (bracket, pool.submit(peak_run, pathlib.Path(work) / name, corner, kit, text,
                                                          ports, route, cell, bracket[1], table, cells))
        for name, corner in corners.items():
            half = corner.vdd / 2
            results[name] = {}
            for cells, cell in ARRAYS.items():
                ramps = [futures[name]["ramp", cell, ramp].result() for ramp in RAMPS]
                charges = extrapolated(*ramps)
                bracket, future = peaks[name, cell]
                peak = future.result()
                inside, strap = wires[cell]
                parts = {"pmos2_drain": charges["pmos2_drain"], "nmos2_drain": charges["nmos2_drain"],
                         "psc_wiring": inside * half, "strap": strap * half, "route": route * half,
                         "or_input": charges["or_input"], "nmos2_sink": peak["nmos2_sink"],
                         "strike_tail": peak["strike_tail"]}
                verdict = budget(parts, bracket[1], strike.charge(1))
                results[name][cell] = {"cells": cells, "parts": parts, "threshold": bracket, "peak": peak,
                                       "capacitance": {part: parts[part] / half for part in CAPACITIVE},
                                       **verdict}
    return results


# report

def table_text(results, corners):
    """one table of the parts per array, in fC at VDD/2, with each corner's threshold"""
    lines = []
    for cells, cell in ARRAYS.items():
        lines += [f"{cell}, charge in fC:", "", ".. list-table::", "   :header-rows: 1", "",
                  "   * - Part"] + [f"     - {name}" for name in corners]
        for part in PARTS:
            lines.append(f"   * - {LABELS[part]}")
            lines += [f"     - {results[name][cell]['parts'][part] * 1e15:.2f}" for name in corners]
        rows = (("Sum", lambda entry: f"{entry['total'] * 1e15:.2f}"),
                ("Bisected threshold", lambda entry: f"{entry['threshold'][1] * 1e15:.2f}"),
                ("Sum over threshold", lambda entry: f"{entry['ratio']:.3f}"),
                ("Threshold without the largest part",
                 lambda entry: f"{entry['without'][entry['largest']] * 1e15:.2f} ({LABELS[entry['largest']]})"))
        for label, text in rows:
            lines.append(f"   * - {label}")
            lines += [f"     - {text(results[name][cell])}" for name in corners]
        lines.append("")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="charge budget of the Inverter 2 detection threshold on X")
    parser.add_argument("--corners", nargs="+", required=True, help="corners of the limits file")
    parser.add_argument("--netlist", nargs="+", help="extracted netlists holding the three cells "
                                                      "(default: build/extracted/CELL.spice)")
    parser.add_argument("--limits", default=str(ROOT / "signoff" / "psmon.limits.toml"))
    parser.add_argument("--load", default=str(strike.DETECTOR_LOAD), help="the stated detector load")
    parser.add_argument("--spef", help="take the routed net from this SPEF instead of --load")
    parser.add_argument("--at", choices=("nominal", "low", "high"), default="nominal",
                        help="the stated load or an edge of its band")
    parser.add_argument("--work", default=str(ROOT / "build" / "bench" / "charge_budget"))
    parser.add_argument("--jobs", type=int, default=os.cpu_count() or 1, help="ngspice runs at once")
    args = parser.parse_args(argv)
    if args.jobs < 1:
        raise ValueError("--jobs must be at least 1")

    kit = spice.kit_root()
    available = spice.load_corners(args.limits)
    for name in args.corners:
        if name not in available:
            raise ValueError(f"no corner {name} in {args.limits}")
    corners = {name: available[name] for name in args.corners}
    route = routed_net(args.load, args.spef, args.at)
    paths = args.netlist or [ROOT / "build" / "extracted" / f"{cell}.spice" for cell in ARRAYS.values()]
    work = pathlib.Path(args.work)
    work.mkdir(parents=True, exist_ok=True)

    began = clock.monotonic()
    results = run(args.jobs, work, corners, kit, paths, route)
    for name in corners:
        for cell, entry in results[name].items():
            print(f"{name} {cell}: " + ", ".join(f"{part} {entry['parts'][part] * 1e15:.2f}" for part in PARTS)
                  + f" fC; sum {entry['total'] * 1e15:.2f} fC against {entry['threshold'][1] * 1e15:.2f} fC "
                  f"({entry['ratio']:.3f}), largest {entry['largest']}")
    command = ["python3", "-m", "bench.charge_budget"] + [shlex.quote(argument) for argument in
                                                           (argv if argv is not None else sys.argv[1:])]
    record = {"command": " ".join(command), "ngspice": spice.version(), "route": route,
              "netlists": [str(pathlib.Path(path).resolve()) for path in paths],
              "corners": strike.jsonable(results)}
    (work / "results.json").write_text(json.dumps(record, indent=1) + "\n")
    (work / "budget.rst").write_text(table_text(results, list(corners)))
    print(f"{len(corners)} corners, {clock.monotonic() - began:.1f} s", file=sys.stderr)
    open_ = [f"{name} {cell} ({entry['ratio']:.3f})" for name in corners for cell, entry in results[name].items()
             if not entry["closes"]]
    if open_:
        raise ValueError(f"the budget misses the bisected threshold by more than {CLOSURE * 100:g} %: "
                         + ", ".join(open_))


if __name__ == "__main__":
    try:
        main()
    except ValueError as error:
        sys.exit(f"charge_budget: {error}")
