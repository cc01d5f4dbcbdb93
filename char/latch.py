import itertools
import pathlib

from char import measure, spice

# Every run starts with the clear asserted, so that no run begins in the latch's
# metastable operating point. The events before PREFIX_END bring the latch into the
# state of the run, and the measured event comes at EDGE.
PREFIX_END = 0.7e-9
EDGE = 1.2e-9
QUICK = 0.02e-9
STEP = 2e-12
SETTLE = 1.0e-9
# a delay run lasts longer, for Q to settle on its heaviest load and its energy to be all drawn
DELAY_SETTLE = 2.5e-9
PREFIX_SETTLE = 1.0e-9

# a run of a constraint works when Q ends this close to its rail and, where Q must
# stand, never strays further than GLITCH from it (shares of vdd)
END_BAND = 0.1
GLITCH = 0.4

# a constraint is stated this far on the working side of the found boundary
MARGIN_SHARE = 0.03
MARGIN = 2e-12

# width of the bracket at which a boundary search stops, and its most passes
RESOLUTION = 1e-12
MOST_PASSES = 14

ARCS = ("preset_set", "clear", "preset_clear")


def ramp(slew):
    return measure.ramp_time(slew)


def edge_time(*slews, settle=0.2e-9):
    """half-swing time of the first measured edge, clear of the state-setting events by
    settle, which a delay run makes long enough for Q to reach its rail on the heaviest load"""
    return max(EDGE, PREFIX_END + max(ramp(slew) for slew in slews) / 2 + settle)


def waveform(start, edges, vdd):
    """PWL points of one input: straight ramps centred on their half-swing time, summed
    and clipped to the rails, so a pulse shorter than its edges is a clipped triangle"""
    shapes = []
    level = start
    for time, slew in sorted(edges):
        level = 1 - level
        shapes.append((time - ramp(slew) / 2, time + ramp(slew) / 2, 1 if level else -1))
    moments = sorted({0.0, *(moment for begin, end, _ in shapes for moment in (begin, end))})

    def raw(moment):
        total = start
        for begin, end, sign in shapes:
            share = min(max((moment - begin) / (end - begin), 0.0), 1.0)
            total += sign * share
        return total

    points = []
    for left, right in zip(moments, moments[1:]):
        points.append(left)
        low, high = raw(left), raw(right)
        for bound in (0.0, 1.0):
            if (low - bound) * (high - bound) < 0:
                points.append(left + (bound - low) / (high - low) * (right - left))
    points.append(moments[-1])
    # points closer than a tenth of a picosecond would stall the time step at a breakpoint
    kept = []
    for moment in sorted(points):
        if moment >= 0 and (not kept or moment - kept[-1] > 1e-13):
            kept.append(moment)
    values = [min(max(raw(moment), 0.0), 1.0) * vdd for moment in kept]
    return list(zip(kept, values))


def pwl_text(points):
    return " ".join(f"{moment:.9e} {value:.6g}" for moment, value in points)


def scenarios(cell):
    """the runs of the delay tables and of the input energies: events before EDGE, the
    measured pin and edge, Q before and after, and the levels of the other input"""
    set_pin, clear_pin = cell["set"], cell["clear"]
    release = [(clear_pin, 0.15e-9)]
    return {
        "set": {"prefix": release, "pin": set_pin, "rising": True, "q": (0, 1), "other": 1, "arc": "preset_set"},
        "clear_set_low": {"prefix": release + [(set_pin, 0.3e-9), (set_pin, 0.55e-9)], "pin": clear_pin,
                          "rising": False, "q": (1, 0), "other": 0, "arc": "clear"},
        "clear_set_high": {"prefix": release + [(set_pin, 0.3e-9)], "pin": clear_pin, "rising": False,
                           "q": (1, 0), "other": 1, "arc": "clear"},
        "release_set_high": {"prefix": [(set_pin, 0.3e-9)], "pin": clear_pin, "rising": True,
                             "q": (0, 1), "other": 1, "arc": "preset_clear"},
        "set_fall": {"prefix": release + [(set_pin, 0.3e-9)], "pin": set_pin, "rising": False,
                     "q": (1, 1), "other": 1, "arc": None},
        "set_while_clear": {"prefix": [], "pin": set_pin, "rising": True, "q": (0, 0), "other": 0, "arc": None},
        "release_set_low": {"prefix": [], "pin": clear_pin, "rising": True, "q": (0, 0), "other": 0, "arc": None},
        "clear_while_low": {"prefix": release + [(clear_pin, 0.35e-9), (clear_pin, 0.55e-9)], "pin": clear_pin,
                            "rising": False, "q": (0, 0), "other": 0, "arc": None},
    }


def leakage_states(cell):
    """levels of set, clear and Q in every state the latch can hold"""
    names = (cell["set"], cell["clear"], cell["output"])
    return [dict(zip(names, levels)) for levels in ((0, 0, 0), (1, 0, 0), (0, 1, 0), (0, 1, 1), (1, 1, 1))]


def sources(cell, vdd, events):
    """PWL text of each input for events (pin, half-swing time, slew), from the reset state"""
    start = {cell["set"]: 0, cell["clear"]: 0}
    text = {}
    for pin in (cell["set"], cell["clear"]):
        edges = [(time, slew) for name, time, slew in events if name == pin]
        text[pin] = pwl_text(waveform(start[pin], edges, vdd))
    return text


def alter(pin, text):
    return f"alter @v{pin.lower()}[pwl] = [ {text} ]"


def instance(cell, ports, vdd):
    known = {cell["set"], cell["clear"], cell["output"], "VDD", "VSS"}
    if sorted(ports) != sorted(known):
        raise ValueError(f"{cell['name']}: netlist ports {ports} differ from {sorted(known)}")
    lines = [f"xdut {' '.join(port.lower() for port in ports)} {cell['name']}",
             f"vvdd vdd 0 {vdd:g}", "vvss vss 0 0"]
    lines += [f"v{pin.lower()} {pin.lower()} 0 pwl(0 0 1 0)" for pin in (cell["set"], cell["clear"])]
    lines.append(f"cload {cell['output'].lower()} 0 1f")
    return lines


def runs(cell):
    """every delay run: scenario, slew and load, by name"""
    planned = {}
    for name, scenario in scenarios(cell).items():
        loads = enumerate(cell["loads"]) if scenario["arc"] else [(0, cell["loads"][0])]
        for (row, slew), (column, load) in itertools.product(enumerate(cell["slews"]), list(loads)):
            planned[f"{name}_{row}_{column}"] = dict(scenario, scenario=name, row=row, column=column,
                                                     slew=slew * 1e-9, load=load * 1e-12)
    return planned


def delay_deck(cell, corner, netlist, kit, ports):
    vdd = corner.vdd
    lines = spice.header(f"{cell['name']} delays at {corner.name}", corner, netlist, kit)
    lines += instance(cell, ports, vdd)
    lines += [".control", "set wr_singlescale", "set wr_vecnames", "set numdgt=10"]
    for name, run in runs(cell).items():
        edge = edge_time(run["slew"], settle=PREFIX_SETTLE)
        events = [(pin, time, QUICK) for pin, time in run["prefix"]] + [(run["pin"], edge, run["slew"])]
        text = sources(cell, vdd, events)
        stop = edge + ramp(run["slew"]) + DELAY_SETTLE
        output = cell["output"].lower()
        lines += [f"alter cload = {run['load']:.6e}"]
        lines += [alter(pin, pwl) for pin, pwl in text.items()]
        lines += [f"tran {STEP:.4e} {stop:.4e} 0 {STEP:.4e}",
                  f"wrdata {name}.txt v({run['pin'].lower()}) v({output}) i(vvdd) i(v{run['pin'].lower()})",
                  "destroy all"]
    lines.append(".endc")
    return lines


def measure_run(run, data, vdd, leak_before, leak_after):
    """delay, output slew, internal energy and input capacitance of one run"""
    time = data["time"]
    input_, output = data["input"], data["output"]
    edge = edge_time(run["slew"], settle=PREFIX_SETTLE)
    begin = edge - ramp(run["slew"]) / 2 - 20e-12
    before, after = run["q"]
    for moment_level, moment in ((before, begin), (after, time[-1])):
        value = output[min(range(len(time)), key=lambda index: abs(time[index] - moment))]
        if abs(value - moment_level * vdd) > END_BAND * vdd:
            raise ValueError(f"Q is {value:.3g} V at {moment:.4g} s, not at {moment_level}")
    stop = time[-1]
    result = {}
    if before != after:
        rising = after == 1
        input_half = measure.crossing(time, input_, measure.DELAY_LEVEL * vdd, run["rising"], begin)
        output_half = measure.crossing(time, output, measure.DELAY_LEVEL * vdd, rising, begin)
        low = measure.crossing(time, output, (measure.SLEW_LOW if rising else measure.SLEW_HIGH) * vdd, rising, begin)
        high = measure.crossing(time, output, (measure.SLEW_HIGH if rising else measure.SLEW_LOW) * vdd, rising, low)
        measure.settle_time(time, output, vdd if rising else 0.0, vdd, output_half)
        result.update(delay=output_half - input_half, slew=high - low)
        middle = output_half
    else:
        middle = edge
    result["energy"], result["capacitance"] = measure.drawn(
        data, vdd, run["load"], run["rising"], (before, after) == (0, 1), leak_before, leak_after, begin, middle, stop)
    return result


def state_index(cell, run, side):
    """leakage state before or after a run's edge"""
    levels = {run["pin"]: int(run["rising"]) if side else 1 - int(run["rising"])}
    other = cell["clear"] if run["pin"] == cell["set"] else cell["set"]
    levels[other] = run["other"]
    levels[cell["output"]] = run["q"][side]
    for index, state in enumerate(leakage_states(cell)):
        if state == levels:
            return index
    raise ValueError(f"{run['scenario']}: no leakage state {levels}")


def delays(cell, corner, netlist, folder, kit, ports, leakage):
    spice.run(folder, cell["name"], delay_deck(cell, corner, netlist, kit, ports), kit)
    figures = {}
    for name, run in runs(cell).items():
        pin, output = run["pin"].lower(), cell["output"].lower()
        columns = [f"v({pin})", f"v({output})", "i(vvdd)", f"i(v{pin})"]
        data = spice.read_columns(pathlib.Path(folder) / f"{name}.txt", columns)
        data = {"time": data["time"], "input": data[columns[0]], "output": data[columns[1]],
                "supply": data[columns[2]], "drive": data[columns[3]]}
        try:
            figures[name] = measure_run(run, data, corner.vdd, leakage[state_index(cell, run, 0)]["current"],
                                        leakage[state_index(cell, run, 1)]["current"])
        except ValueError as error:
            raise ValueError(f"{cell['name']} {name} at {corner.name}: {error}") from None
    return leakage, figures


# constraints

def constraint_plan(cell):
    """each constraint and table point, with the slews of the constrained and related pin
    and the bracket of the gap searched, in s"""
    slews = [slew * 1e-9 for slew in cell["constraint_slews"]]
    plan = []
    for index, slew in enumerate(slews):
        wide = max(0.6e-9, 1.5 * ramp(slew))
        plan.append({"kind": "pulse_set", "point": (index,), "slews": (slew, slew), "bracket": (0.0, wide)})
        plan.append({"kind": "pulse_clear", "point": (index,), "slews": (slew, slew), "bracket": (0.0, wide)})
    for (row, constrained), (column, related) in itertools.product(enumerate(slews), repeat=2):
        reach = 0.6e-9 + ramp(max(constrained, related))
        plan.append({"kind": "recovery", "point": (row, column), "slews": (constrained, related),
                     "bracket": (-reach, reach)})
        plan.append({"kind": "removal", "point": (row, column), "slews": (constrained, related),
                     "bracket": (-reach, reach)})
    return plan


def constraint_events(cell, item, gap):
    """events of one trial and the level Q must end at and, where it must stand, keep"""
    set_pin, clear_pin = cell["set"], cell["clear"]
    constrained, related = item["slews"]
    release = (clear_pin, 0.15e-9, QUICK)
    kind = item["kind"]
    edge = edge_time(constrained, related)
    if kind == "pulse_set":
        return [release, (set_pin, edge, constrained), (set_pin, edge + gap, constrained)], 1, None
    if kind == "pulse_clear":
        events = [release, (set_pin, 0.3e-9, QUICK), (set_pin, 0.55e-9, QUICK),
                  (clear_pin, edge, constrained), (clear_pin, edge + gap, constrained)]
        return events, 0, None
    # recovery: clear released, then set falls gap later; removal: set falls, then clear
    # released gap later. The set input is high from before, while the clear holds Q low.
    first = edge + max(0.0, -gap)
    if kind == "recovery":
        events = [(set_pin, 0.3e-9, QUICK), (clear_pin, first, constrained), (set_pin, first + gap, related)]
        return events, 1, None
    events = [(set_pin, 0.3e-9, QUICK), (set_pin, first, related), (clear_pin, first + gap, constrained)]
    return events, 0, 0


def constraint_deck(cell, corner, netlist, kit, ports, trials):
    vdd = corner.vdd
    output = cell["output"].lower()
    lines = spice.header(f"{cell['name']} constraints at {corner.name}", corner, netlist, kit)
    lines += instance(cell, ports, vdd)
    lines += [".control", "set numdgt=10", "alter cload = 1e-15"]
    for number, (events, _, _) in enumerate(trials):
        text = sources(cell, vdd, events)
        last = max(time + ramp(slew) / 2 for _, time, slew in events)
        stop = last + SETTLE
        lines += [alter(pin, pwl) for pin, pwl in text.items()]
        lines += [f"tran {STEP:.4e} {stop:.4e} 0 {STEP:.4e}",
                  f"meas tran peak max v({output}) from={PREFIX_END:.4e} to={stop:.4e}",
                  f"meas tran dip min v({output}) from={PREFIX_END:.4e} to={stop:.4e}",
                  f"let end_{number} = v({output})[length(v({output})) - 1]",
                  f"let top_{number} = peak", f"let bottom_{number} = dip",
                  f"print end_{number}", f"print top_{number}", f"print bottom_{number}", "destroy all"]
    lines.append(".endc")
    return lines


def works(vdd, end, top, bottom, final, standing):
    if abs(end - final * vdd) > END_BAND * vdd:
        return False
    if standing is None:
        return True
    return (top if standing == 0 else vdd - bottom) < GLITCH * vdd


def search(plan, run, label):
    """bisect every item's bracket at once until it is RESOLUTION wide; run(gaps) gives
    whether the cell works at each item's gap. The cell must fail at the bracket's low
    end and work at its high end."""
    lows = [item["bracket"][0] for item in plan]
    highs = [item["bracket"][1] for item in plan]
    ends = run(lows + highs)
    for item, low, high, fails, works in zip(plan, lows, highs, ends[:len(plan)], ends[len(plan):]):
        if fails:
            raise ValueError(f"{label(item)}: the cell works at {low * 1e12:.1f} ps, the start of the search")
        if not works:
            raise ValueError(f"{label(item)}: the cell still fails at {high * 1e12:.1f} ps, the end of the search")
    for _ in range(MOST_PASSES):
        if all(high - low <= RESOLUTION for low, high in zip(lows, highs)):
            return highs
        middles = [(low + high) / 2 for low, high in zip(lows, highs)]
        for index, works in enumerate(run(middles)):
            if works:
                highs[index] = middles[index]
            else:
                lows[index] = middles[index]
    raise ValueError(f"the search did not narrow to {RESOLUTION * 1e12:g} ps in {MOST_PASSES} passes")


def constraints(cell, corner, netlist, folder, kit, ports):
    """each constraint at each table point: the least gap that works, and the stated value"""
    vdd = corner.vdd
    plan = constraint_plan(cell)
    passes = iter(range(MOST_PASSES + 2))

    def run(gaps):
        trials = [constraint_events(cell, item, gap) for item, gap in zip(plan * 2, gaps)]
        log = spice.run(pathlib.Path(folder) / f"pass{next(passes)}", cell["name"],
                        constraint_deck(cell, corner, netlist, kit, ports, trials), kit)
        names = [f"{kind}_{index}" for index in range(len(trials)) for kind in ("end", "top", "bottom")]
        printed = spice.read_prints(log, names)
        return [works(vdd, printed[f"end_{index}"], printed[f"top_{index}"], printed[f"bottom_{index}"], final, standing)
                for index, (_, final, standing) in enumerate(trials)]

    def label(item):
        return f"{cell['name']} {item['kind']} {item['point']} at {corner.name}"

    found = []
    for item, least in zip(plan, search(plan, run, label)):
        stated = least + max(MARGIN, MARGIN_SHARE * abs(least))
        found.append(dict(item, least=least, stated=stated))
    return found, next(passes)


def constraint_tables(cell, found):
    """Liberty tables in ns: pulse widths over the pin's slew, recovery and removal over
    the constrained (clear) slew by rows and the related (set) slew by columns"""
    size = len(cell["constraint_slews"])
    tables = {"pulse_set": [None] * size, "pulse_clear": [None] * size,
              "recovery": [[None] * size for _ in range(size)], "removal": [[None] * size for _ in range(size)]}
    for entry in found:
        value = entry["stated"] * 1e9
        if len(entry["point"]) == 1:
            tables[entry["kind"]][entry["point"][0]] = value
        else:
            row, column = entry["point"]
            tables[entry["kind"]][row][column] = value
    return tables


# leakage

def leakage(cell, corner, netlist, folder, kit, ports):
    """supply current and power of every state, each from an operating point steered into
    the state by a nodeset on the storage nodes, because a transient leaves the floating
    stack nodes charging for microseconds"""
    vdd = corner.vdd
    same, inverse = cell["storage"]
    nodes = spice.inner_nodes(netlist, cell["name"])
    for name in (same, inverse):
        if name.lower() not in nodes:
            raise ValueError(f"{netlist}: no storage node {name} in {cell['name']}")
    found = []
    for number, state in enumerate(leakage_states(cell)):
        stored = state[cell["output"]]
        lines = spice.header(f"{cell['name']} leakage at {corner.name}", corner, netlist, kit)
        lines += [f"xdut {' '.join(port.lower() for port in ports)} {cell['name']}",
                  f"vvdd vdd 0 {vdd:g}", "vvss vss 0 0"]
        lines += [f"v{pin.lower()} {pin.lower()} 0 {vdd * state[pin]:g}" for pin in (cell["set"], cell["clear"])]
        lines += [f".nodeset v(xdut.{same.lower()})={vdd * stored:g} v(xdut.{inverse.lower()})={vdd * (1 - stored):g}",
                  ".control", "set numdgt=10", "op",
                  f"let stored = v({cell['output'].lower()})",
                  "let leak = -i(vvdd)",
                  f"let power = -{vdd:g} * i(vvdd)"
                  + "".join(f" - {vdd * state[pin]:g} * i(v{pin.lower()})" for pin in (cell["set"], cell["clear"])),
                  "print stored", "print leak", "print power", ".endc"]
        log = spice.run(pathlib.Path(folder) / f"state{number}", cell["name"], lines, kit)
        printed = spice.read_prints(log, ["stored", "leak", "power"])
        if abs(printed["stored"] - vdd * stored) > END_BAND * vdd:
            raise ValueError(f"{cell['name']} at {corner.name}: the operating point of state {state} "
                             f"has Q at {printed['stored']:.3g} V")
        found.append({"state": state, "current": printed["leak"], "power": printed["power"]})
    return found


# tables of one corner

def delay_tables(cell, figures):
    """delay, slew and energy tables of each arc in ns and pJ, the slowest side state at each point"""
    shape = len(cell["slews"]), len(cell["loads"])
    tables = {arc: {} for arc in ARCS}
    for name, run in runs(cell).items():
        if not run["arc"]:
            continue
        entry = figures[name]
        edge = "rise" if run["q"][1] else "fall"
        table = tables[run["arc"]]
        for kind, value, scale in ((f"cell_{edge}", entry["delay"], 1e9), (f"{edge}_transition", entry["slew"], 1e9),
                                   (f"{edge}_power", entry["energy"], 1e12)):
            grid = table.setdefault(kind, [[None] * shape[1] for _ in range(shape[0])])
            value *= scale
            previous = grid[run["row"]][run["column"]]
            # energy follows the set-low state of the clear, the usual one; delays take the slowest
            if previous is None or (kind.startswith("cell_") or kind.endswith("_transition")) and value > previous:
                grid[run["row"]][run["column"]] = value
            elif kind.endswith("_power") and run["other"] == 0:
                grid[run["row"]][run["column"]] = value
    return tables


def input_power(cell, figures):
    """energy of the input edges that leave Q standing, by pin and edge, over the slews, in pJ"""
    found = {cell["set"]: {}, cell["clear"]: {}}
    for name, run in runs(cell).items():
        if run["arc"]:
            continue
        edge = "rise" if run["rising"] else "fall"
        values = found[run["pin"]].setdefault(f"{edge}_power", [None] * len(cell["slews"]))
        values[run["row"]] = figures[name]["energy"] * 1e12
    return found


def capacitances(cell, figures):
    found = {pin: {"rise": [], "fall": []} for pin in (cell["set"], cell["clear"])}
    for name, run in runs(cell).items():
        found[run["pin"]]["rise" if run["rising"] else "fall"].append(figures[name]["capacitance"] * 1e12)
    return found


def characterise(cell, corner, netlist, folder, kit):
    folder = pathlib.Path(folder)
    ports = spice.subckt_ports(netlist, cell["name"])
    states = leakage(cell, corner, netlist, folder / "leakage", kit, ports)
    _, figures = delays(cell, corner, netlist, folder / "delays", kit, ports, states)
    found, passes = constraints(cell, corner, netlist, folder / "constraints", kit, ports)
    return {
        "cell": cell["name"], "kind": "latch", "corner": corner.name, "vdd": corner.vdd, "temp": corner.temp,
        "slews": cell["slews"], "loads": cell["loads"], "grid": cell["grid"],
        "constraint_slews": cell["constraint_slews"],
        "set": cell["set"], "clear": cell["clear"], "output": cell["output"], "inputs": cell["inputs"],
        "footprint": cell.get("footprint"),
        "arcs": delay_tables(cell, figures), "input_power": input_power(cell, figures),
        "capacitance": capacitances(cell, figures),
        "constraints": constraint_tables(cell, found),
        "least": [{key: entry[key] for key in ("kind", "point", "least", "stated")} for entry in found],
        "leakage": [{"state": entry["state"], "power": entry["power"]} for entry in states],
        "runs": len(states) + 1 + passes,
    }
