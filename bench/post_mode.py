# Settling after each change of bandwidth

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from waveform import WaveformError, crossings, input_settled_at, read_table, settle_and_ring

COLUMNS = ["v(outp)", "v(outn)", "v(vocm)", "v(drive)", "v(bw)"]
RING_SPAN = 1e-6

# record, label, changes of bw in it, and whether an overload hides them
CASES = [
    ("mode_zero.dat", "no input", 2, False),
    ("mode_full.dat", "full-scale input", 2, False),
    ("mode_overload.dat", "change in overload", 1, True),
    ("mode_overload_back.dat", "change back in overload", 1, True),
]


def segment(table, start, stop):
    """The record from start to stop, each column cut alike."""
    inside = (table["time"] >= start) & (table["time"] <= stop)
    if np.count_nonzero(inside) < 3:
        raise WaveformError(f"fewer than three samples between {start:g} and {stop:g} s")
    return {name: values[inside] for name, values in table.items()}


def settle(part, start, label):
    """Settling from start and ring over the last RING_SPAN of one segment."""
    return settle_and_ring(part, start, label, RING_SPAN)


def measure(path, label, count, overload):
    print(f"{label}: reading {path}", file=sys.stderr)
    table = read_table(path, COLUMNS)
    time = table["time"]
    level = (np.max(table["v(bw)"]) + np.min(table["v(bw)"])) / 2
    changes, _ = crossings(time, table["v(bw)"], level)
    if len(changes) != count:
        raise WaveformError(f"{path}: {len(changes)} changes of bw, expected {count}")

    # An overload clips the outputs, so settling counts from its release,
    # and the change must fall inside it.
    if overload:
        release = input_settled_at(time, table["v(drive)"])
        if changes[0] >= release:
            raise WaveformError(f"{path}: bw changes at {changes[0]:g} s, after the release")
        starts = [release]
    else:
        starts = list(changes)

    results = []
    for index, start in enumerate(starts):
        stop = starts[index + 1] if index + 1 < len(starts) else time[-1]
        results.append(settle(segment(table, start, stop), start, label))
        print(f"{label}: segment from {start * 1e6:.3f} us", file=sys.stderr)
    return results


def main():
    if "SIGNOFF_DIR" not in os.environ:
        raise WaveformError("SIGNOFF_DIR is not set")
    run = Path(os.environ["SIGNOFF_DIR"])
    results = [result for name, label, count, overload in CASES
               for result in measure(run / name, label, count, overload)]

    # print only once every case has been read
    for settled, ring in results:
        print(f"settle_us = {settled * 1e6:.3f}")
        print(f"ring_mv = {ring * 1e3:.3f}")


if __name__ == "__main__":
    try:
        main()
    except WaveformError as error:
        print(f"post_mode: {error}", file=sys.stderr)
        sys.exit(1)
