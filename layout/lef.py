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


# each metal with the via below it that joins it to the one under it
STACK = (("Metal1", None), ("Metal2", "Via1"), ("Metal3", "Via2"), ("Metal4", "Via3"))


def nets_through_vias(metals, vias, start):
    """The metal of each layer joined to the start shapes, through the vias of the stack."""
    joined = {name: metals[name].interacting(start.get(name, db.Region())) for name in metals}
    size = -1
    while sum(region.count() for region in joined.values()) != size:
        size = sum(region.count() for region in joined.values())
        for (lower, _), (upper, via) in zip(STACK, STACK[1:]):
            if upper not in metals:
                break
            cuts = vias[via].interacting(joined[lower]) + vias[via].interacting(joined[upper])
            joined[upper] = (joined[upper] + metals[upper].interacting(cuts)).merged()
            joined[lower] = (joined[lower] + metals[lower].interacting(cuts)).merged()
    return joined


def read_cell(gds_path, cell_name):
    layout = db.Layout()
    layout.read(str(gds_path))
    cell = layout.cell(cell_name)
    if cell is None:
        raise ValueError(f"{gds_path}: no cell {cell_name}")
    return layout, cell


def abstract(gds_path, cdl_path, cell_name, rules=None, block=False):
    """the LEF view of a row cell, or with block of a macro that the level above reaches above Metal1 only"""
    rules = rules or Rules()
    layout, cell = read_cell(gds_path, cell_name)

    def layer(name):
        return layout.layer(*rules.layers[name])

    def region(name):
        return db.Region(cell.begin_shapes_rec(layer(name)))

    boundary = region("prBoundary.boundary").bbox()
    if boundary.empty():
        raise ValueError(f"{cell_name}: no prBoundary")
    levels = [name for name, via in STACK if f"{name}.drawing" in rules.layers and (via is None or
                                                                                   f"{via}.drawing" in rules.layers)]
    metals = {name: region(f"{name}.drawing").merged() for name in levels}
    vias = {via: region(f"{via}.drawing") for name, via in STACK if via and name in levels}
    contacts = region("Cont.drawing")
    poly = region("GatPoly.drawing")
    activ = region("Activ.drawing")
    labels = [(shape.text.string, shape.text.trans.disp, name) for name in levels if f"{name}.text" in rules.layers
              for shape in cell.each_shape(layer(f"{name}.text")) if shape.is_text()]
    pin_shapes = {name: region(f"{name}.pin") for name in levels if f"{name}.pin" in rules.layers}
    directions = pin_directions(cdl_path, cell_name)

    pins = {}
    antennas = {}
    for net in directions:
        spots = [(point, name) for text, point, name in labels if text == net]
        if not spots:
            raise ValueError(f"{cell_name}: pin {net} has no label")
        owned = {}
        for point, name in spots:
            for polygon in pin_shapes.get(name, db.Region()).each():
                if polygon.inside(point) or polygon.bbox().contains(point):
                    owned.setdefault(name, db.Region()).insert(polygon)
        if not owned:
            raise ValueError(f"{cell_name}: label {net} is on no pin shape")
        connected = nets_through_vias(metals, vias, owned)
        pins[net] = {name: shapes for name, shapes in connected.items() if not shapes.is_empty()}
        if net in USES:
            continue
        gate, drain = antenna(metals["Metal1"], contacts, poly, activ, connected["Metal1"])
        area = layout.dbu ** 2
        antennas[net] = {"gate": gate * area, "diffusion": drain * area}
        # an input must reach a gate and an output a drain, or the layout is not the schematic
        if directions[net] == "INPUT" and gate == 0:
            raise ValueError(f"{cell_name}: input {net} reaches no gate")
        if directions[net] == "OUTPUT" and drain == 0:
            raise ValueError(f"{cell_name}: output {net} reaches no diffusion")

    joined = {net: {name: rectangles(shapes) for name, shapes in layers.items()} for net, layers in pins.items()}

    # A block offers its pins above Metal1 and obstructs Metal1 whole, as the kit's memory macros do,
    # so that no route lands among the dense Metal1 of its rows.
    if block:
        for net, layers in pins.items():
            layers.pop("Metal1", None)
            if not layers:
                raise ValueError(f"{cell_name}: pin {net} has no shape above Metal1")
    # A row cell offers its pins on Metal1 only, as the kit's cells do, and its straps above Metal1 are
    # obstructions. On the platform's tracks a horizontal Metal2 strap offered as a pin left the router
    # no access pattern for psc4_x1 at some placements (DRT-0087).
    else:
        for net, layers in pins.items():
            for name in [name for name in layers if name != "Metal1"]:
                layers.pop(name)
            if not layers:
                raise ValueError(f"{cell_name}: pin {net} has no shape on Metal1")

    # every cut of the cell is an obstruction, so that no router via lands on one and merges with it
    obstruction = {}
    for name, via in STACK:
        if via in vias and not vias[via].is_empty():
            obstruction[via] = rectangles(vias[via])
        if name not in levels:
            continue
        if block and name == "Metal1":
            obstruction[name] = [boundary]
            continue
        claimed = db.Region()
        for connected in pins.values():
            claimed += connected.get(name, db.Region())
        rest = metals[name] - claimed
        if not rest.is_empty():
            obstruction[name] = rectangles(rest)

    return {
        "name": cell_name,
        "width": boundary.width() * layout.dbu,
        "height": boundary.height() * layout.dbu,
        "origin": (boundary.left, boundary.bottom),
        "pins": {net: {name: rectangles(shapes) for name, shapes in layers.items()} for net, layers in pins.items()},
        "joined": joined,
        "directions": directions,
        "antennas": antennas,
        "obstruction": obstruction,
        "block": block,
        "dbu": layout.dbu,
    }


def number(value, places=3):
    text = f"{value:.{places}f}".rstrip("0").rstrip(".")
    return "0" if text in ("-0", "") else text


def write(view, site, source):
    """a row cell on the site, or for a block view a macro of CLASS BLOCK whose supplies the level above reaches"""
    dbu = view["dbu"]
    block = view["block"]
    left, bottom = view["origin"]

    def rect(box):
        return "RECT {} {} {} {} ;".format(*(number(value * dbu) for value in
                                             (box.left - left, box.bottom - bottom, box.right - left, box.top - bottom)))

    name = view["name"]
    lines = [f"# generated by layout/lef.py from {source}; do not edit",
             "VERSION 5.7 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "",
             f"MACRO {name}", f"  CLASS {'BLOCK' if block else 'CORE'} ;", "  ORIGIN 0 0 ;", f"  FOREIGN {name} 0 0 ;",
             f"  SIZE {number(view['width'])} BY {number(view['height'])} ;", "  SYMMETRY X Y ;"]
    if not block:
        lines.append(f"  SITE {site} ;")
    for net, layers in view["pins"].items():
        lines += [f"  PIN {net}", f"    DIRECTION {view['directions'][net]} ;", f"    USE {USES.get(net, 'SIGNAL')} ;"]
        areas = view["antennas"].get(net, {})
        lowest = next(iter(layers))
        if areas.get("diffusion"):
            lines.append(f"    ANTENNADIFFAREA {number(areas['diffusion'], 4)} LAYER {lowest} ;")
        if areas.get("gate"):
            lines += ["    ANTENNAMODEL OXIDE1 ;", f"      ANTENNAGATEAREA {number(areas['gate'], 4)} LAYER {lowest} ;"]
        if net in USES and not block:
            lines.append("    SHAPE ABUTMENT ;")
        lines.append("    PORT")
        for layer, boxes in layers.items():
            lines.append(f"      LAYER {layer} ;")
            lines += [f"        {rect(box)}" for box in boxes]
        lines += ["    END", f"  END {net}"]
    if view["obstruction"]:
        lines.append("  OBS")
        for layer, boxes in view["obstruction"].items():
            lines.append(f"    LAYER {layer} ;")
            lines += [f"      {rect(box)}" for box in boxes]
        lines.append("  END")
    lines += [f"END {name}", "", "END LIBRARY", ""]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("gds")
    parser.add_argument("cdl")
    parser.add_argument("cell")
    parser.add_argument("output")
    parser.add_argument("--block", action="store_true", help="a macro of CLASS BLOCK, placed off the rows")
    options = parser.parse_args(argv)
    rules = Rules()
    view = abstract(options.gds, options.cdl, options.cell, rules, options.block)
    source = f"{options.cell}.gds"
    pathlib.Path(options.output).parent.mkdir(parents=True, exist_ok=True)
    pathlib.Path(options.output).write_text(write(view, rules.row["site"], source))


if __name__ == "__main__":
    sys.exit(main())
