"""Common-mode loop figures from the cmloop bench."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import margins  # noqa: E402


def report(figures):
    print(f"crossover_mhz = {figures['crossover_hz'] / 1e6:.1f}")
    print(f"pm_deg = {figures['pm_deg']:.2f}")


if __name__ == "__main__":
    sys.exit(margins.post("cmloop", margins.margins, report))
