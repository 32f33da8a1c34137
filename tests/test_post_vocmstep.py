# Output common-mode step tests

import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "bench"))

import post_vocmstep  # noqa: E402
import records  # noqa: E402
from records import figures, uneven_time  # noqa: E402
from waveform import WaveformError  # noqa: E402

OMEGA = 2 * math.pi * 10e6
STEP = 10e-3
EDGE = 5e-9
T_UP = 1e-6
T_DOWN = 5e-6


def second_order(time, zeta):
    """Unit step response of a two-pole loop, zero before time 0."""
    damped = OMEGA * math.sqrt(1 - zeta**2)
    after = np.clip(time, 0, None)
    response = 1 - np.exp(-zeta * OMEGA * after) * (
        np.cos(damped * after) + zeta / math.sqrt(1 - zeta**2) * np.sin(damped * after))
    return np.where(time > 0, response, 0.0)


def overshoot_pct(zeta):
    return 100 * math.exp(-math.pi * zeta / math.sqrt(1 - zeta**2))


def settling_of(zeta, fraction=0.02):
    # last time outside the band, on a grid far finer than the record's
    time = np.arange(0, 2e-6, 1e-12)
    outside = np.nonzero(np.abs(second_order(time, zeta) - 1) > fraction)[0]
    return time[outside[-1]]


def swings_of(zeta, fraction=0.02):
    # lobes of a two-pole response fall by the overshoot ratio each time
    ratio = overshoot_pct(zeta) / 100
    return sum(ratio**count > fraction for count in range(1, 40))


def record(rising_zeta, falling_zeta, offset=-0.8e-3, gain=0.99, stop=9e-6):
    """vocm stepping up and back as the deck drives it, and a common mode that follows."""
    time = uneven_time(stop, 0.5e-9, seed=3)
    vocm = np.interp(time, [0, T_UP, T_UP + EDGE, T_DOWN, T_DOWN + EDGE, stop],
                     [0.9, 0.9, 0.9 + STEP, 0.9 + STEP, 0.9, 0.9])

    # the response starts where vocm crosses its midpoint
    common = (0.9 + offset + gain * STEP * (second_order(time - T_UP - EDGE / 2, rising_zeta)
                                             - second_order(time - T_DOWN - EDGE / 2, falling_zeta)))
    return time, common, vocm


def write_table(path, time, common, vocm, vod=0.0):
    records.write_table(path, {"time": time, "v(outp)": common + vod / 2, "v(outn)": common - vod / 2,
                               "v(vocm)": vocm})


def run_post(directory):
    return records.run_post("post_vocmstep.py", directory)


# known two-pole steps

@pytest.mark.parametrize("rising_zeta, falling_zeta", [(0.3, 0.6), (0.6, 0.3)])
def test_known_step_in_both_directions(tmp_path, rising_zeta, falling_zeta):
    time, common, vocm = record(rising_zeta, falling_zeta)
    write_table(tmp_path / "vocmstep.dat", time, common, vocm, vod=0.2 * np.sin(OMEGA * time / 7))
    result = run_post(tmp_path)
    print(result.stdout, result.stderr)
    assert result.returncode == 0
    zetas = (rising_zeta, falling_zeta)

    # the band is 2 % of the vocm step, and the common mode moves 0.99 of it
    band = 0.02 / 0.99
    expected_settle = [settling_of(zeta, band) * 1e9 for zeta in zetas]
    expected_overshoot = [overshoot_pct(zeta) for zeta in zetas]
    print(f"expected settling {expected_settle} ns, overshoot {expected_overshoot} %")
    assert figures(result.stdout, "settle_ns") == pytest.approx(expected_settle, rel=0.01)
    assert figures(result.stdout, "overshoot_pct") == pytest.approx(expected_overshoot, abs=0.05)
    assert figures(result.stdout, "swings") == [swings_of(zeta, band) for zeta in zetas]
    assert figures(result.stdout, "ring_mv") == pytest.approx([0, 0], abs=1e-3)


def test_known_swings_of_a_light_and_a_firm_loop():
    # 37 %, 14 %, 5.2 % and 1.9 % against 9.5 % and 0.9 %
    assert swings_of(0.3) == 3
    assert swings_of(0.6) == 1


def test_overdamped_step_has_no_overshoot_or_swing():
    time = uneven_time(9e-6, 0.5e-9, seed=3)
    vocm = np.interp(time, [0, T_UP, T_UP + EDGE, T_DOWN, T_DOWN + EDGE, 9e-6],
                     [0.9, 0.9, 0.91, 0.91, 0.9, 0.9])
    tau = 40e-9
    rise = np.where(time > T_UP, 1 - np.exp(-np.clip(time - T_UP, 0, None) / tau), 0)
    fall = np.where(time > T_DOWN, 1 - np.exp(-np.clip(time - T_DOWN, 0, None) / tau), 0)
    common = 0.9 + STEP * (rise - fall)
    edges = post_vocmstep.edge_times(time, vocm)
    for edge, stop in zip(edges, [edges[1] - post_vocmstep.EDGE_GUARD, time[-1]]):
        settle, overshoot, count, ring = post_vocmstep.edge_response(time, common, vocm, edge, stop)
        print(f"edge {edge:.3g}: {settle * 1e9:.2f} ns, {overshoot:.3f} %, {count} swings")
        assert settle == pytest.approx(tau * math.log(50) - EDGE / 2, rel=0.01)
        assert overshoot == pytest.approx(0, abs=1e-6)
        assert count == 0


@pytest.mark.parametrize("ringing", ["rising", "falling"])
def test_late_ring_is_read_after_its_own_edge(tmp_path, ringing):
    time, common, vocm = record(0.6, 0.6)

    # 0.15 mV at 10 MHz through the last 1.5 us of one level
    start = (T_DOWN if ringing == "rising" else 9e-6) - 1.5e-6
    stop = T_DOWN if ringing == "rising" else 9e-6 + 1e-9
    late = (time >= start) & (time < stop - 2 * EDGE)
    common = common + np.where(late, 0.15e-3 * np.sin(OMEGA * (time - start)), 0)
    write_table(tmp_path / "vocmstep.dat", time, common, vocm)
    result = run_post(tmp_path)
    print(result.stdout, result.stderr)
    assert result.returncode == 0
    rings = figures(result.stdout, "ring_mv")
    expected = [0.3, 0] if ringing == "rising" else [0, 0.3]
    assert rings == pytest.approx(expected, abs=0.002)


def test_unsettled_level_reads_its_whole_length():
    time, common, vocm = record(0.01, 0.6)
    edges = post_vocmstep.edge_times(time, vocm)
    stop = edges[1] - post_vocmstep.EDGE_GUARD
    settle = post_vocmstep.edge_response(time, common, vocm, edges[0], stop)[0]
    assert settle == pytest.approx(stop - edges[0])


def test_swings_count_lobes_beyond_the_band():
    error = np.array([-1.0, -0.5, 0.0, 0.3, 0.1, -0.04, -0.2, 0.01, 0.03, -0.01, 0.0])
    assert post_vocmstep.swings(error, 0.05) == 2
    assert post_vocmstep.swings(error, 0.02) == 3
    assert post_vocmstep.swings(-np.abs(error) - 0.1, 0.05) == 0


# input that must fail

@pytest.mark.parametrize("name, message", [
    ("vocmstep_garbled.dat", "unreadable number"),
    ("vocmstep_no_vocm.dat", "no column v(vocm)"),
    ("vocmstep_one_edge.dat", "not one rising and then one falling"),
    ("vocmstep_falling_first.dat", "not one rising and then one falling"),
    ("vocmstep_not_following.dat", "the common mode moved 0.000 mV"),
    ("vocmstep_short.dat", "to settle and ring"),
])
def test_bad_record_fails(tmp_path, name, message):
    (tmp_path / "vocmstep.dat").write_text((CASES / name).read_text())
    result = run_post(tmp_path)
    print(f"{name}: exit {result.returncode}, {result.stderr.strip().splitlines()[-1]}")
    assert result.returncode == 1
    assert message in result.stderr
    assert result.stdout == ""


def test_missing_record_fails(tmp_path):
    result = run_post(tmp_path)
    print(result.stderr)
    assert result.returncode == 1
    assert "no such file" in result.stderr
    assert result.stdout == ""


def test_unset_run_folder_fails():
    environment = {name: value for name, value in os.environ.items() if name != "SIGNOFF_DIR"}
    result = subprocess.run([sys.executable, str(ROOT / "bench" / "post_vocmstep.py")], cwd=ROOT,
                            env=environment, capture_output=True, text=True)
    print(result.stderr)
    assert result.returncode == 1
    assert result.stdout == ""


def test_edge_count_is_checked_directly():
    time = np.linspace(0, 9e-6, 901)
    with pytest.raises(WaveformError):
        post_vocmstep.edge_times(time, 0.9 + 0.01 * (time > 1e-6))
