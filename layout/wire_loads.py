"""Wire loads of the assembled top"""

import argparse
import os
import re
import sys
from collections import defaultdict

from netlists import NetlistError, relative, statements

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
TOP = "saddle_sense"
NETS = ("vgp", "vgn", "outp", "outn", "vcmc")
EXTRACTED = os.path.join(ROOT, "build", "extracted")
SCHEMATIC = os.path.join(ROOT, "spice", f"{TOP}.spice")
INCLUDE = os.path.join(ROOT, "bench", "wire_loads.spice")

# A leaf's own capacitance shifts a little once the top's routes pass over
# it, so a route can come out slightly negative. Up to this much below zero
# is written as zero, and more is an error.
NEGATIVE_FF = 0.5

# allowance of the check
TOLERANCE = 0.10
FLOOR_FF = 0.5

GROUND = "0"
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?f?$")
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15,
         "a": 1e-18}
PARAM = re.compile(r"\.param\s+wire_(\w+)\s*=\s*(\S+)$", re.IGNORECASE)


class WireLoadError(NetlistError):
    pass


def number(text, where):
    match = NUMBER.match(text.lower())
    if not match:
        raise WireLoadError(f"{where}: '{text}' is no number")
    return float(match[1]) * SCALE.get(match[2] or "", 1.0)


# read the netlists
def read_extracted(path, cell):
    """Ports, capacitors (a, b, farads) and every net named in an extracted CELL."""
    ports, capacitors, nets = None, [], set()
    inside = ended = False
    for where, text in statements(path):
        tokens = text.lower().split()
        if tokens[0] == ".subckt" and not inside and ports is None and len(tokens) > 1 and tokens[1] == cell:
            ports = [token for token in tokens[2:] if "=" not in token]
            nets.update(ports)
            inside = True
        elif tokens[0] == ".ends" and inside:
            inside, ended = False, True
        elif tokens[0] == ".end" and not inside:
            continue
        elif inside and tokens[0][0] == "c" and len(tokens) == 4:
            capacitors.append((tokens[1], tokens[2], number(tokens[3], where)))
            nets.update(tokens[1:3])
        elif inside and tokens[0][0] == "x" and len(tokens) >= 3:
            nets.update(token for token in tokens[1:-1] if "=" not in token)
        else:
            raise WireLoadError(f"{where}: unparsed line '{text}'")
    if ports is None or not ended:
        raise WireLoadError(f"{relative(path)}: no complete .subckt {cell}")
    nets.discard(GROUND)
    return ports, capacitors, nets


def read_instances(path, cell):
    """Instances of the top's schematic as (name, nets, subcircuit)."""
    instances, inside, found = [], False, False
    for where, text in statements(path):
        tokens = text.lower().split()
        if tokens[0] == ".subckt":
            inside = len(tokens) > 1 and tokens[1] == cell
            found = found or inside
        elif tokens[0] == ".ends":
            inside = False
        elif inside:
            positional = [token for token in tokens if "=" not in token]
            if tokens[0][0] != "x" or len(positional) < 3:
                raise WireLoadError(f"{where}: '{text}' is no instance of a leaf")
            instances.append((tokens[0], positional[1:-1], positional[-1]))
    if not found:
        raise WireLoadError(f"{relative(path)} has no .subckt {cell}")
    return instances


def totals(capacitors, mapping=None):
    """Capacitance on each net, in F, after MAPPING renames the nets."""
    mapping = mapping or {}
    total = defaultdict(float)
    for a, b, value in capacitors:
        a, b = mapping.get(a, a), mapping.get(b, b)
        # Two ports joined above make one net, so a capacitor between them is gone.
        if a == b:
            continue
        total[a] += value
        total[b] += value
    return total


# compute the loads
def wire_loads(extracted=EXTRACTED, schematic=SCHEMATIC, top=TOP, nets=NETS):
    """Each net's capacitance in fF: (top, leaves, routes)."""
    top_path = os.path.join(extracted, f"{top}.spice")
    _, top_capacitors, top_nets = read_extracted(top_path, top)
    missing = [net for net in nets if net not in top_nets]
    if missing:
        raise WireLoadError(f"net {', '.join(missing)} is missing from {relative(top_path)}")
    on_top = totals(top_capacitors)

    # subtract the leaves, each net renamed as the top sees it
    leaves = defaultdict(float)
    for instance, joined, subcircuit in read_instances(schematic, top):
        path = os.path.join(extracted, f"{subcircuit}.spice")
        ports, capacitors, leaf_nets = read_extracted(path, subcircuit)
        if len(ports) != len(joined):
            raise WireLoadError(f"{instance}: {len(joined)} nets for the {len(ports)} ports of {relative(path)}")
        mapping = {net: f"{instance}_{net}" for net in leaf_nets}
        mapping.update(zip(ports, joined))
        for port, net in zip(ports, joined):
            if net in nets and not any(port in (a, b) for a, b, _ in capacitors):
                raise WireLoadError(f"net {port} of {instance} has no capacitance in {relative(path)}")
        on_leaf = totals(capacitors, mapping)
        for net in nets:
            if net in joined:
                leaves[net] += on_leaf.get(net, 0.0)

    loads = {}
    for net in nets:
        top_ff, leaves_ff = on_top.get(net, 0.0) * 1e15, leaves[net] * 1e15
        routes = top_ff - leaves_ff
        if routes < -NEGATIVE_FF:
            raise WireLoadError(f"net {net}: the leaves carry {leaves_ff:.2f} fF, more than the top's {top_ff:.2f} fF")
        loads[net] = (top_ff, leaves_ff, max(routes, 0.0))
    return loads


# write and read the include
def write_include(path, loads, extracted=EXTRACTED, top=TOP):
    source = relative(os.path.join(extracted, f"{top}.spice"))
    lines = ["* saddle-sense wire loads of the assembled top",
             f"* Generated by make wire-loads from the top's extraction ({source})",
             "* by layout/wire_loads.py. Do not edit it, run make wire-loads again.",
             "* Each value is the capacitance of the top's routes on the net, in fF."]
    lines += [f".param wire_{net}={routes:.1f}f" for net, (_, _, routes) in loads.items()]
    os.makedirs(os.path.dirname(os.path.abspath(path)), exist_ok=True)
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


def read_include(path):
    """Loads in fF, as net: value, from an include that this script wrote."""
    values = {}
    for where, text in statements(path):
        match = PARAM.match(text)
        if not match:
            raise WireLoadError(f"{where}: unparsed line '{text}'")
        values[match[1].lower()] = number(match[2], where) * 1e15
    return values


def compare(include, loads):
    """Lines of the comparison, and whether every value is within its limit."""
    written = read_include(include)
    lines, good = [], True
    for net, (_, _, routes) in loads.items():
        if net not in written:
            lines.append(f"wire_loads: {net}: not in {relative(include)}")
            good = False
            continue
        limit = max(TOLERANCE * routes, FLOOR_FF)
        verdict = "ok" if abs(written[net] - routes) <= limit else "OFF"
        good = good and verdict == "ok"
        lines.append(f"wire_loads: {net}: include {written[net]:.1f} fF, extraction {routes:.1f} fF, "
                     f"allowed {limit:.1f} fF, {verdict}")
    for net in sorted(set(written) - set(loads)):
        lines.append(f"wire_loads: {net}: in {relative(include)} but not a routed net")
        good = False
    return lines, good


def main():
    parser = argparse.ArgumentParser(description="Capacitance of the top's routes on the loop's nets.")
    parser.add_argument("--extracted", default=EXTRACTED, help="folder of the top's and the leaves' CELL.spice")
    parser.add_argument("--schematic", default=SCHEMATIC, help="the top's schematic")
    parser.add_argument("--top", default=TOP)
    parser.add_argument("--include", default=INCLUDE, help="the include written or checked")
    parser.add_argument("--check", action="store_true", help="compare the include with a fresh computation")
    options = parser.parse_args()

    try:
        loads = wire_loads(options.extracted, options.schematic, options.top.lower())
        print(f"wire_loads: {options.top} from {relative(options.extracted)}")
        for net, (top_ff, leaves_ff, routes) in loads.items():
            print(f"wire_loads: {net}: top {top_ff:.2f} fF, leaves {leaves_ff:.2f} fF, routes {routes:.2f} fF")
        if options.check:
            lines, good = compare(options.include, loads)
            print("\n".join(lines))
            if not good:
                sys.exit(f"wire_loads: {relative(options.include)} is out of date, run make wire-loads")
            print(f"wire_loads: {relative(options.include)} agrees with the extraction")
        else:
            write_include(options.include, loads, options.extracted, options.top.lower())
            print(f"wire_loads: wrote {relative(options.include)}")
    except NetlistError as error:
        sys.exit(f"wire_loads: {error}")


if __name__ == "__main__":
    main()
