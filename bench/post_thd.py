# THD of the 1 MHz sine

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from waveform import WaveformError, harmonic_distortion, lfb_steering_pct, peak_to_peak, read_table

FREQUENCY = 1e6
PERIODS = 5
FLOOR_DBC = -100.0
SWING_VPP = 1.0
SWING_TOLERANCE = 0.03


def main():
    if "SIGNOFF_DIR" not in os.environ:
        raise WaveformError("SIGNOFF_DIR is not set")
    run = Path(os.environ["SIGNOFF_DIR"])
    print(f"reading {run / 'thd.dat'}", file=sys.stderr)
    table = read_table(run / "thd.dat", ["v(outp)", "v(outn)", "v(cleanout)"])
    time = table["time"]
    vod = table["v(outp)"] - table["v(outn)"]
    steering = lfb_steering_pct(run / "thd_lfb.dat")

    # check the floor on the clean sine first
    floor_dbc, _ = harmonic_distortion(time, table["v(cleanout)"], FREQUENCY, PERIODS)
    print(f"thd_floor_dbc = {floor_dbc:.1f}")
    if floor_dbc > FLOOR_DBC:
        raise WaveformError(f"FFT floor {floor_dbc:.1f} dBc is above {FLOOR_DBC} dBc")

    # measure the channel over the same periods
    thd_dbc, _ = harmonic_distortion(time, vod, FREQUENCY, PERIODS)
    swing = peak_to_peak(time, vod, time[-1] - PERIODS / FREQUENCY)
    print(f"lfb_steer_pct = {steering:.4g}")
    print(f"vod_pp_v = {swing:.4f}")
    print(f"thd_dbc = {thd_dbc:.2f}")
    if abs(swing - SWING_VPP) > SWING_TOLERANCE * SWING_VPP:
        raise WaveformError(f"output swing {swing:.3f} Vpp is not {SWING_VPP} Vpp")


if __name__ == "__main__":
    try:
        main()
    except WaveformError as error:
        print(f"post_thd: {error}", file=sys.stderr)
        sys.exit(1)
