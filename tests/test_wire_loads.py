"""Wire loads of the assembled top"""

import functools
import glob
import os
import shutil
import subprocess
import sys
import tempfile

import pytest

from configs import drawn_cells

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
GENERATOR = os.path.join(ROOT, "layout", "wire_loads.py")
WORK = os.path.join(ROOT, "build", "wire_loads")
sys.path.insert(0, os.path.join(ROOT, "layout"))
import wire_loads  # noqa: E402

# the hand-written case: its routes, in fF, as the top's netlist states them
CASE_TOP = "wire_loads_top"
CASE_SCHEMATIC = os.path.join(CASES, "wire_loads_top_schematic.spice")
CASE_FILES = ("wire_loads_top.spice", "wire_loads_net.spice", "wire_loads_amp.spice")
KNOWN = {"vgp": 3.8, "vgn": 3.6, "outp": 7.4, "outn": 6.9, "vcmc": 1.1}


def case_folder(folder, replace=None, leave_out=()):
    """The case's netlists copied into FOLDER, some swapped or left out."""
    replace = replace or {}
    for name in CASE_FILES:
        if name not in leave_out:
            shutil.copy(os.path.join(CASES, replace.get(name, name)), folder / name)
    return folder


def generate(folder, include, *extra):
    command = [sys.executable, GENERATOR, "--extracted", str(folder), "--schematic", CASE_SCHEMATIC,
               "--top", CASE_TOP, "--include", str(include), *extra]
    print("wire loads: " + " ".join(command))
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    print(result.stdout + result.stderr)
    return result


def write_include(path, values):
    lines = ["* wire-load case, written by the test"]
    lines += [f".param wire_{net}={value}f" for net, value in values.items()]
    path.write_text("\n".join(lines) + "\n")


# check the hand-written case
def test_case_gives_the_known_loads():
    print("wire loads: routes of the hand-written top")
    loads = wire_loads.wire_loads(CASES, CASE_SCHEMATIC, CASE_TOP)
    for net, (top, leaves, routes) in loads.items():
        print(f"wire loads: {net}: top {top:.2f} fF, leaves {leaves:.2f} fF, routes {routes:.2f} fF")
    assert {net: round(routes, 6) for net, (_, _, routes) in loads.items()} == KNOWN


def test_include_is_written_and_checks_clean(tmp_path):
    print("wire loads: include of the hand-written top")
    include = tmp_path / "wire_loads.spice"
    result = generate(CASES, include)
    assert result.returncode == 0, result.stderr
    lines = include.read_text().splitlines()
    header = " ".join(line for line in lines if line.startswith("*"))
    for words in ("make wire-loads", "layout/wire_loads.py", "wire_loads_top.spice", "Do not edit"):
        assert words in header, f"the header does not say '{words}'"
    assert [line for line in lines if not line.startswith("*")] == [
        f".param wire_{net}={value:.1f}f" for net, value in KNOWN.items()]
    assert generate(CASES, include, "--check").returncode == 0


def test_check_allows_ten_percent_or_half_a_femtofarad(tmp_path):
    print("wire loads: check within the allowance")
    include = tmp_path / "wire_loads.spice"
    write_include(include, {**KNOWN, "outp": 8.1, "vcmc": 1.55})
    assert generate(CASES, include, "--check").returncode == 0


def test_check_fails_when_the_include_is_off(tmp_path):
    print("wire loads: check with outp 12 % high")
    include = tmp_path / "wire_loads.spice"
    write_include(include, {**KNOWN, "outp": 8.3})
    result = generate(CASES, include, "--check")
    assert result.returncode != 0
    assert "outp: include 8.3 fF, extraction 7.4 fF" in result.stdout and "OFF" in result.stdout


def test_check_fails_without_an_include(tmp_path):
    print("wire loads: check with no include")
    result = generate(CASES, tmp_path / "absent.spice", "--check")
    assert result.returncode != 0
    assert "absent.spice is missing" in result.stderr


# check broken inputs
@pytest.mark.parametrize("replace, leave_out, message", [
    ({}, ("wire_loads_amp.spice",), "wire_loads_amp.spice is missing"),
    ({}, ("wire_loads_top.spice",), "wire_loads_top.spice is missing"),
    ({"wire_loads_amp.spice": "wire_loads_amp_garbled.spice"}, (), "unparsed line 'Cw4 outp vdd'"),
    ({"wire_loads_top.spice": "wire_loads_top_no_vcmc.spice"}, (), "net vcmc is missing"),
    ({"wire_loads_net.spice": "wire_loads_net_heavy.spice"}, (), "more than the top's"),
], ids=["missing_leaf", "missing_top", "garbled_line", "net_missing_from_top", "leaves_over_top"])
def test_broken_input_fails(tmp_path, replace, leave_out, message):
    print(f"wire loads: broken input, expecting '{message}'")
    folder = case_folder(tmp_path, replace, leave_out)
    include = tmp_path / "wire_loads.spice"
    result = generate(folder, include)
    assert result.returncode != 0
    assert message in result.stderr
    assert not include.exists()


# check the committed include against the assembled top
@functools.cache
def draw_layouts():
    # Make draws only what is missing or older than its sources.
    print("wire loads: make build/layout/saddle_sense.gds")
    subprocess.run(["make", "build/layout/saddle_sense.gds"], cwd=ROOT, check=True)


def test_committed_include_matches_the_top_extraction():
    top_config = os.path.join(ROOT, "signoff", "saddle_top.toml")
    print("wire loads: bench/wire_loads.spice against a fresh extraction of the top")
    assert os.path.exists(top_config), "signoff/saddle_top.toml is missing, so the top cannot be extracted"
    assert os.path.exists(wire_loads.INCLUDE), "bench/wire_loads.spice is missing (make wire-loads writes it)"

    # find a configuration for each cell, the top's first
    leaves = sorted({subcircuit for _, _, subcircuit in wire_loads.read_instances(wire_loads.SCHEMATIC,
                                                                                 wire_loads.TOP)})
    configs = [top_config] + sorted(path for path in glob.glob(os.path.join(ROOT, "signoff", "*.toml"))
                                    if not path.endswith(".limits.toml") and path != top_config)
    plan, layouts = {}, {}
    for cell in [wire_loads.TOP] + leaves:
        config = next((path for path in configs if cell in drawn_cells(path)), None)
        assert config, f"no analog configuration in signoff/ gives {cell} a layout"
        plan.setdefault(config, []).append(cell)
        layouts[cell] = drawn_cells(config)[cell][0]

    # draw the layouts where missing or out of date
    draw_layouts()
    for cell, layout in layouts.items():
        assert os.path.exists(os.path.join(ROOT, layout)), f"{cell}: make layout did not draw {layout}"

    # extract into a folder of this run alone
    os.makedirs(WORK, exist_ok=True)
    folder = tempfile.mkdtemp(prefix="extract.", dir=WORK)
    environment = dict(os.environ, PATH=os.path.join(ROOT, ".venv", "bin") + os.pathsep + os.environ["PATH"])
    for config, cells in plan.items():
        name = os.path.splitext(os.path.basename(config))[0]
        command = ["signoff", "extract", os.path.relpath(config, ROOT), *cells, "-j", "1",
                   "--out", os.path.join(folder, f"log.{name}"), "--to", folder]
        print(f"wire loads: {' '.join(command)}")
        result = subprocess.run(command, cwd=ROOT, env=environment, capture_output=True, text=True)
        assert result.returncode == 0, (f"signoff extract exited with {result.returncode}\n"
                                        f"{result.stdout}{result.stderr}")
        for cell in cells:
            assert os.path.exists(os.path.join(folder, f"{cell}.spice")), f"signoff extract wrote no {cell}.spice"

    # compare it with the committed include
    command = [sys.executable, GENERATOR, "--extracted", folder, "--check"]
    print(f"wire loads: {' '.join(command)}")
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    print(result.stdout + result.stderr)
    assert result.returncode == 0, f"extraction kept in {folder}:\n{result.stdout}{result.stderr}"
    shutil.rmtree(folder)
