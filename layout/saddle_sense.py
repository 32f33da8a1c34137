"""saddle_sense layout"""

import os
import sys

import klayout.db as db

from primitives import BUILD, ROOT, across, connect, label, ly, up

CELL = "saddle_sense"
GDS = os.path.join(BUILD, f"{CELL}.gds")
BLOCKS = ("saddle_rauch", "saddle_ota", "saddle_cmfb", "saddle_bias")
METALS = {68: "m1", 69: "m2", 70: "m3", 71: "m4"}

PITCH = 1.3
# Lanes narrower than the blocks' 0.6 um keep the long runs' capacitance
# down. They carry no more than the CMFB's bias current.
LANE_WIDTH = 0.4
GAP = 10.0
PIN_LENGTH = 2.0
# supply buses under every block, and the bottom edge where the outputs and
# vocm leave
VSS_BUS = -5.0
VDD_BUS = -8.5
BUS_WIDTH = 2.0
BOTTOM = -11.0
LEFT = -3.5


def read_block(name):
    """Copy a drawn block into the top without its labels, and return its pins."""
    path = os.path.join(BUILD, f"{name}.gds")
    if not os.path.exists(path):
        sys.exit(f"layout: {os.path.relpath(path, ROOT)} is missing (make layout draws it)")
    source = db.Layout()
    source.read(path)
    cell = source.cell(name)
    if cell is None:
        sys.exit(f"layout: {os.path.relpath(path, ROOT)} has no cell {name}")

    # pins: each label and the pin shape under it
    pins = {}
    for index in source.layer_indexes():
        info = source.get_info(index)
        if info.datatype != 5 or info.layer not in METALS:
            continue
        shapes = [s.dbox for s in cell.shapes(source.layer(info.layer, 16)).each()]
        for text in cell.shapes(index).each():
            point = db.DPoint(text.dtext.x, text.dtext.y)
            under = [b for b in shapes if b.contains(point)]
            if len(under) != 1:
                sys.exit(f"layout: {name} label {text.dtext.string} has no single pin shape under it")
            b = under[0]
            pins[text.dtext.string] = (METALS[info.layer], (b.left, b.bottom, b.right, b.top))

    # Labels of the blocks would name nets twice in the flat top, where the
    # OTA's and the CMFB's ibias are different nets, so only the top labels.
    for index in source.layer_indexes():
        if source.get_info(index).datatype in (5, 16):
            source.clear_layer(index)
    target = ly.create_cell(name)
    target.copy_tree(cell)
    return target, pins


def moved(pin, dx, dy):
    name, b = pin
    return name, (b[0] + dx, b[1] + dy, b[2] + dx, b[3] + dy)


def centre(pin):
    b = pin[1]
    return (b[0] + b[2]) / 2, (b[1] + b[3]) / 2


def build():
    cells, pins = {}, {}
    for name in BLOCKS:
        cells[name], pins[name] = read_block(name)
    names = [cell.name for cell in ly.each_cell()]
    if len(set(names)) != len(names):
        sys.exit("layout: two blocks share a cell name")
    top = ly.create_cell(CELL)
    box = {name: cells[name].dbbox() for name in BLOCKS}
    at = {}

    def put(name, x, y):
        top.insert(db.DCellInstArray(cells[name].cell_index(), db.DTrans(db.DVector(x, y))))
        at[name] = (x, y)

    def pin(block, net):
        if net not in pins[block]:
            sys.exit(f"layout: {block} has no pin {net}")
        return moved(pins[block][net], *at[block])

    # network at the origin, its right-edge pins setting the lanes
    put("saddle_rauch", 0.0, 0.0)
    lane = {net: centre(pin("saddle_rauch", net))[1] for net in ("vgp", "vgn", "outn", "outp")}
    lane["vcmc"] = lane["outp"] + PITCH
    lane["ibcmfb"] = lane["vcmc"] + PITCH
    network_right = box["saddle_rauch"].right

    # OTA above the lanes with its inputs facing the network, and a gap on
    # each side for its outputs and supplies
    ota = box["saddle_ota"]
    ota_x = network_right + GAP - ota.left
    ota_y = max(lane.values()) + 2.0 - ota.bottom
    put("saddle_ota", ota_x, ota_y)
    ota_left, ota_right = ota_x + ota.left, ota_x + ota.right
    left_column = {"outp": network_right + 2.5, "vss": network_right + 5.0, "vdd": network_right + 7.5}
    right_column = {"vdd": ota_right + 2.5, "vss": ota_right + 5.0, "outn": ota_right + 7.5}

    # CMFB beyond the right gap, its outn pin on the outn lane
    cmfb = box["saddle_cmfb"]
    cmfb_x = right_column["outn"] + 2.5 - cmfb.left
    cmfb_y = lane["outn"] - centre(pins["saddle_cmfb"]["outn"])[1]
    put("saddle_cmfb", cmfb_x, cmfb_y)
    cmfb_edge = cmfb_x + cmfb.left
    cmfb_pin = {"outn": "outn", "outp": "outp", "vcmc": "vcmc", "ibcmfb": "ibias"}

    # bias under the lanes, its ibota pin below the OTA's ibias pin
    bias = box["saddle_bias"]
    bias_x = centre(pin("saddle_ota", "ibias"))[0] - centre(pins["saddle_bias"]["ibota"])[0]
    bias_y = min(lane.values()) - 2.0 - bias.top
    put("saddle_bias", bias_x, bias_y)
    if bias_x + bias.left < left_column["vdd"] + 2.0 or bias_x + bias.right > right_column["vdd"] - 2.0:
        sys.exit("layout: the bias does not fit between the OTA's supply columns")
    if bias_y + bias.bottom < VSS_BUS + BUS_WIDTH:
        sys.exit("layout: the bias reaches the supply buses")

    nets = {}

    def wire(net, refs, *segments):
        entry = nets.setdefault(net, ([], []))
        entry[0].extend(refs)
        entry[1].extend(segments)

    def lane_from(net, x0, x1):
        return across(lane[net], x0, x1, LANE_WIDTH)

    # The CMFB's left pins lie at the network's pitch, so the lanes above
    # the summing nodes' step down onto them once those lanes have ended,
    # each further right than the one below it.
    jog = {"outp": 6.0, "vcmc": 4.0, "ibcmfb": 2.0}

    def to_cmfb(net, x0):
        p = pin("saddle_cmfb", cmfb_pin[net])
        y = centre(p)[1]
        if abs(y - lane[net]) < 0.01:
            return [lane_from(net, x0, cmfb_edge + 1.0)]
        x = ota_right - jog[net]
        if y > lane[net] or x - 0.3 < x0:
            sys.exit(f"layout: the {net} lane cannot step onto the CMFB's pin")
        return [lane_from(net, x0, x + 0.3), up(x, y - 0.3, lane[net] + 0.3),
                across(y, x - 0.3, cmfb_edge + 1.0, LANE_WIDTH)]

    def drop_to(block, net, y, name=None):
        """A third-metal wire from a block's bottom or top pin to a height."""
        p = pin(block, name or net)
        x = centre(p)[0]
        wire(net, [p], up(x, y, p[1][3] if y < p[1][1] else p[1][1]))
        return x

    # OTA inputs
    # vgp's lane runs on past its drop as far as vgn's, so that the two
    # summing nodes carry the same wire.
    far = centre(pin("saddle_ota", "vgn"))[0] + 0.3
    for net in ("vgp", "vgn"):
        x = centre(pin("saddle_ota", net))[0]
        wire(net, [pin("saddle_rauch", net), pin("saddle_ota", net)],
             lane_from(net, network_right - 1.0, far), up(x, lane[net] - 0.3, pin("saddle_ota", net)[1][3]))

    # outputs: lanes from the network to the CMFB, a column in each gap up to
    # the OTA's output and sense pins and down to the bottom edge
    for net, sense, column in (("outp", "sensep", left_column["outp"]), ("outn", "sensen", right_column["outn"])):
        own = [pin("saddle_rauch", net), pin("saddle_ota", net), pin("saddle_ota", sense), pin("saddle_cmfb", net)]
        stubs = []
        for ota_pin in own[1:3]:
            b = ota_pin[1]
            if b[0] > column:
                stubs.append(across(centre(ota_pin)[1], column - 0.3, b[2]))
            else:
                stubs.append(across(centre(ota_pin)[1], b[0], column + 0.3))
        top_y = max(centre(p)[1] for p in own[1:3]) + 0.3
        wire(net, own, *to_cmfb(net, network_right - 1.0), up(column, BOTTOM, top_y), *stubs)

    # common-mode control and the CMFB's bias
    x = centre(pin("saddle_ota", "vcmc"))[0]
    wire("vcmc", [pin("saddle_ota", "vcmc"), pin("saddle_cmfb", "vcmc")],
         *to_cmfb("vcmc", x - 0.3), up(x, lane["vcmc"] - 0.3, pin("saddle_ota", "vcmc")[1][3]))
    x = drop_to("saddle_bias", "ibcmfb", lane["ibcmfb"] + 0.3)
    wire("ibcmfb", [pin("saddle_cmfb", "ibias")], *to_cmfb("ibcmfb", x - 0.3))
    bias_pin, ota_pin = pin("saddle_bias", "ibota"), pin("saddle_ota", "ibias")
    wire("ibota", [bias_pin, ota_pin], up(centre(ota_pin)[0], bias_pin[1][1], ota_pin[1][3]))

    # supplies: buses under the blocks, the network's rails from its left
    # pins, the OTA's rails from both of its sides
    right_end = cmfb_x + cmfb.right
    for net, y in (("vss", VSS_BUS), ("vdd", VDD_BUS)):
        bus = across(y, LEFT, right_end, BUS_WIDTH)
        wire(net, [], bus)
        bus_bottom = y - BUS_WIDTH / 2
        x = {"vss": -1.2, "vdd": -2.6}[net]
        p = pin("saddle_rauch", net)
        wire(net, [p], up(x, bus_bottom, p[1][3]), across(centre(p)[1], x - 0.3, p[1][2]))
        for column in (left_column[net], right_column[net]):
            rail = pin("saddle_ota", net)[1]
            edge = ota_left if column < ota_left else ota_right
            wire(net, [], up(column, bus_bottom, rail[3]), ("m1", (min(column - 0.3, edge), rail[1],
                                                                 max(column + 0.3, edge), rail[3])))
        for block in ("saddle_cmfb", "saddle_bias"):
            drop_to(block, net, bus_bottom)

    # ports at the left edge and the bottom edge
    for net in ("inp", "inn", "bw"):
        p = pin("saddle_rauch", net)
        wire(net, [p], across(centre(p)[1], LEFT, p[1][2]))
    drop_to("saddle_cmfb", "vocm", BOTTOM)

    for net, (refs, segments) in nets.items():
        connect(top, refs, segments)

    # port labels
    for net in ("inp", "inn", "bw"):
        y = centre(pin("saddle_rauch", net))[1]
        label(top, net, "m4", (LEFT, y - 0.3, LEFT + PIN_LENGTH / 2, y + 0.3))
    for net, y in (("vss", VSS_BUS), ("vdd", VDD_BUS)):
        label(top, net, "m4", (LEFT, y - BUS_WIDTH / 2, LEFT + PIN_LENGTH / 2, y + BUS_WIDTH / 2))
    for net, x in (("outp", left_column["outp"]), ("outn", right_column["outn"]),
                   ("vocm", centre(pin("saddle_cmfb", "vocm"))[0])):
        label(top, net, "m3", (x - 0.3, BOTTOM, x + 0.3, BOTTOM + PIN_LENGTH))
    return top


if __name__ == "__main__":
    print(f"layout: drawing {CELL}", flush=True)
    top = build()
    top.write(GDS)
    width, height = top.dbbox().width(), top.dbbox().height()
    print(f"layout: wrote {os.path.relpath(GDS, ROOT)}, {width:.1f} x {height:.1f} um, "
          f"{width * height:.0f} um2")
