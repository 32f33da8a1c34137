# Release from outputs stuck at a rail

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from waveform import WaveformError, release_response

CASES = [("cmrail_high.dat", "outputs at vdd"), ("cmrail_low.dat", "outputs at vss")]
RING_SPAN = 1e-6


def main():
    if "SIGNOFF_DIR" not in os.environ:
        raise WaveformError("SIGNOFF_DIR is not set")
    run = Path(os.environ["SIGNOFF_DIR"])
    results = [release_response(run / name, label, RING_SPAN, "v(force)") for name, label in CASES]

    # print only once both cases have been read
    for settle, ring in results:
        print(f"settle_ns = {settle * 1e9:.1f}")
        print(f"ring_mv = {ring * 1e3:.3f}")


if __name__ == "__main__":
    try:
        main()
    except WaveformError as error:
        print(f"post_cmrail: {error}", file=sys.stderr)
        sys.exit(1)
