"""Loop margin measurement tests."""

import math
import os
import shutil
import subprocess
import sys

import numpy as np
import pytest
from scipy.optimize import brentq, minimize_scalar

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
sys.path.insert(0, os.path.join(ROOT, "bench"))

import margins  # noqa: E402
from margins import MeasurementError  # noqa: E402


# sweep of the loop benches
FREQ = np.logspace(3, math.log10(20e9), 731)


def rational(freq, gain, poles=(), zeros=()):
    s = 2j * np.pi * np.asarray(freq, dtype=float)
    t = gain * np.ones_like(s)
    for pole in poles:
        t = t / (1 + s / (2 * np.pi * pole))
    for zero in zeros:
        t = t * (1 + s / (2 * np.pi * zero))
    return t


def exact_phase(f, poles=(), zeros=()):
    return -sum(math.degrees(math.atan(f / p)) for p in poles) + sum(
        math.degrees(math.atan(f / z)) for z in zeros
    )


def synthetic(gain_knots, phase_knots):
    """T with |T| in dB and phase in degrees piecewise linear in log frequency."""
    logf = np.log10(FREQ)
    gain = np.interp(logf, *zip(*gain_knots))
    phase = np.interp(logf, *zip(*phase_knots))
    return 10 ** (gain / 20) * np.exp(1j * np.radians(phase))


def injection(t, za, zb):
    """Probe readings of a loop with return ratio t, source za and load zb.

    The loop is a Thevenin source -k v_b behind za, loaded by zb, so that
    t = k zb / (za + zb). The readings follow the bench's probe polarity.
    """
    k = t * (za + zb) / zb
    r = zb / za
    v1 = r / (r * (1 + k) + 1)
    i1 = -v1 / zb
    v2 = zb / (1 + (k + 1) * r)
    i2 = (k + 1) * r / (1 + (k + 1) * r)
    return v1, i1, v2, i2


def write_injection(path, freq, v1, i1, v2, i2):
    with open(path, "w", encoding="ascii") as handle:
        handle.write(" ".join(margins.COLUMNS) + "\n")
        for row in zip(freq, v1, i1, v2, i2):
            values = [row[0]]
            for value in row[1:]:
                values += [value.real, value.imag]
            handle.write(" ".join(f"{value:.10e}" for value in values) + "\n")


# return ratio from the probes
def test_tian_recovers_loaded_loop():
    s = 2j * np.pi * FREQ
    za = 2.5e3 + 1 / (s * 1.86e-12)
    zb = 1 / (s * 0.6e-12) + 50.0
    expected = rational(FREQ, 300.0, poles=(1e5, 3e8))
    t = margins.tian_return_ratio(*injection(expected, za, zb))
    assert np.allclose(t, expected, rtol=1e-9, atol=0)
    assert t[0].real > 0


def test_tian_rejects_singular_reading():
    with pytest.raises(MeasurementError):
        margins.tian_return_ratio([1.0], [0.0], [0.0], [0.0])


def run_deck(name, folder):
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is needed for this test"
    subprocess.run([ngspice, "-b", os.path.join(CASES, name)], cwd=folder, check=True, capture_output=True)


def test_probe_polarity_in_ngspice(tmp_path):
    run_deck("probe_loop.sp", tmp_path)
    freq, v1, i1, v2, i2 = margins.read_injection(tmp_path / "probe_loop.dat")
    t = margins.tian_return_ratio(v1, i1, v2, i2)

    # compare with the loop broken by hand
    s = 2j * np.pi * freq
    zb = 1 / (1 / 100e3 + s * 1e-12)
    zo = 1 / (1 / 10e3 + s * 1e-12 + 1 / (20e3 + zb))
    expected = 10e-3 * zo * zb / (20e3 + zb)
    assert np.allclose(t, expected, rtol=1e-4)


# loops with a known answer
def test_two_pole_loop():
    crossover = 100e6
    low = 1e3
    gain = math.sqrt(2) * math.hypot(1, crossover / low)
    t = rational(FREQ, gain, poles=(low, crossover))
    result = margins.margins(FREQ, t)

    assert result["crossover_hz"] == pytest.approx(crossover, rel=2e-3)
    assert result["pm_deg"] == pytest.approx(135 - math.degrees(math.atan(crossover / low)), abs=0.05)
    expected_10m = 20 * math.log10(gain / math.hypot(1, 1e7 / low) / math.hypot(1, 0.1))
    assert margins.gain_db_at(FREQ, t, 10e6) == pytest.approx(expected_10m, abs=0.01)
    expected_high = 20 * math.log10(math.hypot(1, 20e9 / low) * math.hypot(1, 200) / gain)
    assert result["gm_hi_db"] == pytest.approx(expected_high, abs=0.01)

    # no dip, so the reading is taken just below crossover
    assert 0 <= result["gm_dip_db"] < 0.5


def test_three_pole_loop():
    pole = 100e6
    t = rational(FREQ, 2.0, poles=(pole, pole, pole))
    result = margins.margins(FREQ, t)

    unity = pole * math.sqrt(2 ** (2 / 3) - 1)
    assert result["crossover_hz"] == pytest.approx(unity, rel=2e-3)
    assert result["pm_deg"] == pytest.approx(180 - 3 * math.degrees(math.atan(unity / pole)), abs=0.05)
    assert result["gm_hi_db"] == pytest.approx(20 * math.log10(8 / 2), abs=0.02)
    crossings = margins.instability_crossings(FREQ, t)
    assert crossings[0][0] == pytest.approx(pole * math.sqrt(3), rel=2e-3)


def test_conditionally_stable_loop_reads_the_crossing():
    poles = (1e3, 30e3, 100e3, 2e9, 3e9)
    zeros = (2e6, 5e6)
    t = rational(FREQ, 1e9, poles=poles, zeros=zeros)
    result = margins.margins(FREQ, t)

    def gain(f):
        return 20 * math.log10(abs(rational([f], 1e9, poles, zeros)[0]))

    # find the exact crossings and the phase minimum
    def phase(f):
        return exact_phase(f, poles, zeros)

    bottom = minimize_scalar(lambda x: phase(10 ** x), bounds=(5, 7), method="bounded").x
    falling = brentq(lambda x: phase(10 ** x) + 180, 4, bottom)
    rising = brentq(lambda x: phase(10 ** x) + 180, bottom, 7.5)
    at_crossing = gain(10 ** rising)
    at_minimum = gain(10 ** bottom)
    assert phase(10 ** bottom) < -200
    assert at_minimum - at_crossing > 3
    assert gain(10 ** falling) > at_crossing

    print(f"dip crossing {at_crossing:.2f} dB, phase minimum {at_minimum:.2f} dB")
    assert result["gm_dip_db"] == pytest.approx(at_crossing, abs=0.05)
    assert [round(math.log10(f), 2) for f, _ in margins.instability_crossings(FREQ, t)][:2] == [
        round(falling, 2),
        round(rising, 2),
    ]
    unity = brentq(lambda x: gain(10 ** x), 7, 9.5)
    assert result["crossover_hz"] == pytest.approx(10 ** unity, rel=2e-3)
    assert result["pm_deg"] == pytest.approx(180 + phase(10 ** unity), abs=0.05)


# sign and phase convention
def test_negative_feedback_starts_near_zero():
    t = rational(FREQ, 1000.0, poles=(1e5, 1e8))
    phase = margins.phase_deg(FREQ, t)
    assert phase[0] == pytest.approx(exact_phase(FREQ[0], (1e5, 1e8)), abs=1e-6)
    assert abs(phase[0]) < 1


def test_lag_below_the_sweep_is_lag():
    poles = (100.0, 300.0)
    t = rational(FREQ, 1e6, poles=poles)
    phase = margins.phase_deg(FREQ, t)
    assert phase[0] == pytest.approx(exact_phase(FREQ[0], poles), abs=1e-6)
    assert phase[0] < -140


@pytest.mark.parametrize("poles", [(1e5, 1e8), (100.0, 300.0)])
def test_reversed_sign_is_refused(poles):
    t = rational(FREQ, 1e6, poles=poles)
    with pytest.raises(MeasurementError):
        margins.margins(FREQ, -t)


def test_loop_without_crossover_is_refused():
    with pytest.raises(MeasurementError):
        margins.margins(FREQ, rational(FREQ, 0.5, poles=(1e6,)))
    with pytest.raises(MeasurementError):
        margins.margins(FREQ, rational(FREQ, 1e9, poles=(1e3,)))


def test_ten_megahertz_outside_the_sweep_is_refused():
    freq = np.logspace(3, 6, 100)
    with pytest.raises(MeasurementError):
        margins.gain_db_at(freq, rational(freq, 10.0), 10e6)


# worst of several, in both orders
@pytest.mark.parametrize(
    "phases, expected",
    [((-140, -110, -120), 40.0), ((-120, -110, -140), 40.0), ((-110, -125, -130), 50.0)],
)
def test_phase_margin_takes_the_lowest(phases, expected):
    gain_knots = [(3, 80), (7, 0), (7.15, -3), (7.45, 3), (8.5, -10), (10.31, -60)]
    unity = (7.0, 7.3, 7.45 + 1.05 * 3 / 13)
    phase_knots = [(3, -90)] + list(zip(unity, phases)) + [(10.31, -150)]
    result = margins.margins(FREQ, synthetic(gain_knots, phase_knots))
    assert [round(math.log10(f), 3) for f, _ in margins.unity_crossings(FREQ, synthetic(gain_knots, phase_knots))] == [
        round(x, 3) for x in unity
    ]
    assert result["pm_deg"] == pytest.approx(expected, abs=0.3)


def dip_phase(depths):
    """Phase of -90 degrees with a dip at 10 kHz and one at 1 MHz."""
    logf = np.linspace(3, math.log10(20e9), 2000)
    phase = -90 - depths[0] * np.exp(-((logf - 4) ** 2) / 0.08) - depths[1] * np.exp(-((logf - 6) ** 2) / 0.08)
    return list(zip(logf, phase))


def dip_edges(centre, depth):
    half = math.sqrt(0.08 * math.log(depth / 90))
    return centre - half, centre + half


@pytest.mark.parametrize("notch", [False, True])
def test_dip_takes_the_lowest_crossing(notch):
    gain_knots = [(3, 100), (8, 0), (10.31, -100)]
    if notch:
        gain_knots = [(3, 100), (3.9, 82), (4.15, 10), (4.4, 72), (8, 0), (10.31, -100)]
    phase_knots = dip_phase((120, 120))
    result = margins.margins(FREQ, synthetic(gain_knots, phase_knots))

    def gain(x):
        return float(np.interp(x, *zip(*gain_knots)))

    readings = [gain(x) for x in dip_edges(4, 120) + dip_edges(6, 120)]
    assert result["gm_dip_db"] == pytest.approx(min(readings), abs=0.5)
    assert sorted(readings)[1] - min(readings) > 5
    assert (readings.index(min(readings)) < 2) == notch


@pytest.mark.parametrize("depths, centre", [((60, 80), 6), ((80, 60), 4)])
def test_dip_without_crossing_takes_the_deepest(depths, centre):
    gain_knots = [(3, 100), (8, 0), (10.31, -100)]
    result = margins.margins(FREQ, synthetic(gain_knots, dip_phase(depths)))
    assert result["gm_dip_db"] == pytest.approx(float(np.interp(centre, *zip(*gain_knots))), abs=0.3)


@pytest.mark.parametrize("bump", [False, True])
def test_high_margin_takes_the_lowest(bump):
    phase_knots = [(3, -90), (8, -120), (8.5, -200), (8.8, -160), (9.3, -220), (10.31, -250)]
    crossings = (8.375, 8.65, 8.8 + 0.5 * 20 / 60)
    gain_knots = [(3, 100), (8, 0), (10.31, -100)]
    if bump:
        gain_knots = [(3, 100), (8, 0), (8.375, -30), (8.65, -25), (crossings[2], -12), (10.31, -100)]
    result = margins.margins(FREQ, synthetic(gain_knots, phase_knots))
    readings = [-float(np.interp(x, *zip(*gain_knots))) for x in crossings]
    assert result["gm_hi_db"] == pytest.approx(min(readings), abs=0.5)
    assert (readings.index(min(readings)) == 2) == bump


# data files and post scripts
def test_file_round_trip(tmp_path):
    s = 2j * np.pi * FREQ
    t = rational(FREQ, 3e3, poles=(1e4, 2e8, 2e9))
    path = tmp_path / "loop_2p.dat"
    write_injection(path, FREQ, *injection(t, 1e3 + 1 / (s * 2e-12), 1 / (s * 0.6e-12)))
    freq, v1, i1, v2, i2 = margins.read_injection(path)
    assert np.allclose(freq, FREQ)
    assert np.allclose(margins.tian_return_ratio(v1, i1, v2, i2), t, rtol=1e-6)


def test_good_case_file_reads():
    freq, v1, i1, v2, i2 = margins.read_injection(os.path.join(CASES, "injection_good.dat"))
    assert len(freq) == 3
    assert i2[0] == pytest.approx(1.0)


@pytest.mark.parametrize(
    "name",
    [
        "missing.dat",
        "injection_empty.dat",
        "injection_bad_header.dat",
        "injection_text.dat",
        "injection_short_row.dat",
        "injection_truncated.dat",
        "injection_nan.dat",
        "injection_descending.dat",
        "injection_too_short.dat",
    ],
)
def test_bad_file_is_refused(name):
    with pytest.raises(MeasurementError):
        margins.read_injection(os.path.join(CASES, name))


def run_post(script, folder):
    env = dict(os.environ)
    env.pop("SIGNOFF_DIR", None)
    if folder is not None:
        env["SIGNOFF_DIR"] = str(folder)
    return subprocess.run(
        [sys.executable, os.path.join(ROOT, "bench", script)],
        cwd=ROOT, env=env, capture_output=True, text=True,
    )


def fill_folder(folder, prefix, loads):
    s = 2j * np.pi * FREQ
    for load, pole in loads.items():
        t = rational(FREQ, 3e6, poles=(1e3, 30e3, 100e3, pole, 3e9), zeros=(2e6, 5e6))
        write_injection(folder / f"{prefix}_{load}.dat", FREQ, *injection(t, 2.5e3 + 1 / (s * 1.86e-12), 1 / (s * 0.6e-12)))


@pytest.mark.parametrize("script, prefix", [("post_loop.py", "loop"), ("post_cmloop.py", "cmloop")])
def test_post_prints_each_load(tmp_path, script, prefix):
    fill_folder(tmp_path, prefix, {"2p": 1e9, "0p": 2e9})
    result = run_post(script, tmp_path)
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert lines.count("load 2p") == 1 and lines.count("load 0p") == 1
    pm = [float(line.split("=")[1]) for line in lines if line.startswith("pm_deg = ")]
    assert len(pm) == 2 and pm[0] < pm[1]
    names = ["crossover_mhz", "pm_deg", "gm_dip_db", "gm_hi_db"]
    if prefix == "loop":
        names.insert(1, "lg10m_db")
    printed = [line.split(" = ")[0] for line in lines if " = " in line]
    assert printed == names * 2


@pytest.mark.parametrize("script, prefix", [("post_loop.py", "loop"), ("post_cmloop.py", "cmloop"),
                                            ("post_local.py", "local")])
@pytest.mark.parametrize("fault", ["missing", "garbled", "no folder"])
def test_post_fails_on_bad_input(tmp_path, script, prefix, fault):
    fill_folder(tmp_path, prefix, {"2p": 1e9, "0p": 2e9})
    folder = tmp_path
    if fault == "missing":
        os.remove(tmp_path / f"{prefix}_0p.dat")
    elif fault == "garbled":
        shutil.copy(os.path.join(CASES, "injection_text.dat"), tmp_path / f"{prefix}_0p.dat")
    else:
        folder = None
    result = run_post(script, folder)
    assert result.returncode != 0
    assert "pm_" not in result.stdout


# band-pass local loop
def band_loop(gain, low, high, extra_poles=()):
    """A loop closed through two coupling capacitors: s^2 below low, two poles above high."""
    s = 2j * np.pi * FREQ
    t = gain * (s / (2 * np.pi * low)) ** 2 / (1 + s / (2 * np.pi * low)) ** 2
    t = t / (1 + s / (2 * np.pi * high))
    for pole in extra_poles:
        t = t / (1 + s / (2 * np.pi * pole))
    return t


def test_band_margin_matches_hand_result():
    def exact(f):
        return 10.0 * (1j * f / 1e6) ** 2 / (1 + 1j * f / 1e6) ** 2 / (1 + 1j * f / 1e8) / (1 + 1j * f / 5e8)

    # the rising crossing near 300 kHz sits closer to -180 degrees than the falling one
    rising = brentq(lambda f: abs(exact(f)) - 1, 1e4, 1e7)
    expected_f = brentq(lambda f: abs(exact(f)) - 1, 1e8, 1e10)
    expected_pm = min(180 - abs(math.degrees(np.angle(exact(f)))) for f in (rising, expected_f))
    figures = margins.band_margin(FREQ, band_loop(10.0, 1e6, 1e8, extra_poles=(5e8,)))
    print(f"crossing {figures['crossover_hz']:.4g} Hz, margin {figures['pm_deg']:.2f} deg")
    assert figures["crossover_hz"] == pytest.approx(expected_f, rel=2e-3)
    assert figures["pm_deg"] == pytest.approx(expected_pm, abs=0.3)


def test_band_margin_halves_with_gain():
    weak = margins.band_margin(FREQ, band_loop(3.0, 1e6, 1e8, (5e8,)))
    strong = margins.band_margin(FREQ, band_loop(30.0, 1e6, 1e8, (5e8,)))
    print(f"margins {weak['pm_deg']:.1f} and {strong['pm_deg']:.1f} deg")
    assert strong["pm_deg"] < weak["pm_deg"] - 10


def test_band_margin_takes_the_worse_crossing_in_both_orders():
    # |T| crosses unity at log f = 5.727 and 8.209 on these knots
    gain_knots = [(3, -60), (6, 6), (8, 6), (10.3, -60)]
    low_worse = synthetic(gain_knots, [(3, 180), (6, 150), (7, 0), (8, -60), (10.3, -150)])
    high_worse = synthetic(gain_knots, [(3, 180), (6, 100), (7, 0), (8, -140), (10.3, -200)])
    first = margins.band_margin(FREQ, low_worse)["pm_deg"]
    second = margins.band_margin(FREQ, high_worse)["pm_deg"]
    print(f"lower crossing worse: {first:.1f} deg, upper crossing worse: {second:.1f} deg")
    assert first == pytest.approx(180 - (180 - 30 * (60 / 66)), abs=0.5)
    assert second == pytest.approx(180 - (140 + 60 * (6 / 66)), abs=0.5)


def test_band_margin_reads_negative_inside_an_unstable_band():
    # the phase passes -180 degrees while |T| is above one
    t = synthetic([(3, -60), (6, 12), (8, 12), (10.3, -60)], [(3, 180), (6, 90), (7.5, -200), (10.3, -300)])
    figures = margins.band_margin(FREQ, t)
    print(f"margin {figures['pm_deg']:.1f} deg")
    assert figures["pm_deg"] < 0


def test_band_margin_below_unity_reads_full_margin():
    t = band_loop(0.5, 1e6, 1e8, (5e8,))
    figures = margins.band_margin(FREQ, t)
    print(f"peak {figures['peak_db']:.2f} dB, margin {figures['pm_deg']} deg")
    assert figures["pm_deg"] == 180.0
    assert figures["peak_db"] < 0


def test_band_margin_refuses_a_reversed_probe():
    with pytest.raises(MeasurementError):
        margins.band_margin(FREQ, -band_loop(10.0, 1e6, 1e8, (5e8,)) * 1j)


# coupling across the break
def probe_readings(y11, y12, y21, y22):
    """Probe readings of a two-port broken at the probe, by nodal solution.

    The two-port is seen from the amplifier side x (port 1) and the return
    side y (port 2), with y12 the reverse transfer and y21 the forward one.
    The probe has the bench's polarity: the voltage source from x (positive)
    to y and the current source into x.
    """
    readings = []
    for drive in ("voltage", "current"):
        rows = []
        for a, b, c, d in zip(y11, y12, y21, y22):
            # unknowns vx, vy and the source's branch current, x to y
            matrix = np.array([[a, b, 1], [c, d, -1], [1, -1, 0]], dtype=complex)
            rhs = np.array([0, 0, 1] if drive == "voltage" else [1, 0, 0], dtype=complex)
            rows.append(np.linalg.solve(matrix, rhs))
        rows = np.array(rows)
        readings += [rows[:, 0], rows[:, 2]]
    return readings


def coupled_loop(freq, cp):
    """Two-port of a known loop with a capacitor cp across the break.

    A transconductance from x into the return side's 1 kOhm gives
    T = 2 / (1 + s / 2 pi 100 MHz)^3. Once the loop is closed the capacitor
    has both ends on one node, so T and its margins do not depend on it.
    """
    s = 2j * np.pi * np.asarray(freq, dtype=float)
    yd = 1e-3
    g = yd * rational(freq, 2.0, poles=(100e6, 100e6, 100e6))
    yp = s * cp
    return yp, -yp, g - yp, yd + yp


def three_pole_figures():
    unity = 100e6 * math.sqrt(2 ** (2 / 3) - 1)
    return unity, 180 - 3 * math.degrees(math.atan(unity / 100e6)), 20 * math.log10(8 / 2)


def read_post(stdout):
    """Figures printed by post_loop.py, one dict a load."""
    loads = {}
    for line in stdout.splitlines():
        if line.startswith("load "):
            current = loads.setdefault(line.split()[1], {})
        else:
            name, value = line.split(" = ")
            current[name] = float(value)
    return loads


def test_probe_readings_of_a_plain_loop_match_the_model():
    s = 2j * np.pi * FREQ
    za = 2.5e3 + 1 / (s * 1.86e-12)
    zb = 1 / (s * 0.6e-12) + 50.0
    t = rational(FREQ, 300.0, poles=(1e5, 3e8))
    k = t * (za + zb) / zb
    # zb loads x, and the Thevenin source -k v_b behind za drives y
    readings = probe_readings(1 / zb, np.zeros_like(s), k / za, 1 / za)
    for got, expected in zip(readings, injection(t, za, zb)):
        assert np.allclose(got, expected, rtol=1e-9, atol=1e-15)


def test_coupling_across_the_break_keeps_the_known_margin(tmp_path):
    unity, pm, gm_hi = three_pole_figures()
    readings = probe_readings(*coupled_loop(FREQ, 5e-15))
    for load in ("2p", "0p"):
        write_injection(tmp_path / f"loop_{load}.dat", FREQ, *readings)
    result = run_post("post_loop.py", tmp_path)
    assert result.returncode == 0, result.stderr

    # Tian's formula reads the capacitor as loop gain, about 0.5 dB high
    tian = margins.margins(FREQ, margins.tian_return_ratio(*readings))
    print(f"Tian's formula: {tian['gm_hi_db']:.2f} dB, {tian['pm_deg']:.2f} deg; exact {gm_hi:.2f} dB, {pm:.2f} deg")
    assert tian["gm_hi_db"] - gm_hi > 0.4
    for figures in read_post(result.stdout).values():
        assert figures["gm_hi_db"] == pytest.approx(gm_hi, abs=0.02)
        assert figures["pm_deg"] == pytest.approx(pm, abs=0.05)
        assert figures["crossover_mhz"] == pytest.approx(unity / 1e6, abs=0.1)


def test_return_ratios_agree_without_reverse_transfer():
    s = 2j * np.pi * FREQ
    forward = 1e-3 * rational(FREQ, 50.0, poles=(1e6, 4e8))
    readings = probe_readings(s * 0.7e-12, np.zeros_like(s), forward, 1e-3 + s * 0.3e-12)
    assert np.allclose(margins.middlebrook_return_ratio(*readings), margins.tian_return_ratio(*readings), rtol=1e-9)


def test_passive_network_has_no_loop_gain():
    # three resistors: 1 kOhm across the break and 1 kOhm to ground each side
    g = np.full(len(FREQ), 1e-3, dtype=complex)
    readings = probe_readings(2 * g, -g, -g, 2 * g)
    assert np.allclose(margins.middlebrook_return_ratio(*readings), 0, atol=1e-12)
    assert np.allclose(margins.tian_return_ratio(*readings), -0.5)


def test_coupling_across_the_break_in_ngspice(tmp_path):
    run_deck("bypass_loop.sp", tmp_path)
    for load in ("2p", "0p"):
        shutil.copy(tmp_path / "bypass_loop.dat", tmp_path / f"loop_{load}.dat")
    result = run_post("post_loop.py", tmp_path)
    assert result.returncode == 0, result.stderr
    unity, pm, gm_hi = three_pole_figures()
    for figures in read_post(result.stdout).values():
        assert figures["gm_hi_db"] == pytest.approx(gm_hi, abs=0.02)
        assert figures["pm_deg"] == pytest.approx(pm, abs=0.05)


# common-mode loop near a conditional dip
def write_loads(folder, prefix, loops):
    s = 2j * np.pi * FREQ
    for load, t in loops.items():
        write_injection(folder / f"{prefix}_{load}.dat", FREQ,
                        *injection(t, 2.5e3 + 1 / (s * 1.86e-12), 1 / (s * 0.6e-12)))


def phase_minimum(gain, poles, zeros, bounds):
    """Frequency, phase and |T| in dB of the exact phase minimum within bounds (log Hz)."""
    x = minimize_scalar(lambda x: exact_phase(10 ** x, poles, zeros), bounds=bounds, method="bounded").x
    t = rational([10 ** x], gain, poles, zeros)[0]
    return 10 ** x, exact_phase(10 ** x, poles, zeros), 20 * math.log10(abs(t))


def near_conditional_figures(gain, poles, zeros):
    """Exact crossover, margins and dip of a loop whose phase dips near 2 MHz."""
    def gain_db(x):
        return 20 * math.log10(abs(rational([10 ** x], gain, poles, zeros)[0]))

    def phase(x):
        return exact_phase(10 ** x, poles, zeros)

    dip_f, dip_phase, dip_gain = phase_minimum(gain, poles, zeros, (5, 7.5))
    unity = brentq(gain_db, 6.5, 7.5)
    high = brentq(lambda x: phase(x) + 180, 7.5, 9.5)
    print(f"dip {dip_phase:.2f} deg at {dip_f / 1e6:.3f} MHz with {dip_gain:.3f} dB, "
          f"crossover {10 ** unity / 1e6:.3f} MHz")
    assert -175 < dip_phase < -165
    return {"crossover_mhz": 10 ** unity / 1e6, "pm_deg": 180 + phase(unity),
            "gm_dip_db": dip_gain, "gm_hi_db": -gain_db(high)}


def test_cmloop_reads_a_near_conditional_dip(tmp_path):
    # a double pole at 1 MHz and a double zero at 4.6 MHz take the phase to about -172 deg near 2.2 MHz
    gain, zeros = 1e6, (4.6e6, 4.6e6)
    loops = {"2p": (100.0, 1e6, 1e6, 40e6, 400e6), "0p": (100.0, 1e6, 1e6, 100e6, 400e6)}
    write_loads(tmp_path, "cmloop", {load: rational(FREQ, gain, poles, zeros) for load, poles in loops.items()})
    result = run_post("post_cmloop.py", tmp_path)
    assert result.returncode == 0, result.stderr
    printed = read_post(result.stdout)
    print(result.stdout)

    # compare each load with its exact figures
    for load, poles in loops.items():
        t = rational(FREQ, gain, poles, zeros)
        expected = near_conditional_figures(gain, poles, zeros)
        assert not [f for f, _ in margins.instability_crossings(FREQ, t) if f < expected["crossover_mhz"] * 1e6]
        assert printed[load]["gm_dip_db"] == pytest.approx(expected["gm_dip_db"], abs=0.3)
        assert printed[load]["gm_hi_db"] == pytest.approx(expected["gm_hi_db"], abs=0.02)
        assert printed[load]["pm_deg"] == pytest.approx(expected["pm_deg"], abs=0.05)
        assert printed[load]["crossover_mhz"] == pytest.approx(expected["crossover_mhz"], abs=0.06)
    assert printed["2p"]["pm_deg"] < printed["0p"]["pm_deg"] - 3


@pytest.mark.parametrize("deeper", ["first", "second"])
def test_cmloop_takes_the_deeper_of_two_minima(tmp_path, deeper):
    # a pair ratio of 4.6 reaches about -172 deg and one of 3 about -152 deg
    ratios = (4.6, 3.0) if deeper == "first" else (3.0, 4.6)
    gain = 1e7
    poles = (100.0, 1e4, 1e4, 1e6, 1e6, 100e6, 400e6)
    zeros = (1e4 * ratios[0],) * 2 + (1e6 * ratios[1],) * 2
    t = rational(FREQ, gain, poles, zeros)
    write_loads(tmp_path, "cmloop", {"2p": t, "0p": t})
    result = run_post("post_cmloop.py", tmp_path)
    assert result.returncode == 0, result.stderr

    minima = [phase_minimum(gain, poles, zeros, bounds) for bounds in ((3.5, 5.5), (5.5, 7.3))]
    deepest = min(minima, key=lambda minimum: minimum[1])
    for f, phase, level in minima:
        print(f"phase minimum {phase:.2f} deg at {f / 1e3:.1f} kHz with {level:.2f} dB")
    assert (minima.index(deepest) == 0) == (deeper == "first")
    assert abs(minima[0][1] - minima[1][1]) > 15
    assert abs(minima[0][2] - minima[1][2]) > 40
    unity = margins.unity_crossings(FREQ, t)[0][0]
    assert not [f for f, _ in margins.instability_crossings(FREQ, t) if f < unity]
    for figures in read_post(result.stdout).values():
        assert figures["gm_dip_db"] == pytest.approx(deepest[2], abs=0.3)
