"""Differential loop figures from the loop bench."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import margins  # noqa: E402

LOADS = ("2p", "0p")


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("post_loop: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1

    # measure every load before printing any
    results = []
    try:
        for load in LOADS:
            print(f"post_loop: reading loop_{load}.dat", file=sys.stderr)
            freq, v1, i1, v2, i2 = margins.read_injection(os.path.join(folder, f"loop_{load}.dat"))
            t = margins.tian_return_ratio(v1, i1, v2, i2)
            figures = margins.margins(freq, t)
            figures["lg10m_db"] = margins.gain_db_at(freq, t, 10e6)
            results.append((load, figures))
    except margins.MeasurementError as error:
        print(f"post_loop: {error}", file=sys.stderr)
        return 1

    # print one set a load
    for load, figures in results:
        print(f"load {load}")
        print(f"crossover_mhz = {figures['crossover_hz'] / 1e6:.1f}")
        for name in ("lg10m_db", "pm_deg", "gm_dip_db", "gm_hi_db"):
            print(f"{name} = {figures[name]:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
