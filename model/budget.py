"""ADC error budget"""

import numpy as np

import channel

SAMPLE_RATE = 50e6
FULL_SCALE = 1.0
# The narrow mode's band ends four times lower, as its corner does.
BAND_EDGES = {"wide": 5e6, "narrow": 1.25e6}
SAMPLED_NOISE_BAND = (1e3, 500e6)
RESOLUTIONS = (10, 12)


def corner_figures(params, mode="wide"):
    """Figures of one corner and mode that the budget is built from.

    Droop is the gain lost at the band edge. Aliasing is the attenuation
    of a tone at the sampling frequency less the band edge, which folds
    onto the band edge. The sampled noise is the whole output noise, since
    the converter folds every frequency into its first Nyquist zone.
    """
    edge = BAND_EDGES[mode]
    freq = np.array([100e3, edge, SAMPLE_RATE - edge])
    z = np.abs(channel.transimpedance(params, freq))
    return {
        "droop_pct": (1 - z[1] / z[0]) * 100,
        "alias_db": 20 * np.log10(z[2] / z[0]),
        "sampled_noise_uvrms": channel.integrated_noise(params, band=SAMPLED_NOISE_BAND) * 1e6,
    }


def lsb(bits):
    return FULL_SCALE / 2 ** bits


def errors_against_code(figures, bits):
    """Each error in codes at every output code of one corner.

    Droop, aliasing and the track-phase error grow with the distance from
    mid-scale, because each is a share of the signal (the track error was
    measured at full scale). Offset is three sigma and noise one sigma,
    both the same at every code.
    """
    codes = np.arange(2 ** bits)
    signal = np.abs(codes - (2 ** bits - 1) / 2) * lsb(bits) / (FULL_SCALE / 2)
    step = lsb(bits)
    return codes, {
        "droop": signal * figures["droop_pct"] / 100 * FULL_SCALE / 2 / step,
        "aliasing": signal * 10 ** (figures["alias_db"] / 20) * FULL_SCALE / 2 / step,
        "track": signal * figures["track_err_mv"] * 1e-3 / step,
        "offset": np.full(len(codes), 3 * figures["vos_sigma_mv"] * 1e-3 / step),
        "noise": np.full(len(codes), figures["sampled_noise_uvrms"] * 1e-6 / step),
    }
