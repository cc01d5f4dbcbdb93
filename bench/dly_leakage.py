import argparse
import pathlib
import re
import sys

from char import spice

ROOT = pathlib.Path(__file__).resolve().parent.parent

DEVICE = re.compile(r"^\s*(x\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sg13_lv_[np]mos)\s+(.*)$", re.I)
TERMINALS = ("d", "g", "s", "b")


def devices(netlist, cell):
    """the transistors of a flat extracted subcircuit, with their nodes and parameters"""
    spice.subckt_ports(netlist, cell)
    text = pathlib.Path(netlist).read_text()
    body = re.search(rf"(?ims)^\s*\.subckt\s+{re.escape(cell)}\s[^\n]*\n(.*?)^\s*\.ends", text).group(1)
    found = []
    for line in body.splitlines():
        match = DEVICE.match(line)
        if not match:
            continue
        name, drain, gate, source, bulk, model, parameters = match.groups()
        sizes = dict(re.findall(r"\b(w|l)=(\S+)", parameters))
        if set(sizes) != {"w", "l"}:
            raise ValueError(f"{netlist}: {name} has no w and l")
        found.append({"name": name, "nodes": dict(zip(TERMINALS, (drain, gate, source, bulk))),
                      "model": model, "parameters": parameters, "w": sizes["w"], "l": sizes["l"]})
    return found


def node_voltages(netlist, cell, corner, state, folder, kit):
    """every node of the cell at its operating point with the inputs held at state (0 or 1 each)"""
    ports = spice.subckt_ports(netlist, cell)
    lines = spice.header(f"{cell} operating point at {corner.name}", corner, netlist, kit)
    lines.append(f"xdut {' '.join(port.lower() for port in ports)} {cell}")
    lines += [f"vvdd vdd 0 {corner.vdd:g}", "vvss vss 0 0"]
    inputs = {pin.lower(): level for pin, level in state.items()}
    lines += [f"v{pin} {pin} 0 {corner.vdd * level:g}" for pin, level in inputs.items()]
    nodes = spice.inner_nodes(netlist, cell)
    lines += [".control", "op"]
    lines += [f"print v(xdut.{node})" for node in nodes]
    lines += [f"print v({port.lower()})" for port in ports]
    lines.append(".endc")
    log = spice.run(folder, "operating", lines, kit)
    voltages = {}
    for node in nodes:
        voltages[node] = read_value(log, f"v(xdut.{node})")
    for port in ports:
        voltages[port.lower()] = read_value(log, f"v({port.lower()})")
    return voltages


def read_value(log, name):
    found = re.findall(rf"^{re.escape(name)} = (\S+)$", log, re.M | re.I)
    if len(found) != 1:
        raise ValueError(f"ngspice printed {name} {len(found)} times")
    return float(found[0])


def split(netlist, cell, corner, state, folder, kit):
    """power drawn by each transistor alone with its terminals held at the cell's operating point"""
    parts = devices(netlist, cell)
    if not parts:
        raise ValueError(f"{netlist}: no transistor in {cell}")
    folder = pathlib.Path(folder)
    voltages = node_voltages(netlist, cell, corner, state, folder, kit)
    lines = spice.header(f"{cell} leakage by device at {corner.name}", corner, netlist, kit)
    for device in parts:
        names = []
        for terminal in TERMINALS:
            node = device["nodes"][terminal].lower()
            if node not in voltages:
                raise ValueError(f"{netlist}: no voltage for node {node} of {device['name']}")
            source = f"{device['name']}_{terminal}"
            names.append(source)
            lines.append(f"v{source} {source} 0 {voltages[node]:.9g}")
        lines.append(f"{device['name']} {' '.join(names)} {device['model']} {device['parameters']}")
    lines += [".control", "op"]
    for device in parts:
        drawn = " + ".join(f"v({device['name']}_{terminal}) * i(v{device['name']}_{terminal})"
                           for terminal in TERMINALS)
        lines += [f"let p_{device['name']} = -({drawn})", f"print p_{device['name']}"]
    lines.append(".endc")
    log = spice.run(folder, "devices", lines, kit)
    for device in parts:
        device["power"] = read_value(log, f"p_{device['name']}")
    return parts


def largest(parts):
    if not parts:
        raise ValueError("no device to compare")
    return max(parts, key=lambda device: device["power"])


def label(device):
    nodes = device["nodes"]
    return f"{device['model']} w={device['w']} l={device['l']} (gate {nodes['g']}, between {nodes['d']} and {nodes['s']})"


def main(argv=None):
    parser = argparse.ArgumentParser(description="leakage of a cell split by transistor")
    parser.add_argument("cell")
    parser.add_argument("corner")
    parser.add_argument("--state", nargs="+", default=["A=0", "A=1"], help="input levels, for example A=0")
    parser.add_argument("--limits", default=str(ROOT / "signoff" / "psmon.limits.toml"))
    parser.add_argument("--work", default=str(ROOT / "build" / "bench" / "dly_leakage"))
    args = parser.parse_args(argv)

    kit = spice.kit_root()
    corners = spice.load_corners(args.limits)
    if args.corner not in corners:
        raise ValueError(f"no corner {args.corner} in {args.limits}")
    netlist = ROOT / "build" / "extracted" / f"{args.cell}.spice"
    for text in args.state:
        pin, _, level = text.partition("=")
        if level not in ("0", "1"):
            raise ValueError(f"state {text!r} is not PIN=0 or PIN=1")
        parts = split(netlist, args.cell, corners[args.corner], {pin: int(level)},
                      pathlib.Path(args.work) / args.corner / args.cell / text, kit)
        total = sum(device["power"] for device in parts)
        print(f"{args.cell} at {args.corner} with {text}: {total * 1e12:.1f} pW")
        for device in sorted(parts, key=lambda device: -device["power"]):
            print(f"  {device['power'] * 1e12:8.1f} pW  {label(device)}")
        print(f"  largest: {label(largest(parts))}")


if __name__ == "__main__":
    try:
        main()
    except ValueError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(2)
