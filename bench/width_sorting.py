import argparse
import pathlib
import sys
import time as clock
import tomllib

from char import measure, spice, thresholds

ROOT = pathlib.Path(__file__).resolve().parent.parent

STDCELLS = "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
PORTS = ("X", "A", "VDD", "VSS")
COLUMNS = ("v(a)", "v(x)", "v(vdd)")

# input pulse, edges of a kit gate at the stated slew
SLEW = 0.0966e-9
START = 100e-12
TAIL = 500e-12

# The PSP models give ngspice no truncation error, so the step is held by its maximum.
# An odd value keeps it from dividing the pwl corner times, where ngspice can stall.
# On the stand-in filter at typical, maximum steps from 0.45 to 9.7 ps moved the
# threshold by less than 0.3 ps.
STEP = 1.9e-12

# bracket widths, resolution and step limit, in ps
# the first lies just above the full swing of the pulse's edges (161 ps)
WIDTHS = (170, 200, 300, 400, 500, 600, 700, 800, 1000, 1200, 1400, 1700, 2000, 2400, 3000, 4000)
RESOLUTION = 2.0
STEPS = 12

# tolerances of a run, in s and V
WIDTH_TOLERANCE = 0.1e-12
SUPPLY_TOLERANCE = 1e-3


def stated_threshold(path, cell, corner):
    """stated threshold in ns of a filter cell at a corner"""
    return thresholds.stated(cell, corner, path)


def error_pct(measured, stated):
    return 100.0 * (measured - stated) / stated


def lower_limit(path, cell):
    """the least error in % that the filter's row of the limits file allows"""
    try:
        rows = tomllib.loads(pathlib.Path(path).read_text()).get("spec", [])
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise ValueError(f"{path}: {error}") from None
    figure = f"{cell.removesuffix('_x1')}.threshold_error_pct"
    found = [row.get("min") for row in rows if row.get("figure") == figure]
    if len(found) != 1 or isinstance(found[0], bool) or not isinstance(found[0], (int, float)):
        raise ValueError(f"{path}: no single row with a min for {figure}")
    return found[0]


def bound_pct(width, stated, limit):
    """the error in % of a threshold that lies under the narrowest pulse of width ns, known only as
    a bound; it decides the row only where it is already below the row's least error, limit"""
    bound = error_pct(width, stated)
    if bound >= limit:
        raise ValueError(f"the narrowest width {width * 1000:g} ps already passes, and its error of at most "
                         f"{bound:.3f}% decides nothing")
    return bound


class BelowRange(ValueError):
    """the narrowest pulse of the bracket already passes"""

    def __init__(self, width):
        super().__init__(f"the narrowest width {width:g} ps already passes")
        self.width = width


def search(decide, widths=WIDTHS, resolution=RESOLUTION, steps=STEPS):
    """narrowest passing width in ps, bracketed on widths and then bisected

    decide takes a list of widths and returns one bool for each, True where the
    output crosses half the supply."""
    widths = list(widths)
    if len(widths) < 2 or any(later <= earlier for earlier, later in zip(widths, widths[1:])):
        raise ValueError(f"bracket widths {widths} must be two or more, rising")

    def outcomes(points):
        found = decide(points)
        if len(found) != len(points) or not all(isinstance(item, bool) for item in found):
            raise ValueError(f"undecided outcome {found!r} for widths {points}")
        return found

    # bracket
    passed = outcomes(widths)
    if passed[0]:
        raise BelowRange(widths[0])
    if not passed[-1]:
        raise ValueError(f"the widest width {widths[-1]:g} ps does not pass")
    first = passed.index(True)
    if not all(passed[first:]):
        failing = [width for width, good in zip(widths[first:], passed[first:]) if not good]
        raise ValueError(f"{failing} ps fail although {widths[first]:g} ps passes")
    low, high = widths[first - 1], widths[first]

    # bisection
    taken = 0
    while high - low > resolution:
        if taken == steps:
            raise ValueError(f"{steps} steps left {low:g} to {high:g} ps, wider than {resolution:g} ps")
        middle = (low + high) / 2
        if outcomes([middle])[0]:
            high = middle
        else:
            low = middle
        taken += 1
    return {"low": low, "high": high, "threshold": (low + high) / 2, "steps": taken}


def pulse_times(width, slew=SLEW, start=START):
    """pwl corners of a pulse whose width at half the supply is width (s)"""
    ramp = measure.ramp_time(slew)
    if width <= ramp:
        raise ValueError(f"a {width * 1e12:g} ps pulse is no wider than its {ramp * 1e12:g} ps edge")
    return start, start + ramp, start + width, start + width + ramp


def stop_time(width):
    return pulse_times(width)[-1] + TAIL


def pulse_runs(name, widths, corners, stop, rest, peak, columns):
    """one transient for each width in ps of a pulse on source va from rest to peak, written to NAME_NN.txt"""
    lines = []
    for index, width in enumerate(widths):
        first, second, third, fourth = corners(width * 1e-12)
        lines += [
            f"alter @va[pwl] = [ 0 {rest:g} {first:.9e} {rest:g} {second:.9e} {peak:g} "
            f"{third:.9e} {peak:g} {fourth:.9e} {rest:g} ]",
            f"tran {STEP:.4e} {stop(width * 1e-12):.9e} 0 {STEP:.4e}",
            f"wrdata {name}_{index:02d}.txt {' '.join(columns)}",
            "destroy all",
        ]
    return lines


def judge(data, vdd, width, stop):
    """whether X crossed half the supply, from one run's columns"""
    time, pulse, output = data["time"], data["v(a)"], data["v(x)"]
    if time[-1] < stop * (1 - 1e-9):
        raise ValueError(f"data end at {time[-1]:.4g} s, before {stop:.4g} s")
    supply = [value for value in data["v(vdd)"] if abs(value - vdd) > SUPPLY_TOLERANCE]
    if supply:
        raise ValueError(f"VDD at {supply[0]:.4g} V, not the corner's {vdd:g} V")

    half = vdd / 2
    rise = measure.crossing(time, pulse, half, True)
    fall = measure.crossing(time, pulse, half, False, rise)
    if abs(fall - rise - width) > WIDTH_TOLERANCE:
        raise ValueError(f"A is {(fall - rise) * 1e12:.3f} ps wide at half VDD, "
                         f"not {width * 1e12:.3f} ps")
    if output[0] >= half:
        raise ValueError(f"X starts at {output[0]:.4g} V, above half VDD")
    if output[-1] >= half:
        raise ValueError(f"X is still at {output[-1]:.4g} V at the end of the run")

    peak = max(output)
    crossing = measure.crossing(time, output, half, True) if peak >= half else None
    return {"passed": crossing is not None, "peak": peak, "crossing": crossing}


def outcome(path, vdd, width):
    """judge the run of a width in ps from its data file"""
    try:
        return judge(spice.read_columns(path, COLUMNS), vdd, width * 1e-12, stop_time(width * 1e-12))
    except ValueError as error:
        raise ValueError(f"{path}: {error}") from None


def instance(ports, cell):
    found = sorted(port.upper() for port in ports)
    if found != sorted(PORTS):
        raise ValueError(f"{cell}: ports {ports}, expected {' '.join(PORTS)} in some order")
    return f"xdut {' '.join(port.lower() for port in ports)} {cell}"


class Bench:
    def __init__(self, cell, corner, netlist, folder, kit, header=None):
        self.cell, self.corner, self.kit = cell, corner, kit
        self.folder = pathlib.Path(folder)
        self.ports = spice.subckt_ports(netlist, cell)
        title = f"{cell} width sorting at {corner.name}"
        if header is None:
            self.head = spice.header(title, corner, netlist, kit) + [f".param vdd={corner.vdd:g}"]
        else:
            self.head = [f"* {title}", f".include {pathlib.Path(header).resolve()}",
                         f".include {pathlib.Path(netlist).resolve()}"]
        self.runs = 0

    def deck(self, name, widths):
        vdd = self.corner.vdd
        lines = self.head + [
            f".include {self.kit / STDCELLS}",
            instance(self.ports, self.cell),
            # one input of a kit NOR capture latch, its other input low as in the reset state
            "xload y x vss vdd vss sg13g2_nor2_1",
            "vvdd vdd 0 {vdd}",
            "vvss vss 0 0",
            "va a 0 pwl(0 0 1 0)",
            ".control",
            "set wr_singlescale",
            "set wr_vecnames",
            "set numdgt=10",
        ]
        lines += pulse_runs(name, widths, pulse_times, stop_time, 0, vdd, COLUMNS)
        lines.append(".endc")
        return lines

    def decide(self, widths):
        name = "bracket" if self.runs == 0 else f"step{self.runs:02d}"
        self.folder.mkdir(parents=True, exist_ok=True)
        for stale in self.folder.glob(f"{name}_*.txt"):
            stale.unlink()
        spice.run(self.folder, name, self.deck(name, widths), self.kit)
        self.runs += 1

        return [self.judged(self.folder / f"{name}_{index:02d}.txt", width) for index, width in enumerate(widths)]

    def judged(self, path, width):
        """whether the run of a width in ps passes"""
        result = outcome(path, self.corner.vdd, width)
        verdict = "passes" if result["passed"] else "fails "
        print(f"{width:10.3f} ps  {verdict}  X peak {result['peak']:.4f} V", file=sys.stderr)
        return result["passed"]

    def threshold(self):
        return search(self.decide)


def main(argv=None):
    parser = argparse.ArgumentParser(description="threshold of a SET-width filter at one corner")
    parser.add_argument("cell")
    parser.add_argument("--corner", help="corner of the limits file (default: the one signoff sets)")
    parser.add_argument("--netlist", help="extracted netlist (default: build/extracted/CELL.spice)")
    parser.add_argument("--work", help="run folder (default: build/bench/width_sorting/CORNER/CELL)")
    parser.add_argument("--limits", default=str(ROOT / "signoff" / "psmon.limits.toml"))
    parser.add_argument("--stated", default=str(ROOT / "char" / "thresholds.toml"))
    args = parser.parse_args(argv)

    kit = spice.kit_root()
    if args.corner:
        corners = spice.load_corners(args.limits)
        if args.corner not in corners:
            raise ValueError(f"no corner {args.corner} in {args.limits}")
        corner = corners[args.corner]
        netlist = args.netlist or ROOT / "build" / "extracted" / f"{args.cell}.spice"
        folder = args.work or ROOT / "build" / "bench" / "width_sorting" / corner.name / args.cell
        header = None
    else:
        if args.netlist or args.work:
            raise ValueError("--netlist and --work go with --corner, because signoff sets its own")
        settings = spice.signoff_settings("--corner")
        corner = spice.Corner(settings["CORNER"], settings["PROCESS"], settings["VDD"], settings["TEMP"])
        netlist, folder, header = settings["NETLIST"], settings["DIR"], settings["HEADER"]

    stated = stated_threshold(args.stated, args.cell, corner.name)
    began = clock.monotonic()
    bench = Bench(args.cell, corner, netlist, folder, kit, header)
    try:
        found = bench.threshold()
    except BelowRange as below:
        # The threshold lies under the narrowest pulse that the edges allow. Its error is then at
        # most that pulse's, which decides the row only where it is already past the limit.
        bound = bound_pct(below.width / 1000, stated, lower_limit(args.limits, args.cell))
        print(f"threshold_error_pct = {bound:.3f}")
        print(f"{args.cell} at {corner.name}: {below}, so the threshold error is at most {bound:.3f}%, "
              f"{bench.runs} ngspice runs, {clock.monotonic() - began:.1f} s", file=sys.stderr)
        return
    measured = found["threshold"] / 1000

    print(f"threshold_ns = {measured:.4f}")
    print(f"threshold_error_pct = {error_pct(measured, stated):.3f}")
    print(f"{args.cell} at {corner.name}: {found['low']:.3f} to {found['high']:.3f} ps after "
          f"{found['steps']} steps, {bench.runs} ngspice runs, {clock.monotonic() - began:.1f} s",
          file=sys.stderr)


if __name__ == "__main__":
    try:
        main()
    except ValueError as error:
        sys.exit(f"width_sorting: {error}")
