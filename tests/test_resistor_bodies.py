"""Resistor bodies of the drawn blocks."""

import functools
import glob
import os
import re
import shutil
import subprocess
import tempfile
from collections import Counter, defaultdict

import pytest

from configs import drawn_cells

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
WORK = os.path.join(ROOT, "build", "resistor_bodies")

# Magic reports a straight body's length as drawn and its width from the
# device name, so the only slack is the 5 nm grid a segment snaps to. 1 % is
# the size tolerance of the sign-off LVS, and it still exceeds one grid step
# on a 0.51 um body. A bent body reads longer than drawn, which fails here as
# it would simulate high.
TOLERANCE = 0.01

NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*")
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
WIDTH_IN_NAME = re.compile(r"_(\d+)p(\d+)$")


class Garbled(Exception):
    pass


# read the configurations
def drawn_blocks():
    blocks = []
    for path in sorted(glob.glob(os.path.join(ROOT, "signoff", "*.toml"))):
        if path.endswith(".limits.toml"):
            continue
        for cell, (layout, schematics) in drawn_cells(path).items():
            blocks.append((os.path.relpath(path, ROOT), cell, layout, schematics))
    return blocks


# read the netlists
def number(text, where):
    match = NUMBER.fullmatch(text.lower())
    if not match:
        raise Garbled(f"{where}: '{text}' is no number")
    return float(match[1]) * SCALE.get(match[2] or "", 1.0)


def statements(path):
    """Logical lines of a SPICE file, with continuations joined and comments cut."""
    logical = []
    with open(path) as handle:
        rows = handle.read().splitlines()
    for line, raw in enumerate(rows, 1):
        text = re.split(r"\s[$;]", raw, maxsplit=1)[0].strip()
        if not text or text.startswith("*"):
            continue
        if text.startswith("+"):
            if not logical:
                raise Garbled(f"{path}:{line}: continuation with no line before it")
            logical[-1] = (logical[-1][0], logical[-1][1] + " " + text[1:])
        else:
            logical.append((f"{os.path.relpath(path, ROOT)}:{line}", text))
    return logical


def subcircuits(paths):
    circuits, pending = {}, list(paths)
    while pending:
        path = pending.pop(0)
        current = None
        for where, text in statements(path):
            tokens = text.lower().split()
            if tokens[0] == ".subckt" and current is None and len(tokens) > 1:
                current = tokens[1]
                circuits[current] = ([token for token in tokens[2:] if "=" not in token], [])
            elif tokens[0] == ".ends" and current is not None:
                current = None
            elif tokens[0] == ".include" and current is None and len(tokens) == 2:
                name = tokens[1].strip("'\"")
                local = os.path.join(os.path.dirname(path), name)
                pending.append(local if os.path.exists(local) else os.path.join(ROOT, name))
            elif current is not None and not tokens[0].startswith(".") and len(tokens) >= 4:
                circuits[current][1].append((where, tokens))
            elif current is not None or not tokens[0].startswith("."):
                raise Garbled(f"{where}: unread line '{text}'")
        if current is not None:
            raise Garbled(f"{path}: .subckt {current} has no .ends")
    return circuits


def netlist(paths, cell):
    """Flat resistors, other device terminals, wires and ports of one cell."""
    circuits = subcircuits(paths)
    if cell not in circuits:
        raise Garbled(f"{', '.join(paths)}: no .subckt {cell}")
    resistors, others, wires = [], Counter(), []

    def flatten(name, prefix, mapping):
        for where, tokens in circuits[name][1]:
            positional = [token for token in tokens if "=" not in token]
            params = dict(token.split("=", 1) for token in tokens if "=" in token)
            nets = [mapping.get(node, prefix + node) for node in positional[1:-1]]
            model = positional[-1]
            if len(nets) < 2:
                raise Garbled(f"{where}: {tokens[0]} has fewer than two nets")
            if tokens[0].startswith("x") and model in circuits:
                ports = circuits[model][0]
                if len(ports) != len(nets):
                    raise Garbled(f"{where}: {len(nets)} nets for the {len(ports)} ports of {model}")
                flatten(model, prefix + tokens[0] + "_", dict(zip(ports, nets)))
            elif tokens[0].startswith("x") and model.startswith("sky130_fd_pr__res_"):
                width = WIDTH_IN_NAME.search(model)
                if "w" not in params and not width or "l" not in params:
                    raise Garbled(f"{where}: {tokens[0]} has no w or l")
                if number(params.get("m", params.get("mult", "1")), where) != 1:
                    raise Garbled(f"{where}: {tokens[0]} has parallel copies, which are not compared")
                w = number(params["w"], where) if "w" in params else float(f"{width[1]}.{width[2]}")
                resistors.append((prefix + tokens[0], nets[0], nets[1], w, number(params["l"], where)))
                others.update(nets[2:])
            elif tokens[0].startswith("x") and model.startswith("sky130_"):
                others.update(nets)
            elif tokens[0][0] == "r":
                wires.append((nets[0], nets[1]))
            elif tokens[0][0] != "c":
                raise Garbled(f"{where}: unknown device {tokens[0]} ({model})")

    flatten(cell, "", {})
    return circuits[cell][0], resistors, others, wires


# group series chains
def chains(circuit):
    """Series chains of resistor bodies, keyed by the two nets where each ends."""
    ports, resistors, others, wires = circuit

    # Wire resistance of an rc extraction splits nets, so its pieces are joined first.
    root = {}

    def find(node):
        while root.get(node, node) != node:
            node = root[node]
        return node

    for a, b in wires:
        root[find(a)] = find(b)
    ports = {find(port) for port in ports}
    others = Counter(find(net) for net in others.elements())
    bodies = [(name, find(a), find(b), w, l) for name, a, b, w, l in resistors]

    # Shorted dummies are dropped, as the sign-off LVS drops them.
    bodies = [body for body in bodies if body[1] != body[2]]
    touching = defaultdict(list)
    for index, body in enumerate(bodies):
        touching[body[1]].append(index)
        touching[body[2]].append(index)
    inner = {net for net, at in touching.items() if len(at) == 2 and net not in ports and not others[net]}

    # walk each chain from an outer end
    found, seen = defaultdict(list), set()
    for start, body in enumerate(bodies):
        if start in seen or (body[1] in inner and body[2] in inner):
            continue
        end = body[1] if body[1] not in inner else body[2]
        index, node, chain = start, end, []
        while True:
            seen.add(index)
            chain.append(bodies[index])
            name, a, b, w, l = bodies[index]
            node = b if node == a else a
            if node not in inner:
                break
            index = next(other for other in touching[node] if other != index)
        found[frozenset((end, node))].append(chain)
    loops = [bodies[index][0] for index in range(len(bodies)) if index not in seen]
    return found, loops


def describe(segments):
    sizes = Counter((w, l) for _, _, _, w, l in segments)
    return ", ".join(f"{count} x w={w:g} l={l:g}" for (w, l), count in sorted(sizes.items()))


def close(value, target, tolerance):
    return abs(value - target) <= tolerance * abs(target)


def compare_chain(chain, segments, tolerance):
    label = "+".join(body[0] for body in chain)
    failures, left = [], list(segments)
    for width in sorted({body[3] for body in chain}):
        length = sum(body[4] for body in chain if body[3] == width)
        mine = [segment for segment in left if close(segment[3], width, tolerance)]
        left = [segment for segment in left if not close(segment[3], width, tolerance)]
        if not mine:
            failures.append(f"{label}: schematic w={width:g} l={length:g}, drawn {describe(segments)}")
            continue
        each = length / len(mine)
        for segment in mine:
            if not close(segment[4], each, tolerance):
                failures.append(f"{label}: schematic w={width:g} l={length:g} in {len(mine)} segments of "
                                f"l={each:g}, drawn {segment[0]} w={segment[3]:g} l={segment[4]:g}")
    if left and len(left) < len(segments):
        failures.append(f"{label}: drawn segments of another width ({describe(left)})")
    return failures


def compare(schematic, drawn, tolerance=TOLERANCE):
    """Every difference of the drawn resistor bodies from the schematic's, a line each."""
    expected, expected_loops = chains(schematic)
    found, found_loops = chains(drawn)
    failures = [f"closed loop of resistors {', '.join(names)}" for names in (expected_loops, found_loops) if names]
    wanted, got = sum(map(len, expected.values())), sum(map(len, found.values()))
    if wanted != got:
        failures.append(f"{got} drawn resistors (series chains) against {wanted} in the schematic")

    def size(chain):
        return sorted(body[3] for body in chain), sum(body[4] for body in chain)

    for ends in sorted(set(expected) | set(found), key=sorted):
        between = " and ".join(sorted(ends))
        schematic_chains = sorted(expected.get(ends, []), key=size)
        drawn_chains = sorted(found.get(ends, []), key=size)
        for chain in schematic_chains[len(drawn_chains):]:
            failures.append(f"{'+'.join(body[0] for body in chain)}: no drawn resistor between {between}")
        for chain in drawn_chains[len(schematic_chains):]:
            failures.append(f"drawn resistor between {between} ({describe(chain)}) is not in the schematic")
        for chain, segments in zip(schematic_chains, drawn_chains):
            failures += compare_chain(chain, segments, tolerance)
    return failures


# check the comparison on hand-written netlists
def case(name, cell="rbody"):
    return netlist([os.path.join(CASES, name)], cell)


def test_matching_drawing_passes():
    print("resistor bodies: segments and chains drawn as the schematic asks")
    assert compare(case("resistor_schematic.spice"), case("resistor_drawn.spice")) == []


def test_garbled_extraction_fails():
    for name in ("resistor_drawn_garbled.spice", "resistor_drawn_empty.spice", "resistor_drawn_truncated.spice"):
        with pytest.raises(Garbled):
            case(name)


def test_missing_resistor_fails():
    failures = compare(case("resistor_schematic.spice"), case("resistor_drawn_missing.spice"))
    print("\n".join(failures))
    assert any("xrb: no drawn resistor between rbm and vss" in line for line in failures)
    assert any("2 drawn resistors" in line for line in failures)


def test_wrong_width_fails():
    failures = compare(case("resistor_schematic.spice"), case("resistor_drawn_wide.spice"))
    print("\n".join(failures))
    assert failures == ["xrb: schematic w=2.85 l=4.5, drawn 1 x w=1.41 l=4.5"]


def test_wrong_length_fails():
    failures = compare(case("resistor_schematic.spice"), case("resistor_drawn_long.spice"))
    print("\n".join(failures))
    assert failures == ["xra: schematic w=1.41 l=345 in 4 segments of l=86.25, drawn x3 w=1.41 l=87.25"]


# check the drawn blocks
@functools.cache
def draw_layouts():
    # Make draws only what is missing or older than its sources.
    print("resistor bodies: make build/layout/saddle_sense.gds")
    subprocess.run(["make", "build/layout/saddle_sense.gds"], cwd=ROOT, check=True)


BLOCKS = drawn_blocks()


@pytest.mark.parametrize("block", BLOCKS or [None], ids=lambda block: block[1] if block else "none")
def test_drawn_resistor_bodies_match_the_schematic(block):
    assert block, "no configuration of kind analog in signoff/ names a drawn cell"
    config, cell, layout, schematics = block
    print(f"resistor bodies: {cell} from {config}")

    # draw the layout where missing
    if not os.path.exists(os.path.join(ROOT, layout)):
        draw_layouts()
    assert os.path.exists(os.path.join(ROOT, layout)), f"{cell}: make layout did not draw {layout}"

    # extract into a folder of this run alone
    os.makedirs(WORK, exist_ok=True)
    folder = tempfile.mkdtemp(prefix=f"{cell}.", dir=WORK)
    environment = dict(os.environ, PATH=os.path.join(ROOT, ".venv", "bin") + os.pathsep + os.environ["PATH"])
    command = ["signoff", "extract", config, cell, "-j", "1", "--out", os.path.join(folder, "log"), "--to", folder]
    print(f"resistor bodies: {' '.join(command)}")
    result = subprocess.run(command, cwd=ROOT, env=environment, capture_output=True, text=True, timeout=900)
    assert result.returncode == 0, (f"{cell}: signoff extract exited with {result.returncode}\n"
                                    f"{result.stdout}{result.stderr}")
    extracted = os.path.join(folder, f"{cell}.spice")
    assert os.path.exists(extracted), f"{cell}: signoff extract wrote no {extracted}"

    # compare the bodies
    schematic = netlist([os.path.join(ROOT, path) for path in schematics], cell)
    drawn = netlist([extracted], cell)
    assert schematic[1], f"{cell}: the schematic has no resistor, so nothing was compared"
    failures = compare(schematic, drawn)
    chains_compared = sum(map(len, chains(schematic)[0].values()))
    print(f"resistor bodies: {cell}: {len(schematic[1])} schematic resistors in {chains_compared} chains "
          f"against {len(drawn[1])} drawn segments, {len(failures)} differences")
    assert not failures, f"{cell}, extraction kept in {folder}:\n" + "\n".join(failures)
    shutil.rmtree(folder)
