# Overload recovery figures

import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from waveform import (WaveformError, channel_ring, channel_settling,
                      input_settled_at, lfb_steering_pct, read_table)

CASES = [
    ("recovery_both.dat", "250 uA step"),
    ("recovery_one.dat", "one output clipped"),
    ("recovery_ramp.dat", "5 us release ramp"),
]
RING_SPAN = 1e-6


def measure(path, label):
    print(f"{label}: reading {path}", file=sys.stderr)
    table = read_table(path, ["v(outp)", "v(outn)", "v(vocm)", "v(drive)"])
    time = table["time"]
    release = input_settled_at(time, table["v(drive)"])
    if time[-1] - release < 2 * RING_SPAN:
        raise WaveformError(f"{path}: less than {2 * RING_SPAN:g} s after release")

    # settle from the end of the release
    settle = channel_settling(time, table["v(outp)"], table["v(outn)"],
                              table["v(vocm)"], release)
    if math.isinf(settle):
        settle = time[-1] - release
        print(f"{label}: not settled by the end of the record", file=sys.stderr)
    ring = channel_ring(time, table["v(outp)"], table["v(outn)"], RING_SPAN)

    steering = lfb_steering_pct(path.with_name(path.stem + "_lfb.dat"))
    print(f"{label}: released at {release * 1e6:.3f} us", file=sys.stderr)
    return steering, settle, ring


def main():
    if "SIGNOFF_DIR" not in os.environ:
        raise WaveformError("SIGNOFF_DIR is not set")
    run = Path(os.environ["SIGNOFF_DIR"])
    results = [measure(run / name, label) for name, label in CASES]

    # print only once every case has been read
    for steering, settle, ring in results:
        print(f"lfb_steer_pct = {steering:.4g}")
        print(f"settle_ns = {settle * 1e9:.1f}")
        print(f"ring_mv = {ring * 1e3:.3f}")


if __name__ == "__main__":
    try:
        main()
    except WaveformError as error:
        print(f"post_recovery: {error}", file=sys.stderr)
        sys.exit(1)
