"""Small block for the LEF tests"""

import argparse

import klayout.db as db

parser = argparse.ArgumentParser()
parser.add_argument("gds")
parser.add_argument("--cell", default="lef_probe")
parser.add_argument("--no-pin", default="", help="port whose pin shape is left out")
parser.add_argument("--no-label", default="", help="port whose label is left out")
options = parser.parse_args()

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell(options.cell)


def draw(number, datatype, x0, y0, x1, y1):
    top.shapes(layout.layer(number, datatype)).insert(db.DBox(x0, y0, x1, y1))


# draw the well, a local wire and the rails
# The well reaches past the metal on the left and the rails sit below 0, so
# the cell's lower-left corner is (-3, -1).
draw(64, 20, -3, 5, 11, 10)
draw(67, 20, 2, 2, 3, 6)
draw(68, 20, -2, -1, 10, 0)
draw(68, 20, -2, 8, 10, 9)
draw(68, 20, 3, 3, 5, 4)
draw(69, 20, -2, 4, 1, 4.5)
draw(70, 20, 8, 4, 10, 5)

# draw the pins with their labels
PINS = {"vss": (68, -2, -1, -1, 0), "vdd": (68, -2, 8, -1, 9), "bw": (69, -2, 4, -1, 4.5),
        "outp": (70, 9, 4, 10, 5)}
for port, (number, x0, y0, x1, y1) in PINS.items():
    if port != options.no_pin:
        draw(number, 16, x0, y0, x1, y1)
    if port != options.no_label:
        text = db.DText(port, db.DTrans(db.DVector((x0 + x1) / 2, (y0 + y1) / 2)))
        top.shapes(layout.layer(number, 5)).insert(text)

layout.write(options.gds)
print(f"lef_probe_draw: {options.cell} written to {options.gds}")
