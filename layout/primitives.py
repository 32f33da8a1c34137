"""Layout primitives shared by the drawing scripts"""

import os
import subprocess
import sys

import klayout.db as db

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BUILD = os.path.join(ROOT, "build", "layout")

L = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "m1": (68, 20),
    "via1": (68, 44), "m2": (69, 20), "via2": (69, 44), "m3": (70, 20),
    "via3": (70, 44), "m4": (71, 20), "nsdm": (93, 44), "psdm": (94, 20),
}
LABEL = {"m1": (68, 5), "m2": (69, 5), "m3": (70, 5), "m4": (71, 5)}
PIN = {"m1": (68, 16), "m2": (69, 16), "m3": (70, 16), "m4": (71, 16)}

# cut size, cut spacing, enclosure below, enclosure above
VIAS = {
    ("m1", "m2"): ("via1", 0.15, 0.17, 0.085, 0.085),
    ("m2", "m3"): ("via2", 0.2, 0.2, 0.085, 0.065),
    ("m3", "m4"): ("via3", 0.2, 0.2, 0.09, 0.065),
}
ORDER = ["m1", "m2", "m3", "m4"]

ly = db.Layout()
ly.dbu = 0.001


def nm(value):
    return int(round(value * 200)) * 5


def box(x0, y0, x1, y1):
    return db.Box(nm(min(x0, x1)), nm(min(y0, y1)), nm(max(x0, x1)), nm(max(y0, y1)))


def um(b):
    return (b.left * 0.001, b.bottom * 0.001, b.right * 0.001, b.top * 0.001)


def layer(name):
    return ly.layer(*L[name])


def rect(cell, name, x0, y0, x1, y1):
    cell.shapes(layer(name)).insert(box(x0, y0, x1, y1))


def cuts(cell, name, size, space, x0, y0, x1, y1):
    """Fill a box with as many cuts as fit, centred."""
    pitch = size + space
    nx = max(1, int((x1 - x0 - size) / pitch + 1e-6) + 1)
    ny = max(1, int((y1 - y0 - size) / pitch + 1e-6) + 1)
    left = nm((x0 + x1) / 2 - (nx * pitch - space) / 2) / 1000
    bottom = nm((y0 + y1) / 2 - (ny * pitch - space) / 2) / 1000
    for i in range(nx):
        for j in range(ny):
            x, y = left + i * pitch, bottom + j * pitch
            rect(cell, name, x, y, x + size, y + size)


def via(cell, lower, upper, x0, y0, x1, y1):
    """Stack of vias from lower to upper metal inside a box, with pads."""
    for below, above in zip(ORDER[ORDER.index(lower):], ORDER[ORDER.index(lower) + 1:ORDER.index(upper) + 1]):
        cut, size, space, enc_below, enc_above = VIAS[(below, above)]
        enc = max(enc_below, enc_above)
        cx0, cy0, cx1, cy1 = x0 + enc, y0 + enc, x1 - enc, y1 - enc
        if cx1 - cx0 < size or cy1 - cy0 < size:
            cx, cy = nm((x0 + x1) / 2) / 1000, nm((y0 + y1) / 2) / 1000
            cx0, cy0, cx1, cy1 = cx - size / 2, cy - size / 2, cx + size / 2, cy + size / 2
        cuts(cell, cut, size, space, cx0, cy0, cx1, cy1)
        for metal in (below, above):
            rect(cell, metal, min(x0, cx0 - enc), min(y0, cy0 - enc), max(x1, cx1 + enc), max(y1, cy1 + enc))


def region(cell, name):
    return db.Region(cell.begin_shapes_rec(layer(name)))


def shapes_of(cell, name):
    return sorted((um(p.bbox()) for p in region(cell, name).merged().each()), key=lambda b: (b[0], b[1]))


# schematics

def read_schematic(path, cell):
    """Devices of the subcircuit as name: (nodes, model, sizes)."""
    devices = {}
    inside = False
    with open(path) as netlist:
        for number, line in enumerate(netlist, 1):
            line = line.split("$")[0].strip()
            if not line or line.startswith("*"):
                continue
            words = line.split()
            if words[0].lower() == ".subckt":
                inside = words[1] == cell
                continue
            if words[0].lower() == ".ends":
                inside = False
                continue
            if not inside:
                continue
            if not words[0].lower().startswith("x"):
                sys.exit(f"layout: {os.path.relpath(path, ROOT)} line {number}: {words[0]} is not a kit device")
            model = next((w for w in words if w.startswith("sky130_fd_pr__")), None)
            if model is None:
                sys.exit(f"layout: {os.path.relpath(path, ROOT)} line {number}: no kit model")
            at = words.index(model)
            sizes = dict(w.split("=", 1) for w in words[at + 1:] if "=" in w)
            devices[words[0].lower()] = (words[1:at], model[len("sky130_fd_pr__"):],
                                         {k: float(v) for k, v in sizes.items()})
    if not devices:
        sys.exit(f"layout: no {cell} in {os.path.relpath(path, ROOT)}")
    return devices


# magic device generator

def mos_call(model, width, length, fingers):
    return (f"sky130::sky130_fd_pr__{model}", f"w {width / fingers:g} l {length:g} nf {fingers} guard 0 topc 1 botc 0")


def res_call(width, length, segments):
    name = {0.35: "0p35", 1.41: "1p41", 2.85: "2p85"}[width]
    return (f"sky130::sky130_fd_pr__res_high_po_{name}", f"l {length / segments:g} nx {segments} guard 0")


def cap_call(width, length, across=1, down=1):
    return ("sky130::sky130_fd_pr__cap_mim_m3_1", f"w {width:g} l {length:g} nx {across} ny {down}")


def generate(calls, folder=BUILD):
    """Run Magic's device generator once for every distinct call."""
    os.makedirs(folder, exist_ok=True)
    script = []
    # Equal sizes share one generated cell, which each file would carry again.
    first = {}
    for key, call in calls.items():
        first.setdefault(call, key)
    for call, key in first.items():
        script += [f"load g_{key}", "box 0 0 0 0", f"magic::gencell {call[0]} dev {call[1]}",
                   f"gds write g_{key}.gds"]
    script.append("quit -noprompt")
    with open(os.path.join(folder, "devices.tcl"), "w") as out:
        out.write("\n".join(script) + "\n")
    if "PDK_ROOT" not in os.environ:
        sys.exit("layout: PDK_ROOT is not set")
    rc = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "magic", "sky130A.magicrc")
    with open(os.path.join(folder, "devices.log"), "w") as log:
        subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", rc, "devices.tcl"], cwd=folder,
                       stdout=log, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL, check=True)
    devices = {}
    for call, key in first.items():
        ly.read(os.path.join(folder, f"g_{key}.gds"))
        children = list(ly.cell(f"g_{key}").each_inst())
        if len(children) != 1:
            sys.exit(f"layout: the generator left out {key}")
        devices[key] = children[0].cell
    for key, call in calls.items():
        devices[key] = devices[first[call]]
    return devices


# device units with their own bars and taps

EXTEND = 0.6
BAR = 0.37
RAIL_GAP = 1.0


class Unit:
    """A device cell and its pins (layer, box) in the cell's coordinates."""

    def __init__(self, cell, pins, rail=None):
        self.cell, self.pins, self.rail = cell, pins, rail


def mos_unit(device, key, role, length, fingers):
    cell = ly.create_cell(f"u_{key}_{role}")
    cell.insert(db.CellInstArray(device.cell_index(), db.Trans()))
    diff = shapes_of(device, "diff")[0]
    metal = [um(s.bbox()) for s in device.shapes(layer("m1")).each()]
    stripes = sorted(b for b in metal if abs(b[1] - diff[1]) < 0.05 and abs(b[3] - diff[3]) < 0.05)
    pads = sorted(b for b in metal if b[1] > diff[3])
    assert len(stripes) == fingers + 1, key
    left, right = um(device.bbox())[0] - EXTEND, um(device.bbox())[2] + EXTEND

    # Short gates are contacted at alternate ends, so join them in poly at the
    # top and give the unused bottom contacts enough metal for the area rule.
    if length < 0.3:
        poly = [um(s.bbox()) for s in device.shapes(layer("poly")).each()]
        head = max(poly, key=lambda b: b[3])
        # Fingers contacted at the bottom may stop just short of the heads.
        fingers = [b for b in poly if b[1] <= diff[1] and b[3] >= diff[3]]
        bottom = min([head[1]] + [b[3] - 0.05 for b in fingers if b[3] < head[1]])
        rect(cell, "poly", min(b[0] for b in poly), bottom, max(b[2] for b in poly), head[3])
        for b in metal:
            if b[3] < diff[1]:
                rect(cell, "m1", b[0], b[1] - 0.1, b[2], b[3])

    # gate bar
    gate = (pads[0][0], pads[0][1], pads[-1][2], pads[0][1] + BAR)
    rect(cell, "m1", *gate)
    pins = {}
    rail = diff[1] - RAIL_GAP
    if role == "dummy":
        for stripe in stripes:
            rect(cell, "m1", stripe[0], rail - 0.5, stripe[2], stripe[1])
        first = stripes[0]
        rect(cell, "m1", first[0], first[3], first[2], gate[3])
        rect(cell, "m1", first[0], gate[1], gate[0], gate[3])
        return Unit(cell, pins, rail)
    via(cell, "m1", "m2", *gate)
    pins["g"] = ("m2", (left, gate[1], right, gate[3]))

    # drain and source bars
    bars = {"d": (diff[3] - 0.15 - BAR, diff[3] - 0.15), "s": (diff[1] + 0.15, diff[1] + 0.15 + BAR)}
    for name, parity in (("d", 1), ("s", 0)):
        if name == "s" and role == "rail":
            for stripe in stripes[0::2]:
                rect(cell, "m1", stripe[0], rail - 0.5, stripe[2], stripe[1])
            continue
        bottom, top = bars[name]
        for stripe in stripes[parity::2]:
            via(cell, "m1", "m2", stripe[0], bottom, stripe[2], top)
        pins[name] = ("m2", (left, bottom, right, top))
    for name, (lay, b) in pins.items():
        rect(cell, lay, *b)
    return Unit(cell, pins, rail)


def res_unit(device, key, segments):
    cell = ly.create_cell(f"u_{key}")
    cell.insert(db.CellInstArray(device.cell_index(), db.Trans()))
    heads = sorted((um(s.bbox()) for s in device.shapes(layer("m1")).each()), key=lambda b: (round(b[0], 2), b[1]))
    strips = [heads[i:i + 2] for i in range(0, len(heads), 2)]
    assert len(strips) == segments, key

    # series chain, joined at alternate ends
    for i in range(len(strips) - 1):
        end = 1 if i % 2 == 0 else 0
        a, b = strips[i][end], strips[i + 1][end]
        rect(cell, "m1", a[0], max(a[1], b[1]), b[2], min(a[3], b[3]))
    ends = {"a": strips[0][0], "b": strips[-1][1 if len(strips) % 2 else 0]}
    pins = {}
    for name, head in ends.items():
        via(cell, "m1", "m2", *head)
        pins[name] = ("m2", head)
    return Unit(cell, pins)


def cap_unit(device, key):
    cell = ly.create_cell(f"u_{key}")
    cell.insert(db.CellInstArray(device.cell_index(), db.Trans()))
    plates = [um(s.bbox()) for s in device.shapes(layer("m3")).each()]
    m4 = [um(s.bbox()) for s in device.shapes(layer("m4")).each()]
    capm = [um(s.bbox()) for s in device.shapes(ly.layer(89, 44)).each()]
    top_edge = max(b[3] for b in plates)
    # The tab's via lands outside the plate, clear of the MIM spacing rules.
    tab = (top_edge + 1.5, top_edge + 2.7)
    if len(capm) == 1:
        plate = next(b for b in m4 if b[0] < capm[0][2] and b[2] > capm[0][0])
        rect(cell, "m4", plate[0], plate[3], plate[2], tab[1])
        top = ("m4", (plate[0], tab[0], plate[2], tab[1]))
    else:
        # join the columns above and below the array
        high, low = max(b[3] for b in m4), min(b[1] for b in m4)
        strips = [b for b in m4 if b[1] == low and b[3] == high]
        stubs = [b for b in m4 if b[3] == high and b not in strips]
        for stub in stubs:
            rect(cell, "m4", stub[0], stub[3], stub[2], tab[1])
        top = ("m4", (min(b[0] for b in stubs), tab[0], max(b[2] for b in stubs), tab[1]))
        rect(cell, "m4", *top[1])
        floor = (low - 1.4, low - 0.6)
        for strip in strips:
            rect(cell, "m4", strip[0], floor[0], strip[2], strip[1])
        rect(cell, "m4", min(b[0] for b in strips), floor[0], max(b[2] for b in strips), floor[1])
    plate = min((b for b in plates if b[3] == top_edge), key=lambda b: b[0])
    return Unit(cell, {"top": top, "bot": ("m3", plate)})


# taps

def tap_rail(cell, kind, x0, x1, top, height=1.2):
    """Substrate (p) or well (n) tap strip whose first metal is a supply rail."""
    y0, y1 = top - height, top
    middle = (y0 + y1) / 2
    diff = (x0 + 0.3, middle - 0.25, x1 - 0.3, middle + 0.25)
    rect(cell, "tap", *diff)
    rect(cell, "psdm" if kind == "p" else "nsdm", diff[0] - 0.125, diff[1] - 0.125, diff[2] + 0.125, diff[3] + 0.125)
    cuts(cell, "licon", 0.17, 0.17, diff[0] + 0.12, diff[1] + 0.1, diff[2] - 0.12, diff[3] - 0.1)
    rect(cell, "li", *diff)
    cuts(cell, "mcon", 0.17, 0.19, diff[0] + 0.06, diff[1] + 0.05, diff[2] - 0.06, diff[3] - 0.05)
    rect(cell, "m1", x0, y0, x1, y1)
    return ("m1", (x0, y0, x1, y1))


# placement

class Placed:
    def __init__(self, unit, trans):
        self.unit, self.trans = unit, trans

    def pin(self, terminal):
        name, b = self.unit.pins[terminal]
        moved = self.trans * db.DBox(*b)
        return name, (moved.left, moved.bottom, moved.right, moved.top)

    def box(self):
        moved = self.trans * self.unit.cell.dbbox()
        return (moved.left, moved.bottom, moved.right, moved.top)


def place(top, unit, trans):
    top.insert(db.DCellInstArray(unit.cell.cell_index(), trans))
    return Placed(unit, trans)


# wiring

def up(x, y0, y1, width=0.6):
    return ("m3", (x - width / 2, min(y0, y1), x + width / 2, max(y0, y1)))


def across(y, x0, x1, width=0.6):
    return ("m4", (min(x0, x1), y - width / 2, max(x0, x1), y + width / 2))


def overlap(a, b):
    box = (max(a[0], b[0]), max(a[1], b[1]), min(a[2], b[2]), min(a[3], b[3]))
    return box if box[0] < box[2] and box[1] < box[3] else None


def connect(cell, pins, segments):
    """Draw a net's wires and the vias where they meet its own pins."""
    for name, b in segments:
        rect(cell, name, *b)
    done = []

    def via_once(low, high, meet):
        # Two wires that cross one pin side by side share its via.
        if not any(pair == (low, high) and overlap(meet, other) for pair, other in done):
            done.append(((low, high), meet))
            via(cell, low, high, *meet)

    for name, b in pins:
        for seg_name, seg in segments:
            meet = overlap(b, seg)
            if meet and seg_name != name and meet[2] - meet[0] > 0.33 and meet[3] - meet[1] > 0.33:
                low, high = sorted((name, seg_name), key=ORDER.index)
                via_once(low, high, meet)
    for i, (name_a, a) in enumerate(segments):
        for name_b, b in segments[i + 1:]:
            meet = overlap(a, b)
            if meet and name_a != name_b and min(meet[2] - meet[0], meet[3] - meet[1]) > 0.33:
                low, high = sorted((name_a, name_b), key=ORDER.index)
                via_once(low, high, meet)


def label(cell, net, name, b):
    x, y = (b[0] + b[2]) / 2, (b[1] + b[3]) / 2
    cell.shapes(ly.layer(*LABEL[name])).insert(db.Text(net, db.Trans(db.Vector(nm(x), nm(y)))))
    cell.shapes(ly.layer(*PIN[name])).insert(box(*b))


# checks

def shorts(nets):
    """Stop where two nets' drawn shapes touch or come closer than a wire space."""
    found = []
    for layer_name in ("m1", "m2", "m3", "m4"):
        regions = {}
        for net, (pins, segments) in nets.items():
            region = db.Region()
            for name, b in list(pins) + list(segments):
                if name == layer_name:
                    region.insert(box(*b))
            if not region.is_empty():
                regions[net] = region.merged()
        names = sorted(regions)
        for i, a in enumerate(names):
            grown = regions[a].sized(140 if layer_name in ("m1", "m2") else 300)
            for b in names[i + 1:]:
                hit = grown & regions[b]
                if not hit.is_empty():
                    near = hit.bbox()
                    found.append(f"{layer_name} {a}/{b} near ({near.left / 1000:.2f}, {near.bottom / 1000:.2f})")
    if found:
        sys.exit("layout: nets too close:\n  " + "\n  ".join(found[:40]))
