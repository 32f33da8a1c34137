"""saddle_rauch layout"""

import os
import sys

import klayout.db as db

from primitives import (BUILD, ROOT, across, cap_call, cap_unit, connect, label, ly, mos_call, mos_unit,
                        place, read_schematic, rect, res_call, res_unit, shorts, tap_rail, up)
import primitives

SCHEMATIC = os.path.join(ROOT, "spice", "saddle_rauch.spice")
GDS = os.path.join(BUILD, "saddle_rauch.gds")
CELL = "saddle_rauch"

# floorplan by device name; sizes and nets come from the schematic
FEEDBACK = {"p": ("xrfp1", "xrfp2", "xrfp3", "xrfp4"), "n": ("xrfn1", "xrfn2", "xrfn3", "xrfn4")}
INPUT = {"p": ("xr1pa", "xr1pb"), "n": ("xr1na", "xr1nb")}
GATE = {"p": ("xrgpa", "xrgpb"), "n": ("xrgna", "xrgnb")}
# resistor row, both sides' segments interdigitated between two dummies
ROW = ("dummy", "xrfp1", "xrfn1", "xrfp2", "xrfn2", "xr1pa", "xr1na", "xr1nb", "xr1pb", "xrfn3", "xrfp3",
       "xrfn4", "xrfp4", "dummy", "xrgpa", "xrgpb", "xrgnb", "xrgna")
# The gate branch's resistors need no matching to R_F, so they follow the
# row on its right and leave the precision strips centred where they were.
EXTRA = sum(len(chain) for chain in GATE.values())
CHAINS = (("xrtip1", "xrtip2", "xrtip3", "xrtip4"), ("xrtin1", "xrtin2", "xrtin3", "xrtin4"),
          ("xrhfp1", "xrhfp2", "xrhfp3", "xrhfp4"), ("xrhfn1", "xrhfn2", "xrhfn3", "xrhfn4"))
CHAIN_SEGMENTS = 4

# C_F array, three by three slots, each side's narrow plates on a Latin square
# and the fixed plates split between two opposite corners, so that both sides
# share one centroid; C_IN takes the centre
ARRAY = {
    (0, 0): ("xcnfp1",), (0, 1): ("xcnfn1",), (0, 2): ("xcfp1", "xcfn1"),
    (1, 0): ("xcnfn2",), (1, 1): ("xcin",), (1, 2): ("xcnfp2",),
    (2, 0): ("xcfn2", "xcfp2"), (2, 1): ("xcnfp3",), (2, 2): ("xcnfn3",),
}
TOP_ROW = ("xcni1", "xcni2", "xcni3", "xcng")

# switch row, p side from the left, n side mirrored from the right, each
# transmission gate's PMOS in a well of its own beside its NMOS
SWITCHES = ("xsip1", "xtip1", "xhip", "xsgp1", "xtgp1", "xsgp2", "xtgp2", "xhgp")
INVERTERS = ("xinvhn", "xinvon", "xinvhp", "xinvop")

# trunks down the sides of the capacitors, p-side nets on the left
TRUNKS = {"left": ("inp", "outn", "vgp", "fap", "iap", "grp"),
          "right": ("inn", "outp", "vgn", "fan", "ian", "grn")}
# bus lanes between the switches and the resistors, from the bottom
# Nets that only the switch row reaches come first, and nets that only the
# resistors and capacitors reach come last, so that few wires cross. Each
# summing node's lane lies next to the output that it feeds back from, and
# the two outputs lie apart, so that the lanes add no positive feedback and
# little capacitance across the outputs, here and in the top.
BUS = ("vss", "vdd", "bw", "hold", "on", "gap", "gan", "iap", "ian", "icm", "fap", "fan", "grp", "grn",
       "inp", "inn", "outn", "vgp", "vgn", "outp")
LEFT_PINS = ("vss", "vdd", "inp", "inn", "bw")
RIGHT_PINS = ("vgp", "vgn", "outp", "outn")

PITCH = 1.3
WIRE = 0.6


def other_side(name):
    """The n-side device of a p-side switch (xsip1 -> xsin1, xhgp -> xhgn)."""
    for a, b in (("ip", "in"), ("gp", "gn")):
        if a in name:
            return name.replace(a, b, 1)
    sys.exit(f"layout: no n-side device for {name}")


def reach(x, start, lane, width=WIRE):
    """A third-metal wire from start to a lane, running on past its centre by half a lane."""
    end = lane + WIRE / 2 if lane > start else lane - WIRE / 2
    return up(x, start, end, width)


def build():
    schematic = read_schematic(SCHEMATIC, CELL)
    placed_names = set()

    def device(name):
        if name not in schematic:
            sys.exit(f"layout: {name} is not in the schematic")
        placed_names.add(name)
        return schematic[name]

    # generator calls
    calls = {}
    for side in "pn":
        for name in FEEDBACK[side] + INPUT[side] + GATE[side]:
            nodes, model, size = device(name)
            calls[name] = res_call(size["w"], size["l"], 1)
    calls["dummy"] = calls[FEEDBACK["p"][0]]
    for chain in CHAINS:
        for name in chain:
            nodes, model, size = device(name)
            calls[name] = res_call(size["w"], size["l"], CHAIN_SEGMENTS)
    for names in list(ARRAY.values()) + [TOP_ROW]:
        for name in names:
            nodes, model, size = device(name)
            calls[name] = cap_call(size["w"], size["l"])
    mos = list(SWITCHES) + [other_side(n) for n in SWITCHES] + list(INVERTERS)
    for name in mos:
        nodes, model, size = device(name)
        calls[name] = mos_call(model, size["w"], size["l"], int(size.get("nf", 1)))
    missing = sorted(set(schematic) - placed_names)
    if missing:
        sys.exit(f"layout: no place for {', '.join(missing)}")
    devices = primitives.generate(calls, os.path.join(BUILD, CELL))

    top = ly.create_cell(CELL)
    nets = {}

    def attach(net, pin):
        nets.setdefault(net, ([], []))[0].append(pin)

    def wire(net, *segments):
        nets.setdefault(net, ([], []))[1].extend(segments)

    def placed_pin(trans, unit, terminal):
        name, b = unit.pins[terminal]
        moved = trans * db.DBox(*b)
        return name, (moved.left, moved.bottom, moved.right, moved.top)

    def put(unit, x, y, code=db.DTrans.R0):
        trans = db.DTrans(code, db.DVector(x, y))
        place(top, unit, trans)
        return trans

    # switches and inverters, one row between taps
    units = {}
    for name in mos:
        nodes, model, size = schematic[name]
        # Short gates are contacted at both ends, so every device takes its
        # source on a bar rather than down to the rail.
        units[name] = mos_unit(devices[name], f"rauch_{name}", "free", size["l"], int(size.get("nf", 1)))
        body = {"n": "vss", "p": "vdd"}[model[0]]
        if nodes[3] != body:
            sys.exit(f"layout: {name} must have its body on {body}")

    # The resistor row above the inverters ends in two dummies whose wires to
    # vss come down between the hold devices, so the inverters keep clear.
    rail_top = 1.2
    row = {}
    gap = 2.0
    order = list(SWITCHES) + list(INVERTERS) + [other_side(n) for n in reversed(SWITCHES)]
    kind = {name: schematic[name][1][0] for name in order}
    x = 3.0
    for i, name in enumerate(order):
        if i and (kind[name] != kind[order[i - 1]] or name == INVERTERS[0] or order[i - 1] == INVERTERS[-1]):
            x += 3.0
        unit = units[name]
        box = unit.cell.dbbox()
        row[name] = put(unit, x - box.left, rail_top + 0.2 - unit.rail)
        x += box.width() + gap
    row_end = x - gap
    row_top = max((row[n] * units[n].cell.dbbox()).top for n in order)
    upper = row_top + 2.0

    # runs of one kind, each PMOS run in a well over an n-tap, each NMOS run
    # over a substrate tap, with the boundaries midway in the gaps
    runs = []
    for name in order:
        if runs and kind[runs[-1][-1]] == kind[name]:
            runs[-1].append(name)
        else:
            runs.append([name])
    edges = [(row[run[0]] * units[run[0]].cell.dbbox()).left for run in runs]
    ends = [(row[run[-1]] * units[run[-1]].cell.dbbox()).right for run in runs]
    bounds = [0.5] + [(ends[i] + edges[i + 1]) / 2 for i in range(len(runs) - 1)] + [row_end + 2.5]
    rails, posts = [], []
    for i, run in enumerate(runs):
        left, right = bounds[i], bounds[i + 1]
        if kind[run[0]] == "p":
            well = (left + 0.5, right - 0.5)
            rect(top, "nwell", well[0], rail_top - 1.6, well[1], upper + 0.4)
            x0, x1, net, tap = well[0] + 0.4, well[1] - 0.4, "vdd", "n"
        else:
            x0, x1 = left + (0.0 if i == 0 else 1.0), right - (0.0 if i == len(runs) - 1 else 1.0)
            net, tap = "vss", "p"
        # taps below and above the run, joined at the run's left end
        for y in (rail_top, upper):
            rails.append((net, tap_rail(top, tap, x0, x1, y)))
        rect(top, "m1", x0, 0.0, x0 + 1.0, upper)
        posts.append((net, x0 + 0.5))
    for net, b in rails:
        attach(net, b)
    row_width = row_end + 2.5

    # bus above the row
    bus_bottom = upper + 2.0
    lane_y = {net: bus_bottom + i * PITCH for i, net in enumerate(BUS)}
    bus_top = bus_bottom + (len(BUS) - 1) * PITCH

    bus_reach = {}
    from_above = []

    def drop(net, x, y_pin, width=0.4):
        if net not in lane_y:
            sys.exit(f"layout: {net} has no bus lane")
        wire(net, reach(x, y_pin, lane_y[net], width))
        bus_reach.setdefault(net, []).append(x)
        if y_pin > lane_y[net]:
            from_above.append((x, lane_y[net], width, net))

    # device pins reach the bus last, clear of the wires that come down to it
    device_drops = []
    for name in order:
        unit, trans = units[name], row[name]
        nodes = schematic[name][0]
        box = trans * unit.cell.dbbox()
        terminals = [t for t in ("g", "d", "s") if t in unit.pins]
        for i, terminal in enumerate(terminals):
            net = nodes[{"d": 0, "g": 1, "s": 2}[terminal]]
            lay, b = placed_pin(trans, unit, terminal)
            attach(net, (lay, b))
            device_drops.append((name, net, box, i, len(terminals), b[1]))

    # resistor row: dummy, R_F and R_1 strips of both sides interdigitated
    res_units = {}

    def res(name, key, segments=1):
        if key not in res_units:
            res_units[key] = res_unit(devices[key], f"rauch_{key}", segments)
        return res_units[key]

    strip_pitch = 1.89
    res_bottom = bus_top + 2.0 + 3 * PITCH
    strips = ROW

    # Each chain keeps its ends at the bottom of the row, with its joints
    # alternating top and bottom.
    ends = {}
    for chain in list(FEEDBACK.values()) + list(INPUT.values()) + list(GATE.values()):
        nodes = [schematic[name][0][:2] for name in chain]
        outer = next(n for n in nodes[0] if n not in nodes[1])
        for k, name in enumerate(chain):
            inner = next(n for n in nodes[k] if n != outer)
            ends[name] = (outer, inner) if k % 2 == 0 else (inner, outer)
            outer = inner
    chain_side = {}
    middle = ((row[INVERTERS[0]] * units[INVERTERS[0]].cell.dbbox()).left
              + (row[INVERTERS[-1]] * units[INVERTERS[-1]].cell.dbbox()).right) / 2
    res_x0 = round((middle - (len(strips) - EXTRA - 1) * strip_pitch / 2) * 20) / 20
    for position, name in enumerate(strips):
        x = res_x0 + position * strip_pitch
        unit = res(name, name)
        trans = put(unit, x, res_bottom - unit.cell.dbbox().bottom)
        a, b = placed_pin(trans, unit, "a")[1], placed_pin(trans, unit, "b")[1]
        if name == "dummy":
            # both ends on vss, so the dummy neither floats nor counts in LVS
            attach("vss", ("m2", a))
            attach("vss", ("m2", b))
            drop("vss", x, b[3])
            continue
        bottom_net, top_net = ends[name]
        attach(bottom_net, ("m2", a))
        attach(top_net, ("m2", b))
        chain_side[(bottom_net, "bottom")] = chain_side.get((bottom_net, "bottom"), []) + [(x, a)]
        chain_side[(top_net, "top")] = chain_side.get((top_net, "top"), []) + [(x, b)]
    res_top = res_bottom + max(u.cell.dbbox().height() for u in res_units.values())

    # local joints of the row on their own lanes, the rest down to the bus
    top_lanes, bottom_lanes = [], []
    for (net, where), heads in sorted(chain_side.items()):
        xs = [x for x, b in heads]
        lanes = top_lanes if where == "top" else bottom_lanes
        if net in lane_y:
            if where == "top":
                sys.exit(f"layout: {net} reaches the top of the resistor row")
            for x, b in heads:
                drop(net, x, b[3])
            continue
        if len(heads) != 2:
            sys.exit(f"layout: joint {net} has {len(heads)} heads")
        span = (min(xs), max(xs))
        level = next((i for i, used in enumerate(lanes) if all(span[0] > u[1] + 0.5 or span[1] < u[0] - 0.5 for u in used)), None)
        if level is None:
            lanes.append([])
            level = len(lanes) - 1
        lanes[level].append(span)
        if where == "top":
            y = res_top + 1.5 + level * PITCH
            for x, b in heads:
                wire(net, reach(x, b[1], y, 0.4))
        else:
            y = res_bottom - 1.5 - level * PITCH
            for x, b in heads:
                wire(net, reach(x, b[3], y, 0.4))
        wire(net, across(y, span[0] - 0.3, span[1] + 0.3, WIRE))

    # tap and hold chains of 250 kOhm segments, the two chains of a pair
    # meeting at icm
    step = CHAIN_SEGMENTS * 0.83
    pair_width = 2 * len(CHAINS[0]) * step + 3.0
    starts = {2: res_x0 - 5.0 - pair_width, 0: res_x0 + len(strips) * strip_pitch + 6.5}
    chain_units = {}
    for number, chain in enumerate(CHAINS):
        unit = res(chain[0], chain[0], CHAIN_SEGMENTS)
        if number in starts:
            chain_x = starts[number]
        names = chain if number % 2 == 0 else tuple(reversed(chain))
        for i, name in enumerate(names):
            x = chain_x + i * step
            code = db.DTrans.R0 if number % 2 == 0 else db.DTrans.M90
            box = unit.cell.dbbox()
            offset = -box.left if number % 2 == 0 else box.right
            trans = put(unit, x + offset, res_bottom - box.bottom, code)
            chain_units[name] = (trans, unit)
        chain_x += len(chain) * step + (0.0 if number % 2 == 0 else 3.0)
    for chain in CHAINS:
        for first, second in zip(chain, chain[1:]):
            shared = set(schematic[first][0][:2]) & set(schematic[second][0][:2])
            if len(shared) != 1:
                sys.exit(f"layout: {first} and {second} are not in series")
            net = shared.pop()
            joint = []
            for name in (first, second):
                trans, unit = chain_units[name]
                terminal = "b" if schematic[name][0][1] == net else "a"
                joint.append(placed_pin(trans, unit, terminal))
            for lay, b in joint:
                attach(net, (lay, b))
            b0, b1 = joint[0][1], joint[1][1]
            wire(net, ("m2", (min(b0[0], b1[0]), max(b0[1], b1[1]), max(b0[2], b1[2]), min(b0[3], b1[3]))))
        for name, index in ((chain[0], 0), (chain[-1], 1)):
            trans, unit = chain_units[name]
            net = schematic[name][0][index]
            lay, b = placed_pin(trans, unit, "a" if index == 0 else "b")
            middle = round((b[0] + b[2]) * 10) / 20
            pad = ("m2", (middle - 0.25, b[1], middle + 0.25, b[3]))
            attach(net, pad)
            wire(net, pad)
            drop(net, middle, b[3])
    chain_top = res_bottom + max(chain_units[c[0]][1].cell.dbbox().height() for c in CHAINS)

    # one implant and one resistor marker over each group of strips, which
    # the separately placed devices would leave a hair apart
    groups = [(res_x0 - 1.0, res_x0 + len(strips) * strip_pitch), (starts[2] - 1.0, starts[2] + pair_width),
              (starts[0] - 1.0, starts[0] + pair_width)]
    for marker in ((86, 20), (94, 20)):
        index = ly.layer(*marker)
        drawn = db.Region(top.begin_shapes_rec(index))
        for x0, x1 in groups:
            inside = drawn & db.Region(primitives.box(x0, res_bottom - 1.0, x1, chain_top + 1.0))
            if not inside.is_empty():
                top.shapes(index).insert(inside.bbox())

    # capacitors above the resistors
    cap_units = {}

    def cap(name):
        if name not in cap_units:
            cap_units[name] = cap_unit(devices[name], f"rauch_{name}")
        return cap_units[name]

    def plate_of(name):
        return cap(name).pins["bot"][1]

    # which channel each plate faces, and the lanes of each channel
    facing = {}
    for (r, c), names in ARRAY.items():
        for k, name in enumerate(names):
            facing[name] = r if (len(names) == 2 and k == 1) else r + 1
    for name in TOP_ROW:
        facing[name] = 4
    channel_lanes = {number: {"m4": [], "m2": []} for number in range(5)}
    for name, number in facing.items():
        top_net, bottom_net = schematic[name][0][:2]
        for net, layer_name in ((top_net, "m4"), (bottom_net, "m2")):
            if net not in channel_lanes[number][layer_name]:
                channel_lanes[number][layer_name].append(net)

    def channel_height(number):
        count = max(len(v) for v in channel_lanes[number].values())
        return 3.6 + (count - 1) * PITCH + 3.6

    slot_width = max(plate_of(n)[2] - plate_of(n)[0] for names in ARRAY.values() for n in names) + 2.5
    trunk_room = 6 * PITCH + 1.5
    # the trunks run clear of the resistors on both sides
    array_left = starts[2] - 1.0
    chain_right = starts[0] + pair_width + 1.0
    channel_base = {0: max(res_top + 1.5 + 2 * PITCH, chain_top) + 1.0}
    y = channel_base[0] + channel_height(0)
    cap_pins = []
    for r in range(3):
        height = 0.0
        for c in range(3):
            names = ARRAY[(r, c)]
            x0 = array_left + c * slot_width
            stack = list(reversed(names)) if len(names) == 2 else list(names)
            bottom = y
            for k, name in enumerate(stack):
                unit = cap(name)
                plate = plate_of(name)
                left = x0 + (slot_width - (plate[2] - plate[0])) / 2
                down = len(names) == 2 and k == 0
                if down:
                    trans = put(unit, left - plate[0], bottom + plate[3], db.DTrans.M0)
                else:
                    trans = put(unit, left - plate[0], bottom - plate[1])
                cap_pins.append((name, trans, unit, "down" if down else "up"))
                bottom += plate[3] - plate[1] + 2.0
            height = max(height, bottom - 2.0 - y)
        y += height
        channel_base[r + 1] = y
        y += channel_height(r + 1)
    x0 = array_left
    for name in TOP_ROW:
        unit = cap(name)
        plate = plate_of(name)
        trans = put(unit, x0 - plate[0], y - plate[1])
        cap_pins.append((name, trans, unit, "up"))
        x0 += plate[2] - plate[0] + 2.5
    channel_base[4] = y + max(plate_of(n)[3] - plate_of(n)[1] for n in TOP_ROW)
    cap_right = max(array_left + 3 * slot_width, x0, chain_right)

    # trunks down both sides to the bus
    trunk_x = {}
    for i, net in enumerate(TRUNKS["left"]):
        trunk_x[net] = array_left - 1.5 - i * PITCH
    for i, net in enumerate(TRUNKS["right"]):
        trunk_x[net] = cap_right + 1.5 + i * PITCH
    block_right = max(cap_right + trunk_room + 1.0, row_width)
    if min(trunk_x.values()) < 1.0:
        sys.exit("layout: the left trunks run off the block")

    # each plate's top on an upper-metal lane and its bottom on a second-metal
    # lane in the channel on its tab side, both on to the side trunks
    lane_ends = {}
    for name, trans, unit, side in cap_pins:
        top_net, bottom_net = schematic[name][0][:2]
        number = facing[name]
        tab = placed_pin(trans, unit, "top")[1]
        plate = placed_pin(trans, unit, "bot")[1]
        attach(top_net, ("m4", tab))
        attach(bottom_net, ("m3", plate))
        base = channel_base[number]
        lanes_here = channel_lanes[number]
        offset = 3.0 if side == "up" else 9.0
        x_top, x_bottom = round((tab[0] + offset) * 20) / 20, round((tab[0] + offset + 3.0) * 20) / 20
        if tab[2] - tab[0] < 14.0:
            # a small plate takes both wires over itself
            x_top = round((tab[0] + 0.25 * (tab[2] - tab[0])) * 20) / 20
            x_bottom = round((tab[0] + 0.75 * (tab[2] - tab[0])) * 20) / 20
        y_top = base + 3.6 + lanes_here["m4"].index(top_net) * PITCH
        y_bottom = base + 3.6 + lanes_here["m2"].index(bottom_net) * PITCH
        edge = plate[3] - 1.0 if side == "up" else plate[1] + 1.0
        tab_y = tab[1] if side == "up" else tab[3]
        wire(top_net, reach(x_top, tab_y, y_top))
        wire(bottom_net, reach(x_bottom, edge, y_bottom))
        for net, layer_name, x, y_lane in ((top_net, "m4", x_top, y_top), (bottom_net, "m2", x_bottom, y_bottom)):
            key = (net, layer_name, y_lane)
            lane_ends.setdefault(key, []).append(x)
    for (net, layer_name, y_lane), xs in lane_ends.items():
        if net not in trunk_x:
            sys.exit(f"layout: {net} has no trunk")
        x0, x1 = min(xs + [trunk_x[net]]), max(xs + [trunk_x[net]])
        wire(net, (layer_name, (x0 - 0.3, y_lane - WIRE / 2, x1 + 0.3, y_lane + WIRE / 2)))
    for net, x in trunk_x.items():
        highest = max(y_lane for (n, layer_name, y_lane) in lane_ends if n == net)
        wire(net, up(x, lane_y[net] - 0.3, highest + 0.3, WIRE))
        bus_reach.setdefault(net, []).append(x)
        from_above.append((x, lane_y[net] - 0.3, WIRE, net))

    for net, x in posts:
        drop(net, x, upper - 1.2)

    # device drops, spread over each bar and kept off the wires from above
    chosen = {}
    for name, net, box, i, count, y_pin in device_drops:
        low, high = box.left + 0.3, box.right - 0.3
        preferred = low + (high - low) * (i / (count - 1) if count > 1 else 0.5)
        taken = chosen.setdefault(name, [])

        def clear(x):
            if x < low or x > high or any(abs(x - other) < 0.75 for other in taken):
                return False
            for fx, fy, fw, fnet in from_above:
                near = abs(x - fx) < 0.5 + fw / 2
                if fnet == net and near and abs(x - fx) > (0.4 + fw) / 2:
                    return False
                if fnet != net and near and fy <= lane_y[net] + 0.3:
                    return False
            return True

        step = 0
        while True:
            candidates = [c for c in (preferred + step * 0.05, preferred - step * 0.05) if clear(round(c * 20) / 20)]
            if candidates:
                x = round(candidates[0] * 20) / 20
                break
            step += 1
            if step > 4000:
                sys.exit(f"layout: no room for the {net} wire of {name} between {low:.2f} and {high:.2f} um")
        taken.append(x)
        drop(net, x, y_pin)

    # bus lanes, the ports out to the edges
    for net, xs in bus_reach.items():
        x0 = 0.0 if net in LEFT_PINS else min(xs) - 0.3
        x1 = block_right if net in RIGHT_PINS else max(xs) + 0.3
        wire(net, across(lane_y[net], x0, x1, WIRE))

    for net, (pins, segments) in nets.items():
        connect(top, pins, segments)
    shorts(nets)

    # port labels
    for net in LEFT_PINS:
        label(top, net, "m4", (0.0, lane_y[net] - WIRE / 2, 1.0, lane_y[net] + WIRE / 2))
    for net in RIGHT_PINS:
        label(top, net, "m4", (block_right - 1.0, lane_y[net] - WIRE / 2, block_right, lane_y[net] + WIRE / 2))
    return top


if __name__ == "__main__":
    print("layout: drawing saddle_rauch", flush=True)
    top = build()
    top.write(GDS)
    width, height = top.dbbox().width(), top.dbbox().height()
    print(f"layout: wrote {os.path.relpath(GDS, ROOT)}, {width:.1f} x {height:.1f} um")
