"""LEF abstract of a drawn block"""

import argparse
import os
import re
import sys
from collections import defaultdict

from netlists import NetlistError, relative, statements

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SPICE = os.path.join(ROOT, "spice")

# routing layers by GDS number, with their drawing, pin and label datatypes
METALS = {67: "li1", 68: "met1", 69: "met2", 70: "met3", 71: "met4", 72: "met5"}
DRAWING, PIN, LABEL = 20, 16, 5

# direction and use of the channel's ports
PORTS = {
    "inp": ("INPUT", "ANALOG"), "inn": ("INPUT", "ANALOG"),
    "outp": ("OUTPUT", "ANALOG"), "outn": ("OUTPUT", "ANALOG"),
    "vocm": ("INPUT", "ANALOG"), "bw": ("INPUT", "SIGNAL"),
    "vdd": ("INOUT", "POWER"), "vss": ("INOUT", "GROUND"),
}
# A leaf's other ports (vgp, vcmc and the like) are driven from either side
# depending on the level above, so they are left INOUT.
OTHER_PORT = ("INOUT", "ANALOG")

MOS = re.compile(r"sky130_fd_pr__\w*[np]fet\w*$")
NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?$")


class AbstractError(NetlistError):
    pass


# read the schematics
def read_subckt(name, folder, cache):
    """Ports and element lines of one subcircuit, from FOLDER/NAME.spice."""
    if name in cache:
        return cache[name]
    path = os.path.join(folder, f"{name}.spice")
    if not os.path.exists(path):
        raise AbstractError(f"no schematic for {name}: {relative(path)} is missing")
    found, current = None, None
    for where, text in statements(path):
        tokens = text.lower().split()
        if tokens[0] == ".subckt":
            current = tokens[1] if len(tokens) > 1 else ""
            if current == name:
                found = ([token for token in tokens[2:] if "=" not in token], [])
        elif tokens[0] == ".ends":
            current = None
        elif current == name:
            if tokens[0].startswith("."):
                raise AbstractError(f"{where}: unread line '{text}'")
            found[1].append((where, tokens))
    if found is None:
        raise AbstractError(f"{relative(path)} has no .subckt {name}")
    cache[name] = found
    return found


def size(params, key, where):
    text = params.get(key)
    if text is None or not NUMBER.match(text):
        raise AbstractError(f"{where}: {key} is '{text}', not a plain number of um")
    return float(text)


def gate_devices(cell, folder=SPICE):
    """Every MOS whose gate lies on a port of CELL, as port: [(path, model, w, l, m)]."""
    cache = {}
    ports, _ = read_subckt(cell, folder, cache)
    gates = defaultdict(list)

    def walk(name, prefix, mapping):
        for where, tokens in read_subckt(name, folder, cache)[1]:
            positional = [token for token in tokens if "=" not in token]
            params = dict(token.split("=", 1) for token in tokens if "=" in token)
            kind = tokens[0][0]
            if kind in "crl":
                continue
            if kind != "x" or len(positional) < 3:
                raise AbstractError(f"{where}: {tokens[0]} is neither a kit device nor a subcircuit")
            nets = [mapping.get(node, prefix + node) for node in positional[1:-1]]
            model = positional[-1]
            if MOS.match(model):
                if len(nets) != 4:
                    raise AbstractError(f"{where}: {tokens[0]} has {len(nets)} nets, a MOS has four")
                multiple = size(params, "m", where) if "m" in params else 1.0
                gates[nets[1]].append((prefix + tokens[0], model, size(params, "w", where),
                                       size(params, "l", where), multiple))
            elif model.startswith("sky130_"):
                continue
            else:
                inner = read_subckt(model, folder, cache)[0]
                if len(inner) != len(nets):
                    raise AbstractError(f"{where}: {len(nets)} nets for the {len(inner)} ports of {model}")
                walk(model, f"{prefix}{tokens[0]}/", dict(zip(inner, nets)))

    walk(cell, "", {port: port for port in ports})
    return ports, {port: gates.get(port, []) for port in ports}


def gate_areas(cell, folder=SPICE):
    """Gate area in um2 that each port of CELL drives, through its whole hierarchy."""
    _, devices = gate_devices(cell, folder)
    return {port: sum(w * l * m for _, _, w, l, m in found) for port, found in devices.items()}


# read the drawing
def read_gds(path):
    # klayout.db is imported here, so that the schematic walk also runs in
    # the project's Python environment, which does not have it.
    import klayout.db as db

    if not os.path.exists(path):
        raise AbstractError(f"{path} is missing")
    layout = db.Layout()
    layout.read(path)
    tops = layout.top_cells()
    stem = os.path.splitext(os.path.basename(path))[0]
    if len(tops) > 1:
        tops = [cell for cell in tops if cell.name == stem]
    if len(tops) != 1:
        raise AbstractError(f"{path}: no single top cell ({', '.join(c.name for c in layout.top_cells())})")
    return db, layout, tops[0]


def shapes(db, layout, top, number, datatype):
    index = layout.find_layer(number, datatype)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index)).merged()


def labels(layout, top):
    """Texts on the label purpose of the routing layers, in the top cell alone."""
    found = []
    for number in METALS:
        index = layout.find_layer(number, LABEL)
        if index is None:
            continue
        for shape in top.shapes(index).each():
            if shape.is_text():
                found.append((number, shape.text.string.strip().lower(), shape.text.trans.disp))
    return found


def pins(db, layout, top, ports):
    """Pin shapes of each port, as port: {layer number: Region}."""
    dbu = layout.dbu
    pin_shapes = {number: shapes(db, layout, top, number, PIN) for number in METALS}
    owner, found = {}, defaultdict(lambda: defaultdict(db.Region))
    for number, text, point in labels(layout, top):
        where = f"label '{text}' on {METALS[number]} at ({point.x * dbu:g}, {point.y * dbu:g})"
        under = [polygon for polygon in pin_shapes[number].each() if polygon.inside(db.Point(point.x, point.y))]
        if not under:
            raise AbstractError(f"{where} has no pin shape ({number}/{PIN}) under it")
        for polygon in under:
            key = (number, str(polygon))
            if owner.setdefault(key, text) != text:
                raise AbstractError(f"{where} shares its pin shape with label '{owner[key]}'")
            if text in ports:
                found[text][number].insert(polygon)
    missing = [port for port in ports if port not in found]
    if missing:
        raise AbstractError(f"no labelled pin shape for port {', '.join(missing)} of the schematic")
    return found


def rectangles(region):
    """Rectangles, or polygons where a piece is not one, covering a merged region."""
    pieces = []
    for polygon in region.merged().decompose_trapezoids_to_region().each():
        box = polygon.bbox()
        pieces.append(box if polygon.is_box() else polygon)
    return sorted(pieces, key=lambda piece: (piece.bbox().bottom, piece.bbox().left))


# write the abstract
def abstract(gds, spice=SPICE):
    """LEF text of the top cell of GDS, and a summary of what it holds."""
    db, layout, top = read_gds(gds)
    cell = top.name
    ports, devices = gate_devices(cell.lower(), spice)
    areas = {port: sum(w * l * m for _, _, w, l, m in found) for port, found in devices.items()}
    port_shapes = pins(db, layout, top, ports)

    dbu = layout.dbu
    digits = max(3, len(f"{dbu:g}".split(".")[-1]))

    def um(value):
        text = f"{value * dbu:.{digits}f}".rstrip("0").rstrip(".")
        return "0" if text in ("", "-0") else text

    def shape_line(piece):
        if isinstance(piece, db.Box):
            return f"RECT {um(piece.left)} {um(piece.bottom)} {um(piece.right)} {um(piece.top)} ;"
        points = " ".join(f"{um(point.x)} {um(point.y)}" for point in piece.each_point_hull())
        return f"POLYGON {points} ;"

    bbox = top.bbox()
    lines = ["VERSION 5.8 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "", f"MACRO {cell}", "  CLASS BLOCK ;"]

    # state the origin
    if bbox.left or bbox.bottom:
        lines.append(f"  # ORIGIN moves the drawn lower-left corner ({um(bbox.left)}, {um(bbox.bottom)}) "
                     "to 0 0, and the shapes below keep the GDS's own coordinates.")
    else:
        lines.append("  # The drawn lower-left corner is 0 0, so no offset is applied.")
    lines += [f"  FOREIGN {cell} 0 0 ;", f"  ORIGIN {um(-bbox.left)} {um(-bbox.bottom)} ;",
              f"  SIZE {um(bbox.width())} BY {um(bbox.height())} ;"]

    # Mirrors keep every gate in its drawn direction and flip each matched
    # pair as a whole, so X and Y are allowed. R90 is left out, because a
    # quarter turn changes the direction of every gate on the die, and with
    # it the implant tilt and stress that the matched pairs were drawn under.
    lines.append("  SYMMETRY X Y ;")

    # write the pins
    summary = []
    for port in ports:
        direction, use = PORTS.get(port, OTHER_PORT)
        lines += [f"  PIN {port}", f"    DIRECTION {direction} ;", f"    USE {use} ;"]
        if areas[port] > 0 and use not in ("POWER", "GROUND"):
            lines.append(f"    ANTENNAGATEAREA {areas[port]:.4f} ;")
        lines.append("    PORT")
        for number in sorted(port_shapes[port]):
            lines.append(f"      LAYER {METALS[number]} ;")
            lines += [f"        {shape_line(piece)}" for piece in rectangles(port_shapes[port][number])]
        lines += ["    END", f"  END {port}"]
        summary.append((port, direction, use, areas[port], devices[port]))

    # cover all other metal with OBS
    lines.append("  OBS")
    obstructions = 0
    for number, name in METALS.items():
        metal = shapes(db, layout, top, number, DRAWING) + shapes(db, layout, top, number, PIN)
        for port in ports:
            if number in port_shapes[port]:
                metal -= port_shapes[port][number]
        pieces = rectangles(metal)
        if pieces:
            lines.append(f"    LAYER {name} ;")
            lines += [f"      {shape_line(piece)}" for piece in pieces]
            obstructions += len(pieces)
    lines += ["  END", f"END {cell}", "", "END LIBRARY", ""]
    return cell, "\n".join(lines), summary, obstructions, (bbox.width() * dbu, bbox.height() * dbu)


def main():
    parser = argparse.ArgumentParser(description="Write a LEF abstract of a GDS's top cell.")
    parser.add_argument("gds")
    parser.add_argument("lef")
    parser.add_argument("--spice", default=SPICE, help="folder of the schematics, one CELL.spice a subcircuit")
    options = parser.parse_args()

    try:
        cell, text, summary, obstructions, (width, height) = abstract(options.gds, options.spice)
    except NetlistError as error:
        sys.exit(f"lef: {error}")
    except OSError as error:
        sys.exit(f"lef: {error}")

    folder = os.path.dirname(os.path.abspath(options.lef))
    os.makedirs(folder, exist_ok=True)
    with open(options.lef, "w") as handle:
        handle.write(text)

    # report the pins and their gates
    print(f"lef: {cell}, {width:g} by {height:g} um, {len(summary)} pins, {obstructions} OBS shapes, "
          f"written to {options.lef}")
    for port, direction, use, area, found in summary:
        gates = ", ".join(f"{path} {w:g}x{l:g}" + (f" m={m:g}" if m != 1 else "") for path, _, w, l, m in found)
        print(f"lef:   {port:6s} {direction:6s} {use:7s} gate area {area:.4f} um2" + (f" ({gates})" if gates else ""))


if __name__ == "__main__":
    main()
