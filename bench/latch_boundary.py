import argparse
import pathlib
import sys
import time as clock

from bench import width_sorting
from char import measure, spice, thresholds

ROOT = pathlib.Path(__file__).resolve().parent.parent

LATCH = "srcap_x1"
COLUMNS = ("v(a)", "v(q)")

# the clear is released before the pulse, which starts once Q has settled low
RELEASE = 50e-12
START = 400e-12
TAIL = 1.5e-9


def pulse_times(width):
    return width_sorting.pulse_times(width, start=START)


def stop_time(width):
    return pulse_times(width)[-1] + TAIL


def judge(data, vdd, width, stop):
    """whether the latch was set, from one run's columns"""
    time, pulse, stored = data["time"], data["v(a)"], data["v(q)"]
    if time[-1] < stop * (1 - 1e-9):
        raise ValueError(f"data end at {time[-1]:.4g} s, before {stop:.4g} s")
    half = vdd / 2
    rise = measure.crossing(time, pulse, half, True)
    fall = measure.crossing(time, pulse, half, False, rise)
    if abs(fall - rise - width) > width_sorting.WIDTH_TOLERANCE:
        raise ValueError(f"A is {(fall - rise) * 1e12:.3f} ps wide at half VDD, not {width * 1e12:.3f} ps")
    before = [value for moment, value in zip(time, stored) if moment <= START]
    if max(before) > 0.1 * vdd:
        raise ValueError(f"Q is at {max(before):.4g} V before the pulse, not cleared")
    final = stored[-1]
    if 0.1 * vdd < final < 0.9 * vdd:
        raise ValueError(f"Q ends at {final:.4g} V, neither set nor clear")
    return final >= 0.9 * vdd


class Bench(width_sorting.Bench):
    """the filter driving the latch; the bracket and bisection runs are the width-sorting bench's"""

    def __init__(self, cell, corner, filter_netlist, latch_netlist, folder, kit):
        self.cell, self.corner, self.kit = cell, corner, kit
        self.folder = pathlib.Path(folder)
        self.filter_ports = spice.subckt_ports(filter_netlist, cell)
        self.latch_ports = spice.subckt_ports(latch_netlist, LATCH)
        self.head = spice.header(f"{cell} and {LATCH} at {corner.name}", corner, filter_netlist, kit)
        self.head.append(f".include {pathlib.Path(latch_netlist).resolve()}")
        self.runs = 0

    def deck(self, name, widths):
        vdd = self.corner.vdd
        nets = {"X": "s", "A": "a", "VDD": "vdd", "VSS": "vss"}
        latch_nets = {"Q": "q", "RESET_B": "rb", "S": "s", "VDD": "vdd", "VSS": "vss"}
        lines = self.head + [
            f"xfilter {' '.join(nets[port.upper()] for port in self.filter_ports)} {self.cell}",
            f"xlatch {' '.join(latch_nets[port.upper()] for port in self.latch_ports)} {LATCH}",
            f"vvdd vdd 0 {vdd:g}", "vvss vss 0 0",
            f"vrb rb 0 pwl(0 0 {RELEASE:.4e} 0 {2 * RELEASE:.4e} {vdd:g})",
            "va a 0 pwl(0 0 1 0)",
            ".control", "set wr_singlescale", "set wr_vecnames", "set numdgt=10",
        ]
        lines += width_sorting.pulse_runs(name, widths, pulse_times, stop_time, 0, vdd, COLUMNS)
        lines.append(".endc")
        return lines

    def judged(self, path, width):
        try:
            return judge(spice.read_columns(path, COLUMNS), self.corner.vdd, width * 1e-12, stop_time(width * 1e-12))
        except ValueError as error:
            raise ValueError(f"{path}: {error}") from None


def main(argv=None):
    parser = argparse.ArgumentParser(description="range boundary of a filter rung at its capture latch")
    parser.add_argument("cell")
    parser.add_argument("--corners", nargs="+", help="corners of the limits file (default: all)")
    parser.add_argument("--limits", default=str(ROOT / "signoff" / "psmon.limits.toml"))
    parser.add_argument("--work", default=str(ROOT / "build" / "bench" / "latch_boundary"))
    args = parser.parse_args(argv)

    kit = spice.kit_root()
    corners = spice.load_corners(args.limits)
    unknown = sorted(set(args.corners or []) - set(corners))
    if unknown:
        raise ValueError(f"no corner {', '.join(unknown)} in {args.limits}")
    extracted = ROOT / "build" / "extracted"
    work = pathlib.Path(args.work)
    lines = [f"# written by bench/latch_boundary.py {args.cell}; the filter's own threshold and the boundary at "
             f"{LATCH}, in ns", ""]
    print("corner, stated_ns, filter_ns, boundary_ns, latch_offset_ps")
    for name in args.corners or list(corners):
        corner = corners[name]
        began = clock.monotonic()
        alone = width_sorting.Bench(args.cell, corner, extracted / f"{args.cell}.spice",
                                    work / name / f"{args.cell}_alone", kit)
        own = alone.threshold()["threshold"] / 1000
        bench = Bench(args.cell, corner, extracted / f"{args.cell}.spice", extracted / f"{LATCH}.spice",
                      work / name / args.cell, kit)
        found = bench.threshold()
        boundary = found["threshold"] / 1000
        stated = thresholds.stated(args.cell, name)
        print(f"{name}, {stated:.3f}, {own:.4f}, {boundary:.4f}, {1000 * (boundary - own):.1f}")
        print(f"{args.cell} at {name}: {found['low']:.3f} to {found['high']:.3f} ps after {found['steps']} steps, "
              f"{bench.runs + alone.runs} ngspice runs, {clock.monotonic() - began:.1f} s", file=sys.stderr)
        lines += [f"[{name}]", f"filter_ns = {own:.4f}", f"boundary_ns = {boundary:.4f}", ""]
    work.mkdir(parents=True, exist_ok=True)
    (work / f"{args.cell}.toml").write_text("\n".join(lines))

if __name__ == "__main__":
    try:
        main()
    except ValueError as error:
        sys.exit(f"latch_boundary: {error}")
