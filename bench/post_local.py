"""LFB loop figures from the local bench."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import margins  # noqa: E402


def report(figures):
    print(f"peak_db = {figures['peak_db']:.2f}")
    print(f"pm_min_deg = {figures['pm_deg']:.2f}")


if __name__ == "__main__":
    sys.exit(margins.post("local", margins.band_margin, report))
