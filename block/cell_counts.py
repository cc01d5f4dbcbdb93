import argparse
import collections
import pathlib
import re
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff" / "psmon.toml"

DECLARATIONS = {"input", "output", "inout", "wire", "reg", "supply0", "supply1", "tri", "assign"}
IDENTIFIER = r"(?:\\\S+|[A-Za-z_][\w$]*)"
INSTANCE = re.compile(rf"^({IDENTIFIER})\s+({IDENTIFIER})\s*\((.*)\)$", re.S)


class NetlistError(Exception):
    pass


def library_cells(config=CONFIG):
    with open(config, "rb") as handle:
        cells = tomllib.load(handle).get("library", {}).get("cells")
    if not cells:
        raise NetlistError(f"{config}: no [library] cells")
    return cells


def statements(text, source="netlist", top=None):
    """cell, instance name and connection list of every instance of one module, read statement by
    statement; anything unread is an error"""
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    text = re.sub(r"//[^\n]*", " ", text)
    text = re.sub(r"\(\*.*?\*\)", " ", text, flags=re.S)
    text = re.sub(r"`timescale[^\n]*", " ", text)

    modules = re.findall(rf"\bmodule\s+({IDENTIFIER})\s*(\(.*?\))?\s*;(.*?)\bendmodule\b", text, re.S)
    if not modules:
        raise NetlistError(f"{source}: no module")
    if top is None:
        if len(modules) != 1:
            raise NetlistError(f"{source}: {len(modules)} modules and no top named")
        body = modules[0][2]
    else:
        bodies = [body for name, _, body in modules if name == top]
        if len(bodies) != 1:
            raise NetlistError(f"{source}: module {top} is not there exactly once")
        body = bodies[0]

    found = []
    for statement in body.split(";"):
        statement = " ".join(statement.split())
        if not statement:
            continue
        if statement.split()[0] in DECLARATIONS:
            continue
        match = INSTANCE.match(statement)
        if not match:
            raise NetlistError(f"{source}: cannot read statement '{statement[:80]}'")
        found.append(match.groups())
    return found


def instances(path, top=None):
    """Cell counts of one module."""
    path = pathlib.Path(path)
    return collections.Counter(cell for cell, _, _ in statements(path.read_text(), path, top))


def compare(planned, routed, cells):
    """Lines for each project cell, and whether every count agrees."""
    lines, agree = [], True
    for cell in cells:
        if planned[cell] == 0:
            raise NetlistError(f"the plan places no {cell}")
        same = planned[cell] == routed[cell]
        agree &= same
        lines.append(f"{cell}: planned {planned[cell]}, routed {routed[cell]}" + ("" if same else " MISMATCH"))
    return lines, agree


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("planned")
    parser.add_argument("routed")
    parser.add_argument("--top", default="readout")
    parser.add_argument("--config", default=str(CONFIG))
    options = parser.parse_args(argv)
    try:
        cells = library_cells(options.config)
        lines, agree = compare(instances(options.planned, options.top), instances(options.routed, options.top), cells)
    except (OSError, NetlistError) as error:
        print(f"cell counts: {error}", file=sys.stderr)
        return 2
    print("\n".join(lines))
    print("cell counts agree" if agree else "cell counts differ")
    return 0 if agree else 1


if __name__ == "__main__":
    sys.exit(main())
