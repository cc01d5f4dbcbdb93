import argparse
import math
import os
import pathlib
import re
import subprocess
import sys

from block import cell_counts

ROOT = pathlib.Path(__file__).resolve().parent.parent
RUN = ROOT / "build" / "hold"
RTL = ROOT / "block" / "readout.v"
TOP = "readout"

CORNERS = ("typ_1p20V_25C", "slow_1p08V_125C", "fast_1p32V_m40C")
HOLD_CELLS = ("dly1_x1", "dly2_x1", "dly4_x1")
STAGES = ("pre_repair", "routed")
CHECKS = ("hold", "setup")
TIMING = ROOT / "block" / "hold" / "timing.tcl"
# the placed design is read from the flow's database, which only openroad reads
TOOLS = {"pre_repair": "openroad", "routed": "sta"}
CTS_LOG = "4_1_cts.log"
LOGS = (CTS_LOG, "5_1_grt.log")

KIT_LIBERTY = re.compile(r"^read_liberty\b.*\bsg13g2_stdcell_(\w+)\.lib$")
REPAIR = re.compile(r"^repair_timing\b")
FOUND = re.compile(r"^\[INFO RSZ-0046\] Found (\d+) endpoints with hold violations\.$")
NONE_FOUND = re.compile(r"^\[INFO RSZ-0033\] No hold violations found\.$")
INSERTED = re.compile(r"^\[INFO RSZ-0032\] Inserted (\d+) hold buffers\.$")
UNREPAIRED = re.compile(r"^\[WARNING RSZ-006[46]\] Unable to repair all hold (?:violations|checks within margin)\.$")
ANNOUNCED = re.compile(r"^Repair setup and hold violations\.\.\.$")
ABOUT_HOLD = re.compile(r"\bhold (?:buffer|violation|check)", re.I)
HOLD_INSTANCE = re.compile(rf"^\s*({cell_counts.IDENTIFIER})\s+(hold\d+)\s*\(", re.M)


class HoldError(Exception):
    pass


def read_slacks(path):
    """Slacks of every endpoint by corner and check; every line must be read and every corner present."""
    path = pathlib.Path(path)
    slacks = {corner: {check: [] for check in CHECKS} for corner in CORNERS}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        fields = line.split()
        if len(fields) != 4 or fields[0] not in CORNERS or fields[1] not in CHECKS:
            raise HoldError(f"{path}:{number}: cannot read '{line[:80]}'")
        try:
            slack = float(fields[3])
        except ValueError:
            raise HoldError(f"{path}:{number}: slack '{fields[3]}' is not a number") from None
        if not math.isfinite(slack):
            raise HoldError(f"{path}:{number}: slack '{fields[3]}' is not finite")
        slacks[fields[0]][fields[1]].append(slack)
    for corner in CORNERS:
        for check in CHECKS:
            if not slacks[corner][check]:
                raise HoldError(f"{path}: no {check} endpoint at {corner}")
    return slacks


def measure(run, stage, corners=CORNERS):
    """Endpoint slacks of one stage, one OpenSTA session a corner, joined into STAGE_slacks.txt."""
    run = pathlib.Path(run)
    if stage not in TOOLS:
        raise HoldError(f"unknown stage {stage}")
    target = run / f"{stage}_slacks.txt"
    target.unlink(missing_ok=True)
    lines = ["# worst slack in ns of every endpoint, one session of block/hold/timing.tcl a corner"]
    for corner in corners:
        part = run / f"{stage}_slacks_{corner}.txt"
        part.unlink(missing_ok=True)
        environment = dict(os.environ, HOLD_DIR=str(run), HOLD_STAGE=stage, HOLD_CORNER=corner,
                           HOLD_SLACKS=str(part), PSMON_ROOT=str(ROOT))
        result = subprocess.run([TOOLS[stage], "-no_init", "-exit", str(TIMING)], capture_output=True, text=True,
                                env=environment)
        (run / f"{stage}_timing_{corner}.log").write_text(result.stdout + result.stderr)
        if result.returncode != 0 or not part.is_file():
            raise HoldError(f"{TOOLS[stage]} timed {stage} at {corner} with exit {result.returncode}: "
                            f"{(result.stdout + result.stderr).strip()[-300:]}")
        found = [line for line in part.read_text().splitlines() if line.strip()]
        if any(line.split()[0] != corner for line in found if len(line.split()) == 4):
            raise HoldError(f"{part}: lines of another corner")
        lines += found
        part.unlink()
    target.write_text("\n".join(lines) + "\n")
    return target


def summary(slacks):
    """Worst hold slack, hold violation count and worst setup slack of each corner."""
    return {corner: {"hold_slack": min(checks["hold"]),
                     "hold_violations": sum(1 for slack in checks["hold"] if slack < 0),
                     "setup_slack": min(checks["setup"])}
            for corner, checks in slacks.items()}


def read_log(path):
    """The kit corners a flow step read, and the hold result of each of its repair_timing calls."""
    path = pathlib.Path(path)
    corners, repairs = set(), []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        line = line.strip()
        if match := KIT_LIBERTY.match(line):
            corners.add(match.group(1))
        elif REPAIR.match(line):
            tokens = line.split()
            if "-setup" not in tokens and "-recover_power" not in tokens:
                repairs.append({"found": None, "inserted": 0, "unrepaired": False})
        elif match := FOUND.match(line):
            current = open_repair(repairs, path, number)
            current["found"] = int(match.group(1))
        elif NONE_FOUND.match(line):
            current = open_repair(repairs, path, number)
            current["found"] = 0
        elif match := INSERTED.match(line):
            current = found_repair(repairs, path, number)
            current["inserted"] += int(match.group(1))
        elif UNREPAIRED.match(line):
            found_repair(repairs, path, number)["unrepaired"] = True
        elif ABOUT_HOLD.search(line) and not ANNOUNCED.match(line):
            raise HoldError(f"{path}:{number}: cannot read '{line[:80]}'")
    if not repairs:
        raise HoldError(f"{path}: no hold repair")
    for repair in repairs:
        if repair["found"] is None:
            raise HoldError(f"{path}: a repair_timing call reports no hold result")
    return corners, repairs


def open_repair(repairs, path, number):
    if not repairs or repairs[-1]["found"] is not None:
        raise HoldError(f"{path}:{number}: hold result outside a repair_timing call")
    return repairs[-1]


def found_repair(repairs, path, number):
    if not repairs or not repairs[-1]["found"]:
        raise HoldError(f"{path}:{number}: hold buffers without hold violations")
    return repairs[-1]


def judge(run=RUN, rtl=RTL):
    """Report lines, and whether every item holds."""
    run = pathlib.Path(run)
    logs = {name: read_log(run / name) for name in LOGS}
    read = logs[CTS_LOG][0]
    if not read:
        raise HoldError(f"{run / CTS_LOG}: no kit Liberty read")
    unknown = sorted(read - set(CORNERS))
    if unknown:
        raise HoldError(f"{run / CTS_LOG}: the flow read the unknown corner {unknown[0]}")
    flow_corners = [corner for corner in CORNERS if corner in read]
    timing = {stage: summary(read_slacks(run / f"{stage}_slacks.txt")) for stage in STAGES}
    routed = cell_counts.instances(run / "readout.v", TOP)
    planned = cell_counts.instances(rtl, TOP)
    hold_instances = HOLD_INSTANCE.findall((run / "readout.v").read_text())

    lines = ["stage       corner            hold slack ns  hold violations  setup slack ns"]
    for stage in STAGES:
        for corner in CORNERS:
            figures = timing[stage][corner]
            lines.append(f"{stage:<11} {corner:<17} {figures['hold_slack']:>13.3f}  "
                         f"{figures['hold_violations']:>15d}  {figures['setup_slack']:>14.3f}")
    items = []

    violated = [corner for corner in flow_corners if timing["pre_repair"][corner]["hold_violations"]]
    items.append((bool(violated), f"hold violations before repair at the flow's corners ({' '.join(flow_corners)}): "
                                  + (" ".join(violated) if violated else "none")))

    inserted = {name: sum(repair["inserted"] for repair in logs[name][1]) for name in LOGS}
    total = sum(inserted.values())
    counts = ", ".join(f"{count} in {name}" for name, count in inserted.items())
    items.append((total > 0, f"hold buffers inserted: {counts}"))

    cells = sorted({cell for cell, _ in hold_instances})
    foreign = sorted(f"{name} ({cell})" for cell, name in hold_instances if cell not in HOLD_CELLS)
    items.append((not foreign and len(hold_instances) == total,
                  f"hold instances in the routed netlist: {len(hold_instances)} of {', '.join(cells) or 'no cell'}"
                  + (f"; not dly cells: {', '.join(foreign)}" if foreign else "")))

    added = sum(routed[cell] - planned[cell] for cell in HOLD_CELLS)
    items.append((added == total, f"dly instances beyond the RTL: {added}, hold buffers in the logs: {total}"))

    for corner in CORNERS:
        slack = timing["routed"][corner]["hold_slack"]
        items.append((slack >= 0, f"routed worst hold slack at {corner}: {slack:.6f} ns"))

    lines += [("" if passed else "FAIL ") + text for passed, text in items]
    unrepaired = [name for name in LOGS if any(repair["unrepaired"] for repair in logs[name][1])]
    if unrepaired:
        lines.append(f"note: hold repair left violations in {', '.join(unrepaired)}")
    passed = all(passed for passed, _ in items)
    lines.append("hold check passed" if passed else "hold check failed")
    return lines, passed


def main(argv=None):
    parser = argparse.ArgumentParser(description="hold repair of the readout block with the dly cells only")
    parser.add_argument("--run", default=str(RUN), help="folder that make hold fills")
    parser.add_argument("--rtl", default=str(RTL))
    parser.add_argument("--report", help="also write the lines to this file")
    parser.add_argument("--measure", nargs="+", choices=list(TOOLS), help="time these stages first")
    options = parser.parse_args(argv)
    try:
        for stage in options.measure or []:
            measure(options.run, stage)
        lines, passed = judge(options.run, options.rtl)
    except (OSError, HoldError, cell_counts.NetlistError) as error:
        print(f"hold check: {error}", file=sys.stderr)
        return 2
    text = "\n".join(lines) + "\n"
    print(text, end="")
    if options.report:
        pathlib.Path(options.report).write_text(text)
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
