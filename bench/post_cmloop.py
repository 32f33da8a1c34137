"""Common-mode loop figures from the cmloop bench."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import margins  # noqa: E402


def report(figures):
    print(f"crossover_mhz = {figures['crossover_hz'] / 1e6:.1f}")
    for name in ("pm_deg", "gm_dip_db", "gm_hi_db"):
        print(f"{name} = {figures[name]:.2f}")


if __name__ == "__main__":
    sys.exit(margins.post("cmloop", margins.margins, report))
