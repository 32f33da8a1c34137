"""Differential loop figures from the loop bench."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import margins  # noqa: E402


def measure(freq, t):
    figures = margins.margins(freq, t)
    figures["lg10m_db"] = margins.gain_db_at(freq, t, 10e6)
    return figures


def report(figures):
    print(f"crossover_mhz = {figures['crossover_hz'] / 1e6:.1f}")
    for name in ("lg10m_db", "pm_deg", "gm_dip_db", "gm_hi_db"):
        print(f"{name} = {figures[name]:.2f}")


if __name__ == "__main__":
    sys.exit(margins.post("loop", measure, report))
