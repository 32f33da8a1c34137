"""LEF abstract of a drawn block"""

import os
import re
import subprocess
import sys
from collections import defaultdict

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
WRITER = os.path.join(ROOT, "layout", "lef.py")
DRAW = os.path.join(CASES, "lef_probe_draw.py")
sys.path.insert(0, os.path.join(ROOT, "layout"))
import lef  # noqa: E402

# The writer needs klayout.db, which the Makefile finds the same way.
KLAYOUT_PYTHON = os.environ.get("PYTHON_EXE") or "/opt/eda/bin/python"

# gates on bw and vocm, as read from spice/saddle_rauch.spice and
# spice/saddle_cmfb.spice: instance, model, w and l in um
BW_GATES = [
    ("xrauch/xinvhn", "sky130_fd_pr__nfet_01v8", 4, 0.15),
    ("xrauch/xinvhp", "sky130_fd_pr__pfet_01v8", 8, 0.15),
]
VOCM_GATES = [
    ("xcmfb/xm4", "sky130_fd_pr__nfet_01v8_lvt", 16, 1),
]


def area(gates):
    return sum(w * l for _, _, w, l in gates)


# run the writer and the drawing script
def run(*arguments, python=KLAYOUT_PYTHON):
    command = [python, *map(str, arguments)]
    print("lef: " + " ".join(command))
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    print(result.stdout + result.stderr)
    return result


def draw(folder, *options, name="lef_probe.gds"):
    gds = folder / name
    result = run(DRAW, gds, *options)
    assert result.returncode == 0, f"the case was not drawn:\n{result.stderr}"
    return gds


def write(gds, folder):
    path = folder / "probe.lef"
    return run(WRITER, gds, path, "--spice", CASES), path


def read_lef(text):
    """Statements of each PIN, and rectangles of each PIN and OBS layer."""
    statements, rects = defaultdict(list), defaultdict(lambda: defaultdict(list))
    block, layer = "MACRO", None
    for line in text.splitlines():
        words = line.split("#")[0].split()
        if not words:
            continue
        if words[0] == "PIN":
            block = words[1]
        elif words[0] == "OBS":
            block = "OBS"
        elif words == ["END", block] or words == ["END"] and block == "OBS":
            block = "MACRO"
        elif words[0] == "LAYER":
            layer = words[1]
        elif words[0] == "RECT":
            rects[block][layer].append(tuple(map(float, words[1:5])))
        else:
            statements[block].append(" ".join(words))
    return statements, rects


def total(rectangles):
    return sum((x1 - x0) * (y1 - y0) for x0, y0, x1, y1 in rectangles)


def overlap(a, b):
    return max(0, min(a[2], b[2]) - max(a[0], b[0])) * max(0, min(a[3], b[3]) - max(a[1], b[1]))


# check the channel's gate areas
def test_gate_areas_of_bw_and_vocm_follow_the_schematics():
    print("lef: gate areas of saddle_sense from spice/")
    ports, devices = lef.gate_devices("saddle_sense")
    areas = lef.gate_areas("saddle_sense")
    for port, gates in (("bw", BW_GATES), ("vocm", VOCM_GATES)):
        found = sorted((path, model, w, l) for path, model, w, l, _ in devices[port])
        assert all(m == 1 for *_, m in devices[port]), f"{port}: a gate with m in {devices[port]}"
        print(f"lef: {port}: {areas[port]:.4f} um2 from {found}")
        assert found == sorted(gates), f"{port}: the schematics give {devices[port]}"
        assert areas[port] == pytest.approx(area(gates), abs=1e-9)
    assert areas["bw"] == pytest.approx(1.8) and areas["vocm"] == pytest.approx(16.0)

    # The inputs and outputs reach no gate inside the channel.
    for port in ("inp", "inn", "outp", "outn"):
        assert areas[port] == 0, f"{port} reaches {devices[port]}"


def test_missing_schematic_fails():
    print("lef: a cell with no schematic")
    with pytest.raises(lef.AbstractError, match="no schematic for lef_nowhere"):
        lef.gate_areas("lef_nowhere", CASES)


# check the abstract of a small drawn block
def test_small_block_has_its_pins_and_obstructions(tmp_path):
    print("lef: abstract of the probe block")
    gds = draw(tmp_path)
    result, path = write(gds, tmp_path)
    assert result.returncode == 0, result.stderr
    text = path.read_text()
    statements, rects = read_lef(text)

    # check the macro
    for line in ("VERSION 5.8 ;", "MACRO lef_probe", "CLASS BLOCK ;", "FOREIGN lef_probe 0 0 ;",
                 "ORIGIN 3 1 ;", "SIZE 14 BY 11 ;", "SYMMETRY X Y ;", "END LIBRARY"):
        assert line in statements["MACRO"], f"'{line}' is not in the macro:\n{text}"
    assert re.search(r"#.*\(-3, -1\)", text), "the LEF does not say which offset ORIGIN applies"

    # check the pins
    expected = {
        "bw": (["DIRECTION INPUT ;", "USE SIGNAL ;", "ANTENNAGATEAREA 0.9000 ;"], "met2", (-2, 4, -1, 4.5)),
        "outp": (["DIRECTION OUTPUT ;", "USE ANALOG ;"], "met3", (9, 4, 10, 5)),
        "vdd": (["DIRECTION INOUT ;", "USE POWER ;"], "met1", (-2, 8, -1, 9)),
        "vss": (["DIRECTION INOUT ;", "USE GROUND ;"], "met1", (-2, -1, -1, 0)),
    }
    for port, (lines, layer, rect) in expected.items():
        print(f"lef: pin {port}: {statements[port]} {dict(rects[port])}")
        for line in lines:
            assert line in statements[port], f"{port}: no '{line}'"
        assert dict(rects[port]) == {layer: [rect]}
    assert not any("ANTENNAGATEAREA" in line for port in ("outp", "vdd", "vss") for line in statements[port])

    # check that OBS covers the rest of the metal and no pin
    obstructions = rects["OBS"]
    print(f"lef: OBS areas {({layer: total(found) for layer, found in obstructions.items()})}")
    drawn = {"li1": 4.0, "met1": 2 * 12 + 2, "met2": 1.5, "met3": 2.0}
    for layer, drawn_area in drawn.items():
        pins = [rect for port in expected for rect in rects[port].get(layer, [])]
        assert total(obstructions[layer]) + total(pins) == pytest.approx(drawn_area), layer
        assert not any(overlap(a, b) for a in obstructions[layer] for b in pins), layer
    assert set(obstructions) == set(drawn)


def test_label_without_pin_shape_fails(tmp_path):
    print("lef: a port label with no pin shape under it")
    gds = draw(tmp_path, "--no-pin", "outp")
    result, path = write(gds, tmp_path)
    assert result.returncode != 0
    assert "label 'outp'" in result.stderr and "no pin shape" in result.stderr
    assert not path.exists()


def test_port_without_label_fails(tmp_path):
    print("lef: a port of the schematic with no label")
    gds = draw(tmp_path, "--no-label", "bw")
    result, path = write(gds, tmp_path)
    assert result.returncode != 0
    assert "no labelled pin shape for port bw" in result.stderr
    assert not path.exists()


def test_missing_gds_fails(tmp_path):
    print("lef: a GDS that is not there")
    result, path = write(tmp_path / "absent.gds", tmp_path)
    assert result.returncode != 0
    assert "absent.gds is missing" in result.stderr
    assert not path.exists()


def test_block_without_schematic_fails(tmp_path):
    print("lef: a drawn cell with no schematic")
    gds = draw(tmp_path, "--cell", "lef_nowhere", name="lef_nowhere.gds")
    result, path = write(gds, tmp_path)
    assert result.returncode != 0
    assert "no schematic for lef_nowhere" in result.stderr
    assert not path.exists()
