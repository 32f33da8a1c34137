"""saddle_cmfb layout"""

import os
import sys

import klayout.db as db

from primitives import (BUILD, ROOT, across, cap_call, cap_unit, connect, label, ly, mos_call, mos_unit,
                        place, read_schematic, rect, res_call, res_unit, shorts, tap_rail, up)
import primitives

SCHEMATIC = os.path.join(ROOT, "spice", "saddle_cmfb.spice")
GDS = os.path.join(BUILD, "saddle_cmfb.gds")
CELL = "saddle_cmfb"

# floorplan by device name
# Sizes and nets come from the schematic. The sense resistors are cut into
# strips that alternate between the two in one row, and the pair's units sit
# in common centroid with xm3 in the middle, where its gate and drain bars
# join without a lane.
SENSE = ("xr1", "xr2")
STRIPS = 6
CAPS = ("xc1", "xc2")
PAIR = ("xm3", "xm4")
PAIR_ROW = "BAAB"
NMOS = ("xm1", "xm2", "xm9")
# The load sources sit outside the diodes, their reference in the middle.
PMOS = ("xm11", "xm5", "xm10", "xm6", "xm12")

# bus lanes from the bottom
# Nets that only the transistors reach come first, the load reference lowest, and sense
# goes on top, which keeps the drops of both short. The left pins need outn,
# outp, vcmc and ibias on adjacent lanes.
BUS = ("pb", "mirror", "tail", "vocm", "outn", "outp", "vcmc", "ibias", "vss", "sense")
LEFT_PINS = ("outn", "outp", "vcmc", "ibias")

PITCH = 1.3
WIRE = 0.6
DROP = 0.4
SPACE = 0.35
PIN_HEIGHT = 2.0
STRIP_PITCH = 1.89


def reach(x, start, lane, width=DROP):
    """A third-metal wire from start to a lane, running on past its centre by half a lane."""
    end = lane + WIRE / 2 if lane > start else lane - WIRE / 2
    return up(x, start, end, width)


class Columns:
    """Third-metal boxes drawn so far, for finding room for the next vertical wire."""

    def __init__(self):
        self.boxes = []

    def add(self, net, b):
        self.boxes.append((net, b))

    def clear(self, net, b):
        for other, o in self.boxes:
            touching = b[0] < o[2] and b[2] > o[0] and b[1] < o[3] and b[3] > o[1]
            if other == net and touching:
                continue
            if (b[0] < o[2] + SPACE and b[2] > o[0] - SPACE and b[1] < o[3] + SPACE and b[3] > o[1] - SPACE):
                return False
        return True

    def choose(self, net, low, high, preferred, start, lane, what):
        """The x nearest preferred in [low, high] where a drop from start to lane fits."""
        for step in range(int((high - low) / 0.05) + 2):
            for x in (preferred + step * 0.05, preferred - step * 0.05):
                x = round(x * 20) / 20
                if low - 1e-6 <= x <= high + 1e-6 and self.clear(net, reach(x, start, lane)[1]):
                    return x
        sys.exit(f"layout: no room for the {net} wire of {what} between {low:.2f} and {high:.2f} um")


def between(trans, x0, x1):
    """Centres for a drop between two x of a unit, after its transformation."""
    a, b = (trans * db.DPoint(x0, 0)).x, (trans * db.DPoint(x1, 0)).x
    return min(a, b) + DROP / 2, max(a, b) - DROP / 2


def build():
    schematic = read_schematic(SCHEMATIC, CELL)
    placed_names = set()

    def device(name, kind):
        if name not in schematic:
            sys.exit(f"layout: {name} is not in the schematic")
        nodes, model, size = schematic[name]
        if not model.startswith(kind):
            sys.exit(f"layout: {name} is a {model}, where the floorplan has a {kind}")
        placed_names.add(name)
        return schematic[name]

    # collect the generator calls
    calls = {}
    for name in SENSE:
        nodes, model, size = device(name, "res_high_po")
        if size["w"] not in (0.35, 1.41, 2.85):
            sys.exit(f"layout: {name} has a width of {size['w']:g} um, which the generator has no cell for")
        calls[name] = res_call(size["w"], size["l"] / STRIPS, 1)
    calls["dummy"] = calls[SENSE[0]]
    for name in CAPS:
        nodes, model, size = device(name, "cap_mim_m3_1")
        calls[name] = cap_call(size["w"], size["l"])
    for name in PAIR:
        nodes, model, size = device(name, "nfet")
        units = PAIR_ROW.count("AB"[PAIR.index(name)])
        if int(size.get("nf", 1)) != units:
            sys.exit(f"layout: {name} has nf={size.get('nf', 1):g}, but the pair row holds {units} units of it")
        calls[name] = mos_call(model, size["w"] / units, size["l"], 1)
    for name, kind in [(n, "nfet") for n in NMOS] + [(n, "pfet") for n in PMOS]:
        nodes, model, size = device(name, kind)
        calls[name] = mos_call(model, size["w"], size["l"], int(size.get("nf", 1)))

    # refuse devices with no place or the wrong body
    missing = sorted(set(schematic) - placed_names)
    if missing:
        sys.exit(f"layout: no place for {', '.join(missing)}")
    for name in PAIR + NMOS + PMOS:
        nodes, model = schematic[name][:2]
        body = {"n": "vss", "p": "vdd"}[model[0]]
        if nodes[3] != body:
            sys.exit(f"layout: {name} must have its body on {body}")
    for name in SENSE:
        if schematic[name][0][2] != "vss":
            sys.exit(f"layout: {name} must have its body on vss")
    devices = primitives.generate(calls, os.path.join(BUILD, CELL))

    top = ly.create_cell(CELL)
    nets = {}
    columns = Columns()

    def attach(net, pin):
        nets.setdefault(net, ([], []))[0].append(pin)

    def wire(net, *segments):
        nets.setdefault(net, ([], []))[1].extend(segments)
        for name, b in segments:
            if name == "m3":
                columns.add(net, b)

    def put(unit, x, y, code=db.DTrans.R0):
        trans = db.DTrans(code, db.DVector(x, y))
        place(top, unit, trans)
        return trans

    def moved(trans, b):
        box = trans * db.DBox(*b)
        return (box.left, box.bottom, box.right, box.top)

    # set up the transistor rows
    rail_top = 3.6
    units = {}

    def mos(name, role):
        nodes, model, size = schematic[name]
        if (name, role) not in units:
            fingers = 1 if name in PAIR else int(size.get("nf", 1))
            units[(name, role)] = mos_unit(devices[name], f"cmfb_{name}", role, size["l"], fingers)
        return units[(name, role)]

    row = []

    def row_put(name, unit, x, nodes, rail=rail_top):
        box = unit.cell.dbbox()
        trans = put(unit, x - box.left, rail + 0.2 - unit.rail)
        row.append((name, unit, trans, nodes))
        return x + box.width()

    # place the NMOS devices, sources on the rail where the schematic has vss
    x = 5.0
    for name in NMOS:
        nodes = schematic[name][0]
        x = row_put(name, mos(name, "rail" if nodes[2] == "vss" else "free"), x, nodes) + 1.0

    # place the pair between two dummies
    x += 0.5
    pitch = max(mos(name, "free").cell.dbbox().width() for name in PAIR) + 0.56
    dummy = mos(PAIR[0], "dummy")
    slots = ["dummy"] + [PAIR["AB".index(letter)] for letter in PAIR_ROW] + ["dummy"]
    for name in slots:
        centre = x + pitch / 2
        if name == "dummy":
            row.append(("dummy", dummy, put(dummy, centre, rail_top + 0.2 - dummy.rail), None))
        else:
            unit = mos(name, "free")
            row_put(name, unit, centre - unit.cell.dbbox().width() / 2, schematic[name][0])
        x += pitch
    nmos_end = x - (pitch - dummy.cell.dbbox().width()) / 2
    rails = [("vss", tap_rail(top, "p", 3.3, nmos_end + 0.5, rail_top))]

    # place the PMOS row in its well, sources on the well tap
    # The row is raised to end level with the pair, which keeps the drops of
    # mirror and vcmc short.
    nmos_top = max((trans * unit.cell.dbbox()).top for _, unit, trans, _ in row)
    well_left = nmos_end + 1.8
    x = well_left + 1.0
    pmos = [(name, mos(name, "rail" if schematic[name][0][2] == "vdd" else "free")) for name in PMOS]
    pmos_rail = nmos_top - 0.2 - max(unit.cell.dbbox().top - unit.rail for _, unit in pmos)
    for name, unit in pmos:
        x = row_put(name, unit, x, schematic[name][0], pmos_rail) + 0.6
    well_right = x + 0.4
    vocm_x = round((well_right + 1.5) * 20) / 20
    rails.append(("vdd", tap_rail(top, "n", well_left + 0.4, well_right - 0.4, pmos_rail)))
    rect(top, "nwell", well_left, pmos_rail - 1.6, well_right, nmos_top + 0.4)
    for net, b in rails:
        attach(net, b)
    lower_top = nmos_top + 0.4

    # lay out the bus
    bus_bottom = lower_top + 1.2
    lane_y = {net: bus_bottom + i * PITCH for i, net in enumerate(BUS)}
    bus_top = lane_y[BUS[-1]]
    bus_reach = {}

    def drop(net, x, start, width=DROP):
        if net not in lane_y:
            sys.exit(f"layout: {net} has no bus lane")
        wire(net, reach(x, start, lane_y[net], width))
        bus_reach.setdefault(net, []).append(x)

    # run the bottom pins up to the rails and lanes
    # The vss wire goes on through its rail to the bus, where the dummy
    # strips of the resistor row reach it.
    vss_x = 3.8
    vdd_x = round((well_left + 0.9) * 20) / 20
    bottom_pins = {"vss": vss_x, "vocm": vocm_x, "vdd": vdd_x}
    drop("vss", vss_x, 0.0, WIRE)
    drop("vocm", vocm_x, 0.0, WIRE)
    wire("vdd", up(vdd_x, 0.0, pmos_rail, WIRE))

    # split both chains into strips with both ends at the bottom
    res_bottom = bus_top + 3.8
    ends = {}
    shared = set(schematic[SENSE[0]][0][:2]) & set(schematic[SENSE[1]][0][:2])
    if len(shared) != 1:
        sys.exit(f"layout: {SENSE[0]} and {SENSE[1]} share no single node")
    shared = shared.pop()
    if STRIPS % 2:
        sys.exit("layout: an odd number of strips leaves a resistor's ends on opposite sides of the row")
    for name in SENSE:
        outer = next(n for n in schematic[name][0][:2] if n != shared)
        chain = [outer] + [f"{name}_{k}" for k in range(1, STRIPS)] + [shared]
        for k in range(STRIPS):
            low, high = chain[k], chain[k + 1]
            ends[(name, k)] = (low, high) if k % 2 == 0 else (high, low)

    # place the strips alternating between two dummies, shared ends near the capacitors
    order = ["dummy"] + [(name, k) for k in range(STRIPS) for name in SENSE] + ["dummy"]
    strip = res_unit(devices["dummy"], "cmfb_strip", 1)
    res_x0 = 5.5
    heads = {}
    for position, entry in enumerate(order):
        x = res_x0 + position * STRIP_PITCH
        trans = put(strip, x, res_bottom - strip.cell.dbbox().bottom)
        a, b = moved(trans, strip.pins["a"][1]), moved(trans, strip.pins["b"][1])
        if entry == "dummy":
            # tie both ends to vss, so the dummy neither floats nor counts in LVS
            attach("vss", ("m2", a))
            attach("vss", ("m2", b))
            drop("vss", x, b[3])
            continue
        bottom_net, top_net = ends[entry]
        attach(bottom_net, ("m2", a))
        attach(top_net, ("m2", b))
        heads.setdefault((bottom_net, "bottom"), []).append((x, a))
        heads.setdefault((top_net, "top"), []).append((x, b))
    res_top = res_bottom + strip.cell.dbbox().height()
    res_x1 = res_x0 + (len(order) - 1) * STRIP_PITCH

    # drop the chain ends to the bus and join the strips on lanes of their own
    levels = {"top": [], "bottom": []}
    for (net, where), found in sorted(heads.items()):
        if net in lane_y:
            if where == "top":
                sys.exit(f"layout: {net} reaches the top of the resistor row")
            for x, b in found:
                drop(net, x, b[3])
            continue
        if len(found) != 2:
            sys.exit(f"layout: joint {net} has {len(found)} heads")
        span = (min(x for x, b in found), max(x for x, b in found))
        lanes = levels[where]
        level = next((i for i, used in enumerate(lanes)
                      if all(span[0] > u[1] + 0.5 or span[1] < u[0] - 0.5 for u in used)), None)
        if level is None:
            lanes.append([])
            level = len(lanes) - 1
        lanes[level].append(span)
        y = res_top + 1.5 + level * PITCH if where == "top" else res_bottom - 1.5 - level * PITCH
        for x, b in found:
            wire(net, reach(x, b[1] if where == "top" else b[3], y))
        wire(net, across(y, span[0] - 0.3, span[1] + 0.3, WIRE))
    if len(levels["bottom"]) > 2:
        sys.exit("layout: the lower joints need more lanes than the room above the bus")

    # merge the implant and resistor markers over the row
    # The separately placed strips would leave them a hair apart.
    for marker in ((86, 20), (94, 20)):
        index = ly.layer(*marker)
        drawn = db.Region(top.begin_shapes_rec(index))
        inside = drawn & db.Region(primitives.box(res_x0 - 1.0, res_bottom - 1.0, res_x1 + 1.0, res_top + 1.0))
        if not inside.is_empty():
            top.shapes(index).insert(inside.bbox())

    # place the capacitors side by side, tabs down to the bus
    # The second is turned round, so both bottom-plate drops meet between them.
    # 4.5 um from the row leaves room under the first plate for the pair's
    # drops, whichever of its gates carries sense.
    cap_drops = []
    x = res_x1 + 4.5
    for index, name in enumerate(CAPS):
        unit = cap_unit(devices[name], f"cmfb_{name}")
        tab, plate = unit.pins["top"][1], unit.pins["bot"][1]
        code = db.DTrans.M0 if index == 0 else db.DTrans.R180
        y = bus_top + WIRE / 2 + 1.5 + tab[3]
        trans = put(unit, x - plate[0] if index == 0 else x + plate[2], y, code)
        top_net, bottom_net = schematic[name][0][:2]
        tab_at, plate_at = moved(trans, tab), moved(trans, plate)
        attach(top_net, ("m4", tab_at))
        attach(bottom_net, ("m3", plate_at))
        columns.add(bottom_net, plate_at)

        # drop the bottom plate beside the tab, the tab from its far end
        low, high = between(trans, tab[2] + 0.55, plate[2] - 0.2)
        cap_drops.append((bottom_net, low, high, (low + high) / 2, plate_at[1] + 1.0, name))
        low, high = between(trans, tab[0] + 0.2, tab[2] - 0.2)
        cap_drops.append((top_net, low, high, (trans * db.DPoint(tab[0] + 0.5, 0)).x, tab_at[3], name))
        x += plate[2] - plate[0] + 2.0

    # drop each run of equal transistor bars to the bus
    # Bars of one net side by side in the row are joined in second metal, and
    # two bars of one net in one device share the drop that crosses both.
    runs = []
    previous = {}
    for name, unit, trans, nodes in row:
        if nodes is None:
            previous = {}
            continue
        box = trans * unit.cell.dbbox()
        terminals = [t for t in ("g", "s", "d") if t in unit.pins]
        here = {}
        for index, terminal in enumerate(terminals):
            net = nodes[{"d": 0, "g": 1, "s": 2}[terminal]]
            bar = moved(trans, unit.pins[terminal][1])
            attach(net, ("m2", bar))
            last = previous.get(terminal)
            stacked = next((run for run in here.values() if run["net"] == net), None)
            if stacked:
                stacked.update(start=min(stacked["start"], bar[1]), low=max(stacked["low"], box.left + 0.3),
                               high=min(stacked["high"], box.right - 0.3), stacked=True)
                here[terminal] = stacked
            elif last and last["net"] == net and abs(last["bar"][1] - bar[1]) < 1e-3:
                wire(net, ("m2", (last["bar"][2] - 0.1, bar[1], bar[0] + 0.1, bar[3])))
                last.update(bar=bar, units=last["units"] + 1)
                if not last["stacked"]:
                    last["high"] = box.right - 0.3
                here[terminal] = last
            else:
                here[terminal] = {"net": net, "bar": bar, "start": bar[1], "low": box.left + 0.3,
                                  "high": box.right - 0.3, "name": name, "units": 1, "stacked": False,
                                  "share": index / max(1, len(terminals) - 1)}
                runs.append(here[terminal])
        previous = here
    for run in runs:
        net, low, high = run["net"], run["low"], run["high"]
        if net not in lane_y:
            sys.exit(f"layout: {net} has no bus lane")
        preferred = (low + high) / 2 if run["units"] > 1 or run["stacked"] else low + (high - low) * run["share"]
        drop(net, columns.choose(net, low, high, preferred, run["start"], lane_y[net], run["name"]), run["start"])

    # drop the capacitor plates to the bus
    for net, low, high, preferred, start, name in cap_drops:
        if net not in lane_y:
            sys.exit(f"layout: {net} has no bus lane")
        drop(net, columns.choose(net, low, high, preferred, start, lane_y[net], name), start)

    # draw the lanes, the left pins out to the edge
    for net in LEFT_PINS:
        if net not in bus_reach:
            sys.exit(f"layout: nothing reaches the {net} pin")
    for net, xs in bus_reach.items():
        x0 = 0.0 if net in LEFT_PINS else min(xs) - 0.3
        if net not in LEFT_PINS and x0 < 3.0:
            sys.exit(f"layout: the {net} lane reaches the left pins")
        wire(net, across(lane_y[net], x0, max(xs) + 0.3, WIRE))

    # draw every net and check it
    for net, (pins, segments) in nets.items():
        connect(top, pins, segments)
    shorts(nets)

    # label the ports
    for net in LEFT_PINS:
        label(top, net, "m4", (0.0, lane_y[net] - WIRE / 2, 1.0, lane_y[net] + WIRE / 2))
    for net, x in bottom_pins.items():
        label(top, net, "m3", (x - WIRE / 2, 0.0, x + WIRE / 2, PIN_HEIGHT))
    return top


if __name__ == "__main__":
    print(f"layout: drawing {CELL}", flush=True)
    top = build()
    top.write(GDS)
    box = top.dbbox()
    print(f"layout: wrote {os.path.relpath(GDS, ROOT)}, {box.width():.1f} x {box.height():.1f} um")
