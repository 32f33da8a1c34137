"""saddle_bias layout"""

import math
import os
import sys

import klayout.db as db

from primitives import (BUILD, ROOT, across, connect, label, ly, mos_call, mos_unit, place, read_schematic,
                        rect, res_call, res_unit, shorts, tap_rail, up)
import primitives

SCHEMATIC = os.path.join(ROOT, "spice", "saddle_bias.spice")
GDS = os.path.join(BUILD, "saddle_bias.gds")
CELL = "saddle_bias"

# floorplan by device name; sizes and nets come from the schematic
# Groups run left to right on one tap rail each side of the well edge. The
# 1:4 pair is a common-centroid row, and the mirror row puts both halves of
# ibota and the diode pair symmetric about xm6, both rows between dummies.
GROUPS = (
    ("n", ("xr1",)),
    ("n", ("dummy", "xm2a", "xm2b", "xm1", "xm2c", "xm2d", "dummy")),
    ("n", ("xm9", "xm8")),
    ("p", ("xm7",)),
    ("p", ("dummy", "xm5a", "xm3", "xm6", "xm4", "xm5b", "dummy")),
)
# each dummy copies the size of the named device of its row
DUMMY_OF = {1: "xm1", 4: "xm3"}
BODY = {"n": "vss", "p": "vdd"}

# bus lanes above the devices, from the bottom, the top pins' nets last
BUS = ("vss", "vdd", "nres", "start", "nbias", "pbias", "ibota", "ibcmfb")
TOP_PINS = ("ibota", "ibcmfb")
BOTTOM_PINS = ("vss", "vdd")

PITCH = 1.3
WIRE = 0.6
DROP = 0.4
PIN_LENGTH = 2.0
RAIL_TOP = 1.6
ROW_GAP = 0.56
GROUP_GAP = 2.0
WELL_GAP = 6.0
MAX_HEIGHT = 34.0


def snap(x):
    return round(x * 20) / 20


def build():
    schematic = read_schematic(SCHEMATIC, CELL)
    for name, (nodes, kind, size) in schematic.items():
        if not (kind.startswith(("nfet_01v8", "pfet_01v8")) or kind == "res_high_po"):
            sys.exit(f"layout: {name} is a {kind}, which this script cannot draw")

    # generator calls, one per device and one per row of dummies
    calls = {}
    entries = []
    for index, (kind, names) in enumerate(GROUPS):
        for name in names:
            key = f"dummy{index}" if name == "dummy" else name
            sized = DUMMY_OF.get(index) if name == "dummy" else name
            if sized not in schematic:
                sys.exit(f"layout: {sized} is not in the schematic")
            nodes, model, size = schematic[sized]
            if model == "res_high_po":
                if kind != "n":
                    sys.exit(f"layout: {name} is a resistor in the well")
                calls[key] = res_call(size["w"], size["l"], 1)
            else:
                if model[0] != kind:
                    sys.exit(f"layout: {name} is a {model}, but its place is in the {kind}MOS run")
                calls[key] = mos_call(model, size["w"], size["l"], int(size.get("nf", 1)))
            entries.append((index, key, name))
    placed_names = {name for index, key, name in entries if name != "dummy"}
    missing = sorted(set(schematic) - placed_names)
    if missing:
        sys.exit(f"layout: no place for {', '.join(missing)}")
    devices = primitives.generate(calls, os.path.join(BUILD, CELL))

    # units, with the terminal order that each one's bars follow
    units, terminals = {}, {}
    for index, key, name in entries:
        if key in units:
            continue
        if name == "dummy":
            nodes, model, size = schematic[DUMMY_OF[index]]
            units[key] = mos_unit(devices[key], f"bias_{key}", "dummy", size["l"], int(size.get("nf", 1)))
            terminals[key] = {}
            continue
        nodes, model, size = schematic[name]
        if model == "res_high_po":
            if nodes[2] != BODY["n"]:
                sys.exit(f"layout: {name} must have its body on {BODY['n']}")
            units[key] = res_unit(devices[key], f"bias_{key}", 1)
            terminals[key] = {"a": nodes[0], "b": nodes[1]}
            continue
        body = BODY[model[0]]
        if nodes[3] != body:
            sys.exit(f"layout: {name} must have its body on {body}")
        drain, gate, source = nodes[:3]

        # A source on the body net goes down to the tap rail in first metal.
        if drain == body and source != body:
            drain, source = source, drain
        role = "rail" if source == body else "free"
        if role == "free" and size["w"] / size.get("nf", 1) < 1.2:
            sys.exit(f"layout: {name} is {size['w']:g} um wide, too narrow for both drain and source bars")
        units[key] = mos_unit(devices[key], f"bias_{key}", role, size["l"], int(size.get("nf", 1)))
        terminals[key] = {"d": drain, "g": gate} if role == "rail" else {"d": drain, "g": gate, "s": source}

    top = ly.create_cell(CELL)
    nets = {}

    def attach(net, pin):
        nets.setdefault(net, ([], []))[0].append(pin)

    def wire(net, *segments):
        nets.setdefault(net, ([], []))[1].extend(segments)

    # place the groups left to right, each at the pitch of its widest unit

    # The resistor lies on its side, because its body is longer than the
    # block is tall, and a body split into segments would add the kit's head
    # resistance once for each.
    turned = db.DTrans(db.DTrans.R90)
    placed = []
    runs, spans = [], []
    x = 1.0
    for index, (kind, names) in enumerate(GROUPS):
        if runs and runs[-1][0] != kind:
            x += WELL_GAP - GROUP_GAP
        keys = [key for i, key, name in entries if i == index]
        boxes = [(units[key].cell.dbbox() if units[key].rail is not None else turned * units[key].cell.dbbox())
                 for key in keys]
        pitch = max(box.width() for box in boxes) + ROW_GAP
        for position, (key, box) in enumerate(zip(keys, boxes)):
            unit = units[key]
            centre = x + pitch / 2 + position * pitch
            if unit.rail is None:
                trans = db.DTrans(db.DTrans.R90, db.DVector(centre - box.center().x, RAIL_TOP + 1.0 - box.bottom))
            else:
                trans = db.DTrans(db.DVector(centre - box.center().x, RAIL_TOP + 0.2 - unit.rail))
            placed.append((key, place(top, unit, trans)))
        x += len(keys) * pitch - ROW_GAP + GROUP_GAP
        edges = [device.box() for key, device in placed[-len(keys):]]
        spans.append((min(e[0] for e in edges), max(e[2] for e in edges)))
        if runs and runs[-1][0] == kind:
            runs[-1][2] = spans[-1][1]
        else:
            runs.append([kind, *spans[-1]])
    if len(runs) != 2 or runs[0][0] != "n":
        sys.exit("layout: the floorplan must have one NMOS run followed by one PMOS run")

    # substrate tap under the NMOS run, well and well tap under the PMOS run
    boundary = (runs[0][2] + runs[1][1]) / 2
    right_edge = runs[1][2] + 2.0
    rails = {"vss": tap_rail(top, "p", 0.0, boundary - 1.0, RAIL_TOP),
             "vdd": tap_rail(top, "n", boundary + 0.9, right_edge - 0.4, RAIL_TOP)}
    well_top = max(p.box()[3] for k, p in placed if p.box()[0] > boundary) + 0.3
    rect(top, "nwell", boundary + 0.5, RAIL_TOP - 1.6, right_edge, well_top)
    for net, pin in rails.items():
        attach(net, pin)

    # device pins, each with its own third-metal drop to the bus
    drops = []
    for key, device in placed:
        box = device.box()
        names = list(terminals[key])
        low, high = box[0] + 0.3, box[2] - 0.3
        for i, terminal in enumerate(names):
            net = terminals[key][terminal]
            lay, b = device.pin(terminal)
            attach(net, (lay, b))
            if terminal in ("a", "b"):
                x = snap((b[0] + b[2]) / 2)
            else:
                x = snap(low + (high - low) * (i / (len(names) - 1) if len(names) > 1 else 0.5))
            drops.append((net, x, b[1], key))
    row_top = max(p.box()[3] for k, p in placed)

    # bus lanes for the nets that the drops reach
    used = {net for net, x, y, key in drops}
    order = [net for net in BUS if net in used and net not in TOP_PINS]
    order += sorted(used - set(BUS)) + [net for net in TOP_PINS if net in used]
    bus_bottom = math.ceil((max(row_top, well_top) + 2.0) * 20) / 20
    lane_y = {net: bus_bottom + i * PITCH for i, net in enumerate(order)}
    top_edge = bus_bottom + (len(order) - 1) * PITCH + WIRE / 2 + 0.5 + PIN_LENGTH
    if top_edge > MAX_HEIGHT:
        sys.exit(f"layout: the block is {top_edge:.1f} um tall, more than {MAX_HEIGHT:g} um")

    reach = {}
    for net, x, y, key in drops:
        wire(net, up(x, y, lane_y[net] + WIRE / 2, DROP))
        reach.setdefault(net, []).append(x)

    # supply pins on the tap rails, each running on to its lane if it has one
    columns = {"vss": boundary - 2.0, "vdd": boundary + 2.0}
    bottom_pins = {}
    for net in BOTTOM_PINS:
        x = snap(columns[net])
        end = lane_y[net] + WIRE / 2 if net in lane_y else PIN_LENGTH
        wire(net, up(x, 0.0, end, WIRE))
        if net in lane_y:
            reach[net].append(x)
        bottom_pins[net] = (x - WIRE / 2, 0.0, x + WIRE / 2, PIN_LENGTH)
    a, b = (bottom_pins[net] for net in BOTTOM_PINS)
    if max(a[0], b[0]) - min(a[2], b[2]) < 3.0:
        sys.exit("layout: the supply pins are less than 3 um apart")

    # output pins over a drop of each, nearest the middle of the mirror row
    middle = sum(spans[-1]) / 2
    top_pins = {}
    for net in TOP_PINS:
        if net not in lane_y:
            sys.exit(f"layout: no device reaches the {net} pin")
        choices = sorted(reach[net], key=lambda x: (abs(x - middle), x))
        x = next((x for x in choices if all(abs(x - other) >= 5.0 + WIRE for other in top_pins.values())), None)
        if x is None:
            sys.exit(f"layout: no drop of {net} lies 5 um from the other top pins")
        top_pins[net] = x
        wire(net, up(x, lane_y[net] - WIRE / 2, top_edge, WIRE))

    for net, xs in reach.items():
        wire(net, across(lane_y[net], min(xs) - 0.3, max(xs) + 0.3, WIRE))

    for net, (pins, segments) in nets.items():
        connect(top, pins, segments)
    shorts(nets)

    # port labels on the top and bottom edges
    bbox = top.dbbox()
    if abs(bbox.bottom) > 1e-6 or abs(bbox.top - top_edge) > 1e-6:
        sys.exit(f"layout: the block spans {bbox.bottom:.2f} to {bbox.top:.2f} um, not 0 to {top_edge:.2f} um")
    for net, x in top_pins.items():
        label(top, net, "m3", (x - WIRE / 2, top_edge - PIN_LENGTH, x + WIRE / 2, top_edge))
    for net, b in bottom_pins.items():
        label(top, net, "m3", b)
    return top, top_pins, bottom_pins


if __name__ == "__main__":
    print("layout: drawing saddle_bias", flush=True)
    top, top_pins, bottom_pins = build()
    top.write(GDS)
    width, height = top.dbbox().width(), top.dbbox().height()
    for net, x in top_pins.items():
        print(f"layout: {net} pin on the top edge at x = {x:.2f} um")
    for net, b in bottom_pins.items():
        print(f"layout: {net} pin on the bottom edge at x = {(b[0] + b[2]) / 2:.2f} um")
    print(f"layout: wrote {os.path.relpath(GDS, ROOT)}, {width:.1f} x {height:.1f} um")
