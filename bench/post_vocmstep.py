# Output common-mode step figures

import math
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from waveform import WaveformError, crossings, peak_to_peak, read_table, settling_time, window

# The common mode settles to 2 % of the vocm step, the share of the
# full-scale step rows (10 mV of 0.5 V), and is settled against its own new
# level, so the CMFB's gain error stays out of the settling time.
SETTLE_FRACTION = 0.02
RING_SPAN = 1e-6
LEVEL_SPAN = 100e-9
EDGE_GUARD = 50e-9
EDGES = ("rising", "falling")


def level(time, value, stop):
    """Mean of value over the LEVEL_SPAN that ends at stop."""
    _, part = window(time, value, stop - LEVEL_SPAN, stop)
    return float(part.mean())


def edge_times(time, vocm):
    """Times where vocm crosses its midpoint, checked to rise once and then fall once."""
    middle = (vocm.min() + vocm.max()) / 2
    times, rising = crossings(time, vocm, middle)
    found = ["rising" if up else "falling" for up in rising]
    if tuple(found) != EDGES:
        raise WaveformError(f"vocm has the edges {found or 'none'}, not one rising and then one falling")
    return times


def swings(error, tolerance):
    """Lobes of error beyond tolerance once error first reaches zero from below."""
    reached = np.nonzero(error >= 0)[0]
    if reached.size == 0:
        return 0
    rest = error[reached[0]:]
    bounds = np.nonzero(np.sign(rest[:-1]) != np.sign(rest[1:]))[0] + 1
    lobes = np.split(np.abs(rest), bounds)
    return sum(int(lobe.max() > tolerance) for lobe in lobes)


def edge_response(time, common, vocm, edge, stop):
    """Settling, overshoot, swings and ring of the common mode from an edge of vocm to stop."""
    step = level(time, vocm, stop) - level(time, vocm, edge - EDGE_GUARD)
    before = level(time, common, edge - EDGE_GUARD)
    after = level(time, common, stop)
    moved = after - before
    if step == 0 or not 0.5 < moved / step < 2:
        raise WaveformError(f"the common mode moved {moved * 1e3:.3f} mV for a vocm step of "
                            f"{step * 1e3:.3f} mV")
    if stop - edge < 2 * RING_SPAN:
        raise WaveformError(f"less than {2 * RING_SPAN:g} s from the edge at {edge:g} s to settle and ring")

    # settle within the level that the edge sets
    tolerance = SETTLE_FRACTION * abs(step)
    segment_time, segment = window(time, common, edge, stop)
    settle = settling_time(segment_time, segment, after, tolerance, edge)
    if math.isinf(settle):
        settle = stop - edge
        print(f"vocmstep: not settled by {stop * 1e6:.3f} us", file=sys.stderr)

    # overshoot and swings beyond the new level, in the direction of the step
    error = np.sign(moved) * (segment - after)
    overshoot = 100 * max(float(error.max()), 0.0) / abs(moved)
    count = swings(error, tolerance)
    ring = peak_to_peak(time, common, stop - RING_SPAN, stop)
    print(f"vocmstep: edge at {edge * 1e6:.3f} us, vocm moved {step * 1e3:.3f} mV, "
          f"the common mode {moved * 1e3:.3f} mV", file=sys.stderr)
    return settle, overshoot, count, ring


def step_response(path):
    """Settling, overshoot, swings and ring after the rising and then the falling edge of vocm."""
    print(f"vocmstep: reading {path}", file=sys.stderr)
    table = read_table(path, ["v(outp)", "v(outn)", "v(vocm)"])
    time = table["time"]
    common = (table["v(outp)"] + table["v(outn)"]) / 2
    edges = edge_times(time, table["v(vocm)"])

    # each level ends just before the next edge, the last one at the record's end
    stops = [edges[1] - EDGE_GUARD, time[-1]]
    return [edge_response(time, common, table["v(vocm)"], edge, stop)
            for edge, stop in zip(edges, stops)]


def main():
    if "SIGNOFF_DIR" not in os.environ:
        raise WaveformError("SIGNOFF_DIR is not set")
    results = step_response(Path(os.environ["SIGNOFF_DIR"]) / "vocmstep.dat")

    # print only once both edges have been read
    for settle, overshoot, count, ring in results:
        print(f"settle_ns = {settle * 1e9:.1f}")
        print(f"overshoot_pct = {overshoot:.2f}")
        print(f"swings = {count}")
        print(f"ring_mv = {ring * 1e3:.3f}")


if __name__ == "__main__":
    try:
        main()
    except WaveformError as error:
        print(f"post_vocmstep: {error}", file=sys.stderr)
        sys.exit(1)
