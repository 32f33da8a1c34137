"""saddle_ota layout"""

import os
import subprocess
import sys

import klayout.db as db

# device sizes
# MOS: kind, total width, length, fingers. Resistors: width, length, series
# segments. MIM: width, length, units across, units down.
MOS = {
    "xmb0": ("n", 16, 1, 2),
    "xmt1": ("n", 256, 1, 32),
    "xm1": ("n", 50, 1.25, 5),
    "xmp1": ("p", 80, 1, 8),
    "xmp2": ("p", 20, 0.5, 2),
    "xmn2": ("n", 10, 0.5, 2),
    "xmn3": ("n", 25, 0.5, 5),
    "xmp3": ("p", 50, 0.5, 5),
    "xmcm": ("p", 20, 0.5, 2),
    "xml": ("n", 30, 0.15, 3),
    "xmlt": ("n", 240, 1, 30),
    "xmlo": ("p", 60, 0.5, 6),
}
RES = {
    "xr1": (1.41, 345, 12),
    "xrz": (1.41, 5.3, 1),
    "xr2": (1.41, 3.1, 1),
    "xr2b": (1.41, 50.9, 2),
    "xrab": (1.41, 107, 4),
    "xrb": (2.85, 4.5, 1),
    "xrbl1": (1.41, 190, 8),
    "xrbl2": (1.41, 237, 10),
    "xrdeg": (2.85, 0.51, 1),
    "xrff": (1.41, 3.1, 1),
}
CAP = {
    "xcz": (7, 7, 1, 1),
    "xc2x": (25.65, 25.65, 2, 2),
    "xcab": (22.2, 22.2, 1, 1),
    "xco": (22.2, 22.2, 1, 1),
    "xcb": (14, 14, 1, 1),
    "xcff": (25, 25, 2, 2),
}

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BUILD = os.path.join(ROOT, "build", "layout")
GDS = os.path.join(BUILD, "saddle_ota.gds")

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


# magic device generator

def generate():
    """Run Magic's device generator once for every kind and size in the tables."""
    os.makedirs(BUILD, exist_ok=True)
    script = []
    calls = {}
    for key, (kind, width, length, fingers) in MOS.items():
        calls[key] = (f"sky130::sky130_fd_pr__{kind}fet_01v8_lvt",
                      f"w {width / fingers:g} l {length:g} nf {fingers} guard 0 topc 1 botc 0")
    for key, (width, length, segments) in RES.items():
        name = {1.41: "1p41", 2.85: "2p85"}[width]
        calls[key] = (f"sky130::sky130_fd_pr__res_high_po_{name}",
                      f"l {length / segments:g} nx {segments} guard 0")
    for key, (width, length, across, down) in CAP.items():
        calls[key] = ("sky130::sky130_fd_pr__cap_mim_m3_1", f"w {width:g} l {length:g} nx {across} ny {down}")
    # Equal sizes share one generated cell, which each file would carry again.
    first = {}
    for key, call in calls.items():
        first.setdefault(call, key)
    for call, key in first.items():
        script += [f"load g_{key}", "box 0 0 0 0", f"magic::gencell {call[0]} dev {call[1]}",
                   f"gds write g_{key}.gds"]
    script.append("quit -noprompt")
    with open(os.path.join(BUILD, "devices.tcl"), "w") as out:
        out.write("\n".join(script) + "\n")
    if "PDK_ROOT" not in os.environ:
        sys.exit("layout: PDK_ROOT is not set")
    rc = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "magic", "sky130A.magicrc")
    with open(os.path.join(BUILD, "devices.log"), "w") as log:
        subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", rc, "devices.tcl"], cwd=BUILD,
                       stdout=log, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL, check=True)
    devices = {}
    for call, key in first.items():
        ly.read(os.path.join(BUILD, f"g_{key}.gds"))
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


def mos_unit(device, key, role):
    cell = ly.create_cell(f"u_{key}_{role}")
    cell.insert(db.CellInstArray(device.cell_index(), db.Trans()))
    diff = shapes_of(device, "diff")[0]
    metal = [um(s.bbox()) for s in device.shapes(layer("m1")).each()]
    stripes = sorted(b for b in metal if abs(b[1] - diff[1]) < 0.05 and abs(b[3] - diff[3]) < 0.05)
    pads = sorted(b for b in metal if b[1] > diff[3])
    fingers = MOS[key][3]
    assert len(stripes) == fingers + 1, key
    left, right = um(device.bbox())[0] - EXTEND, um(device.bbox())[2] + EXTEND

    # Short gates are contacted at alternate ends, so join them in poly at the
    # top and give the unused bottom contacts enough metal for the area rule.
    if MOS[key][2] < 0.3:
        poly = [um(s.bbox()) for s in device.shapes(layer("poly")).each()]
        head = max(poly, key=lambda b: b[3])
        rect(cell, "poly", min(b[0] for b in poly), head[1], max(b[2] for b in poly), head[3])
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


def res_unit(device, key):
    cell = ly.create_cell(f"u_{key}")
    cell.insert(db.CellInstArray(device.cell_index(), db.Trans()))
    heads = sorted((um(s.bbox()) for s in device.shapes(layer("m1")).each()), key=lambda b: (round(b[0], 2), b[1]))
    strips = [heads[i:i + 2] for i in range(0, len(heads), 2)]
    assert len(strips) == RES[key][2], key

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


# floorplan

R0, FLIP = db.DTrans.R0, db.DTrans.M0
MIRROR = db.DTrans(db.DTrans.M90)


def mirrored(name):
    """The n-side name of a p-side device or net."""
    if name.endswith("p"):
        return name[:-1] + "n"
    return name


def build():
    devices = generate()
    top = ly.create_cell("saddle_ota")
    units = {}
    placed = {}

    def unit(key, role="rail"):
        if (key, role) not in units:
            if key in MOS:
                units[(key, role)] = mos_unit(devices[key], key, role)
            elif key in RES:
                units[(key, role)] = res_unit(devices[key], key)
            else:
                units[(key, role)] = cap_unit(devices[key], key)
        return units[(key, role)]

    def put(name, key, x, y, code=R0, role="rail", mirror=False):
        trans = db.DTrans(code, db.DVector(x, y))
        placed[name] = place(top, unit(key, role), MIRROR * trans if mirror else trans)

    def pair(name, key, x, y, code=R0, role="rail"):
        """A p-side device at x < 0 and its n-side mirror image."""
        put(name, key, x, y, code, role)
        put(mirrored(name), key, x, y, code, role, mirror=True)

    def width(key, role="rail"):
        return unit(key, role).cell.dbbox().width()

    def row(entries, start, y_of, gap=3.0, role_of=lambda key: "rail", code=R0):
        """Devices packed outward from x = start on the p side, and their mirror images."""
        for name, key in entries:
            pair(name, key, start - width(key, role_of(key)) / 2, y_of(key), code, role_of(key))
            start -= width(key, role_of(key)) + gap

    # PMOS row, upside down under its well tap at y = 0
    row((("xmp1p", "xmp1"), ("xmp2p", "xmp2"), ("xmp3p", "xmp3"), ("xmcmp", "xmcm"), ("xmlop", "xmlo")),
        -1.5, lambda key: unit(key).rail, code=FLIP)

    # large capacitors above, upside down, tabs facing the PMOS row
    for name, key, x in (("xcffp", "xcff", -29.0), ("xc2xp", "xc2x", -87.6)):
        pair(name, key, x, 1.9 + unit(key).pins["top"][1][3], FLIP)

    # resistors
    for name, key, x in (("xr1p", "xr1", -13.9), ("xrabp", "xrab", -30.0), ("xr2bp", "xr2b", -37.0),
                         ("xrzp", "xrz", -42.0), ("xr2p", "xr2", -46.0), ("xrffp", "xrff", -50.0),
                         ("xrbp", "xrb", -55.0)):
        pair(name, key, x, -31)
    put("xrdeg", "xrdeg", 0, -31)
    put("xrbl1", "xrbl1", -72, -31)
    put("xrbl2", "xrbl2", 74, -31)

    # NMOS signal row with the input quad in the middle
    def row_y(key, rail):
        return rail - unit(key).rail

    # The quad's neighbours start at 47.5 um, which leaves it room to grow by
    # 60 % in width from its first size of 2 x 29.1 um.
    n2 = -61.6
    pitch = width("xm1", "free") + 0.56
    quad = 2.5 * pitch + width("xm1", "dummy") / 2
    if quad > 46.5:
        sys.exit(f"layout: the input quad is {2 * quad:.1f} um wide, more than its room")
    for name, slot, role in (("dummy_a", -2.5, "dummy"), ("xm1a1", -1.5, "free"), ("xm1b1", -0.5, "free"),
                             ("xm1b2", 0.5, "free"), ("xm1a2", 1.5, "free"), ("dummy_b", 2.5, "dummy")):
        put(name, "xm1", abs(slot) * pitch, row_y("xm1", n2), role=role, mirror=slot < 0)
    row((("xmn2p", "xmn2"), ("xmn3p", "xmn3"), ("xmlp", "xml")), -47.5,
        lambda key: row_y(key, n2), role_of=lambda key: "free" if key == "xml" else "rail")

    # NMOS tail row
    n1 = -73.8
    put("xmt1", "xmt1", 0, row_y("xmt1", n1))
    pair("xmltp", "xmlt", -44.6, row_y("xmlt", n1))
    put("xmb0", "xmb0", -69.9, row_y("xmb0", n1))

    # small capacitors below, tabs facing the NMOS rows
    for name, key, x in (("xczp", "xcz", -8.0), ("xcabp", "xcab", -41.0), ("xcop", "xco", -68.1),
                         ("xcbp", "xcb", -96.0)):
        pair(name, key, x, -77.0 - unit(key).pins["top"][1][3])

    # supply rails on the taps, and the well over the PMOS row
    rails = {"rail_p": tap_rail(top, "n", -80.5, 80.5, 1.0),
             "rail_n2": tap_rail(top, "p", -84.0, 84.0, n2 + 0.2),
             "rail_n1": tap_rail(top, "p", -74.0, 74.0, n1 + 0.2)}
    well = min(p.box()[1] for name, p in placed.items() if name.startswith(("xmp", "xmcm", "xmlo")))
    rect(top, "nwell", -81.0, well - 0.2, 81.0, 1.4)

    def pin(ref):
        if ref in rails:
            return rails[ref]
        name, terminal = ref.rsplit(".", 1)
        return placed[name].pin(terminal)

    def vert(x, *ends):
        """A third-metal wire at x through pins and past the lanes given as numbers."""
        spans = [(end - 0.3, end + 0.3) for end in ends if not isinstance(end, str)]
        middle = sum(sum(span) / 2 for span in spans) / max(1, len(spans))
        for end in ends:
            if isinstance(end, str):
                name, b = pin(end)
                if name == "m3":
                    # a capacitor's bottom plate, entered by 1 um from its near edge
                    spans.append((b[1], b[1] + 1.0) if b[1] > middle else (b[3] - 1.0, b[3]))
                else:
                    spans.append((b[1], b[3]))
        return up(x, min(s[0] for s in spans), max(s[1] for s in spans))

    def at(ref, offset):
        """x at an offset from the left end of a pin, or from its right end if negative."""
        b = pin(ref)[1]
        return round((b[0] + offset if offset >= 0 else b[2] + offset) * 20) / 20

    def lane(y, x0, x1):
        return across(y, min(x0, x1) - 0.3, max(x0, x1) + 0.3)

    def bar(ref_a, ref_b):
        """Second metal between the facing ends of two equal bars in a row."""
        a, b = pin(ref_a)[1], pin(ref_b)[1]
        return ("m2", (min(a[2], b[2]) - 0.1, a[1], max(a[0], b[0]) + 0.1, a[3]))

    def mid(ref):
        b = pin(ref)[1]
        return round((b[0] + b[2]) * 10) / 20

    # taps on the device rows
    d1, g2, d2 = at("xmp1p.d", 1.7), mid("xmp2p.g"), at("xmp2p.d", -0.5)
    g3, d3, dcm, gcm = at("xmp3p.g", -0.9), at("xmp3p.d", 0.6), at("xmcmp.d", 0.8), at("xmcmp.g", 1.3)
    dlo, glo = at("xmlop.d", -1.7), at("xmlop.g", 2.9)
    if abs(g3 - mid("xrabp.a")) < 1.0:
        g3 = mid("xrabp.a")
    dn2, gn2, gn3, dn3 = at("xmn2p.d", -0.5), at("xmn2p.g", 0.5), at("xmn3p.g", -0.5), at("xmn3p.d", 0.5)
    gl, dl, sl = at("xmlp.g", 0.5), at("xmlp.d", -0.5), mid("xmlp.s")

    # p-side nets, drawn again mirrored for the n side
    sided = [
        ("v1p", ["xmp1p.d", "xmp2p.g", "xr1p.a", "xczp.top", "xcffp.bot"],
         [lane(1.0, -31.0, d1), vert(d1, "xmp1p.d", 1.0, -48.6), vert(g2, "xmp2p.g", 1.0),
          vert(-31.0, 1.0, "xcffp.bot"), lane(-48.6, mid("xr1p.a"), -0.5 * pitch - 2.0),
          vert(mid("xr1p.a"), "xr1p.a", -48.6), vert(-0.5 * pitch - 2.0, -48.6, "xczp.top")]),
        ("fp", ["xmlop.d", "xcffp.top", "xrffp.a", "xmlp.d"],
         [vert(dlo, "xmlop.d", -2.2), lane(-2.2, dlo, -40.0), vert(-40.0, -2.2, "xcffp.top", -48.6),
          lane(-48.6, dl, -40.0), vert(mid("xrffp.a"), "xrffp.a", -48.6), vert(dl, -48.6, "xmlp.d")]),
        ("v2p", ["xmp2p.d", "xr2p.a", "xmn2p.d", "xmn3p.g", "xcabp.top"],
         [vert(d2, "xmp2p.d", -3.4), lane(-3.4, -44.0, d2), vert(-44.0, -3.4, -49.6), lane(-49.6, dn2, -44.0),
          vert(mid("xr2p.a"), "xr2p.a", -49.6),
          vert(dn2, -49.6, "xmn2p.d", "xcabp.top"), lane(-53.0, gn3, dn2), vert(gn3, -53.0, "xmn3p.g")]),
        ("g2p", ["xmn2p.g", "xrzp.a", "xczp.bot"],
         [vert(mid("xrzp.a"), "xrzp.a", -75.9), lane(-52.0, gn2, mid("xrzp.a")), vert(gn2, -52.0, "xmn2p.g"),
          lane(-75.9, mid("xrzp.a"), -4.5), vert(-4.5, -75.9, "xczp.bot")]),
        ("m2p", ["xr2p.b", "xr2bp.a", "xc2xp.top"],
         [vert(mid("xr2p.b"), "xr2p.b", -17.4), vert(mid("xr2bp.a"), "xr2bp.a", -17.4),
          lane(-17.4, -75.0, mid("xr2bp.a")), vert(-75.0, -17.4, "xc2xp.top")]),
        ("g3p", ["xmp3p.g", "xrabp.a", "xcabp.bot"],
         [vert(g3, "xmp3p.g", -12.4), lane(-12.4, mid("xrabp.a"), g3),
          vert(mid("xrabp.a"), -12.4, "xrabp.a", "xcabp.bot")]),
        ("outp", ["xmp3p.d", "xmcmp.d", "xmn3p.d", "xcop.top"],
         [vert(d3, "xmp3p.d", -1.0), vert(dcm, "xmcmp.d", -1.0), lane(-1.0, dn3, d3),
          vert(dn3, -1.0, "xmn3p.d", "xcop.top")]),
        ("sensep", ["xcbp.top"], [vert(-100.0, "xcbp.top", -74.0)]),
        ("bp", ["xrbp.a", "xmlp.g", "xcbp.bot"],
         [vert(mid("xrbp.a"), "xrbp.a", -47.6), lane(-47.6, gl, mid("xrbp.a")), vert(gl, -47.6, "xmlp.g", -75.9),
          lane(-75.9, -89.0, gl), vert(-89.0, -75.9, "xcbp.bot")]),
        ("lsp", ["xmlp.s", "xmltp.d"],
         [vert(sl, "xmlp.s", "xmltp.d"), vert(-30.0, "xmltp.d", -46.6), lane(-46.6, -30.0, -0.7)]),
    ]

    # nets of both sides
    def both(x, ref, *ends):
        return [vert(x, ref, *ends), vert(-x, mirrored(ref.split(".")[0]) + "." + ref.split(".")[1], *ends)]

    shared = [
        ("v1cm", ["xr1p.b", "xr1n.b", "xmp1p.g", "xmp1n.g"],
         [vert(mid("xr1p.b"), "xr1p.b", "xmp1p.g", -12.4), vert(-mid("xr1p.b"), "xr1n.b", "xmp1n.g", -12.4),
          lane(-12.4, mid("xr1p.b"), -mid("xr1p.b"))]),
        ("fcm", ["xmlop.g", "xmlon.g", "xrffp.b", "xrffn.b"],
         both(glo, "xmlop.g", -13.4) + both(mid("xrffp.b"), "xrffp.b", -13.4)
         + [lane(-13.4, mid("xrffp.b"), -mid("xrffp.b"))]),
        ("vcmc", ["xrabp.b", "xrabn.b", "xmcmp.g", "xmcmn.g"],
         both(mid("xrabp.b"), "xrabp.b", -14.4) + both(gcm, "xmcmp.g", -14.4) + [lane(-14.4, gcm, -gcm)]),
        ("v2cm", ["xrzp.b", "xrzn.b", "xr2bp.b", "xr2bn.b", "xc2xp.bot", "xc2xn.bot"],
         both(mid("xrzp.b"), "xrzp.b", -15.4) + both(mid("xr2bp.b"), "xr2bp.b", -15.4)
         + both(-105.0, "xc2xp.bot", -15.4) + [lane(-15.4, -105.0, 105.0)]),
        ("vbl", ["xrbp.b", "xrbn.b", "xrbl1.b", "xrbl2.a"],
         both(mid("xrbp.b"), "xrbp.b", -16.4) + [vert(mid("xrbl1.b"), "xrbl1.b", -16.4),
                                                 vert(mid("xrbl2.a"), "xrbl2.a", -16.4),
                                                 lane(-16.4, mid("xrbl1.b"), mid("xrbl2.a"))]),
        ("tail1", ["xm1a1.s", "xm1b1.s", "xm1b2.s", "xm1a2.s", "xmt1.d"],
         [bar("xm1a1.s", "xm1b1.s"), bar("xm1b1.s", "xm1b2.s"), bar("xm1b2.s", "xm1a2.s"),
          vert(-pitch, "xm1a1.s", "xmt1.d"), vert(pitch, "xm1a2.s", "xmt1.d")]),
        ("ibias", ["xmb0.g", "xmb0.d", "xmt1.g", "xmltp.g", "xmltn.g"],
         [bar("xmb0.g", "xmltp.g"), bar("xmltp.g", "xmt1.g"), bar("xmt1.g", "xmltn.g"),
          vert(mid("xmb0.g"), "xmb0.g", "xmb0.d")]),
        ("vgp", ["xm1a1.g", "xm1a2.g"],
         [vert(-1.5 * pitch - 3.5, "xm1a1.g", -47.6), vert(1.5 * pitch + 3.5, "xm1a2.g", -47.6),
          lane(-47.6, -1.5 * pitch - 3.5, 1.5 * pitch + 3.5)]),
        ("vgn", ["xm1b1.g", "xm1b2.g"], [bar("xm1b1.g", "xm1b2.g")]),
        ("v1p", ["xm1b1.d", "xm1b2.d"], [bar("xm1b1.d", "xm1b2.d")]),
        ("v1n", ["xm1a1.d", "xm1a2.d"],
         [vert(-1.5 * pitch, "xm1a1.d", -49.6), vert(1.5 * pitch, "xm1a2.d", -48.6, -49.6),
          lane(-49.6, -1.5 * pitch, 1.5 * pitch)]),
        ("lsp", ["xrdeg.a"], [vert(-0.7, -46.6, "xrdeg.a")]),
        ("lsn", ["xrdeg.b"], [vert(0.7, -46.6, "xrdeg.b")]),
        ("vdd", ["rail_p", "xrbl1.a"], [vert(mid("xrbl1.a"), "xrbl1.a", "rail_p")]),
        ("vss", ["rail_n2", "rail_n1", "xcop.bot", "xcon.bot", "xrbl2.b"],
         both(-73.0, "xcop.bot", "rail_n2", "rail_n1") + [vert(mid("xrbl2.b"), "xrbl2.b", "rail_n2")]),
    ]

    def flipped(segment):
        name, b = segment
        return name, (-b[2], b[1], -b[0], b[3])

    nets = {}
    for net, refs, segments in sided:
        for side, names, shapes in ((net, refs, segments),
                                    (mirrored(net), [mirrored(r.split(".")[0]) + "." + r.split(".")[1] for r in refs],
                                     [flipped(s) for s in segments])):
            entry = nets.setdefault(side, ([], []))
            entry[0].extend(names)
            entry[1].extend(shapes)
    for net, refs, segments in shared:
        entry = nets.setdefault(net, ([], []))
        entry[0].extend(refs)
        entry[1].extend(segments)

    for net, (refs, segments) in nets.items():
        connect(top, [pin(ref) for ref in refs], segments)

    # port labels
    for net, (name, b) in (("vdd", rails["rail_p"]), ("vss", rails["rail_n2"])):
        label(top, net, name, b)
    for net in ("vgp", "vgn", "outp", "outn", "sensep", "sensen", "vcmc", "ibias"):
        label(top, net, *nets[net][1][-1 if net in ("outp", "outn") else 0])
    return top, placed


if __name__ == "__main__":
    print("layout: drawing saddle_ota", flush=True)
    top, placed = build()
    top.write(GDS)
    width, height = top.dbbox().width(), top.dbbox().height()
    print(f"layout: wrote {os.path.relpath(GDS, ROOT)}, {width:.1f} x {height:.1f} um")
