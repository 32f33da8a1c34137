# Step response figures

import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from waveform import WaveformError, channel_ring, channel_settling, input_settled_at, read_table

RING_SPAN = 1e-6


def main():
    if "SIGNOFF_DIR" not in os.environ:
        raise WaveformError("SIGNOFF_DIR is not set")
    path = Path(os.environ["SIGNOFF_DIR"]) / "step.dat"
    print(f"step: reading {path}", file=sys.stderr)
    table = read_table(path, ["v(outp)", "v(outn)", "v(vocm)", "v(drive)"])
    time = table["time"]
    edge = input_settled_at(time, table["v(drive)"])
    if time[-1] - edge < 2 * RING_SPAN:
        raise WaveformError(f"{path}: less than {2 * RING_SPAN:g} s after the step")

    # settle from the end of the edge
    settle = channel_settling(time, table["v(outp)"], table["v(outn)"], table["v(vocm)"], edge)
    if math.isinf(settle):
        settle = time[-1] - edge
        print("step: not settled by the end of the record", file=sys.stderr)
    ring = channel_ring(time, table["v(outp)"], table["v(outn)"], RING_SPAN)
    print(f"settle_ns = {settle * 1e9:.1f}")
    print(f"ring_mv = {ring * 1e3:.3f}")


if __name__ == "__main__":
    try:
        main()
    except WaveformError as error:
        print(f"post_step: {error}", file=sys.stderr)
        sys.exit(1)
