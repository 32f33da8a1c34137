# Overload recovery figures

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from waveform import WaveformError, lfb_steering_pct, release_record, settle_and_ring, table_common_mode

CASES = [
    ("recovery_both.dat", "250 uA step"),
    ("recovery_one.dat", "one output clipped"),
    ("recovery_ramp.dat", "5 us release ramp"),
]
RING_SPAN = 1e-6


def measure(path, label):
    table, release = release_record(path, label)
    settle, ring = settle_and_ring(table, release, label, RING_SPAN)
    steering = lfb_steering_pct(path.with_name(path.stem + "_lfb.dat"))
    jump, common_settle = table_common_mode(table, release, label)
    return steering, settle, ring, jump, common_settle


def main():
    if "SIGNOFF_DIR" not in os.environ:
        raise WaveformError("SIGNOFF_DIR is not set")
    run = Path(os.environ["SIGNOFF_DIR"])
    results = [measure(run / name, label) for name, label in CASES]

    # print only once every case has been read
    for steering, settle, ring, jump, common_settle in results:
        print(f"lfb_steer_pct = {steering:.4g}")
        print(f"settle_ns = {settle * 1e9:.1f}")
        print(f"ring_mv = {ring * 1e3:.3f}")
        print(f"cm_jump_mv = {jump * 1e3:.1f}")
        print(f"cm_settle_ns = {common_settle * 1e9:.1f}")


if __name__ == "__main__":
    try:
        main()
    except WaveformError as error:
        print(f"post_recovery: {error}", file=sys.stderr)
        sys.exit(1)
