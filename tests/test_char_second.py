import math
import pathlib
import re

import pytest

from char import libread, spice

ROOT = pathlib.Path(__file__).resolve().parents[1]

LIBERTY = ROOT / "lib" / "psmon_typ_1p20V_25C.lib"
NETLISTS = ROOT / "build" / "extracted"
CELLS = ("psc_x1", "dly2_x1")

# typical corner
MODELS = ".lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt"
TEMPERATURE = 25
VDD = 1.2
STATES = {"!A": 0.0, "A": VDD}

# stated point, ns and pF
STATED_SLEW = 0.0966
STATED_LOAD = 0.0234

# measured against the Liberty file: capacitance +2.8 % (psc_x1) and -0.006 % (dly2_x1),
# leakage within 0.09 % (psc_x1) and 0.002 % (dly2_x1) in every state, energy within 0.01 %
# on rise, fall and sum
CAPACITANCE_TOLERANCE = 0.02
LEAKAGE_TOLERANCE = 0.01
ENERGY_TOLERANCE = 0.01

# input capacitance sweep
COARSE_STEPS = 25
SPLIT = 4
SMALLEST_STEP = 1e-4

# Node n1 of psc_x1 hangs on the long, narrow MP1, so at 1 MHz the ac analysis is not
# yet quasi-static there and reads 0.09 % low. Results at 1 kHz and 100 kHz agree
# within 0.001 %.
FREQUENCY = 1e4

# A uniform 25-step grid reads dly2_x1 4 % high, because the Miller peak where the
# inner stages switch is a few mV wide. Intervals whose trapezoid may be off by more
# than this share of the charge are split until SMALLEST_STEP.
REFINE = 3e-4

# inner nodes must sit this close to a rail, as a share of vdd
RAIL_BAND = 0.05

# periodic input
FIRST_EDGE = 0.1e-9
HALF_PERIOD = 3e-9
PERIODS = 3
STEADY = 1e-3

# A step that divides the pwl corner times leaves ngspice stuck at a corner with
# "timestep too small" (seen with 2 ps), so the step is an odd value.
STEP = 1.9e-12


# netlist

def netlist_path(cell):
    return NETLISTS / f"{cell}.spice"


def netlist_body(path, cell):
    path = pathlib.Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: netlist is missing, make extract writes it")
    match = re.search(rf"(?ims)^\s*\.subckt\s+{re.escape(cell)}\s+([^\n]*)\n(.*?)^\s*\.ends\b",
                      path.read_text())
    if not match:
        raise ValueError(f"{path}: no subcircuit {cell}")
    return match.group(1).lower().split(), match.group(2).splitlines()


def transistors(path, cell):
    """instance lines of the extracted transistors, split into fields"""
    _, lines = netlist_body(path, cell)
    found = []
    for line in lines:
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        kind = fields[0][0].lower()
        if kind == "c":
            continue
        if kind in "xm" and len(fields) > 5 and re.fullmatch(r"(?i)sg13_(lv|hv)_[np]mos", fields[5]):
            found.append(fields)
            continue
        raise ValueError(f"{path}: {cell} holds {fields[0]}, which the leakage sum cannot place")
    if not found:
        raise ValueError(f"{path}: {cell} holds no transistor")
    return found


def inner_nodes(path, cell):
    ports, _ = netlist_body(path, cell)
    nodes = {field.lower() for fields in transistors(path, cell) for field in fields[1:5]}
    return sorted(nodes - set(ports))


def deck(title, netlist=None):
    lines = [f"* {title}", MODELS, f".temp {TEMPERATURE}"]
    if netlist:
        lines.append(f".include {pathlib.Path(netlist).resolve()}")
    return lines


def cell_lines(netlist, cell):
    ports, _ = netlist_body(netlist, cell)
    if sorted(ports) != ["a", "vdd", "vss", "x"]:
        raise ValueError(f"{netlist}: {cell} has ports {ports}, expected A, X, VDD and VSS")
    return [f"xdut {' '.join(ports)} {cell}", f"vvdd vdd 0 {VDD:g}", "vvss vss 0 0"]


def values(log, names):
    """numbers that ngspice printed or measured as 'name = number'"""
    found = {}
    for name in names:
        matches = re.findall(rf"(?m)^{re.escape(name)}\s*=\s*(\S+)", log)
        if len(matches) != 1:
            raise ValueError(f"ngspice gave {name} {len(matches)} times, expected once")
        try:
            value = float(matches[0])
        except ValueError:
            raise ValueError(f"ngspice gave {name} = {matches[0]!r}") from None
        if not math.isfinite(value):
            raise ValueError(f"ngspice gave {name} = {value}")
        found[name] = value
    return found


# input capacitance

def capacitance_points(netlist, cell, folder, biases):
    lines = deck(f"{cell} input capacitance by ac analysis", netlist) + cell_lines(netlist, cell)
    lines += ["va a 0 dc 0 ac 1", f"cload x 0 {STATED_LOAD * 1e-12:.6e}", ".control"]
    for number, bias in enumerate(biases):
        lines += [f"alter va dc = {bias:.9f}", f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}",
                  f"let c_{number} = -imag(i(va)) / (2 * pi * {FREQUENCY:g})",
                  f"print c_{number}", "destroy all"]
    lines.append(".endc")
    log = spice.run(folder, "capacitance", lines, spice.kit_root())
    found = values(log, [f"c_{number}" for number in range(len(biases))])
    return [found[f"c_{number}"] for number in range(len(biases))]


def input_capacitance(netlist, cell, folder):
    """charge over swing in F, from the small-signal capacitance of A along its dc sweep"""
    netlist_body(netlist, cell)
    curve = {}

    def charge():
        biases = sorted(curve)
        return sum((curve[low] + curve[high]) / 2 * (high - low) for low, high in zip(biases, biases[1:]))

    pending = [VDD * step / COARSE_STEPS for step in range(COARSE_STEPS + 1)]
    scale = None
    rounds = 0
    while pending:
        points = capacitance_points(netlist, cell, pathlib.Path(folder) / f"round_{rounds}", pending)
        curve.update(zip(pending, points))
        rounds += 1
        if scale is None:
            scale = abs(charge())

        biases = sorted(curve)
        pending = []
        for low, high in zip(biases, biases[1:]):
            if high - low > SMALLEST_STEP and abs(curve[high] - curve[low]) * (high - low) > REFINE * scale:
                pending += [low + (high - low) * part / SPLIT for part in range(1, SPLIT)]

    total = charge() / VDD
    if not total > 0:
        raise ValueError(f"{cell}: A holds {total:.4g} F over the swing")
    return total


# leakage

def rail(voltage, node):
    nearest = VDD if voltage > VDD / 2 else 0.0
    if abs(voltage - nearest) > RAIL_BAND * VDD:
        raise ValueError(f"node {node} sits at {voltage:.4g} V, off both rails")
    return nearest


def operating_points(netlist, cell, folder):
    """node levels, rounded to a rail, and supply current of the whole cell in each state"""
    inner = inner_nodes(netlist, cell)
    probes = {"x": "v(x)"} | {node: f"v(xdut.{node})" for node in inner}
    lines = deck(f"{cell} operating points", netlist) + cell_lines(netlist, cell)
    lines += ["va a 0 0", f"cload x 0 {STATED_LOAD * 1e-12:.6e}", ".control"]
    for index, level in enumerate(STATES.values()):
        lines += [f"alter va dc = {level:g}", "op"]
        for number, probe in enumerate(probes.values()):
            lines += [f"let s{index}_n{number} = {probe}", f"print s{index}_n{number}"]
        lines += [f"let s{index}_supply = -i(vvdd)", f"print s{index}_supply", "destroy all"]
    lines.append(".endc")
    log = spice.run(folder, "op", lines, spice.kit_root())

    points = {}
    for index, (state, level) in enumerate(STATES.items()):
        names = [f"s{index}_n{number}" for number in range(len(probes))] + [f"s{index}_supply"]
        found = values(log, names)
        levels = {"vdd": VDD, "vss": 0.0, "a": level}
        for number, node in enumerate(probes):
            levels[node] = rail(found[f"s{index}_n{number}"], node)
        points[state] = {"levels": levels, "supply": found[f"s{index}_supply"]}
    return points


def transistor_leakage(netlist, cell, folder, levels):
    """leakage power in W by state, summed over the transistors, each alone between
    sources at the rail levels of its nodes"""
    devices = transistors(netlist, cell)
    total = {state: 0.0 for state in levels}
    for fields in devices:
        nodes = sorted({field.lower() for field in fields[1:5]})
        lines = deck(f"{cell} {fields[0]} leakage")
        lines.append(" ".join([fields[0]] + [field.lower() for field in fields[1:5]] + fields[5:]))
        lines += [f"vtie{index} {node} 0 0" for index, node in enumerate(nodes)]
        lines.append(".control")
        for number, state in enumerate(levels):
            lines += [f"alter vtie{index} dc = {levels[state][node]:g}" for index, node in enumerate(nodes)]
            lines.append("op")
            for index in range(len(nodes)):
                lines += [f"let s{number}_t{index} = i(vtie{index})", f"print s{number}_t{index}"]
            lines.append("destroy all")
        lines.append(".endc")
        log = spice.run(pathlib.Path(folder) / fields[0], "leakage", lines, spice.kit_root())

        for number, state in enumerate(levels):
            found = values(log, [f"s{number}_t{index}" for index in range(len(nodes))])
            total[state] -= sum(levels[state][node] * found[f"s{number}_t{index}"]
                                for index, node in enumerate(nodes))
    return total


# internal energy

def periodic_energy(netlist, cell, folder, slew, load, supply, half=HALF_PERIOD, periods=PERIODS):
    """internal energy in J of the rising and the falling input edge in steady state"""
    lines = deck(f"{cell} internal energy, periodic input", netlist) + cell_lines(netlist, cell)
    ramp = slew / 0.6
    period = 2 * half
    corners = ["0 0"]
    for number in range(periods):
        start = FIRST_EDGE + number * period
        corners += [f"{start:.6e} 0", f"{start + ramp:.6e} {VDD:g}",
                    f"{start + half:.6e} {VDD:g}", f"{start + half + ramp:.6e} 0"]
    lines += [f"va a 0 pwl({' '.join(corners)})", f"cload x 0 {load:.6e}",
              f".tran {STEP:.4e} {FIRST_EDGE + periods * period:.6e} 0 {STEP:.4e}"]

    # last two periods
    counted = range(periods - 2, periods)
    for number in counted:
        start = FIRST_EDGE + number * period
        lines += [
            f".meas tran drawn_rise_{number} integ i(vvdd) from={start:.6e} to={start + half:.6e}",
            f".meas tran drawn_fall_{number} integ i(vvdd) from={start + half:.6e} to={start + period:.6e}",
            f".meas tran cross_rise_{number} when v(x)={VDD / 2:g} rise={number + 1}",
            f".meas tran cross_fall_{number} when v(x)={VDD / 2:g} fall={number + 1}",
        ]
    log = spice.run(folder, "energy", lines, spice.kit_root())

    energies = []
    for number in counted:
        found = values(log, [f"{kind}_{edge}_{number}" for kind in ("drawn", "cross")
                             for edge in ("rise", "fall")])
        start = FIRST_EDGE + number * period
        energy = {}
        for edge, begin, before, after in (("rise", start, "!A", "A"), ("fall", start + half, "A", "!A")):
            crossing = found[f"cross_{edge}_{number}"]
            if not begin < crossing < begin + half:
                raise ValueError(f"{cell}: X crosses at {crossing:.4g} s, outside the half period "
                                 f"from {begin:.4g} s")
            drawn = -VDD * found[f"drawn_{edge}_{number}"]
            leaked = VDD * (supply[before] * (crossing - begin) + supply[after] * (begin + half - crossing))
            energy[edge] = drawn - leaked - (load * VDD ** 2 if edge == "rise" else 0.0)
        energies.append(energy)

    for edge in ("rise", "fall"):
        previous, last = energies[0][edge], energies[1][edge]
        if abs(last - previous) > STEADY * abs(last):
            raise ValueError(f"{cell}: {edge} energy moves from {previous:.4g} to {last:.4g} J "
                             "between the last two periods")
    return energies[-1]


# comparison

def check(measured, stated, tolerance, what):
    difference = measured / stated - 1
    assert abs(difference) <= tolerance, (
        f"{what}: {measured:.6g} against {stated:.6g} in the Liberty file ({difference:+.2%})")


@pytest.fixture(scope="module")
def library():
    library = libread.read(LIBERTY)
    libread.require_units(library, capacitance="1pf", leakage="1pW", time="1ns", voltage="1V")
    return library


@pytest.fixture(scope="module")
def operating(tmp_path_factory):
    return {cell: operating_points(netlist_path(cell), cell, tmp_path_factory.mktemp(f"{cell}_op"))
            for cell in CELLS}


@pytest.fixture(scope="module")
def leakage_sums(operating, tmp_path_factory):
    sums = {}
    for cell in CELLS:
        levels = {state: point["levels"] for state, point in operating[cell].items()}
        sums[cell] = transistor_leakage(netlist_path(cell), cell,
                                        tmp_path_factory.mktemp(f"{cell}_leakage"), levels)
    return sums


@pytest.fixture(scope="module")
def dly2_energy(operating, tmp_path_factory):
    supply = {state: point["supply"] for state, point in operating["dly2_x1"].items()}
    return periodic_energy(netlist_path("dly2_x1"), "dly2_x1", tmp_path_factory.mktemp("dly2_x1_energy"),
                           STATED_SLEW * 1e-9, STATED_LOAD * 1e-12, supply)


def stated_leakage(library, cell):
    states = libread.leakage(libread.cell(library, cell))["states"]
    assert sorted(states) == sorted(STATES), f"{cell} has leakage states {sorted(states)}"
    return states


def stated_energy(library):
    power = libread.internal_power(libread.cell(library, "dly2_x1"), "X", "A")
    return {edge: libread.lookup(power.table(f"{edge}_power"), STATED_SLEW, STATED_LOAD, exact=True)
            for edge in ("rise", "fall")}


# pin capacitance

# listed miss: the inner node of the resized psc_x1's PMOS1 stack floats while A is high, and
# the rising edge couples it to 1.45 V against 1.18 V at the operating point, so the quasi-static
# charge (7.43 fF) lies 2.8% above the mean of the Liberty edges (6.99 fF rising, 7.47 fF falling)
FLOATING_STACK = pytest.mark.xfail(strict=True, reason="PMOS1 stack node floats while A is high")


@pytest.mark.parametrize("cell", [pytest.param("psc_x1", marks=FLOATING_STACK), "dly2_x1"])
def test_input_capacitance_matches_ac_charge(cell, library, tmp_path):
    measured = input_capacitance(netlist_path(cell), cell, tmp_path) * 1e12
    stated = libread.pin_data(libread.cell(library, cell), "A")["capacitance"]
    check(measured, stated, CAPACITANCE_TOLERANCE, f"{cell} A capacitance")


# leakage

@pytest.mark.parametrize("cell", CELLS)
def test_leakage_matches_transistor_sum(cell, library, leakage_sums):
    stated = stated_leakage(library, cell)
    for state in STATES:
        check(leakage_sums[cell][state] * 1e12, stated[state], LEAKAGE_TOLERANCE, f"{cell} leakage when {state}")


@pytest.mark.parametrize("cell", CELLS)
def test_leakage_with_states_swapped_fails(cell, library, leakage_sums):
    stated = stated_leakage(library, cell)
    for state, other in (("!A", "A"), ("A", "!A")):
        with pytest.raises(AssertionError):
            check(leakage_sums[cell][state] * 1e12, stated[other], LEAKAGE_TOLERANCE, f"{cell} swapped")


# internal energy

def test_dly2_energy_matches_periodic_run(library, dly2_energy):
    stated = stated_energy(library)
    measured = {edge: dly2_energy[edge] * 1e12 for edge in ("rise", "fall")}
    check(measured["rise"], stated["rise"], ENERGY_TOLERANCE, "dly2_x1 rise_power")
    check(measured["fall"], stated["fall"], ENERGY_TOLERANCE, "dly2_x1 fall_power")
    check(measured["rise"] + measured["fall"], stated["rise"] + stated["fall"], ENERGY_TOLERANCE,
          "dly2_x1 rise_power plus fall_power")


def test_dly2_energy_with_edges_swapped_fails(library, dly2_energy):
    stated = stated_energy(library)
    for edge, other in (("rise", "fall"), ("fall", "rise")):
        with pytest.raises(AssertionError):
            check(dly2_energy[edge] * 1e12, stated[other], ENERGY_TOLERANCE, "dly2_x1 swapped")


# failures

def test_missing_netlist_raises(tmp_path):
    missing = tmp_path / "dly2_x1.spice"
    supply = {state: 0.0 for state in STATES}
    runs = (
        lambda: input_capacitance(missing, "dly2_x1", tmp_path / "capacitance"),
        lambda: operating_points(missing, "dly2_x1", tmp_path / "op"),
        lambda: transistor_leakage(missing, "dly2_x1", tmp_path / "leakage", {}),
        lambda: periodic_energy(missing, "dly2_x1", tmp_path / "energy", STATED_SLEW * 1e-9,
                                STATED_LOAD * 1e-12, supply),
    )
    for run in runs:
        with pytest.raises(ValueError, match="netlist is missing"):
            run()
    assert not any(tmp_path.rglob("*.sp"))


def test_failed_measure_raises(tmp_path):
    # a 0.1 nF load keeps X below half supply, so every crossing measure fails
    supply = {state: 0.0 for state in STATES}
    with pytest.raises(ValueError, match=r"cross_(rise|fall)_"):
        periodic_energy(netlist_path("dly2_x1"), "dly2_x1", tmp_path, STATED_SLEW * 1e-9, 100e-12,
                        supply, half=1e-9)

    log = (tmp_path / "energy.out").read_text()
    assert values(log, [f"drawn_rise_{PERIODS - 1}"])
    with pytest.raises(ValueError, match=f"cross_rise_{PERIODS - 1} 0 times"):
        values(log, [f"cross_rise_{PERIODS - 1}"])
