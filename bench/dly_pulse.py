import argparse
import pathlib
import sys
import time as clock

from bench import width_sorting
from char import measure, pulses, spice

ROOT = pathlib.Path(__file__).resolve().parent.parent

CELLS = ("dly1_x1", "dly2_x1", "dly4_x1")
COLUMNS = ("v(a)", "v(x)")

SLEW = pulses.SLEW
LOAD = pulses.LOAD

# the output pulse of the slowest cell ends within 2 ns of the input's
START = 100e-12
TAIL = 3e-9

# bracket widths, in ps
WIDTHS = (40, 60, 100, 150, 200, 300, 400, 500, 600, 800, 1000, 1200, 1500, 2000, 3000)


def pulse_times(width):
    return width_sorting.pulse_times(width, SLEW, START)


def stop_time(width):
    return pulse_times(width)[-1] + TAIL


def judge(data, vdd, width, high, stop):
    """whether X crossed half the supply and came back, from one run's columns"""
    time, pulse, output = data["time"], data["v(a)"], data["v(x)"]
    if time[-1] < stop * (1 - 1e-9):
        raise ValueError(f"data end at {time[-1]:.4g} s, before {stop:.4g} s")
    half = vdd / 2
    first = measure.crossing(time, pulse, half, high)
    second = measure.crossing(time, pulse, half, not high, first)
    if abs(second - first - width) > width_sorting.WIDTH_TOLERANCE:
        raise ValueError(f"A is {(second - first) * 1e12:.3f} ps wide at half VDD, not {width * 1e12:.3f} ps")
    resting = (lambda value: value < half) if high else (lambda value: value > half)
    if not resting(output[0]):
        raise ValueError(f"X starts at {output[0]:.4g} V, on the far side of half VDD")
    if not resting(output[-1]):
        raise ValueError(f"X is still at {output[-1]:.4g} V at the end of the run")
    return not all(resting(value) for value in output)


class Bench(width_sorting.Bench):
    """a pulse of either sense into the cell; the bracket and bisection runs are the width-sorting bench's"""

    def __init__(self, cell, corner, netlist, folder, kit, high):
        self.cell, self.corner, self.kit, self.high = cell, corner, kit, high
        self.folder = pathlib.Path(folder)
        self.ports = spice.subckt_ports(netlist, cell)
        sense = "high" if high else "low"
        self.head = spice.header(f"{cell} narrowest {sense} pulse at {corner.name}", corner, netlist, kit)
        self.runs = 0

    def deck(self, name, widths):
        vdd = self.corner.vdd
        rest, peak = (0, vdd) if self.high else (vdd, 0)
        lines = self.head + [
            width_sorting.instance(self.ports, self.cell),
            f"cload x 0 {LOAD:.4e}",
            f"vvdd vdd 0 {vdd:g}",
            "vvss vss 0 0",
            f"va a 0 pwl(0 {rest:g} 1 {rest:g})",
            ".control",
            "set wr_singlescale",
            "set wr_vecnames",
            "set numdgt=10",
        ]
        lines += width_sorting.pulse_runs(name, widths, pulse_times, stop_time, rest, peak, COLUMNS)
        lines.append(".endc")
        return lines

    def judged(self, path, width):
        try:
            return judge(spice.read_columns(path, COLUMNS), self.corner.vdd, width * 1e-12, self.high,
                         stop_time(width * 1e-12))
        except ValueError as error:
            raise ValueError(f"{path}: {error}") from None

    def narrowest(self):
        return width_sorting.search(self.decide, WIDTHS)


def main(argv=None):
    parser = argparse.ArgumentParser(description="narrowest pulse that each delay cell passes")
    parser.add_argument("--cells", nargs="+", default=list(CELLS))
    parser.add_argument("--corners", nargs="+", help="corners of the limits file (default: all)")
    parser.add_argument("--limits", default=str(ROOT / "signoff" / "psmon.limits.toml"))
    parser.add_argument("--work", default=str(ROOT / "build" / "bench" / "dly_pulse"))
    parser.add_argument("--out", help="write the figures in the form of char/pulses.toml")
    args = parser.parse_args(argv)

    kit = spice.kit_root()
    corners = spice.load_corners(args.limits)
    unknown = sorted(set(args.corners or []) - set(corners))
    if unknown:
        raise ValueError(f"no corner {', '.join(unknown)} in {args.limits}")
    figures = {}
    for cell in args.cells:
        netlist = ROOT / "build" / "extracted" / f"{cell}.spice"
        for name in args.corners or list(corners):
            for sense in pulses.KEYS:
                began = clock.monotonic()
                bench = Bench(cell, corners[name], netlist, pathlib.Path(args.work) / name / cell / sense, kit,
                              sense == "high")
                found = bench.narrowest()
                figures.setdefault(cell, {}).setdefault(name, {})[sense] = found["threshold"] * 1e-12
                print(f"{cell} {name} {sense}: {found['threshold'] / 1000:.4f} ns ({found['low']:.1f} to "
                      f"{found['high']:.1f} ps, {bench.runs} ngspice runs, {clock.monotonic() - began:.1f} s)")
    if args.out:
        pathlib.Path(args.out).write_text(pulses.text(figures))


if __name__ == "__main__":
    try:
        main()
    except ValueError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(2)
