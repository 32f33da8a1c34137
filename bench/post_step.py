# Step response figures

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from waveform import WaveformError, release_response

RING_SPAN = 1e-6


def main():
    if "SIGNOFF_DIR" not in os.environ:
        raise WaveformError("SIGNOFF_DIR is not set")
    settle, ring = release_response(Path(os.environ["SIGNOFF_DIR"]) / "step.dat", "step", RING_SPAN)
    print(f"settle_ns = {settle * 1e9:.1f}")
    print(f"ring_mv = {ring * 1e3:.3f}")


if __name__ == "__main__":
    try:
        main()
    except WaveformError as error:
        print(f"post_step: {error}", file=sys.stderr)
        sys.exit(1)
