# Waveform records and post runs for the tests

import os
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]


def uneven_time(stop, step, seed=1):
    # mimic an adaptive time step
    generator = np.random.default_rng(seed)
    steps = step * generator.uniform(0.3, 1.0, int(2 * stop / step))
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return time[time <= stop]


def write_table(path, columns):
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    lines = [" ".join(names)] + [" ".join(f"{x:.12e}" for x in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def run_post(script, directory):
    environment = dict(os.environ, SIGNOFF_DIR=str(directory))
    return subprocess.run([sys.executable, str(ROOT / "bench" / script)], cwd=ROOT,
                          env=environment, capture_output=True, text=True)


def figures(output, name):
    return [float(line.split("=")[1]) for line in output.splitlines()
            if line.startswith(f"{name} =")]
