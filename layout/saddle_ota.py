"""saddle_ota layout"""

import os
import sys

import klayout.db as db

from primitives import (BUILD, ROOT, Placed, across, cap_call, cap_unit, connect, label, ly, mos_call,
                        mos_unit, place, rect, res_call, res_unit, tap_rail, up)
import primitives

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
    "xrab": (0.35, 107, 4),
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
    "xcbl": (15.5, 15.5, 1, 1),
}

GDS = os.path.join(BUILD, "saddle_ota.gds")
PIN_LENGTH = 2.0

CALLS = {key: mos_call(f"{kind}fet_01v8_lvt", width, length, fingers)
         for key, (kind, width, length, fingers) in MOS.items()}
CALLS.update({key: res_call(*size) for key, size in RES.items()})
CALLS.update({key: cap_call(*size) for key, size in CAP.items()})


# floorplan

R0, FLIP = db.DTrans.R0, db.DTrans.M0
MIRROR = db.DTrans(db.DTrans.M90)


def mirrored(name):
    """The n-side name of a p-side device or net."""
    if name.endswith("p"):
        return name[:-1] + "n"
    return name


def build():
    devices = primitives.generate(CALLS)
    top = ly.create_cell("saddle_ota")
    units = {}
    placed = {}

    def unit(key, role="rail"):
        if (key, role) not in units:
            if key in MOS:
                units[(key, role)] = mos_unit(devices[key], key, role, MOS[key][2], MOS[key][3])
            elif key in RES:
                units[(key, role)] = res_unit(devices[key], key, RES[key][2])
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
    for name, key, x in (("xr1p", "xr1", -13.9), ("xrabp", "xrab", -28.4), ("xr2bp", "xr2b", -37.0),
                         ("xrzp", "xrz", -42.0), ("xr2p", "xr2", -46.0), ("xrffp", "xrff", -50.0),
                         ("xrbp", "xrb", -55.0)):
        pair(name, key, x, -31)
    put("xrdeg", "xrdeg", 0, -31)
    put("xrbl1", "xrbl1", -72, -31)
    put("xrbl2", "xrbl2", 74, -31)

    # vbl's capacitor left of the divider, tab up on the vbl lane, clear of the outp pin lane
    put("xcbl", "xcbl", -100.0, -16.1 - unit("xcbl").pins["top"][1][3])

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

    def pad(ref):
        """Second metal widened round a narrow resistor head, so the wire's via fits."""
        b = pin(ref)[1]
        return ("m2", (min(b[0], mid(ref) - 0.3), b[1], max(b[2], mid(ref) + 0.3), b[3]))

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

    # vbl's capacitor reaches vss down its right edge to the tap rail's row
    rail = pin("rail_n2")[1]
    cbl_drop = round((pin("xcbl.bot")[1][2] - 0.8) * 20) / 20
    cbl_rail = (cbl_drop - 0.6, rail[1], rail[0] + 0.5, rail[3])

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
          vert(mid("xrabp.a"), -12.4, "xrabp.a", "xcabp.bot"), pad("xrabp.a")]),
        ("outp", ["xmp3p.d", "xmcmp.d", "xmn3p.d", "xcop.top"],
         [vert(d3, "xmp3p.d", -1.0), vert(dcm, "xmcmp.d", -1.0), lane(-1.0, dn3, d3),
          vert(dn3, -1.0, "xmn3p.d", "xcop.top")]),
        ("sensep", ["xcbp.top"], [vert(-100.0, "xcbp.top", -74.0)]),
        ("bp", ["xrbp.a", "xmlp.g", "xcbp.bot"],
         [vert(mid("xrbp.a"), "xrbp.a", -47.6), lane(-47.6, gl, mid("xrbp.a")), vert(gl, -47.6, "xmlp.g", -75.9),
          lane(-75.9, -89.0, gl), vert(-89.0, -75.9, "xcbp.bot")]),
        ("lsp", ["xmlp.s", "xmltp.d"],
         [vert(sl, "xmlp.s", "xmltp.d"), vert(-31.0, "xmltp.d", -46.6), lane(-46.6, -31.0, -0.7)]),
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
         both(mid("xrabp.b"), "xrabp.b", -14.4) + both(gcm, "xmcmp.g", -14.4) + [lane(-14.4, gcm, -gcm)]
         + [pad("xrabp.b"), pad("xrabn.b")]),
        ("v2cm", ["xrzp.b", "xrzn.b", "xr2bp.b", "xr2bn.b", "xc2xp.bot", "xc2xn.bot"],
         both(mid("xrzp.b"), "xrzp.b", -15.4) + both(mid("xr2bp.b"), "xr2bp.b", -15.4)
         + both(-105.0, "xc2xp.bot", -15.4) + [lane(-15.4, -105.0, 105.0)]),
        ("vbl", ["xrbp.b", "xrbn.b", "xrbl1.b", "xrbl2.a", "xcbl.top"],
         both(mid("xrbp.b"), "xrbp.b", -16.4) + [vert(mid("xrbl1.b"), "xrbl1.b", -16.4),
                                                 vert(mid("xrbl2.a"), "xrbl2.a", -16.4),
                                                 lane(-16.4, mid("xcbl.top"), mid("xrbl2.a"))]),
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
        ("vss", ["rail_n2", "rail_n1", "xcop.bot", "xcon.bot", "xrbl2.b", "xcbl.bot"],
         both(-73.0, "xcop.bot", "rail_n2", "rail_n1") + [vert(mid("xrbl2.b"), "xrbl2.b", "rail_n2")]
         + [vert(cbl_drop, "xcbl.bot", cbl_rail[1]), ("m1", cbl_rail)]),
    ]

    # edge pins on the bottom
    # vgp drops from its lane over the quad, because vgn's bar fills the middle
    # of the gate row. Its stub and lane mirror vgn's, to keep the capacitance
    # that the two inputs gain equal.
    bottom = min(device.box()[1] for device in placed.values())
    stub_x, lane_y, column_x = 2.0, -63.0, 20.0
    edge_x = {"vcmc": mid("xrabp.b"), "vgp": -column_x, "vgn": column_x, "ibias": -mid("xrabp.b")}
    edge = [
        ("vgp", [], [vert(-stub_x, -47.6, lane_y), lane(lane_y, -stub_x, -column_x),
                     up(-column_x, bottom, lane_y + 0.3)]),
        ("vgn", ["xm1b2.g"], [vert(stub_x, "xm1b2.g", lane_y), lane(lane_y, stub_x, column_x),
                              up(column_x, bottom, lane_y + 0.3)]),
        ("vcmc", ["xrabp.b"], [up(edge_x["vcmc"], bottom, pin("xrabp.b")[1][3])]),
        ("ibias", ["xmltn.g"], [up(edge_x["ibias"], bottom, pin("xmltn.g")[1][3])]),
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
    for net, refs, segments in shared + edge:
        entry = nets.setdefault(net, ([], []))
        entry[0].extend(refs)
        entry[1].extend(segments)

    for net, (refs, segments) in nets.items():
        connect(top, [pin(ref) for ref in refs], segments)

    # side pins
    # The outputs, their sense inputs and the rails reach both sides, where
    # the top joins them, each side a mirror of the other.
    left, right = top.dbbox().left, top.dbbox().right
    side = {"outp": (-39.45, -59.0), "sensep": (-75.95, -100.0)}
    sides = []
    for net, (y, x) in side.items():
        sides.append((net, [across(y, left, x + 0.3)], (left, y - 0.3, left + PIN_LENGTH / 2, y + 0.3)))
        sides.append((mirrored(net), [across(y, -x - 0.3, right)], (right - PIN_LENGTH / 2, y - 0.3, right, y + 0.3)))
    for net, rail in (("vdd", "rail_p"), ("vss", "rail_n2")):
        _, (x0, y0, x1, y1) = rails[rail]
        sides.append((net, [("m1", (left, y0, x0, y1)), ("m1", (x1, y0, right, y1))], None))
    for net, segments, _ in sides:
        connect(top, [(name, b) for name, b in nets[net][1]], segments)

    # port labels
    for net, (name, b) in (("vdd", rails["rail_p"]), ("vss", rails["rail_n2"])):
        label(top, net, name, (left, b[1], right, b[3]))
    for net, segments, b in sides:
        if b:
            label(top, net, "m4", b)
    for net, x in edge_x.items():
        label(top, net, "m3", (x - 0.3, bottom, x + 0.3, bottom + PIN_LENGTH))
    return top, placed


if __name__ == "__main__":
    print("layout: drawing saddle_ota", flush=True)
    top, placed = build()
    top.write(GDS)
    width, height = top.dbbox().width(), top.dbbox().height()
    print(f"layout: wrote {os.path.relpath(GDS, ROOT)}, {width:.1f} x {height:.1f} um")
