"""LFB loop figures from the local bench."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import margins  # noqa: E402

LOADS = ("2p", "0p")


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("post_local: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1

    # measure every load before printing any
    results = []
    try:
        for load in LOADS:
            print(f"post_local: reading local_{load}.dat", file=sys.stderr)
            freq, v1, i1, v2, i2 = margins.read_injection(os.path.join(folder, f"local_{load}.dat"))
            t = margins.tian_return_ratio(v1, i1, v2, i2)
            results.append((load, margins.band_margin(freq, t)))
    except margins.MeasurementError as error:
        print(f"post_local: {error}", file=sys.stderr)
        return 1

    # print one set a load
    for load, figures in results:
        print(f"load {load}")
        print(f"peak_db = {figures['peak_db']:.2f}")
        print(f"pm_min_deg = {figures['pm_deg']:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
