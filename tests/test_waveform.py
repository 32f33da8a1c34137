# Waveform measurement tests

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "bench"))

import waveform  # noqa: E402
from records import figures, run_post, uneven_time, write_table  # noqa: E402
from waveform import WaveformError  # noqa: E402


# harmonic distortion

def test_thd_of_known_harmonics():
    frequency = 1e6
    time = uneven_time(8e-6, 1e-9)
    value = (0.5 * np.sin(2 * np.pi * frequency * time)
             + 5e-3 * np.sin(2 * 2 * np.pi * frequency * time + 0.3)
             + 1e-3 * np.cos(3 * 2 * np.pi * frequency * time))
    thd, fundamental = waveform.harmonic_distortion(time, value, frequency, 5)
    expected = 20 * math.log10(math.hypot(5e-3, 1e-3) / 0.5)
    assert thd == pytest.approx(expected, abs=0.02)
    assert fundamental == pytest.approx(0.5, rel=1e-4)


def test_thd_counts_seventh_but_not_eighth_harmonic():
    frequency = 1e6
    time = np.linspace(0, 6e-6, 6001)
    base = np.sin(2 * np.pi * frequency * time)
    seventh = base + 1e-3 * np.sin(7 * 2 * np.pi * frequency * time)
    eighth = base + 1e-3 * np.sin(8 * 2 * np.pi * frequency * time)
    assert waveform.harmonic_distortion(time, seventh, frequency, 5)[0] == \
        pytest.approx(-60, abs=0.02)
    assert waveform.harmonic_distortion(time, eighth, frequency, 5)[0] < -120


def test_thd_floor_of_clean_sine_on_uneven_steps():
    frequency = 1e6
    time = uneven_time(8e-6, 1e-9, seed=7)
    value = 0.5 * np.sin(2 * np.pi * frequency * time + 1.0) + 0.9
    assert waveform.harmonic_distortion(time, value, frequency, 5)[0] < -120


def test_thd_rejects_short_record():
    time = np.linspace(0, 3e-6, 3001)
    value = np.sin(2 * np.pi * 1e6 * time)
    with pytest.raises(WaveformError):
        waveform.harmonic_distortion(time, value, 1e6, 5)


# settling

@pytest.mark.parametrize("sign", [1, -1])
def test_settling_of_exponential(sign):
    tau = 50e-9
    start = 1e-6
    time = uneven_time(3e-6, 1e-9)
    value = np.where(time < start, 0.3,
                     0.9 + sign * 0.2 * np.exp(-(time - start) / tau))
    settle = waveform.settling_time(time, value, 0.9, 2e-3, start)
    assert settle == pytest.approx(tau * math.log(100), rel=5e-3)


def test_settling_ignores_excursion_before_start():
    time = np.linspace(0, 2e-6, 2001)
    value = np.where(time < 0.5e-6, 5.0, 0.0)
    assert waveform.settling_time(time, value, 0.0, 1e-3, 0.6e-6) == 0.0
    assert waveform.settling_time(time, value, 0.0, 1e-3, 0.2e-6) == \
        pytest.approx(0.3e-6, abs=2e-9)


def test_settling_never_reached_is_infinite():
    time = np.linspace(0, 1e-6, 1001)
    value = np.full_like(time, 0.5)
    assert math.isinf(waveform.settling_time(time, value, 0.0, 1e-3, 0.0))


def test_input_settled_at_finds_release_edge():
    time = np.array([0, 1, 1.01, 3.01, 3.02, 3.5, 6.0]) * 1e-6
    drive = np.array([0, 0, 250e-6, 250e-6, 0, 0, 0])
    assert waveform.input_settled_at(time, drive) == pytest.approx(3.02e-6)


def test_input_settled_at_finds_ramp_top():
    time = np.linspace(0, 30e-6, 3001)
    supply = np.minimum(time / 10e-6, 1.0) * 1.8
    assert waveform.input_settled_at(time, supply) == pytest.approx(10e-6, abs=1e-8)


# worst of vod and common mode

def channel(time, vod_tau, common_tau, start=1e-6):
    after = np.clip(time - start, 0, None)
    vod = np.where(time < start, 1.0, 0.5 * np.exp(-after / vod_tau))
    common = np.where(time < start, 1.5, 0.9 + 0.5 * np.exp(-after / common_tau))
    return common + vod / 2, common - vod / 2


@pytest.mark.parametrize("vod_tau, common_tau", [(100e-9, 20e-9), (20e-9, 100e-9)])
def test_channel_settling_takes_later_of_vod_and_common(vod_tau, common_tau):
    time = uneven_time(4e-6, 1e-9)
    outp, outn = channel(time, vod_tau, common_tau)
    settle = waveform.channel_settling(time, outp, outn, 0.9, 1e-6)
    vod_time = vod_tau * math.log(0.5 / 10e-3)
    common_time = common_tau * math.log(0.5 / 20e-3)
    assert settle == pytest.approx(max(vod_time, common_time), rel=5e-3)


def test_outputs_latched_at_one_rail_never_settle():
    time = np.linspace(0, 4e-6, 4001)
    rail = np.full_like(time, 1.75)
    assert math.isinf(waveform.channel_settling(time, rail, rail, 0.9, 1e-6))


@pytest.mark.parametrize("vod_amplitude, common_amplitude", [(3e-3, 1e-3), (1e-3, 3e-3)])
def test_channel_ring_takes_larger_of_vod_and_common(vod_amplitude, common_amplitude):
    time = np.linspace(0, 3e-6, 30001)
    tone = np.sin(2 * np.pi * 150e6 * time)
    vod = vod_amplitude / 2 * tone
    common = 0.9 + common_amplitude / 2 * np.cos(2 * np.pi * 40e6 * time)
    ring = waveform.channel_ring(time, common + vod / 2, common - vod / 2)
    assert ring == pytest.approx(max(vod_amplitude, common_amplitude), rel=1e-3)


def test_ring_ignores_samples_before_last_microsecond():
    time = np.linspace(0, 3e-6, 3001)
    outp = np.where(time < 1.9e-6, 1.5, 0.9)
    assert waveform.channel_ring(time, outp, np.full_like(time, 0.9)) == 0.0


# input files

def test_missing_file_fails(tmp_path):
    with pytest.raises(WaveformError):
        waveform.read_table(tmp_path / "absent.dat", ["v(outp)"])


@pytest.mark.parametrize("name", ["waveform_garbled.dat", "waveform_truncated.dat",
                                  "waveform_headless.dat"])
def test_garbled_file_fails(name):
    with pytest.raises(WaveformError):
        waveform.read_table(CASES / name, ["v(outp)", "v(outn)"])


def test_missing_column_fails(tmp_path):
    path = tmp_path / "table.dat"
    write_table(path, {"time": np.arange(4.0), "v(outp)": np.zeros(4)})
    with pytest.raises(WaveformError):
        waveform.read_table(path, ["v(outp)", "v(outn)"])


# post scripts

@pytest.mark.parametrize("script", ["post_thd.py", "post_recovery.py", "post_startup.py", "post_mode.py",
                                    "post_step.py"])
def test_post_fails_without_data(tmp_path, script):
    result = run_post(script, tmp_path)
    assert result.returncode != 0
    assert "=" not in result.stdout


def write_recovery_cases(directory, tau):
    time = uneven_time(6e-6, 1e-9)
    release = 3.02e-6
    drive = np.interp(time, [0, 1e-6, 1.01e-6, 3.01e-6, release, 6e-6],
                      [0, 0, 250e-6, 250e-6, 0, 0])
    outp, outn = channel(time, tau, 10e-9, start=release)
    for name in ["recovery_both", "recovery_one", "recovery_ramp"]:
        write_table(directory / f"{name}.dat", {"time": time, "v(outp)": outp, "v(outn)": outn,
                                                "v(vocm)": np.full_like(time, 0.9), "v(drive)": drive})
        write_lfb(directory / f"{name}_lfb.dat", time, 0.03)


def write_lfb(path, time, steer):
    # one source of the pair moves by steer at mid-record
    step = np.where(time > time[-1] / 2, steer, 0.0)
    write_table(path, {"time": time, "v(xdut.xota.lsp)": 0.4 + step, "v(xdut.xota.lsn)": np.full_like(time, 0.4)})


def test_post_recovery_reads_known_settling(tmp_path):
    tau = 40e-9
    write_recovery_cases(tmp_path, tau)
    result = run_post("post_recovery.py", tmp_path)
    assert result.returncode == 0, result.stderr
    settle = figures(result.stdout, "settle_ns")
    assert settle == pytest.approx([tau * math.log(50) * 1e9] * 3, rel=5e-3)
    assert figures(result.stdout, "ring_mv") == pytest.approx([0.0] * 3, abs=1e-3)
    assert figures(result.stdout, "lfb_steer_pct") == pytest.approx([50.0] * 3)


@pytest.mark.parametrize("script, probe", [("post_recovery.py", "recovery_ramp_lfb.dat"),
                                           ("post_thd.py", "thd_lfb.dat")])
def test_post_fails_where_the_lfb_probe_is_missing(tmp_path, script, probe):
    write_recovery_cases(tmp_path, 40e-9)
    write_thd_case(tmp_path)
    (tmp_path / probe).unlink()
    result = run_post(script, tmp_path)
    print(f"{script} without {probe}: {result.stderr.strip().splitlines()[-1]}")
    assert result.returncode != 0
    assert "=" not in result.stdout
    assert "xdut.xota.lsp" in result.stderr


def test_lfb_probe_file_without_one_probe_fails(tmp_path):
    time = uneven_time(1e-6, 1e-9)
    write_table(tmp_path / "lfb.dat", {"time": time, "v(xdut.xota.lsp)": np.full_like(time, 0.4)})
    with pytest.raises(WaveformError, match="no column"):
        waveform.lfb_steering_pct(tmp_path / "lfb.dat")


def test_post_recovery_fails_on_one_garbled_case(tmp_path):
    write_recovery_cases(tmp_path, 40e-9)
    (tmp_path / "recovery_one.dat").write_text((CASES / "waveform_garbled.dat").read_text())
    result = run_post("post_recovery.py", tmp_path)
    assert result.returncode != 0
    assert "=" not in result.stdout


# common mode after the release

OVERLOAD_START, RELEASE = 1e-6, 3.02e-6


def common_mode_record(level, jump, tau, final=None, seed=1):
    """Outputs whose common mode leaves level during the overload and decays from level + jump.

    During the overload the common mode sits 0.6 V on the other side of
    level, which the excursion after the release must not count.
    """
    final = level if final is None else final
    time = np.union1d(uneven_time(6e-6, 1e-9, seed), [OVERLOAD_START, RELEASE])
    after = np.clip(time - RELEASE, 0, None)
    common = np.where(time < RELEASE, level, final + (level + jump - final) * np.exp(-after / tau))
    inside = (time > OVERLOAD_START + 10e-9) & (time < RELEASE - 10e-9)
    common = np.where(inside, level - math.copysign(0.6, jump), common)
    vod = np.where(time < RELEASE, 1.2, 0.5 * np.exp(-after / 20e-9))
    return time, common + vod / 2, common - vod / 2


@pytest.mark.parametrize("jump", [0.41, -0.41])
def test_common_mode_recovery_of_known_jump(jump):
    tau, level, final = 50e-9, 0.9, 0.9 + math.copysign(0.03, jump)
    time, outp, outn = common_mode_record(level, jump, tau, final)
    excursion, settle = waveform.common_mode_recovery(time, outp, outn, OVERLOAD_START, RELEASE)
    print(f"jump {jump:+.2f} V: excursion {excursion:.4f} V, settled in {settle * 1e9:.1f} ns")
    assert excursion == pytest.approx(abs(jump), rel=1e-6)
    assert settle == pytest.approx(tau * math.log((abs(jump) - 0.03) / 20e-3), rel=5e-3)


@pytest.mark.parametrize("first, second", [(0.41, -0.2), (0.2, -0.41)])
def test_common_mode_jump_takes_the_larger_excursion(first, second):
    time, outp, outn = common_mode_record(0.9, first, 30e-9)
    dip = second * np.exp(-(((time - RELEASE - 400e-9) / 20e-9) ** 2))
    outp, outn = outp + dip, outn + dip
    excursion, settle = waveform.common_mode_recovery(time, outp, outn, OVERLOAD_START, RELEASE)
    print(f"excursions {first:+.2f} and {second:+.2f} V read {excursion:.4f} V")
    assert excursion == pytest.approx(max(abs(first), abs(second)), rel=1e-3)
    leave = 20e-9 * math.sqrt(math.log(abs(second) / 20e-3))
    assert settle == pytest.approx(400e-9 + leave, rel=5e-3)


def test_input_started_at_finds_overload_edge():
    time = np.array([0, 0.5, 1, 1.01, 3.01, 3.02, 6.0]) * 1e-6
    drive = np.array([0, 0, 0, 250e-6, 250e-6, 0, 0])
    assert waveform.input_started_at(time, drive) == pytest.approx(1e-6)
    assert waveform.input_settled_at(time, drive) == pytest.approx(3.02e-6)


@pytest.mark.parametrize("start, release", [(0.05e-6, RELEASE), (OVERLOAD_START, 5.95e-6),
                                            (RELEASE, OVERLOAD_START)])
def test_common_mode_recovery_refuses_short_or_swapped_windows(start, release):
    time, outp, outn = common_mode_record(0.9, 0.41, 50e-9)
    with pytest.raises(WaveformError):
        waveform.common_mode_recovery(time, outp, outn, start, release)


def test_common_mode_still_ringing_reads_the_rest_of_the_record(tmp_path):
    time, outp, outn = common_mode_record(0.9, 0.41, 50e-9)
    # a 5 MHz ring that peaks at the last sample, 50 mV off its mean over the last 100 ns
    ring = 0.05 * np.cos(2 * np.pi * 5e6 * (time - time[-1])) * (time > RELEASE + 500e-9)
    drive = np.interp(time, [0, OVERLOAD_START, OVERLOAD_START + 10e-9, RELEASE - 10e-9, RELEASE, 6e-6],
                      [0, 0, 250e-6, 250e-6, 0, 0])
    write_table(tmp_path / "ringing.dat", {"time": time, "v(outp)": outp + ring, "v(outn)": outn + ring,
                                           "v(drive)": drive})
    jump, settle = waveform.release_common_mode(tmp_path / "ringing.dat", "ringing")
    assert jump == pytest.approx(0.41, rel=1e-6)
    assert settle == pytest.approx(time[-1] - RELEASE)


# common mode of each case: level before the overload, jump, time constant
COMMON_CASES = {"recovery_both": (0.9, 0.41, 50e-9), "recovery_one": (0.95, -0.25, 30e-9),
                "recovery_ramp": (0.9, 0.1, 80e-9)}


def write_common_mode_cases(directory):
    for seed, (name, (level, jump, tau)) in enumerate(COMMON_CASES.items(), start=1):
        time, outp, outn = common_mode_record(level, jump, tau, seed=seed)
        drive = np.interp(time, [0, OVERLOAD_START, OVERLOAD_START + 10e-9, RELEASE - 10e-9, RELEASE, 6e-6],
                          [0, 0, 250e-6, 250e-6, 0, 0])
        write_table(directory / f"{name}.dat", {"time": time, "v(outp)": outp, "v(outn)": outn,
                                                "v(vocm)": np.full_like(time, level), "v(drive)": drive})
        write_lfb(directory / f"{name}_lfb.dat", time, 0.03)


def test_post_recovery_reads_known_common_mode(tmp_path):
    write_common_mode_cases(tmp_path)
    result = run_post("post_recovery.py", tmp_path)
    assert result.returncode == 0, result.stderr
    print(result.stdout)
    names = [line.split(" = ")[0] for line in result.stdout.splitlines()]
    assert names == ["lfb_steer_pct", "settle_ns", "ring_mv", "cm_jump_mv", "cm_settle_ns"] * 3
    cases = COMMON_CASES.values()
    assert figures(result.stdout, "cm_jump_mv") == pytest.approx([abs(jump) * 1e3 for _, jump, _ in cases],
                                                                 abs=0.05)
    expected = [tau * math.log(abs(jump) / 20e-3) * 1e9 for _, jump, tau in cases]
    assert figures(result.stdout, "cm_settle_ns") == pytest.approx(expected, abs=0.1)


@pytest.mark.parametrize("fault", ["missing", "garbled", "no outn", "no overload"])
def test_post_recovery_common_mode_fails_on_bad_input(tmp_path, fault):
    write_common_mode_cases(tmp_path)
    path = tmp_path / "recovery_ramp.dat"
    if fault == "missing":
        path.unlink()
    elif fault == "garbled":
        path.write_text((CASES / "waveform_garbled.dat").read_text())
    elif fault == "no outn":
        path.write_text(path.read_text().replace("v(outn)", "v(outx)", 1))
    else:
        time, outp, outn = common_mode_record(0.9, 0.1, 80e-9)
        write_table(path, {"time": time, "v(outp)": outp, "v(outn)": outn,
                           "v(vocm)": np.full_like(time, 0.9), "v(drive)": np.zeros_like(time)})
    with pytest.raises(WaveformError):
        waveform.release_common_mode(path, fault)
    result = run_post("post_recovery.py", tmp_path)
    print(f"{fault}: {result.stderr.strip().splitlines()[-1]}")
    assert result.returncode != 0
    assert "=" not in result.stdout


def test_post_step_reads_known_settling(tmp_path):
    # a step that falls with 40 ns into its final value, with no ring
    tau, edge = 40e-9, 1.01e-6
    time = uneven_time(5e-6, 1e-9)
    drive = np.interp(time, [0, 1e-6, edge, 5e-6], [0, 0, 50e-6, 50e-6])
    outp, outn = channel(time, tau, 10e-9, start=edge)
    write_table(tmp_path / "step.dat", {"time": time, "v(outp)": outp, "v(outn)": outn,
                                        "v(vocm)": np.full_like(time, 0.9), "v(drive)": drive})
    result = run_post("post_step.py", tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout, "settle_ns") == pytest.approx([tau * math.log(50) * 1e9], rel=5e-3)
    assert figures(result.stdout, "ring_mv") == pytest.approx([0.0], abs=1e-3)


def write_thd_case(directory):
    frequency = 1e6
    time = 2.5e-6 + uneven_time(5.5e-6, 1e-9)
    phase = 2 * np.pi * frequency * time
    vod = 0.5 * np.sin(phase) + 5e-4 * np.sin(3 * phase)
    write_table(directory / "thd.dat", {"time": time, "v(outp)": 0.9 + vod / 2,
                                        "v(outn)": 0.9 - vod / 2,
                                        "v(cleanout)": 0.3 * np.sin(phase - 0.2)})
    write_lfb(directory / "thd_lfb.dat", time, 0.006)


def test_post_thd_reads_known_distortion(tmp_path):
    write_thd_case(tmp_path)
    result = run_post("post_thd.py", tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout, "thd_dbc") == pytest.approx([-60.0], abs=0.02)
    assert figures(result.stdout, "vod_pp_v") == pytest.approx([1.0], abs=2e-3)
    assert figures(result.stdout, "lfb_steer_pct") == pytest.approx([10.0])


# switched ADC load

def test_falling_edges_of_a_known_clock():
    time = np.linspace(0, 100e-9, 10001)
    clock = (np.sin(2 * np.pi * 50e6 * time) + 1) / 2
    edges = waveform.falling_edges(time, clock, 0.5)
    print(f"falling edges at {edges * 1e9} ns")
    assert edges == pytest.approx([10e-9, 30e-9, 50e-9, 70e-9, 90e-9], abs=1e-12)
    assert len(waveform.falling_edges(time, 1 - clock, 0.5)) == 5


def write_sampling(directory, wobble):
    """A kick at each track start that repeats, plus a wobble the clock does not lock."""
    time = 0.95e-6 + uneven_time(0.65e-6, 0.05e-9)
    clock = np.where((time > 1e-6) & (((time - 1e-6) % 20e-9) < 10e-9), 1.0, 0.0)
    since = np.where(time > 1e-6, (time - 1e-6) % 20e-9, 1.0)
    kick = np.where(time > 1e-6, -0.2 * np.exp(-since / 2e-9), 0.0)
    vod = 0.5 + kick + wobble * np.sin(2 * np.pi * 37e6 * time)
    write_table(directory / "sampling.dat", {"time": time, "v(outp)": 0.9 + vod / 2,
                                             "v(outn)": 0.9 - vod / 2, "v(clk)": clock})


def test_post_sampling_repeating_kick_reads_no_ring(tmp_path):
    write_sampling(tmp_path, 0.0)
    result = run_post("post_sampling.py", tmp_path)
    assert result.returncode == 0, result.stderr
    print(result.stdout)
    assert figures(result.stdout, "ring_mv") == pytest.approx([0.0], abs=0.05)
    # 10 ns into the 2 ns decay: 200 mV e^-5
    assert figures(result.stdout, "track_err_mv") == pytest.approx([200 * math.exp(-5)], rel=0.02)


def test_post_sampling_reads_an_unlocked_wobble(tmp_path):
    write_sampling(tmp_path, 5e-3)
    result = run_post("post_sampling.py", tmp_path)
    assert result.returncode == 0, result.stderr
    ring = figures(result.stdout, "ring_mv")
    print(f"ring {ring} mV for a 10 mV peak-to-peak wobble")
    assert len(ring) == 1 and 5.0 < ring[0] <= 10.0


def clock_stepped_time():
    """5 ns steps before the switching, then steps that restart at 2 ps on every clock corner and double to 0.5 ns."""
    corners = [1e-6 + period * 20e-9 + offset
               for period in range(30) for offset in (0.0, 0.2e-9, 10e-9, 10.2e-9)] + [1.6e-6]
    time = list(np.arange(0.95e-6, 1e-6, 5e-9))
    for start, stop in zip(corners[:-1], corners[1:]):
        point, step = start, 2e-12
        while point < stop - 1e-15:
            time.append(point)
            point, step = point + step, min(2 * step, 0.5e-9)
    return np.array(time + [1.6e-6])


def test_post_sampling_reads_steps_that_grow_between_clock_edges(tmp_path):
    time = clock_stepped_time()
    phase = np.where(time >= 1e-6, (time - 1e-6) % 20e-9, -1.0)
    rising = np.clip(phase / 0.2e-9, 0, 1)
    falling = np.clip(1 - (phase - 10e-9) / 0.2e-9, 0, 1)
    clock = np.where(phase < 0, 0.0, np.where(phase < 10e-9, rising, falling))
    kick = np.where(phase < 0, 0.0, -0.2 * np.exp(-np.maximum(phase, 0) / 4e-9))
    vod = 0.5 + kick
    write_table(tmp_path / "sampling.dat", {"time": time, "v(outp)": 0.9 + vod / 2,
                                            "v(outn)": 0.9 - vod / 2, "v(clk)": clock})
    result = run_post("post_sampling.py", tmp_path)
    assert result.returncode == 0, result.stderr
    print(f"{len(time)} points: {result.stdout}")
    # read at the falling crossing, 10.1 ns into the 4 ns decay, and 9.5 ns later
    assert figures(result.stdout, "track_err_mv") == pytest.approx([200 * math.exp(-10.1 / 4)], rel=1e-3)
    assert figures(result.stdout, "hold_err_mv") == pytest.approx([200 * math.exp(-19.6 / 4)], rel=0.01)
    assert figures(result.stdout, "ring_mv") == pytest.approx([0.0], abs=0.001)


@pytest.mark.parametrize("fault", ["missing", "garbled", "too short"])
def test_post_sampling_fails_on_bad_input(tmp_path, fault):
    write_sampling(tmp_path, 0.0)
    path = tmp_path / "sampling.dat"
    if fault == "missing":
        path.unlink()
    elif fault == "garbled":
        path.write_text((CASES / "waveform_garbled.dat").read_text())
    else:
        lines = path.read_text().splitlines()
        path.write_text("\n".join(lines[:len(lines) // 4]) + "\n")
    result = run_post("post_sampling.py", tmp_path)
    assert result.returncode != 0
    assert "=" not in result.stdout


# changes of bandwidth

def test_crossings_of_a_known_square():
    time = np.linspace(0, 10e-6, 10001)
    bw = np.interp(time, [0, 1e-6, 1.002e-6, 5e-6, 5.002e-6, 10e-6], [0, 0, 1.8, 1.8, 0, 0])
    times, rising = waveform.crossings(time, bw, 0.9)
    print(f"bw crosses at {times * 1e6} us, rising {rising}")
    assert times == pytest.approx([1.001e-6, 5.001e-6], abs=1e-12)
    assert list(rising) == [True, False]


# settling time constant and wobble of each segment, in the post script's order
MODE_SEGMENTS = [(30e-9, 0.0), (60e-9, 0.0), (45e-9, 3e-3), (20e-9, 0.0), (150e-9, 0.0), (90e-9, 0.0)]


def mode_record(time, changes, overload, segments, final):
    """bw, drive and a vod that decays from 0.2 V off its final value after each event."""
    bw = np.zeros_like(time)
    for change in changes:
        bw = np.where(time > change, 1.8 - bw, bw)
    drive = np.zeros_like(time)
    if overload:
        drive = np.interp(time, [0, 1e-6, 1.01e-6, 3.01e-6, 3.02e-6, time[-1]],
                          [0, 0, 250e-6, 250e-6, 0, 0])
        starts = [3.02e-6]
    else:
        starts = list(changes)
    vod = np.full_like(time, final)
    for start, (tau, wobble) in zip(starts, segments):
        after = time - start
        vod = np.where(after >= 0, final + 0.2 * np.exp(-after / tau)
                       + wobble / 2 * np.sin(2 * np.pi * 37e6 * time), vod)
    return bw, drive, vod


def write_mode_cases(directory, segments=MODE_SEGMENTS, zero_changes=(1e-6, 5e-6)):
    cases = [("mode_zero.dat", zero_changes, False, 0.0, 9e-6),
             ("mode_full.dat", (1e-6, 5e-6), False, 0.5, 9e-6),
             ("mode_overload.dat", (2e-6,), False, 0.0, 7.01e-6),
             ("mode_overload_back.dat", (2e-6,), True, 0.0, 7.01e-6)]
    used = 0
    for name, changes, _, final, stop in cases:
        overload = name.startswith("mode_overload")
        count = 1 if overload else len(changes)
        time = uneven_time(stop, 1e-9)
        bw, drive, vod = mode_record(time, changes, overload, segments[used:used + count], final)
        used += count
        write_table(directory / name, {"time": time, "v(outp)": 0.9 + vod / 2, "v(outn)": 0.9 - vod / 2,
                                       "v(vocm)": np.full_like(time, 0.9), "v(drive)": drive,
                                       "v(bw)": bw})


def test_post_mode_reads_each_change(tmp_path):
    write_mode_cases(tmp_path)
    result = run_post("post_mode.py", tmp_path)
    assert result.returncode == 0, result.stderr
    print(result.stdout)
    settle = figures(result.stdout, "settle_us")
    expected = [tau * math.log(0.2 / 10e-3) * 1e6 for tau, _ in MODE_SEGMENTS]
    assert settle[:2] + settle[3:] == pytest.approx(expected[:2] + expected[3:], rel=0.02)

    # the wobble of 1.5 mV peak moves the entry into the 10 mV band
    tau, wobble = MODE_SEGMENTS[2]
    bounds = [tau * math.log(0.2 / (10e-3 + sign * wobble / 2)) * 1e6 for sign in (1, -1)]
    assert bounds[0] * 0.98 < settle[2] < bounds[1] * 1.02
    rings = figures(result.stdout, "ring_mv")
    assert rings[2] == pytest.approx(3.0, rel=0.05)
    assert rings[:2] + rings[3:] == pytest.approx([0.0] * 5, abs=1e-3)


def test_post_mode_reads_a_slow_segment_against_its_own_end(tmp_path):
    # A 2 us time constant is still 27 mV off at the next change, and the
    # segment settles against its value over its last 100 ns.
    tau = 2e-6
    segments = [(tau, 0.0)] + MODE_SEGMENTS[1:]
    write_mode_cases(tmp_path, segments)
    result = run_post("post_mode.py", tmp_path)
    assert result.returncode == 0, result.stderr
    end = 0.2 * math.exp(-(4e-6 - 50e-9) / tau)
    expected = -tau * math.log((10e-3 + end) / 0.2) * 1e6
    settle = figures(result.stdout, "settle_us")
    print(f"slow segment settles in {settle[0]} us, {expected:.3f} us expected")
    assert settle[0] == pytest.approx(expected, rel=0.01)
    assert settle[0] > 2.0


@pytest.mark.parametrize("fault", ["missing", "garbled", "one change", "no bw column",
                                   "change after release"])
def test_post_mode_fails_on_bad_input(tmp_path, fault):
    write_mode_cases(tmp_path, zero_changes=(1e-6,) if fault == "one change" else (1e-6, 5e-6))
    if fault == "missing":
        (tmp_path / "mode_full.dat").unlink()
    elif fault == "garbled":
        (tmp_path / "mode_overload.dat").write_text((CASES / "waveform_garbled.dat").read_text())
    elif fault == "no bw column":
        path = tmp_path / "mode_zero.dat"
        path.write_text(path.read_text().replace("v(bw)", "v(bwx)", 1))
    elif fault == "change after release":
        time = uneven_time(7.01e-6, 1e-9)
        bw, drive, vod = mode_record(time, (4e-6,), True, MODE_SEGMENTS[:1], 0.0)
        write_table(tmp_path / "mode_overload_back.dat",
                    {"time": time, "v(outp)": 0.9 + vod / 2, "v(outn)": 0.9 - vod / 2,
                     "v(vocm)": np.full_like(time, 0.9), "v(drive)": drive, "v(bw)": bw})
    result = run_post("post_mode.py", tmp_path)
    print(result.stderr.strip().splitlines()[-1])
    assert result.returncode != 0
    assert "=" not in result.stdout


def write_rail_case(path, level, common_tau):
    # both outputs held at a rail, then back to vocm with common_tau
    time = uneven_time(5.1e-6, 1e-9)
    release = 3.01e-6
    force = np.interp(time, [0, 1e-6, 1.01e-6, 3e-6, release, 5.1e-6], [0, 0, 1, 1, 0, 0])
    after = np.clip(time - release, 0, None)
    common = np.where(time < release, level, 0.9 + (level - 0.9) * np.exp(-after / common_tau))
    write_table(path, {"time": time, "v(outp)": common, "v(outn)": common,
                       "v(vocm)": np.full_like(time, 0.9), "v(force)": force})


def test_post_cmrail_reads_both_rails_in_order(tmp_path):
    # the release from vss is the slower one, so a swapped case shows
    write_rail_case(tmp_path / "cmrail_high.dat", 1.8, 30e-9)
    write_rail_case(tmp_path / "cmrail_low.dat", 0.0, 60e-9)
    result = run_post("post_cmrail.py", tmp_path)
    print(result.stderr)
    assert result.returncode == 0, result.stderr
    expected = [30e-9 * math.log(0.9 / 20e-3) * 1e9, 60e-9 * math.log(0.9 / 20e-3) * 1e9]
    assert figures(result.stdout, "settle_ns") == pytest.approx(expected, rel=5e-3)
    assert figures(result.stdout, "ring_mv") == pytest.approx([0.0, 0.0], abs=1e-3)


@pytest.mark.parametrize("fault", ["missing case", "no force column", "stuck"])
def test_post_cmrail_fails_or_reads_no_settling(tmp_path, fault):
    write_rail_case(tmp_path / "cmrail_high.dat", 1.8, 30e-9)
    write_rail_case(tmp_path / "cmrail_low.dat", 0.0, 30e-9)
    if fault == "missing case":
        (tmp_path / "cmrail_low.dat").unlink()
    elif fault == "no force column":
        path = tmp_path / "cmrail_low.dat"
        path.write_text(path.read_text().replace("v(force)", "v(drive)", 1))
    else:
        # outputs that stay at vss never settle, and read the whole record after the release
        write_rail_case(tmp_path / "cmrail_low.dat", 0.0, 1.0)
    result = run_post("post_cmrail.py", tmp_path)
    print(f"{fault}: {result.stderr.strip().splitlines()[-1]}")
    if fault == "stuck":
        assert result.returncode == 0
        assert figures(result.stdout, "settle_ns")[1] == pytest.approx(2090, rel=1e-3)
    else:
        assert result.returncode != 0
        assert "=" not in result.stdout
