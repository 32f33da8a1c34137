# Start-up settling after a supply ramp

import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from waveform import WaveformError, channel_settling, input_settled_at, read_table

CASES = [
    ("startup_fast.dat", "10 us ramp"),
    ("startup_slow.dat", "10 ms ramp"),
]


def measure(path, label):
    print(f"{label}: reading {path}", file=sys.stderr)
    table = read_table(path, ["v(outp)", "v(outn)", "v(vocm)", "v(vdd)"])
    time = table["time"]
    ramp_end = input_settled_at(time, table["v(vdd)"])

    # settle from the end of the ramp
    settle = channel_settling(time, table["v(outp)"], table["v(outn)"],
                              table["v(vocm)"], ramp_end)
    if math.isinf(settle):
        settle = time[-1] - ramp_end
        print(f"{label}: not settled by the end of the record", file=sys.stderr)

    print(f"{label}: ramp ends at {ramp_end * 1e6:.3f} us", file=sys.stderr)
    return settle


def main():
    if "SIGNOFF_DIR" not in os.environ:
        raise WaveformError("SIGNOFF_DIR is not set")
    run = Path(os.environ["SIGNOFF_DIR"])
    results = [measure(run / name, label) for name, label in CASES]

    # print only once every case has been read
    for settle in results:
        print(f"settle_us = {settle * 1e6:.3f}")


if __name__ == "__main__":
    try:
        main()
    except WaveformError as error:
        print(f"post_startup: {error}", file=sys.stderr)
        sys.exit(1)
