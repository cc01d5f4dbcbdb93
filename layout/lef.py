import argparse
import pathlib
import re
import sys

import klayout.db as db

from rowcell import Rules

USES = {"VDD": "POWER", "VSS": "GROUND"}
DIRECTIONS = {"I": "INPUT", "O": "OUTPUT", "B": "INOUT"}


def pin_directions(cdl_path, cell):
    text = pathlib.Path(cdl_path).read_text()
    body = re.search(rf"^\.SUBCKT\s+{re.escape(cell)}\s+(.*?)^\.ENDS", text, re.M | re.S | re.I)
    if not body:
        raise ValueError(f"{cdl_path}: no subcircuit {cell}")
    ports = body.group(1).splitlines()[0].split()
    info = re.search(r"^\*\.PININFO\s+(.*)$", body.group(1), re.M)
    if not info:
        raise ValueError(f"{cdl_path}: {cell} has no *.PININFO line")
    directions = {}
    for item in info.group(1).split():
        name, _, kind = item.partition(":")
        if kind not in DIRECTIONS:
            raise ValueError(f"{cdl_path}: pin {item} has no known direction")
        directions[name] = DIRECTIONS[kind]
    if sorted(directions) != sorted(ports):
        raise ValueError(f"{cdl_path}: {cell} ports {ports} differ from its *.PININFO")
    return {name: directions[name] for name in ports}


def rectangles(region):
    pieces = region.merged().decompose_trapezoids_to_region(db.Polygon.TD_htrapezoids)
    boxes = []
    for polygon in pieces.each():
        box = polygon.bbox()
        if polygon.area() != box.area():
            raise ValueError(f"non-rectangular metal near {box}")
        boxes.append(box)
    return sorted(boxes, key=lambda box: (box.bottom, box.left))


def antenna(metal, contacts, poly, activ, start):
    """Gate and diffusion areas in um2 reached from the start metal through contacts."""
    metal = metal.merged()
    poly = poly.merged()
    diffusion = (activ - poly).merged()
    net_metal = metal.interacting(start)
    count = -1
    while net_metal.count() != count:
        count = net_metal.count()
        touched = contacts.overlapping(net_metal)
        net_poly = poly.overlapping(touched)
        net_diffusion = diffusion.overlapping(touched)
        reached = contacts.overlapping(net_poly) + contacts.overlapping(net_diffusion)
        net_metal = metal.overlapping(reached) + net_metal
        net_metal = net_metal.merged()
    gate = (net_poly & activ).area()
    return gate, net_diffusion.area()


def abstract(gds_path, cdl_path, cell_name, rules=None):
    rules = rules or Rules()
    layout = db.Layout()
    layout.read(str(gds_path))
    cell = layout.cell(cell_name)
    if cell is None:
        raise ValueError(f"{gds_path}: no cell {cell_name}")

    def layer(name):
        return layout.layer(*rules.layers[name])

    def region(name):
        return db.Region(cell.begin_shapes_rec(layer(name)))

    boundary = region("prBoundary.boundary").bbox()
    if boundary.empty():
        raise ValueError(f"{cell_name}: no prBoundary")
    metal = region("Metal1.drawing").merged()
    contacts = region("Cont.drawing")
    poly = region("GatPoly.drawing")
    activ = region("Activ.drawing")
    pin_shapes = region("Metal1.pin")
    labels = [(shape.text.string, shape.text.trans.disp)
              for shape in cell.each_shape(layer("Metal1.text")) if shape.is_text()]
    directions = pin_directions(cdl_path, cell_name)

    pins = {}
    antennas = {}
    for net in directions:
        spots = [point for name, point in labels if name == net]
        if not spots:
            raise ValueError(f"{cell_name}: pin {net} has no label")
        owned = db.Region()
        for polygon in pin_shapes.each():
            if any(polygon.inside(point) or polygon.bbox().contains(point) for point in spots):
                owned.insert(polygon)
        if owned.is_empty():
            raise ValueError(f"{cell_name}: label {net} is on no pin shape")
        connected = metal.interacting(owned)
        pins[net] = connected
        if net in USES:
            continue
        gate, drain = antenna(metal, contacts, poly, activ, connected)
        area = layout.dbu ** 2
        antennas[net] = {"gate": gate * area, "diffusion": drain * area}
        # an input must reach a gate and an output a drain, or the layout is not the schematic
        if directions[net] == "INPUT" and gate == 0:
            raise ValueError(f"{cell_name}: input {net} reaches no gate")
        if directions[net] == "OUTPUT" and drain == 0:
            raise ValueError(f"{cell_name}: output {net} reaches no diffusion")
    claimed = db.Region()
    for connected in pins.values():
        claimed += connected
    obstruction = metal - claimed

    return {
        "name": cell_name,
        "width": boundary.width() * layout.dbu,
        "height": boundary.height() * layout.dbu,
        "origin": (boundary.left, boundary.bottom),
        "pins": {net: rectangles(connected) for net, connected in pins.items()},
        "directions": directions,
        "antennas": antennas,
        "obstruction": rectangles(obstruction),
        "dbu": layout.dbu,
    }


def number(value, places=3):
    text = f"{value:.{places}f}".rstrip("0").rstrip(".")
    return "0" if text in ("-0", "") else text


def write(view, site, source):
    dbu = view["dbu"]
    left, bottom = view["origin"]

    def rect(box):
        return "RECT {} {} {} {} ;".format(*(number(value * dbu) for value in
                                             (box.left - left, box.bottom - bottom, box.right - left, box.top - bottom)))

    name = view["name"]
    lines = [f"# generated by layout/lef.py from {source}; do not edit",
             "VERSION 5.7 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "",
             f"MACRO {name}", "  CLASS CORE ;", "  ORIGIN 0 0 ;", f"  FOREIGN {name} 0 0 ;",
             f"  SIZE {number(view['width'])} BY {number(view['height'])} ;", "  SYMMETRY X Y ;", f"  SITE {site} ;"]
    for net, boxes in view["pins"].items():
        lines += [f"  PIN {net}", f"    DIRECTION {view['directions'][net]} ;", f"    USE {USES.get(net, 'SIGNAL')} ;"]
        areas = view["antennas"].get(net, {})
        if areas.get("diffusion"):
            lines.append(f"    ANTENNADIFFAREA {number(areas['diffusion'], 4)} LAYER Metal1 ;")
        if areas.get("gate"):
            lines += ["    ANTENNAMODEL OXIDE1 ;", f"      ANTENNAGATEAREA {number(areas['gate'], 4)} LAYER Metal1 ;"]
        if net in USES:
            lines.append("    SHAPE ABUTMENT ;")
        lines += ["    PORT", "      LAYER Metal1 ;"]
        lines += [f"        {rect(box)}" for box in boxes]
        lines += ["    END", f"  END {net}"]
    if view["obstruction"]:
        lines += ["  OBS", "    LAYER Metal1 ;"]
        lines += [f"      {rect(box)}" for box in view["obstruction"]]
        lines.append("  END")
    lines += [f"END {name}", "", "END LIBRARY", ""]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("gds")
    parser.add_argument("cdl")
    parser.add_argument("cell")
    parser.add_argument("output")
    options = parser.parse_args(argv)
    rules = Rules()
    view = abstract(options.gds, options.cdl, options.cell, rules)
    source = f"{options.cell}.gds"
    pathlib.Path(options.output).parent.mkdir(parents=True, exist_ok=True)
    pathlib.Path(options.output).write_text(write(view, rules.row["site"], source))


if __name__ == "__main__":
    sys.exit(main())
