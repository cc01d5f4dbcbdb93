import argparse
import itertools
import json
import pathlib
import re
import sys
import time as clock
import tomllib

from char import latch, liberty, logic, measure, spice

ROOT = pathlib.Path(__file__).resolve().parent.parent

# edge start, and the simulated time after which an edge that has not settled fails
START = 10e-12
LIMIT = 2e-6

# The PSP models give ngspice no truncation error, so the step never shrinks on its
# own at a fast node. A coarse pass finds the fastest transition of the output and the
# inner nodes, and the measuring pass then takes STEPS_PER_SLEW steps across it.
COARSE_STEP = 20e-12
STEPS_PER_SLEW = 10

KINDS = ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_power", "fall_power")

# what a [[cell]] entry must give, by its kind
KEYS = {
    "combinational": {"name", "inputs", "output", "function", "grid"},
    "latch": {"name", "set", "clear", "output", "grid", "storage", "constraint_slews"},
}


def load_config(path):
    try:
        data = tomllib.loads(pathlib.Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise ValueError(f"{path}: {error}") from None
    grids = data.get("grid", {})
    for name, grid in grids.items():
        for key in ("slews", "loads"):
            values = grid.get(key)
            if not values or values[0] <= 0 or any(b <= a for a, b in zip(values, values[1:])):
                raise ValueError(f"{path}: grid {name} {key} must rise from above zero")
    stated = data.get("stated", {})
    cells = {}
    for cell in data.get("cell", []):
        kind = cell.get("kind", "combinational")
        if kind not in KEYS:
            raise ValueError(f"{path}: cell {cell.get('name', '?')} is of kind {kind!r}, not one of {sorted(KEYS)}")
        missing = KEYS[kind] - set(cell)
        if missing:
            raise ValueError(f"{path}: cell {cell.get('name', '?')} lacks {sorted(missing)}")
        if kind == "latch":
            if len(cell["storage"]) != 2 or cell["set"] == cell["clear"]:
                raise ValueError(f"{path}: cell {cell['name']} needs two storage nodes and two different inputs")
            cell = dict(cell, inputs=[cell["set"], cell["clear"]])
            slews = cell["constraint_slews"]
            if not slews or slews[0] <= 0 or any(b <= a for a, b in zip(slews, slews[1:])):
                raise ValueError(f"{path}: cell {cell['name']} constraint_slews must rise from above zero")
        if cell["grid"] not in grids:
            raise ValueError(f"{path}: cell {cell['name']} names grid {cell['grid']!r}, not defined")
        tail = cell.get("tail", 0.0)
        if isinstance(tail, bool) or not isinstance(tail, (int, float)) or not 0 <= tail < LIMIT * 1e9:
            raise ValueError(f"{path}: cell {cell['name']} tail must be a number of ns from 0 up, found {tail!r}")
        grid = grids[cell["grid"]]
        if stated.get("slew") not in grid["slews"] or stated.get("load") not in grid["loads"]:
            raise ValueError(f"{path}: the stated point is not on grid {cell['grid']}")
        cells[cell["name"]] = dict(cell, slews=grid["slews"], loads=grid["loads"])
    if not cells:
        raise ValueError(f"{path}: no [[cell]] entries")
    return cells


def node(pin):
    return pin.lower()


def instance(cell, ports, vdd):
    known = set(cell["inputs"]) | {cell["output"], "VDD", "VSS"}
    if sorted(ports) != sorted(known):
        raise ValueError(f"{cell['name']}: netlist ports {ports} differ from {sorted(known)}")
    lines = [f"xdut {' '.join(node(port) for port in ports)} {cell['name']}",
             f"vvdd vdd 0 {vdd:g}", "vvss vss 0 0"]
    lines += [f"v{node(pin)} {node(pin)} 0 pwl(0 0 1 0)" for pin in cell["inputs"]]
    lines.append(f"cload {node(cell['output'])} 0 1f")
    return lines


def hold(pin, level):
    return f"alter @v{node(pin)}[pwl] = [ 0 {level:g} 1 {level:g} ]"


def plan(cell):
    """every edge of a cell: pin, side state, slew, load and senses"""
    edges = []
    for pin in cell["inputs"]:
        states, sense = logic.side_states(cell["function"], cell["inputs"], pin)
        for number, state in enumerate(states):
            for row, slew in enumerate(cell["slews"]):
                for column, load in enumerate(cell["loads"]):
                    for rising_in in (True, False):
                        edges.append({
                            "pin": pin, "state": state, "state_number": number, "sense": sense,
                            "row": row, "column": column, "slew": slew * 1e-9, "load": load * 1e-12,
                            "rising_in": rising_in,
                            "rising_out": rising_in == (sense == "positive_unate"),
                            "name": f"{pin}_{number}_{row}_{column}_{'rise' if rising_in else 'fall'}",
                        })
    return edges


def edge_lines(cell, vdd, edge, step, inner, until=0.0):
    ramp = measure.ramp_time(edge["slew"])
    begin, end = (0.0, vdd) if edge["rising_in"] else (vdd, 0.0)
    output, pin = node(cell["output"]), node(edge["pin"])
    band = measure.SETTLED * vdd
    condition = f"v({output}) > {vdd - band:.6g}" if edge["rising_out"] else f"v({output}) < {band:.6g}"
    shortest = max(START + 2 * ramp, START + cell.get("tail", 0.0) * 1e-9, until)
    lines = [f"alter cload = {edge['load']:.6e}"]
    lines += [hold(side, vdd * level) for side, level in edge["state"].items()]
    lines += [
        f"alter @v{pin}[pwl] = [ 0 {begin:g} {START:.6e} {begin:g} {START + ramp:.6e} {end:g} ]",
        f"stop when {condition}",
        f"tran {step:.4e} {LIMIT:.4e} 0 {step:.4e}",
        f"let tnext = 2 * time[length(time) - 1] - {START:.6e}",
        f"if tnext < {shortest:.6e}",
        f"  let tnext = {shortest:.6e}",
        "end",
        "delete all",
        "stop when time > $&tnext",
        "resume",
        f"wrdata {edge['name']}.txt v({pin}) v({output}) i(vvdd) i(v{pin})"
        + "".join(f" v(xdut.{name})" for name in inner),
        "delete all",
        "destroy all",
    ]
    return lines


def leakage_states(cell):
    inputs = cell["inputs"]
    return [dict(zip(inputs, values)) for values in itertools.product([0, 1], repeat=len(inputs))]


def deck(cell, corner, netlist, kit, ports, steps, inner=(), untils=None):
    vdd = corner.vdd
    lines = spice.header(f"{cell['name']} characterisation at {corner.name}", corner, netlist, kit)
    lines += instance(cell, ports, vdd)
    lines += [".control", "set wr_singlescale", "set wr_vecnames", "set numdgt=10"]
    # leakage power counts the inputs' sources too, because gate current through A is
    # dissipated in the cell even though the driver supplies it
    for number, state in enumerate(leakage_states(cell)):
        lines += [hold(pin, vdd * level) for pin, level in state.items()]
        inputs = "".join(f" - v({node(pin)}) * i(v{node(pin)})" for pin in cell["inputs"])
        lines += ["op", f"let leak_{number} = -i(vvdd)", f"let power_{number} = -{vdd:g} * i(vvdd){inputs}",
                  f"print leak_{number}", f"print power_{number}", "destroy all"]
    for edge in plan(cell):
        lines += edge_lines(cell, vdd, edge, steps[edge["name"]], inner, (untils or {}).get(edge["name"], 0.0))
    lines.append(".endc")
    return lines


def coarse_step(edge):
    return min(measure.ramp_time(edge["slew"]) / 10, COARSE_STEP)


def fine_step(edge, fastest):
    return min(measure.ramp_time(edge["slew"]) / 4, fastest / STEPS_PER_SLEW)


def measure_edges(cell, corner, folder, log, inner=(), final=False, untils=None):
    """leakage by state and the figures of every edge, from the files of one run"""
    vdd = corner.vdd
    states = leakage_states(cell)
    printed = spice.read_prints(log, [f"{kind}_{number}" for number in range(len(states))
                                      for kind in ("leak", "power")])
    leakage = [{"state": state, "current": printed[f"leak_{number}"], "power": printed[f"power_{number}"]}
               for number, state in enumerate(states)]
    evaluate, _ = logic.parse(cell["function"])

    figures = {}
    for edge in plan(cell):
        pin, output = node(edge["pin"]), node(cell["output"])
        columns = [f"v({pin})", f"v({output})", "i(vvdd)", f"i(v{pin})"]
        columns += [f"v(xdut.{name})" for name in inner]
        data = spice.read_columns(pathlib.Path(folder) / f"{edge['name']}.txt", columns)
        wave = {"time": data["time"], "input": data[columns[0]], "output": data[columns[1]],
                "supply": data[columns[2]], "drive": data[columns[3]]}
        before = dict(edge["state"], **{edge["pin"]: 0 if edge["rising_in"] else 1})
        after = dict(edge["state"], **{edge["pin"]: 1 if edge["rising_in"] else 0})
        if bool(evaluate(after)) != edge["rising_out"]:
            raise ValueError(f"{cell['name']}: function and sense disagree at {edge['name']}")
        try:
            figures[edge["name"]] = measure.edge(
                wave, vdd, edge["slew"], edge["load"], edge["rising_in"], edge["rising_out"],
                leakage[states.index(before)]["current"], leakage[states.index(after)]["current"],
                START, (untils or {}).get(edge["name"], 0.0))
            if inner:
                nodes = {name: data[name] for name in columns[1:2] + columns[4:]}
                figures[edge["name"]]["fastest"] = measure.fastest_transition(data["time"], nodes, vdd)
                quiet = measure.quiet_time(data["time"], nodes, vdd)
                if final:
                    measure.check_quiet(data["time"], quiet)
                figures[edge["name"]]["quiet"] = quiet
        except ValueError as error:
            raise ValueError(f"{cell['name']} {edge['name']} at {corner.name}: {error}") from None
    return leakage, figures


def tables(cell, figures):
    """Liberty tables per input pin, in ns and pJ, the slowest side state at each point"""
    shape = [[None] * len(cell["loads"]) for _ in cell["slews"]]
    measured = {}
    for edge in plan(cell):
        entry = figures[edge["name"]]
        by_state = measured.setdefault(edge["pin"], {}).setdefault(
            edge["state_number"], {kind: [row[:] for row in shape] for kind in KINDS})
        out = "rise" if edge["rising_out"] else "fall"
        by_state[f"cell_{out}"][edge["row"]][edge["column"]] = entry["delay"] * 1e9
        by_state[f"{out}_transition"][edge["row"]][edge["column"]] = entry["slew"] * 1e9
        by_state[f"{out}_power"][edge["row"]][edge["column"]] = entry["energy"] * 1e12

    senses = {edge["pin"]: edge["sense"] for edge in plan(cell)}
    result = {}
    for pin, by_state in measured.items():
        result[pin] = {"sense": senses[pin]}
        for kind in KINDS:
            result[pin][kind] = logic.slowest([state[kind] for state in by_state.values()])
    return result


def capacitances(cell, figures):
    """input capacitance in pF, charge over swing, for every edge of each pin"""
    result = {pin: {"rise": [], "fall": []} for pin in cell["inputs"]}
    for edge in plan(cell):
        sense = "rise" if edge["rising_in"] else "fall"
        result[edge["pin"]][sense].append(figures[edge["name"]]["capacitance"] * 1e12)
    return result


def characterise(cell, corner, netlist, folder, kit):
    ports = spice.subckt_ports(netlist, cell["name"])
    folder = pathlib.Path(folder)
    edges = plan(cell)

    inner = spice.inner_nodes(netlist, cell["name"])
    steps = {edge["name"]: coarse_step(edge) for edge in edges}
    log = spice.run(folder / "coarse", cell["name"],
                    deck(cell, corner, netlist, kit, ports, steps, inner), kit)
    _, coarse = measure_edges(cell, corner, folder / "coarse", log, inner)

    # inner nodes can keep switching after the output has settled, as in a filter's delay
    # chain after a falling input, so the measuring run lasts until they are quiet too
    steps = {edge["name"]: fine_step(edge, coarse[edge["name"]]["fastest"]) for edge in edges}
    untils = {edge["name"]: 2 * coarse[edge["name"]]["quiet"] - START for edge in edges}
    log = spice.run(folder / "fine", cell["name"],
                    deck(cell, corner, netlist, kit, ports, steps, inner, untils), kit)
    leakage, figures = measure_edges(cell, corner, folder / "fine", log, inner, final=True, untils=untils)

    return {
        "cell": cell["name"], "corner": corner.name, "vdd": corner.vdd, "temp": corner.temp,
        "slews": cell["slews"], "loads": cell["loads"], "grid": cell["grid"],
        "function": cell["function"], "inputs": cell["inputs"], "output": cell["output"],
        "footprint": cell.get("footprint"),
        "arcs": tables(cell, figures), "capacitance": capacitances(cell, figures),
        "leakage": [{"state": entry["state"], "power": entry["power"]} for entry in leakage],
        "runs": 2,
    }


def lef_area(path, cell):
    try:
        text = pathlib.Path(path).read_text()
    except OSError as error:
        raise ValueError(f"{path}: {error}") from None
    match = re.search(rf"MACRO\s+{re.escape(cell)}\b.*?SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", text, re.S)
    if not match:
        raise ValueError(f"{path}: no SIZE for {cell}")
    return round(float(match.group(1)) * float(match.group(2)), 4)


# what the Liberty writer reads from a result, by the kind of cell
RESULT_KEYS = {
    "combinational": {"cell", "corner", "vdd", "temp", "ngspice", "area", "slews", "loads", "grid", "function",
                      "inputs", "output", "arcs", "capacitance", "leakage", "runs"},
    "latch": {"cell", "corner", "vdd", "temp", "ngspice", "area", "slews", "loads", "grid", "constraint_slews",
              "set", "clear", "output", "inputs", "arcs", "input_power", "capacitance", "constraints", "leakage",
              "runs"},
}


def result_path(work, corner, name):
    return pathlib.Path(work) / corner / name / "result.json"


def characterise_cell(name, config, corner, netlists, lef, work, kit, ngspice):
    """characterise one cell at one corner and write its result.json"""
    if name not in config:
        raise ValueError(f"{name} is not in the cell table")
    path = result_path(work, corner.name, name)
    folder = path.parent
    folder.mkdir(parents=True, exist_ok=True)
    path.unlink(missing_ok=True)

    run = latch.characterise if config[name].get("kind") == "latch" else characterise
    result = run(config[name], corner, pathlib.Path(netlists) / f"{name}.spice", folder, kit)
    result["area"] = lef_area(pathlib.Path(lef) / f"{name}.lef", name)
    result["ngspice"] = ngspice

    # an interrupted job must leave no result behind for the merge to take
    partial = path.with_name(path.name + ".part")
    partial.write_text(json.dumps(result, indent=1))
    partial.replace(path)
    return result


def read_result(work, corner, name):
    path = result_path(work, corner.name, name)
    try:
        result = json.loads(path.read_text())
    except OSError as error:
        raise ValueError(f"{path}: no result ({error.strerror})") from None
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise ValueError(f"{path}: not readable JSON ({error})") from None
    if not isinstance(result, dict):
        raise ValueError(f"{path}: not a result object")
    kind = result.get("kind", "combinational")
    if kind not in RESULT_KEYS:
        raise ValueError(f"{path}: kind {kind!r} is not one of {sorted(RESULT_KEYS)}")
    missing = RESULT_KEYS[kind] - set(result)
    if missing:
        raise ValueError(f"{path}: lacks {sorted(missing)}")
    if result["cell"] != name:
        raise ValueError(f"{path}: result of cell {result['cell']!r}, expected {name}")
    if (result["corner"], result["vdd"], result["temp"]) != (corner.name, corner.vdd, corner.temp):
        raise ValueError(f"{path}: result of corner {result['corner']!r} at {result['vdd']} V and "
                         f"{result['temp']} C, expected {corner.name} at {corner.vdd:g} V and {corner.temp:g} C")
    return result


def merge(work, corner, names, output):
    """write the Liberty file of one corner from the results of the named cells, in their order"""
    if not names:
        raise ValueError("no cells to merge")
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise ValueError(f"cells named more than once: {repeated}")
    results = [read_result(work, corner, name) for name in names]
    versions = sorted({result["ngspice"] for result in results})
    if len(versions) != 1:
        raise ValueError(f"{corner.name}: results of different ngspice versions {versions}")

    output = pathlib.Path(output)
    partial = output.with_name(output.name + ".part")
    liberty.write(partial, corner, results, versions[0])
    partial.replace(output)
    return results


def main(argv=None):
    common = argparse.ArgumentParser(add_help=False)
    common.add_argument("--config", default=str(ROOT / "char" / "cells.toml"))
    common.add_argument("--limits", default=str(ROOT / "signoff" / "psmon.limits.toml"))
    common.add_argument("--netlists", default=str(ROOT / "build" / "extracted"))
    common.add_argument("--lef", default=str(ROOT / "lef"))
    common.add_argument("--work", default=str(ROOT / "build" / "char"))
    parser = argparse.ArgumentParser(description="characterise a cell at one corner, or merge a corner's cells")
    modes = parser.add_subparsers(dest="mode", required=True)
    one = modes.add_parser("cell", parents=[common],
                           help="characterise one cell and write CORNER/CELL/result.json under --work")
    one.add_argument("corner")
    one.add_argument("cell")
    combined = modes.add_parser("merge", parents=[common],
                                help="write the Liberty file of one corner from its results")
    combined.add_argument("corner")
    combined.add_argument("output", help="Liberty file to write")
    combined.add_argument("--cells", nargs="+", required=True)
    args = parser.parse_args(argv)

    corners = spice.load_corners(args.limits)
    if args.corner not in corners:
        raise ValueError(f"no corner {args.corner} in {args.limits}")
    corner = corners[args.corner]

    if args.mode == "merge":
        results = merge(args.work, corner, args.cells, args.output)
        runs = sum(result["runs"] for result in results)
        print(f"{corner.name}: {len(results)} cells, {runs} ngspice runs, wrote {args.output}")
        return

    kit = spice.kit_root()
    config = load_config(args.config)
    began = clock.monotonic()
    result = characterise_cell(args.cell, config, corner, args.netlists, args.lef, args.work, kit, spice.version())
    print(f"{corner.name} {args.cell}: {result['runs']} ngspice runs, {clock.monotonic() - began:.1f} s")


if __name__ == "__main__":
    try:
        main()
    except ValueError as error:
        sys.exit(f"characterise: {error}")
