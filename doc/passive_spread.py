"""-3 dB frequency of the Rauch network at the kit's passive extremes."""

import functools
import math
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "combined" / "continuous"
NETWORK = ROOT / "spice" / "saddle_rauch.spice"

# mirror model of bench/mirror.spice, each side
MIRROR_R = 200e3
MIRROR_C = 2e-12

# geometry offsets of the kit's res_high_po subcircuit, in um
BODY_DW = -0.001
BODY_DL = 0.247
HEAD_DW = 0.1558
TNOM = 30.0

WINDOW = (7e6, 13e6)
NARROW_WINDOW = (1.75e6, 3.25e6)
PEAKING_DB = 1.0
EXTREMES = [
    ("tt", "nom", 27),
    ("ss", "high", 125),
    ("ff", "high", 125),
    ("ss", "low", -40),
    ("ff", "low", -40),
]


def kit_param(path, name):
    """A corner parameter written as {nominal+corner_factor*shift}, with corner_factor = 1."""
    text = path.read_text()
    match = re.search(rf"\.param\s+{name}\s*=\s*\{{([-+0-9.e]+)\+corner_factor\*([-+0-9.e]+)\}}", text)
    if not match:
        raise SystemExit(f"passive_spread: {name} not found in {path}")
    return float(match.group(1)) + float(match.group(2))


def kit_constant(path, name):
    match = re.search(rf"{name}\s*=\s*([-+0-9.e]+)", path.read_text())
    if not match:
        raise SystemExit(f"passive_spread: {name} not found in {path}")
    return float(match.group(1))


@functools.cache
def kit(process, passives):
    resistors = KIT / "models_resistors.spice"
    res = KIT / f"parameters_res_{passives}.spice"
    cap = KIT / f"parameters_cap_{passives}.spice"
    return {
        "rsh": kit_param(res, "sw_sky130_fd_pr__res_high_po_rs"),
        "head": kit_param(res, "sw_poly_head_res") * kit_constant(resistors, r"\+ rhead_ps"),
        "polycd": kit_param(KIT / f"parameters_fet_{process}.spice", "sw_polycd"),
        "tc1": kit_constant(resistors, "tc1sky130_fd_pr__res_generic_pobody"),
        "tc2": kit_constant(resistors, "tc2sky130_fd_pr__res_generic_pobody"),
        "ca": kit_param(cap, "sw_cap_mim_ca"),
        "dw": kit_param(cap, "sw_cap_mim_dw") * 1e6,
    }


def network():
    """Width and length of every res_high_po and cap_mim_m3_1 of the p-side half."""
    parts = {"rf": [], "r1": [], "cf": [], "cin": [], "narrow_cf": [], "narrow_cin": []}
    prefixes = {"xrfp": "rf", "xr1p": "r1", "xcfp": "cf", "xcin": "cin",
                "xcnfp": "narrow_cf", "xcni": "narrow_cin"}
    for line in NETWORK.read_text().splitlines():
        fields = line.split()
        if not fields or "sky130_fd_pr__" not in line:
            continue
        for prefix, part in prefixes.items():
            if fields[0].startswith(prefix):
                size = dict(re.findall(r"\b([wl])=([0-9.]+)", line))
                parts[part].append((float(size["w"]), float(size["l"])))
    if not all(parts.values()):
        raise SystemExit(f"passive_spread: {NETWORK} lacks one of {list(parts)}")
    return parts


def resistance(model, width, length, temp):
    # The kit adds 2 * sw_polycd in metres to a width in um, which is left out.
    weff = width + BODY_DW + model["polycd"] * 2e6
    delta = temp - TNOM
    body = model["rsh"] * (length + BODY_DL) / weff * (1 + model["tc1"] * delta + model["tc2"] * delta ** 2)
    return body + model["head"] / (weff + HEAD_DW)


def capacitance(model, width, length):
    return model["ca"] * (width + model["dw"]) * (length + model["dw"])


def f3db(rf, r1, cf, cx):
    """Corner of R_F / (1 + s b + s^2 a) with an ideal amplifier."""
    a = rf * r1 * cf * cx
    b = cf * (r1 + rf + r1 * rf / MIRROR_R)
    linear = b * b - 2 * a
    omega2 = (-linear + math.sqrt(linear * linear + 4 * a * a)) / (2 * a * a)
    return math.sqrt(omega2) / (2 * math.pi)


def elements(parts, model, temp, scales=(1.0, 1.0, 1.0), narrow=False):
    """R_F, R_1, C_F and the capacitance at the input node, with R_1, C_F and C_IN scaled."""
    r1_scale, cf_scale, cin_scale = scales
    rf = sum(resistance(model, w, l, temp) for w, l in parts["rf"])
    r1 = r1_scale * sum(resistance(model, w, l, temp) for w, l in parts["r1"])

    # Plates keep their aspect ratio, so their edges grow with the square root.
    cf = sum(capacitance(model, w * math.sqrt(cf_scale), l * math.sqrt(cf_scale))
             for w, l in parts["cf"])
    cin = sum(capacitance(model, w * math.sqrt(cin_scale), l * math.sqrt(cin_scale))
              for w, l in parts["cin"])

    # Add the narrow plates through ideal switches. C_G sits across the OTA's
    # inputs, a virtual ground here, so it does not enter the corner.
    if narrow:
        cf += sum(capacitance(model, w, l) for w, l in parts["narrow_cf"])
        cin += sum(capacitance(model, w, l) for w, l in parts["narrow_cin"])

    # The plate across the inputs counts twice a side in differential mode.
    return rf, r1, cf, MIRROR_C + 2 * cin


def quality(rf, r1, cf, cx):
    return math.sqrt(rf * r1 * cf * cx) / (cf * (r1 + rf + r1 * rf / MIRROR_R))


def ends(parts, scales, narrow=False):
    """Lowest and highest f3db over the two passive extremes, and the highest Q."""
    slow = [elements(parts, kit(process, "high"), 125, scales, narrow) for process in ("ss", "ff")]
    fast = [elements(parts, kit(process, "low"), -40, scales, narrow) for process in ("ss", "ff")]
    low = min(f3db(*values) for values in slow)
    high = max(f3db(*values) for values in fast)
    return low, high, max(quality(*values) for values in slow + fast)


def search(parts, q_limit):
    """Every network with R_1, C_F and C_IN at 1/4 to 4 times their drawn values."""
    steps = [2 ** (step / 8) for step in range(-16, 17)]
    found = []
    for r1_scale in steps:
        for cf_scale in steps:
            for cin_scale in steps:
                low, high, q = ends(parts, (r1_scale, cf_scale, cin_scale))
                if q <= q_limit:
                    found.append((high / low, low, high, q, (r1_scale, cf_scale, cin_scale)))
    return found


def main():
    parts = network()
    print(f"passive_spread: network from {NETWORK.relative_to(ROOT)}, kit from {KIT}")

    # each extreme as drawn, in both modes
    for mode, narrow, window in (("wide", False, WINDOW), ("narrow", True, NARROW_WINDOW)):
        print(f"{mode} mode")
        print(f"{'process':8} {'passives':9} {'temp':>5} {'R_F':>9} {'R_1':>9} {'C_F':>8} {'C_X':>8} {'Q':>6} {'f3db':>9}")
        for process, passives, temp in EXTREMES:
            values = elements(parts, kit(process, passives), temp, narrow=narrow)
            rf, r1, cf, cx = values
            print(f"{process:8} {passives:9} {temp:5d} {rf / 1e3:7.3f} k {r1 / 1e3:7.3f} k "
                  f"{cf * 1e12:5.3f} p {cx * 1e12:5.3f} p {quality(*values):6.3f} "
                  f"{f3db(*values) / 1e6:6.2f} MHz")
        low, high, _ = ends(parts, (1.0, 1.0, 1.0), narrow)
        print(f"window {window[0] / 1e6:g} to {window[1] / 1e6:g} MHz, ratio {window[1] / window[0]:.4f}, "
              f"ends as drawn {low / 1e6:.2f} to {high / 1e6:.2f} MHz, ratio {high / low:.4f}")

    # body and area terms alone, which every centring keeps
    slow, fast = kit("ff", "high"), kit("ss", "low")
    body = [model["rsh"] / (1.41 + BODY_DW + model["polycd"] * 2e6)
            * (1 + model["tc1"] * (temp - TNOM) + model["tc2"] * (temp - TNOM) ** 2)
            for model, temp in ((slow, 125), (fast, -40))]
    print(f"body resistance ratio {body[0] / body[1]:.4f}, MIM area ratio {slow['ca'] / fast['ca']:.4f}, "
          f"product {body[0] / body[1] * slow['ca'] / fast['ca']:.4f}")

    # search the centrings, without peaking and up to the peaking limit
    peak = 10 ** (PEAKING_DB / 20)
    for label, q_limit in (("no peaking", 1 / math.sqrt(2)),
                           (f"peaking up to {PEAKING_DB:g} dB",
                            math.sqrt((peak ** 2 + peak * math.sqrt(peak ** 2 - 1)) / 2))):
        print(f"searching R_1, C_F and C_IN from 1/4 to 4 times, {label} (Q <= {q_limit:.3f})")
        found = search(parts, q_limit)
        held = [entry for entry in found if entry[1] >= WINDOW[0] and entry[2] <= WINDOW[1]]
        least = min(found)
        print(f"  {len(found)} networks, least ratio {least[0]:.4f} at Q {least[3]:.3f}, "
              f"{len(held)} hold both ends")
        if held:
            margin = max(held, key=lambda entry: min(entry[1] / WINDOW[0], WINDOW[1] / entry[2]))
            print(f"  widest margin: {margin[1] / 1e6:.2f} to {margin[2] / 1e6:.2f} MHz at Q up to "
                  f"{margin[3]:.3f}, R_1, C_F, C_IN scaled by "
                  + ", ".join(f"{scale:.2f}" for scale in margin[4]))
    return 0


if __name__ == "__main__":
    sys.exit(main())
