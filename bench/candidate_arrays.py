import argparse
import pathlib
import shutil
import subprocess
import sys

from bench import resizing

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))

import psc4  # noqa: E402
import psc12  # noqa: E402
import psc_x1  # noqa: E402

CELLS = ("psc_x1", "psc4_x1", "psc12_array")
COPIED = ("cells", "layout", "lef", "lib", "rules", "signoff", "verilog")
HEADINGS = {
    "psc_x1": "* psc_x1: pulse stretching cell, input held low in use, sizes of resizing candidate {name}",
    "psc4_x1": "* psc4_x1: four pulse stretching cells with one input and one output, sizes of resizing "
               "candidate {name}",
}


def width(value):
    return f"{value:.6g}u"


def stack(prefix, drain, gate, source, body, model, sizes, suffix):
    """a series stack as the cell's schematic names it: MP1A, MP1B, ... over inner nodes p1s1, ..."""
    count = sizes["stack"]
    inner = [f"{prefix[1:].lower()}s{index}{suffix}" for index in range(1, count)]
    nodes = [drain] + inner + [source]
    return [f"{prefix}{'' if count == 1 else chr(ord('A') + index)}{suffix} {nodes[index]} {gate} "
            f"{nodes[index + 1]} {body} {model} m=1 w={width(sizes['width'])} l={width(sizes['length'])} ng=1"
            for index in range(count)]


def psc_lines(sizes, index):
    """one PSC; the first keeps n1, the others take a suffix"""
    suffix = "" if index == 1 else f"_{index}"
    n1 = f"n1{suffix}"
    nmos1, pmos2 = sizes["nmos1"], sizes["pmos2"]
    lines = [f"MN1{suffix} {n1} A VSS VSS sg13_lv_nmos m=1 w={width(nmos1['width'])} l=130n ng={nmos1['fingers']}"]
    lines += stack("MP1", n1, "A", "VDD", "VDD", "sg13_lv_pmos", sizes["pmos1"], suffix)
    lines.append(f"MP2{suffix} X {n1} VDD VDD sg13_lv_pmos m=1 w={width(pmos2['width'])} l=130n "
                 f"ng={pmos2['fingers']}")
    lines += stack("MN2", "X", n1, "VSS", "VSS", "sg13_lv_nmos", sizes["nmos2"], suffix)
    return lines


def schematic(cell, name, sizes, count):
    lines = [HEADINGS[cell].format(name=name), "", f".SUBCKT {cell} X A VDD VSS", "*.PININFO A:I X:O VDD:B VSS:B"]
    for index in range(1, count + 1):
        lines += psc_lines(sizes, index)
    return "\n".join(lines + [".ENDS"]) + "\n"


def build(name, candidate, out):
    """a copy of the project with the candidate's schematics and layouts, extracted by signoff"""
    out = pathlib.Path(out)
    project = out / "project"
    if project.exists():
        shutil.rmtree(project)
    for folder in COPIED:
        shutil.copytree(ROOT / folder, project / folder)
    sizes = {group: candidate[group] for group in resizing.GROUPS}
    strap = candidate.get("strap", "Metal2")
    (project / "cells" / "psc_x1.cdl").write_text(schematic("psc_x1", name, sizes, 1))
    (project / "cells" / "psc4_x1.cdl").write_text(schematic("psc4_x1", name, sizes, psc4.COUNT))

    gds = project / "build" / "gds"
    gds.mkdir(parents=True)
    psc_x1.build(sizes).write(str(gds / "psc_x1.gds"))
    psc4.build(sizes, x_layer=strap).write(str(gds / "psc4_x1.gds"))
    psc12.build(sizes=sizes, x_layer=strap).write(str(gds / "psc12_array.gds"))

    result = subprocess.run(["signoff", "extract", "signoff/psmon.toml", *CELLS], cwd=project,
                            capture_output=True, text=True)
    (out / "extract.out").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise ValueError(f"{name}: signoff extract failed, see {out / 'extract.out'}")
    for cell in CELLS:
        shutil.copy(project / "build" / "extracted" / f"{cell}.spice", out / f"{cell}.spice")
    return [out / f"{cell}.spice" for cell in CELLS]


def main(argv=None):
    parser = argparse.ArgumentParser(description="extracted psc_x1, psc4_x1 and psc12_array of resizing candidates")
    parser.add_argument("names", nargs="+", help="candidates of the resizing study")
    parser.add_argument("--candidates", default=str(resizing.CANDIDATES))
    parser.add_argument("--work", default=str(ROOT / "build" / "bench" / "resizing" / "arrays"))
    args = parser.parse_args(argv)

    candidates = resizing.load_candidates(args.candidates)
    for name in args.names:
        if name not in candidates:
            raise ValueError(f"no candidate {name} in {args.candidates}")
    for name in args.names:
        paths = build(name, candidates[name], pathlib.Path(args.work) / name)
        print(f"{name}: {' '.join(str(path) for path in paths)}")


if __name__ == "__main__":
    try:
        main()
    except ValueError as error:
        sys.exit(f"candidate_arrays: {error}")
