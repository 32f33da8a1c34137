# Switched ADC load figures

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from waveform import WaveformError, falling_edges, read_table

HOLD = 10e-9
LAST = 10
SWITCHING_STARTS = 1e-6


def main():
    if "SIGNOFF_DIR" not in os.environ:
        raise WaveformError("SIGNOFF_DIR is not set")
    path = Path(os.environ["SIGNOFF_DIR"]) / "sampling.dat"
    print(f"post_sampling: reading {path}", file=sys.stderr)
    table = read_table(path, ["v(outp)", "v(outn)", "v(clk)"])
    time = table["time"]
    vod = table["v(outp)"] - table["v(outn)"]

    # the last hold phases
    edges = falling_edges(time, table["v(clk)"], 0.5)
    edges = edges[edges + HOLD <= time[-1]]
    if len(edges) < LAST:
        raise WaveformError(f"{path}: {len(edges)} whole hold phases, expected {LAST} or more")
    edges = edges[-LAST:]

    # output at the end of each track and each hold phase
    track_ends = np.interp(edges, time, vod)
    hold_ends = np.interp(edges + HOLD - 0.5e-9, time, vod)

    # An oscillation that the clock does not lock shows up as a change from
    # one period to the next, so the ring is the spread over the periods.
    ring = max(np.ptp(track_ends), np.ptp(hold_ends))

    # error against the output before the switching starts
    before = time < SWITCHING_STARTS
    if not np.any(before):
        raise WaveformError(f"{path}: no record before the switching starts")
    reference = vod[before][-1]
    track_error = np.max(np.abs(track_ends - reference))
    hold_error = np.max(np.abs(hold_ends - reference))

    print(f"post_sampling: {len(edges)} periods from {edges[0] * 1e6:.3f} us", file=sys.stderr)
    print(f"track_err_mv = {track_error * 1e3:.3f}")
    print(f"hold_err_mv = {hold_error * 1e3:.3f}")
    print(f"ring_mv = {ring * 1e3:.3f}")


if __name__ == "__main__":
    try:
        main()
    except WaveformError as error:
        print(f"post_sampling: {error}", file=sys.stderr)
        sys.exit(1)
