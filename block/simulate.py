import argparse
import os
import pathlib
import re
import shutil
import subprocess
import sys

from block import cell_counts
from char import thresholds

ROOT = pathlib.Path(__file__).resolve().parent.parent

TYPICAL = "typ_1p20V_25C"
TESTBENCH = ROOT / "block" / "readout_tb.v"
CASES = ROOT / "tests" / "cases" / "readout" / "pulses.txt"
# the filters of the rungs, rung 1 first
RUNGS = ("setflt_s_x1", "setflt_m_x1")
RESULT = re.compile(r"^RESULT (PASS|FAIL|ERROR)\b(.*)$", re.M)
CASE_FORMS = {"pulses": (int, float, float), "ref": (float, float), "reset": (), "rung": (str,),
              "boundary": (int, float, str)}


class SimulationError(Exception):
    pass


def kit_models():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SimulationError("PDK_ROOT is not set")
    folder = pathlib.Path(root) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "verilog"
    models = [folder / "sg13g2_udp.v", folder / "sg13g2_stdcell.v"]
    for path in models:
        if not path.is_file():
            raise SimulationError(f"no {path.name} under {root}")
    return models


def read_cases(path):
    """Case lines without comments, each checked against its form."""
    lines = []
    for number, raw in enumerate(pathlib.Path(path).read_text().splitlines(), 1):
        text = raw.split("#", 1)[0].split()
        if not text:
            continue
        keyword, values = text[0], text[1:]
        if keyword not in CASE_FORMS:
            raise SimulationError(f"{path}:{number}: unknown case '{keyword}'")
        form = CASE_FORMS[keyword]
        if len(values) != len(form):
            raise SimulationError(f"{path}:{number}: {keyword} takes {len(form)} values")
        try:
            numbers = [kind(value) for kind, value in zip(form, values)]
        except ValueError:
            raise SimulationError(f"{path}:{number}: cannot read '{raw.strip()}'") from None
        if keyword == "rung":
            if len(numbers[0]) != len(RUNGS) or set(numbers[0]) - set("01-"):
                raise SimulationError(f"{path}:{number}: rung takes {len(RUNGS)} of 0, 1 or -")
        elif keyword == "boundary":
            if not 1 <= numbers[0] <= len(RUNGS) or numbers[1] <= 0 or numbers[2] not in "+-" or len(numbers[2]) != 1:
                raise SimulationError(f"{path}:{number}: boundary takes a rung of 1 to {len(RUNGS)}, a positive "
                                      f"share and + or -")
        elif any(value <= 0 for value in numbers):
            raise SimulationError(f"{path}:{number}: values must be positive")
        lines.append(" ".join([keyword] + values))
    if not lines:
        raise SimulationError(f"{path}: no cases")
    return lines


def verdict(output):
    results = RESULT.findall(output)
    if len(results) != 1:
        raise SimulationError(f"the testbench printed {len(results)} RESULT lines")
    kind, detail = results[0]
    if kind == "ERROR":
        raise SimulationError(f"the testbench stopped:{detail}")
    return kind == "PASS", detail.strip()


def models(corner=None):
    """the library's models: the committed ones of typical, or those written from the Liberty
    file of one corner"""
    folder = ROOT / "verilog" if corner is None else ROOT / "build" / "verilog" / corner
    try:
        found = [folder / f"{cell}.v" for cell in cell_counts.library_cells()]
    except (OSError, cell_counts.NetlistError) as error:
        raise SimulationError(str(error)) from None
    for path in found:
        if not path.is_file():
            raise SimulationError(f"no model {path}")
    return found


def boundaries(corner):
    """the range boundary of each rung at the corner, rung 1 first"""
    try:
        return [thresholds.boundary(cell, corner or TYPICAL) for cell in RUNGS]
    except thresholds.ThresholdError as error:
        raise SimulationError(str(error)) from None


def simulate(netlist, work, cases=CASES, tolerance=0.05, corner=None):
    netlist = pathlib.Path(netlist)
    if not netlist.is_file():
        raise SimulationError(f"no netlist {netlist}")
    limits = boundaries(corner)
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise SimulationError(f"{tool} is not on PATH")
    work = pathlib.Path(work).resolve()
    work.mkdir(parents=True, exist_ok=True)
    clean = work / "cases.txt"
    clean.write_text("\n".join(read_cases(cases)) + "\n")

    program = work / "readout_tb.vvp"
    sources = [TESTBENCH, netlist, *models(corner), *kit_models()]
    compiled = subprocess.run(["iverilog", "-g2012", "-gspecify", "-s", "readout_tb", "-o", str(program),
                               *map(str, sources)], capture_output=True, text=True)
    (work / "iverilog.out").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0:
        errors = [line for line in compiled.stderr.splitlines() if "error" in line.lower()]
        raise SimulationError("iverilog failed:\n" + "\n".join(errors[-20:] or compiled.stderr.splitlines()[-20:]))
    run = subprocess.run(["vvp", "-n", str(program), f"+cases={clean}", f"+tolerance={tolerance}",
                          *(f"+boundary{index}={limit}" for index, limit in enumerate(limits, 1))],
                         capture_output=True, text=True, cwd=work)
    output = run.stdout + run.stderr
    (work / "vvp.out").write_text(output)
    if run.returncode != 0:
        raise SimulationError(f"vvp exited with {run.returncode}:\n{output}")
    passed, detail = verdict(output)
    return passed, detail, output


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("netlist")
    parser.add_argument("--work", default=str(ROOT / "build" / "icarus"))
    parser.add_argument("--cases", default=str(CASES))
    parser.add_argument("--tolerance", type=float, default=0.05)
    parser.add_argument("--corner", help="models written from this corner's Liberty (default: the committed ones)")
    options = parser.parse_args(argv)
    try:
        passed, detail, output = simulate(options.netlist, options.work, options.cases, options.tolerance,
                                          options.corner)
    except (OSError, SimulationError) as error:
        print(f"readout simulation: {error}", file=sys.stderr)
        return 2
    print(output, end="")
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
