import argparse
import os
import sys
from pathlib import Path

from block import route_load as routed
from char import libread, pulses, stretch, thresholds

CORNERS = ("typ_1p20V_25C", "slow_1p08V_125C", "fast_1p32V_m40C")
CORNER_NAMES = {"typ_1p20V_25C": "typ", "slow_1p08V_125C": "slow", "fast_1p32V_m40C": "fast"}
KIT_CELLS = ("sg13g2_inv_1", "sg13g2_dlygate4sd3_1")
DELAY_CELLS = ("dly1_x1", "dly2_x1", "dly4_x1")
# the kit's delay gates beside a delay cell, shortest first
KIT_DELAYS = ("sg13g2_dlygate4sd1_1", "sg13g2_dlygate4sd3_1")
KIT_LATCH = "sg13g2_dllrq_1"

# cells whose stretch figures the array response bench measures
STRETCHED = ("psc_x1", "psc4_x1", "psc12_array")
STRETCH = stretch.PATH
PULSES = pulses.PATH

# library cells set beside an array, so that a reader sees what sharing the output costs
LIBRARY_BESIDE = {"psc4_x1": ("psc_x1",), "psc12_array": ("psc_x1", "psc4_x1")}

DESCRIPTIONS = {
    "psc_x1": "Pulse stretching cell, X = A. A is held low in use, and a particle hit on "
              "the off-state devices appears at X stretched.",
    "psc4_x1": "Four pulse stretching cells with one A and one X, X = A. A is held low in use, "
               "and a particle hit on the off-state devices of any of the four appears at X "
               "stretched.",
    "psc12_array": "Macro of three psc4_x1 rows, twelve pulse stretching cells with one A and one "
                   "X, X = A. A is tied low in use. VDD and VSS are reached on Metal4 by the "
                   "block's power grid.",
    "dly1_x1": "Long-L delay buffer, X = A, with a nominal delay of 0.25 ns at typical.",
    "dly2_x1": "Long-L delay buffer, X = A, with a nominal delay of 0.5 ns at typical.",
    "dly4_x1": "Long-L delay buffer, X = A, with a nominal delay of 1.0 ns at typical.",
    "setflt_s_x1": "SET-width filter, X = A AND A delayed through two stages of L 0.19 um. A positive "
                   "pulse on A narrower than the threshold is removed, and a wider one passes, "
                   "shortened by about the threshold. A falling A ends the output pulse within "
                   "one gate delay.",
    "setflt_m_x1": "SET-width filter, X = A AND A delayed through two long-L stages. A positive "
                   "pulse on A narrower than the threshold is removed, and a wider one passes, "
                   "shortened by about the threshold. A falling A ends the output pulse within "
                   "one gate delay.",
    "srcap_x1": "Capture latch. S high sets Q, RESET_B low clears Q, and RESET_B wins while both "
                "are active. Q holds its value while S is low and RESET_B is high. It is sized "
                "to be set by the short pulse that a SET-width filter passes just above its "
                "threshold.",
}

LATCH_PINS = {
    "S": "sets Q while high",
    "RESET_B": "clears Q while low, over S",
    "Q": "stored value",
}

# constraints of the latch, with the kit latch's nearest counterpart
LATCH_CONSTRAINTS = (
    ("S", "S", "min_pulse_width", "rise_constraint", "shortest high pulse on S",
     ("GATE_N", "GATE_N", "min_pulse_width", "fall_constraint")),
    ("RESET_B", "RESET_B", "min_pulse_width", "fall_constraint", "shortest low pulse on RESET_B",
     ("RESET_B", "RESET_B", "min_pulse_width", "fall_constraint")),
    ("RESET_B", "S", "recovery_falling", "rise_constraint", "recovery of RESET_B before S falls",
     ("RESET_B", "GATE_N", "recovery_rising", "rise_constraint")),
    ("RESET_B", "S", "removal_falling", "rise_constraint", "removal of RESET_B after S falls",
     ("RESET_B", "GATE_N", "removal_rising", "rise_constraint")),
)


TIMING_KINDS = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
UNITS = {"time": "1ns", "capacitance": "1pf", "leakage": "1pW", "voltage": "1V"}


def significant(value):
    if value == 0:
        return "0"
    mantissa, exponent = f"{value:.3e}".split("e")
    digits = max(0, 3 - int(exponent))
    return f"{float(mantissa) * 10 ** int(exponent):.{digits}f}"


# liberty files

def kit_directory():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise ValueError("PDK_ROOT is not set")
    directory = Path(root) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "lib"
    if not directory.is_dir():
        raise ValueError(f"no ihp-sg13g2 standard cell Liberty folder under PDK_ROOT {root}")
    return directory


def project_file(lib_dir, corner):
    return Path(lib_dir) / f"psmon_{corner}.lib"


def kit_file(corner):
    return kit_directory() / f"sg13g2_stdcell_{corner}.lib"


def read_project(lib_dir):
    return {corner: libread.read(project_file(lib_dir, corner)) for corner in CORNERS}


def read_kit():
    return {corner: libread.read(kit_file(corner)) for corner in CORNERS}


def check_corners(project, kit):
    for corner in CORNERS:
        for library in (project[corner], kit[corner]):
            libread.require_units(library, **UNITS)
        for key in ("nom_voltage", "nom_temperature"):
            ours, theirs = project[corner].number(key), kit[corner].number(key)
            if ours != theirs:
                raise project[corner].error(f"{key} is {ours:g}, the kit's {corner} file has {theirs:g}")


def run_comment(project):
    comments = {corner: project[corner].get("comment") for corner in CORNERS}
    for corner, comment in comments.items():
        if not comment:
            raise project[corner].error("no comment naming the characterisation run")
    if len(set(comments.values())) > 1:
        first, *others = CORNERS
        different = next(corner for corner in others if comments[corner] != comments[first])
        raise project[different].error(
            f"comment {comments[different]!r} differs from {comments[first]!r} of the {first} file")
    return comments[CORNERS[0]]


# figures of one cell at one corner

def figures(library, name, slew, load):
    cell = libread.cell(library, name)
    result = {
        "area": libread.area(cell),
        "leakage": libread.leakage(cell),
        "functions": {},
        "capacitance": {},
        "arcs": {},
    }
    for pin in libread.pins(cell, "output"):
        result["functions"][pin] = libread.pin(cell, pin).text("function")
    for pin in libread.pins(cell, "input"):
        data = libread.pin_data(cell, pin)
        for key in ("rise_capacitance", "fall_capacitance"):
            if data[key] is None:
                raise libread.pin(cell, pin).error(f"no {key}")
        result["capacitance"][pin] = (data["rise_capacitance"], data["fall_capacitance"])

    for arc in libread.arcs(cell):
        if arc.timing_type not in (None, "combinational"):
            raise arc.group.error(f"timing_type {arc.timing_type} is not described")
        if arc.when is not None:
            raise arc.group.error("state-dependent arcs are not described")
        key = (arc.related_pin, arc.pin)
        if key in result["arcs"]:
            raise arc.group.error(f"a second arc from {arc.related_pin} to {arc.pin}")
        if arc.timing_sense not in ("positive_unate", "negative_unate"):
            raise arc.group.error(f"timing_sense {arc.timing_sense} is not described")
        values = {kind: libread.lookup(arc.table(kind), slew, load, exact=True) for kind in TIMING_KINDS}
        power = libread.internal_power(cell, arc.pin, arc.related_pin)
        values["energy"] = sum(libread.lookup(power.table(kind), slew, load, exact=True)
                               for kind in libread.POWER_KINDS)
        values["sense"] = arc.timing_sense
        result["arcs"][key] = values
    if not result["arcs"]:
        raise cell.error("no combinational timing arc")
    return result


def same_shape(per_corner, libraries, name):
    first = per_corner[CORNERS[0]]
    for corner in CORNERS[1:]:
        other = per_corner[corner]
        library = libraries[corner]
        if other["area"] != first["area"]:
            raise library.error(f"{name} area {other['area']:g} differs from {first['area']:g} at {CORNERS[0]}")
        checks = (("output functions", first["functions"], other["functions"]),
                  ("input pins", list(first["capacitance"]), list(other["capacitance"])),
                  ("arcs", list(first["arcs"]), list(other["arcs"])),
                  ("leakage states", list(first["leakage"]["states"]), list(other["leakage"]["states"])))
        for label, wanted, found in checks:
            if wanted != found:
                raise library.error(f"{name} {label} {found} differ from {wanted} at {CORNERS[0]}")
        for key, values in other["arcs"].items():
            if values["sense"] != first["arcs"][key]["sense"]:
                raise library.error(f"{name} timing_sense of {key[0]} to {key[1]} differs between corners")


def kit_beside(name):
    return KIT_DELAYS if name in DELAY_CELLS else KIT_CELLS


def collect(project, kit, name, slew, load):
    table = {}
    beside = tuple((cell_name, project) for cell_name in LIBRARY_BESIDE.get(name, ()))
    for cell_name, libraries in ((name, project),) + beside + tuple((kit_cell, kit) for kit_cell in kit_beside(name)):
        per_corner = {corner: figures(libraries[corner], cell_name, slew, load) for corner in CORNERS}
        same_shape(per_corner, libraries, cell_name)
        table[cell_name] = per_corner
    return table


# restructured text

def list_table(header, rows):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header] + rows:
        for position, item in enumerate(row):
            lines.append(f"   {'*' if position == 0 else ' '} - {item}".rstrip())
    return lines + [""]


def section(title):
    return [title, "-" * len(title), ""]


def arc_label(key):
    return f"{key[0]} to {key[1]}"


def corner_label(corner, library):
    return (f"{CORNER_NAMES[corner]} ({library.number('nom_voltage'):g} V, "
            f"{library.number('nom_temperature'):g} C)")


def heading(name, comment, beside):
    """title, description and sources; beside names the kit cells and ends in a verb"""
    return [
        ".. generated by char/datasheet.py from the psmon and sg13g2_stdcell Liberty files of "
        f"{', '.join(CORNERS[:-1])} and {CORNERS[-1]}; do not edit",
        "",
        name,
        "=" * len(name),
        "",
        DESCRIPTIONS[name],
        "",
        f"The figures of {name} are read from the project's Liberty files, which name the run "
        f"that made them as \"{comment}\". {beside} beside it, from the kit's Liberty files of "
        "the same corners.",
        "",
    ]


def datasheet(project, kit, name, slew, load):
    if name not in DESCRIPTIONS:
        raise ValueError(f"no description for {name}")
    check_corners(project, kit)
    comment = run_comment(project)
    table = collect(project, kit, name, slew, load)
    typical = CORNERS[0]
    corners = [CORNER_NAMES[corner] for corner in CORNERS]
    labels = [corner_label(corner, project[corner]) for corner in CORNERS]
    cell_names = list(table)
    ours = table[name][typical]

    kit_cells = " and ".join(kit_beside(name))
    beside = f"The kit cells {kit_cells} are given"
    if name in LIBRARY_BESIDE:
        beside = (f"The library's {' and '.join(LIBRARY_BESIDE[name])}, from the same files, and the kit "
                  f"cells {kit_cells} are given")
    lines = heading(name, comment, beside)
    lines += [
        f"Delay, output slew and internal energy are taken at an input slew of {slew:g} ns "
        f"and an output load of {load:g} pF. Times are in ns, capacitance in fF, leakage "
        f"in pW, energy in fJ and area in um2. The corners are {', '.join(labels[:-1])} "
        f"and {labels[-1]}.",
        "",
    ]

    lines += section("Pins")
    rows = [[pin, "output", f"``{function}``"] for pin, function in ours["functions"].items()]
    rows += [[pin, "input", ""] for pin in ours["capacitance"]]
    lines += list_table(["Pin", "Direction", "Function"], rows)

    if name in STRETCHED:
        lines += stretch_section(name, labels)

    if thresholds.is_filter(name):
        stated = thresholds.per_corner(name)
        missing = [corner for corner in CORNERS if corner not in stated]
        if missing:
            raise ValueError(f"no stated threshold of {name} at {', '.join(missing)}")
        lines += section("Threshold")
        lines += ["The threshold is the narrowest positive pulse on A, measured at half the supply, "
                  "that gives a pulse at X crossing half the supply, with X loaded by one input of "
                  "sg13g2_nor2_1. The stated values are set from the 12-cell array response "
                  "(doc/array_response.rst) and kept in char/thresholds.toml. The width-sorting bench "
                  "(bench/width_sorting.py) measures the extracted cell against them at every corner, "
                  "within the specification's 10%.", ""]
        lines += list_table(["Corner", "Stated threshold (ns)"],
                            [[label, significant(stated[corner])] for corner, label in zip(CORNERS, labels)])

    if name in DELAY_CELLS:
        lines += pulse_section(name, labels)

    lines += section("Area")
    rows = []
    for cell_name in cell_names:
        area = table[cell_name][typical]["area"]
        for key in table[cell_name][typical]["arcs"]:
            row = [cell_name, significant(area), arc_label(key)]
            for corner in CORNERS:
                values = table[cell_name][corner]["arcs"][key]
                row += [significant(values["cell_rise"] / area), significant(values["cell_fall"] / area)]
            rows.append(row)
    lines += ["Delay per area is the cell_rise or cell_fall of the arc over the cell's area, in ns/um2.", ""]
    header = ["Cell", "Area", "Arc"] + [f"{corner} {edge}" for corner in corners for edge in ("rise", "fall")]
    lines += list_table(header, rows)

    lines += section("Pin capacitance")
    rows = []
    for cell_name in cell_names:
        for pin in table[cell_name][typical]["capacitance"]:
            row = [cell_name, pin]
            for corner in CORNERS:
                rise, fall = table[cell_name][corner]["capacitance"][pin]
                row += [significant(rise * 1000), significant(fall * 1000)]
            rows.append(row)
    header = ["Cell", "Pin"] + [f"{corner} {edge}" for corner in corners for edge in ("rise", "fall")]
    lines += list_table(header, rows)

    lines += section("Timing")
    inverting = [(cell_name, key) for cell_name in cell_names
                 for key, values in table[cell_name][typical]["arcs"].items()
                 if values["sense"] == "negative_unate"]
    for cell_name, (related, output) in inverting:
        lines += [f"{cell_name} inverts from {related} to {output}, so its cell_rise is the "
                  f"delay of the {output} rise that follows a falling {related}.", ""]
    rows = []
    for cell_name in cell_names:
        for key in table[cell_name][typical]["arcs"]:
            for kind in TIMING_KINDS:
                rows.append([cell_name, arc_label(key), kind]
                            + [significant(table[cell_name][corner]["arcs"][key][kind]) for corner in CORNERS])
    lines += list_table(["Cell", "Arc", "Figure"] + corners, rows)

    lines += section("Leakage")
    rows = []
    for cell_name in cell_names:
        for state in table[cell_name][typical]["leakage"]["states"]:
            rows.append([cell_name, f"``{state}``"]
                        + [significant(table[cell_name][corner]["leakage"]["states"][state]) for corner in CORNERS])
        rows.append([cell_name, "cell"]
                    + [significant(table[cell_name][corner]["leakage"]["cell_leakage_power"]) for corner in CORNERS])
    lines += ["The row named cell holds the cell_leakage_power of the Liberty file. The project's "
              "files give the leakiest state there, and the kit's give the mean of the states.", ""]
    lines += list_table(["Cell", "State"] + corners, rows)

    lines += section("Internal energy")
    lines += ["The energy of an arc is its rise_power plus its fall_power.", ""]
    rows = []
    for cell_name in cell_names:
        for key in table[cell_name][typical]["arcs"]:
            rows.append([cell_name, arc_label(key)]
                        + [significant(table[cell_name][corner]["arcs"][key]["energy"] * 1000) for corner in CORNERS])
    lines += list_table(["Cell", "Arc"] + corners, rows)

    return "\n".join(lines).rstrip("\n") + "\n"


def pulse_section(name, labels):
    rows = []
    for corner, label in zip(CORNERS, labels):
        figures = pulses.stated(name, corner, PULSES)
        rows.append([label] + [significant(figures[sense] * 1e9) for sense in pulses.KEYS])
    lines = section("Narrowest pulse")
    lines += [f"The table gives the narrowest pulse on A, measured at half the supply with edges of "
              f"{pulses.SLEW * 1e9:g} ns slew, that gives a pulse at X crossing half the supply, with X loaded by "
              f"{pulses.LOAD * 1e15:g} fF. "
              "A narrower pulse is removed. A high pulse starts from A low, and a low pulse from A high. The figures "
              "come from bench/dly_pulse.py on the extracted cell and are kept in char/pulses.toml.", ""]
    lines += list_table(["Corner", "High pulse (ns)", "Low pulse (ns)"], rows)
    return lines


def stretch_section(name, labels):
    conditions = stretch.conditions(STRETCH)
    band = routed.stated_load()
    if band["gate"] != conditions["load"] or abs(band["nominal"] * 1e15 - conditions["route_ff"]) > 1e-4:
        raise ValueError(f"{STRETCH} was taken under {conditions['load']} and {conditions['route_ff']} fF, "
                         f"not the stated detector load")
    rows = []
    for corner, label in zip(CORNERS, labels):
        figures = stretch.stated(name, corner, STRETCH)
        rows.append([label] + [significant(figures[f"{site}_width"] * 1e9) for site in ("inverter1", "inverter2")]
                    + [significant(figures[f"{site}_threshold"] * 1e15) for site in ("inverter1", "inverter2")])
    lines = section("Stretch")
    lines += [f"A strike is a double-exponential current of 10 ps rise and 100 ps fall time constants into the "
              f"first PSC of the cell. At Inverter 1 it leaves the NMOS1 drain (node n1), and at Inverter 2 it "
              f"enters the PMOS2 drain (X). X drives the stated detector load: input {band['pin']} of one "
              f"{conditions['load']}, placed against X with its other input tied low, and "
              f"{significant(conditions['route_ff'])} fF of routed net. The figures and the filter thresholds hold "
              f"for a routed net of {band['low'] * 1e15:g} to {band['high'] * 1e15:g} fF, because a leaf gate "
              f"against X leaves about 0.2 to 0.7 fF of route and the readout's boundaries allow a band this wide "
              f"(doc/readout.rst, Detector load). Each output must drive that one gate only. "
              f"The width is the time X spends above half the supply, given at LET "
              f"{conditions['let']:g} MeV cm2/mg ({significant(conditions['charge_fc'])} fC). "
              f"The detection threshold is the least charge that gives a width, found by bisection to 0.75%. "
              f"The figures come from the array response bench (doc/array_response.rst) and are kept in "
              f"char/stretch.toml.", ""]
    lines += list_table(["Corner", "Inverter 1 width (ns)", "Inverter 2 width (ns)", "Inverter 1 threshold (fC)",
                         "Inverter 2 threshold (fC)"], rows)
    return lines


# latches

def latch_arcs(cell):
    """delay and slew tables by (related pin, timing type, edge)"""
    found = {}
    for arc in libread.arcs(cell):
        for edge in ("rise", "fall"):
            if f"cell_{edge}" in arc.tables:
                key = (arc.related_pin, arc.timing_type or "combinational", edge)
                if key in found:
                    raise arc.group.error(f"a second {key[1]} {edge} arc from {arc.related_pin}")
                found[key] = (arc.tables[f"cell_{edge}"], arc.tables[f"{edge}_transition"])
    return found


def latch_figures(library, name, slew, load, constraints, slews):
    cell = libread.cell(library, name)
    arcs = {key: tuple(libread.lookup(table, slew, load) for table in pair) for key, pair in latch_arcs(cell).items()}
    found = {
        "area": libread.area(cell),
        "leakage": libread.leakage(cell),
        "capacitance": {pin: (libread.pin_data(cell, pin)["rise_capacitance"], libread.pin_data(cell, pin)["fall_capacitance"])
                        for pin in libread.pins(cell, "input")},
        "arcs": arcs,
        "constraints": {},
    }
    for entry in constraints:
        for at in slews:
            found["constraints"][entry[:4], at] = libread.constraint(cell, *entry[:4], at, exact=False)
    return found


def latch_datasheet(project, kit, name, slew, load):
    check_corners(project, kit)
    comment = run_comment(project)
    typical = CORNERS[0]
    corners = [CORNER_NAMES[corner] for corner in CORNERS]
    labels = [corner_label(corner, project[corner]) for corner in CORNERS]
    cell = libread.cell(project[typical], name)
    slews = libread.constraint_table(cell, "S", "S", "min_pulse_width", "rise_constraint").index_1
    ours = {corner: latch_figures(project[corner], name, slew, load, LATCH_CONSTRAINTS, slews) for corner in CORNERS}
    theirs = {corner: latch_figures(kit[corner], KIT_LATCH, slew, load, [entry[5] for entry in LATCH_CONSTRAINTS], slews[:1])
              for corner in CORNERS}

    lines = heading(name, comment, f"The kit latch {KIT_LATCH} is given")
    lines += [
        f"Delays and output slews are taken at an input slew of {slew:g} ns and an output load of "
        f"{load:g} pF. Times are in ns, capacitance in fF, leakage in pW and area in um2. The "
        f"corners are {', '.join(labels[:-1])} and {labels[-1]}.",
        "",
    ]
    lines += section("Pins")
    rows = [[pin, "output" if pin == "Q" else "input", LATCH_PINS[pin]] for pin in ("S", "RESET_B", "Q")]
    lines += list_table(["Pin", "Direction", "Function"], rows)
    lines += ["The Liberty latch group has S for both enable and data_in, and clear !RESET_B, so the "
              "latch takes a 1 while S is high, and RESET_B low clears it and wins. A release of "
              "RESET_B while S is high sets Q, which is the preset arc from RESET_B.", ""]

    lines += section("Area")
    area, kit_area = ours[typical]["area"], theirs[typical]["area"]
    lines += list_table(["Cell", "Area", "Ratio"], [[name, significant(area), "1"],
                                                     [KIT_LATCH, significant(kit_area), significant(kit_area / area)]])

    lines += section("Constraints")
    lines += ["A constraint is the least time for which the latch still ends in the right state, "
              "found by bisection to 1 ps on the extracted netlist and stated 3% or 2 ps further "
              "to the safe side. Pulse widths and the gap between RESET_B rising and S falling "
              "are taken between the half-swing points. Both pins have the slew of the row. The "
              f"kit's figures of {KIT_LATCH} are its nearest counterparts, against GATE_N.", ""]
    rows = []
    for entry in LATCH_CONSTRAINTS:
        for at in slews:
            rows.append([name, entry[4], significant(at)]
                        + [significant(ours[corner]["constraints"][entry[:4], at]) for corner in CORNERS])
    for entry in LATCH_CONSTRAINTS:
        counterpart = entry[5]
        rows.append([KIT_LATCH, f"{counterpart[2]} of {counterpart[0]} against {counterpart[1]}", significant(slews[0])]
                    + [significant(theirs[corner]["constraints"][counterpart, slews[0]]) for corner in CORNERS])
    lines += list_table(["Cell", "Constraint", "Slew"] + corners, rows)

    lines += section("Timing")
    rows = []
    for cell_name, figures in ((name, ours), (KIT_LATCH, theirs)):
        for key in figures[typical]["arcs"]:
            related, kind, edge = key
            for position, figure in enumerate(("cell", "transition")):
                label = f"cell_{edge}" if position == 0 else f"{edge}_transition"
                rows.append([cell_name, f"{related} to Q, {kind}", label]
                            + [significant(figures[corner]["arcs"][key][position]) for corner in CORNERS])
    lines += list_table(["Cell", "Arc", "Figure"] + corners, rows)

    lines += section("Pin capacitance")
    rows = []
    for cell_name, figures in ((name, ours), (KIT_LATCH, theirs)):
        for pin in figures[typical]["capacitance"]:
            row = [cell_name, pin]
            for corner in CORNERS:
                rise, fall = figures[corner]["capacitance"][pin]
                row += [significant(rise * 1000), significant(fall * 1000)]
            rows.append(row)
    lines += list_table(["Cell", "Pin"] + [f"{corner} {edge}" for corner in corners for edge in ("rise", "fall")], rows)

    lines += section("Leakage")
    rows = []
    for state in ours[typical]["leakage"]["states"]:
        rows.append([name, f"``{state}``"] + [significant(ours[corner]["leakage"]["states"][state]) for corner in CORNERS])
    for cell_name, figures in ((name, ours), (KIT_LATCH, theirs)):
        rows.append([cell_name, "cell"] + [significant(figures[corner]["leakage"]["cell_leakage_power"]) for corner in CORNERS])
    lines += ["The row named cell holds the cell_leakage_power of the Liberty file, the leakiest "
              "state in the project's files and the mean of the states in the kit's.", ""]
    lines += list_table(["Cell", "State"] + corners, rows)
    return "\n".join(lines).rstrip("\n") + "\n"


def write(lib_dir, out_dir, names, slew, load, kit=None):
    project = read_project(lib_dir)
    kit = kit or read_kit()
    texts = {name: (latch_datasheet if libread.cell(project[CORNERS[0]], name).children("latch") else datasheet)(
        project, kit, name, slew, load) for name in names}

    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    written = []
    for name, text in texts.items():
        path = out_dir / f"{name}.rst"
        path.write_text(text)
        written.append(path)
    return written


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write cell datasheets from the corner Liberty files.")
    parser.add_argument("--lib-dir", required=True, help="folder of the psmon_CORNER.lib files")
    parser.add_argument("--out-dir", required=True)
    parser.add_argument("cells", nargs="+", metavar="CELL")
    options = parser.parse_args(argv)
    try:
        slew, load = libread.stated_point()
        for path in write(options.lib_dir, options.out_dir, options.cells, slew, load):
            print(path)
    except ValueError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
