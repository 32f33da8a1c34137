# Waveform measurements

import math
import sys
from pathlib import Path

import numpy as np
from scipy.interpolate import CubicSpline


class WaveformError(Exception):
    pass


def read_table(path, names):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"{path}: no such file")

    lines = path.read_text().split("\n")
    lines = [line.split() for line in lines if line.strip()]
    if len(lines) < 3:
        raise WaveformError(f"{path}: fewer than two rows of data")

    # map header names to columns
    header = [name.lower() for name in lines[0]]
    columns = {}
    for name in ["time", *names]:
        if name.lower() not in header:
            raise WaveformError(f"{path}: no column {name}")
        columns[name] = header.index(name.lower())

    # parse rows
    try:
        rows = np.array([[float(field) for field in row] for row in lines[1:]])
    except ValueError as error:
        raise WaveformError(f"{path}: unreadable number ({error})") from None
    if rows.ndim != 2 or rows.shape[1] != len(header):
        raise WaveformError(f"{path}: rows do not match the header")
    if not np.all(np.isfinite(rows)):
        raise WaveformError(f"{path}: data holds nan or inf")

    table = {name: rows[:, index] for name, index in columns.items()}
    if np.any(np.diff(table["time"]) < 0):
        raise WaveformError(f"{path}: time runs backwards")
    return table


# The LFB pair is fully steered with 300 uA through the OTA's 200 Ohm
# degeneration.
LFB_FULL_V = 0.06
LFB_PROBES = ["v(xdut.xota.lsp)", "v(xdut.xota.lsn)"]


def lfb_steering_pct(path):
    """Largest difference of the LFB pair's sources, in percent of full steering."""
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"{path}: no such file, so the probes {' '.join(LFB_PROBES)} are missing")
    table = read_table(path, LFB_PROBES)
    return 100 * float(np.max(np.abs(table[LFB_PROBES[0]] - table[LFB_PROBES[1]]))) / LFB_FULL_V


def window(time, value, start, stop):
    """Samples with start <= time <= stop."""
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise WaveformError(f"fewer than two samples between {start:g} and {stop:g} s")
    return time[inside], value[inside]


def harmonic_distortion(time, value, frequency, periods, harmonics=range(2, 8),
                        points_per_period=512):
    """THD in dBc and fundamental amplitude over the last whole periods.

    The samples are resampled on a uniform grid with a cubic spline, so an
    adaptive time step leaves no interpolation spurs above -120 dBc.
    """
    harmonics = list(harmonics)
    if not harmonics or min(harmonics) < 2:
        raise WaveformError("harmonics must be 2 or higher")
    if max(harmonics) >= points_per_period // 2:
        raise WaveformError("harmonics reach the Nyquist frequency")
    if frequency <= 0 or periods < 1:
        raise WaveformError("frequency and period count must be positive")

    # take whole periods ending at the last sample
    stop = time[-1]
    start = stop - periods / frequency
    if start < time[0]:
        raise WaveformError("record is shorter than the requested periods")
    count = periods * points_per_period
    spline = CubicSpline(*_unique(time, value))
    grid = start + np.arange(count) / (frequency * points_per_period)
    samples = spline(grid)

    # read the harmonic bins
    spectrum = np.abs(np.fft.rfft(samples - samples.mean())) * 2 / count
    fundamental = spectrum[periods]
    if fundamental <= 0:
        raise WaveformError("no fundamental")
    power = sum(spectrum[periods * order] ** 2 for order in harmonics)
    return 10 * math.log10(max(power, 1e-300) / fundamental**2), fundamental


def settling_time(time, value, target, tolerance, start):
    """Time from start until value stays within tolerance of target.

    Returns 0 when the value never leaves the band after start and inf
    when it is still outside at the last sample.
    """
    if start > time[-1]:
        raise WaveformError("start lies after the record")
    if tolerance <= 0:
        raise WaveformError("tolerance must be positive")
    target = np.broadcast_to(target, np.shape(value))
    error = np.abs(value - target)
    after = np.nonzero(time >= start)[0]
    first = after[0]
    outside = np.nonzero(error[first:] > tolerance)[0]
    if outside.size == 0:
        return 0.0
    last = first + outside[-1]
    if last == len(time) - 1:
        return math.inf

    # interpolate where the last excursion re-enters the band
    nearer = last + 1
    fraction = (error[last] - tolerance) / (error[last] - error[nearer])
    entry = time[last] + fraction * (time[nearer] - time[last])
    return max(entry - start, 0.0)


def peak_to_peak(time, value, start, stop=None):
    _, part = window(time, value, start, time[-1] if stop is None else stop)
    return float(part.max() - part.min())


def final_value(time, value, span):
    """Mean over the last span, or the last sample where steps are longer."""
    return float(value[time >= time[-1] - span].mean())


def input_settled_at(time, value, fraction=1e-6):
    """First time after which a stimulus stays at its final value."""
    final = value[-1]
    swing = np.max(np.abs(value - final))
    if swing == 0:
        raise WaveformError("stimulus never changes")
    moving = np.nonzero(np.abs(value - final) > fraction * swing)[0]
    return float(time[moving[-1] + 1])


def channel_settling(time, outp, outn, vocm, start, vod_tolerance=10e-3,
                     cm_tolerance=20e-3, final_span=100e-9):
    """Settling of a differential output, the later of vod and common mode.

    vod must stay within vod_tolerance of its final value and the common mode
    within cm_tolerance of vocm, so two outputs stuck at one rail never settle.
    """
    vod = outp - outn
    common = (outp + outn) / 2
    vod_final = final_value(time, vod, final_span)
    vod_time = settling_time(time, vod, vod_final, vod_tolerance, start)
    common_time = settling_time(time, common, vocm, cm_tolerance, start)
    return max(vod_time, common_time)


def settle_and_ring(table, start, label, span=1e-6):
    """Channel settling from start, and its ring over the record's last span."""
    time = table["time"]
    if time[-1] - start < 2 * span:
        raise WaveformError(f"{label}: less than {2 * span:g} s to settle and ring")
    settled = channel_settling(time, table["v(outp)"], table["v(outn)"], table["v(vocm)"], start)
    if math.isinf(settled):
        settled = time[-1] - start
        print(f"{label}: not settled by the end of the record", file=sys.stderr)
    return settled, channel_ring(time, table["v(outp)"], table["v(outn)"], span)


def release_record(path, label, stimulus="v(drive)"):
    """A channel record and the time of its stimulus's last edge."""
    print(f"{label}: reading {path}", file=sys.stderr)
    table = read_table(path, ["v(outp)", "v(outn)", "v(vocm)", stimulus])
    release = input_settled_at(table["time"], table[stimulus])
    print(f"{label}: last edge at {release * 1e6:.3f} us", file=sys.stderr)
    return table, release


def release_response(path, label, ring_span=1e-6, stimulus="v(drive)"):
    """Settling from the last edge of the stimulus and the ring over the record's end."""
    table, release = release_record(path, label, stimulus)
    return settle_and_ring(table, release, label, ring_span)


def input_started_at(time, value, fraction=1e-6):
    """Last time up to which a stimulus holds its first value."""
    initial = value[0]
    swing = np.max(np.abs(value - initial))
    if swing == 0:
        raise WaveformError("stimulus never changes")
    moving = np.nonzero(np.abs(value - initial) > fraction * swing)[0]
    return float(time[moving[0] - 1])


def common_mode_recovery(time, outp, outn, start, release, tolerance=20e-3, span=100e-9):
    """Largest common-mode excursion from release on, and its settling.

    The excursion is taken from the mean over the span that ends at start,
    and the settling from release into tolerance of the mean over the
    record's last span. Settling is inf when the common mode is still
    outside at the last sample.
    """
    if not time[0] <= start - span:
        raise WaveformError(f"less than {span:g} s of record before {start:g} s")
    if not start < release < time[-1] - span:
        raise WaveformError(f"release at {release:g} s is not between {start:g} s "
                            f"and the record's last {span:g} s")
    common = (outp + outn) / 2

    # take the level before the overload
    _, before = window(time, common, start - span, start)
    level = float(before.mean())

    # measure the excursion and its settling after the release
    _, after = window(time, common, release, time[-1])
    jump = float(np.max(np.abs(after - level)))
    settle = settling_time(time, common, final_value(time, common, span), tolerance, release)
    return jump, settle


def release_common_mode(path, label, tolerance=20e-3):
    """Common-mode excursion and settling from the last edge of v(drive)."""
    table = read_table(path, ["v(outp)", "v(outn)", "v(drive)"])
    return table_common_mode(table, input_settled_at(table["time"], table["v(drive)"]), label, tolerance)


def table_common_mode(table, release, label, tolerance=20e-3):
    """Common-mode excursion and settling of a record already read, released at release."""
    time = table["time"]
    start = input_started_at(time, table["v(drive)"])
    jump, settle = common_mode_recovery(time, table["v(outp)"], table["v(outn)"], start, release,
                                        tolerance)
    print(f"{label}: common mode from {start * 1e6:.3f} us, released at {release * 1e6:.3f} us",
          file=sys.stderr)
    if math.isinf(settle):
        settle = time[-1] - release
        print(f"{label}: common mode not settled by the end of the record", file=sys.stderr)
    return jump, settle


def channel_ring(time, outp, outn, span=1e-6):
    """Larger peak-to-peak of vod and of the common mode over the last span."""
    start = time[-1] - span
    vod_ring = peak_to_peak(time, outp - outn, start)
    common_ring = peak_to_peak(time, (outp + outn) / 2, start)
    return max(vod_ring, common_ring)


def _unique(time, value):
    # ngspice repeats a time point at some breakpoints
    keep = np.concatenate(([True], np.diff(time) > 0))
    return time[keep], value[keep]


def crossings(time, value, level):
    """Times where value passes level, interpolated, and whether each one rises."""
    above = value >= level
    index = np.nonzero(above[:-1] != above[1:])[0]
    fraction = (value[index] - level) / (value[index] - value[index + 1])
    return time[index] + fraction * (time[index + 1] - time[index]), above[index + 1]


def falling_edges(time, value, level):
    """Times where value falls through level, interpolated."""
    times, rising = crossings(time, value, level)
    return times[~rising]
