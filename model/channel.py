"""saddle-sense channel model"""

import json
from pathlib import Path

import numpy as np

import network

BOLTZMANN = 1.380649e-23
KELVIN = 273.15
NOISE_BAND = (1e3, 20e6)

# node order of the nodal equations, and the nodes of each half circuit in
# the order input, gate, opposite output
INP, INN, VGP, VGN, OUTP, OUTN = range(6)
HALF_P = (INP, VGP, OUTN)
HALF_N = (INN, VGN, OUTP)

NETWORK_KEYS = ("r_mirror", "c_mirror", "c_load", "r_f_sigma")
OTA_KEYS = ("poles", "y11", "y21", "y22", "noise_freq", "noise_density", "noise_current",
            "noise_correlation", "vos_sigma", "vg_cm")
TERM_KEYS = ("residues", "direct", "slope")


class ParameterError(Exception):
    pass


def _complex(pairs, name):
    if isinstance(pairs, list) and not pairs:
        return np.zeros(0, dtype=complex)
    values = np.asarray(pairs, dtype=float)
    if values.ndim != 2 or values.shape[1] != 2:
        raise ParameterError(f"{name} must be a list of [real, imaginary] pairs")
    return values[:, 0] + 1j * values[:, 1]


def load(path):
    """Parameters of one corner, as the model bench writes them."""
    path = Path(path)
    try:
        raw = json.loads(path.read_text())
    except FileNotFoundError:
        raise ParameterError(f"{path} is missing") from None
    except json.JSONDecodeError as error:
        raise ParameterError(f"{path} is not JSON: {error}") from None
    try:
        return Parameters(raw)
    except (KeyError, TypeError, ValueError) as error:
        raise ParameterError(f"{path}: {error!r}") from None


class Parameters:
    """Network elements, OTA two-port and operating point of one corner."""

    def __init__(self, raw):
        for group, keys in (("network", NETWORK_KEYS), ("ota", OTA_KEYS)):
            missing = [key for key in keys if key not in raw[group]]
            if missing:
                raise KeyError(f"{group} lacks {', '.join(missing)}")
        self.raw = raw
        self.temp = float(raw["temp"])
        self.vocm = float(raw["vocm"])
        self.icm = float(raw["icm"])
        self.network = {key: float(raw["network"][key]) for key in NETWORK_KEYS}
        self.halves = {}
        for half in network.HALVES:
            branches = raw["network"][half]
            if set(branches) != set(network.BRANCHES):
                raise KeyError(f"network {half} needs the branches {', '.join(network.BRANCHES)}")
            self.halves[half] = {name: {key: float(branch[key]) for key in network.ELEMENT_KEYS}
                                 for name, branch in branches.items()}
        self.r_f = 1 / self.halves["differential"]["r_f"]["g"]
        ota = raw["ota"]
        self.poles = _complex(ota["poles"], "poles")
        self.terms = {}
        for name in ("y11", "y21", "y22"):
            term = ota[name]
            if set(term) != set(TERM_KEYS):
                raise KeyError(f"ota {name} needs {', '.join(TERM_KEYS)}")
            residues = _complex(term["residues"], f"{name} residues")
            if len(residues) != len(self.poles):
                raise ValueError(f"ota {name} has {len(residues)} residues for {len(self.poles)} poles")
            self.terms[name] = {"residues": residues, "direct": float(term["direct"]),
                                "slope": float(term["slope"])}
        self.noise_freq = np.asarray(ota["noise_freq"], dtype=float)
        self.noise_density = np.asarray(ota["noise_density"], dtype=float)
        self.noise_current = np.asarray(ota["noise_current"], dtype=float)
        self.noise_correlation = _complex(ota["noise_correlation"], "noise_correlation")
        lengths = {len(self.noise_freq), len(self.noise_density), len(self.noise_current),
                   len(self.noise_correlation)}
        if len(lengths) != 1 or len(self.noise_freq) < 2:
            raise ValueError("the OTA's noise lists must be of one length, two or more")
        self.vos_sigma = float(ota["vos_sigma"])
        elements = [value for half in self.halves.values() for branch in half.values()
                    for value in branch.values()]
        values = [*self.network.values(), *elements, self.vos_sigma, *self.noise_density,
                  *self.noise_current]
        resistors = [self.halves["differential"][name]["g"] for name in ("r_f", "r_1")]
        if not np.all(np.isfinite(values)) or min(resistors + [self.network["r_mirror"]]) <= 0:
            raise ValueError("a parameter is not a positive finite number")


def ota_admittance(params, freq):
    """Y11, Y21, Y22 of the OTA's differential two-port.

    Currents are into one pin of each pair, voltages across the pair. The
    OTA is taken as unilateral, because Y12 is a few parts in ten thousand of
    the feedback capacitor's admittance in the band.
    """
    s = 2j * np.pi * np.asarray(freq, dtype=float)
    result = {}
    for name, term in params.terms.items():
        value = term["direct"] + term["slope"] * s
        for pole, residue in zip(params.poles, term["residues"]):
            value = value + residue / (s - pole)
        result[name] = value
    return result


def _ground(matrix, node, y):
    matrix[..., node, node] += y


def network_matrix(halves, freq, names=tuple(network.BRANCHES)):
    """Single-ended admittance of the network from its two half circuits.

    The p and n pins of a pair see half of the common-mode matrix plus or
    minus half of the differential one.
    """
    matrix = np.zeros((len(freq), 6, 6), dtype=complex)
    for half, sign in (("differential", -1), ("common", 1)):
        block = network.half_matrix(halves[half], freq, names) / 2
        for i in range(3):
            for j in range(3):
                matrix[:, HALF_P[i], HALF_P[j]] += block[:, i, j]
                matrix[:, HALF_N[i], HALF_N[j]] += block[:, i, j]
                matrix[:, HALF_P[i], HALF_N[j]] += sign * block[:, i, j]
                matrix[:, HALF_N[i], HALF_P[j]] += sign * block[:, i, j]
    return matrix


def nodal_matrix(params, freq):
    """Admittance matrix of the channel at each frequency."""
    net = params.network
    s = 2j * np.pi * np.asarray(freq, dtype=float)
    matrix = network_matrix(params.halves, freq)

    # mirror and load
    for node in (INP, INN):
        _ground(matrix, node, 1 / net["r_mirror"] + s * net["c_mirror"])
    for node in (OUTP, OUTN):
        _ground(matrix, node, s * net["c_load"])

    # OTA pins: i = Y v for the differential voltages vg and vo
    y = ota_admittance(params, freq)
    for row, sign in ((VGP, 1), (VGN, -1)):
        matrix[:, row, VGP] += sign * y["y11"]
        matrix[:, row, VGN] -= sign * y["y11"]
    for row, sign in ((OUTP, 1), (OUTN, -1)):
        for column, name in ((VGP, "y21"), (VGN, "y21"), (OUTP, "y22"), (OUTN, "y22")):
            polarity = 1 if column in (VGP, OUTP) else -1
            matrix[:, row, column] += sign * polarity * y[name]
    return matrix


def _outputs(params, freq, injections):
    """Differential output for each injection, an array of node currents.

    The nodal matrix is built and factored once for all injections.
    """
    currents = np.stack([np.broadcast_to(current, (len(freq), 6)) for current in injections], -1)
    voltages = np.linalg.solve(nodal_matrix(params, freq), currents)
    return voltages[:, OUTP, :] - voltages[:, OUTN, :]


def _unit(node):
    current = np.zeros(6)
    current[node] = 1
    return current


def transfers(params, freq):
    """Differential output per unit of current into each node."""
    return _outputs(params, freq, [_unit(node) for node in range(6)])


def transimpedance(params, freq):
    """Z(s): differential output over the mirror's differential current."""
    return _outputs(params, freq, [(_unit(INP) - _unit(INN)) / 2])[:, 0]


def corner_frequency(freq, z, reference=100e3):
    """Lowest frequency where |Z| falls 3 dB under its value at the reference."""
    magnitude = np.abs(z)
    level = np.interp(np.log(reference), np.log(freq), magnitude) / np.sqrt(2)
    above = np.nonzero((freq > reference) & (magnitude < level))[0]
    if len(above) == 0:
        raise ValueError("the response never falls 3 dB within the sweep")
    k = above[0]
    share = (magnitude[k - 1] - level) / (magnitude[k - 1] - magnitude[k])
    return float(np.exp(np.log(freq[k - 1]) + share * (np.log(freq[k]) - np.log(freq[k - 1]))))


def _ota_injections(params, freq):
    """Node currents of a unit OTA input noise voltage and current.

    The voltage sits in series with the gates, so it drives the pins as a
    gate voltage would. The current is drawn from the positive gate node
    into the OTA and returned to the negative one.
    """
    y = ota_admittance(params, freq)
    voltage = np.zeros((len(freq), 6), dtype=complex)
    voltage[:, VGP], voltage[:, VGN] = -y["y11"], y["y11"]
    voltage[:, OUTP], voltage[:, OUTN] = -y["y21"], y["y21"]
    return [voltage, _unit(VGN) - _unit(VGP)]


def ota_gains(params, freq):
    """Differential output per unit of OTA input noise voltage and current."""
    outputs = _outputs(params, freq, _ota_injections(params, freq))
    return outputs[:, 0], outputs[:, 1]


def _noise_gains(params, freq):
    """Transfers from every node and the OTA's two gains, from one factorisation."""
    injections = [_unit(node) for node in range(6)] + _ota_injections(params, freq)
    outputs = _outputs(params, freq, injections)
    return outputs[:, :6], outputs[:, 6], outputs[:, 7]


def ota_noise(params, freq):
    """OTA input noise voltage and current densities and their correlation."""
    log_freq, log_points = np.log(freq), np.log(params.noise_freq)
    voltage = np.exp(np.interp(log_freq, log_points, np.log(params.noise_density)))
    current = np.interp(log_freq, log_points, params.noise_current)
    correlation = (np.interp(log_freq, log_points, params.noise_correlation.real)
                   + 1j * np.interp(log_freq, log_points, params.noise_correlation.imag))
    return voltage, current, correlation


def output_noise(params, freq):
    """Differential output noise density and the share of each source.

    A passive network at one temperature makes a noise current at its
    pins with the correlation 4 k T Re(Y), so each branch of the fitted
    half circuits adds 4 k T h^T Re(Y_branch) h*. That covers the
    resistors, the input taps and the switches alike.
    """
    kt4 = 4 * BOLTZMANN * (params.temp + KELVIN)
    h, voltage_gain, current_gain = _noise_gains(params, freq)
    shares = {}
    for name in network.BRANCHES:
        stamp = network_matrix(params.halves, freq, names=[name]).real
        shares[name] = kt4 * np.real(np.einsum("fi,fij,fj->f", h, stamp, np.conj(h)))
    shares["r_mirror"] = kt4 / params.network["r_mirror"] * (np.abs(h[:, INP]) ** 2 + np.abs(h[:, INN]) ** 2)

    # |He en + Hi in|^2 with the two sources correlated
    voltage, current, correlation = ota_noise(params, freq)
    shares["ota"] = (np.abs(voltage_gain * voltage) ** 2 + np.abs(current_gain * current) ** 2
                     + 2 * np.real(voltage_gain * np.conj(current_gain) * correlation))
    return np.sqrt(sum(shares.values())), shares


def integrated_noise(params, band=NOISE_BAND, points=2000):
    """RMS differential output noise over the band."""
    freq = np.logspace(np.log10(band[0]), np.log10(band[1]), points)
    density, _ = output_noise(params, freq)
    return float(np.sqrt(np.trapezoid(density ** 2, freq)))


def offset_sigma(params):
    """Sigma of the differential output offset at DC.

    The OTA's input offset and the mismatch of the two feedback resistors
    are independent. A resistor off by dR carries the feedback current
    I_F, so it acts as a current I_F dR / R across itself.
    """
    freq = np.array([0.0])
    r_f, r_mirror = params.r_f, params.network["r_mirror"]

    # The taps end on the input common mode, so they carry no DC current.
    vin_cm = (params.vocm / r_f + params.icm) / (1 / r_f + 1 / r_mirror)
    feedback_current = (params.vocm - vin_cm) / r_f
    transfer, voltage_gain, _ = _noise_gains(params, freq)
    h = transfer[0]
    ota_gain = abs(voltage_gain[0])
    resistor_gains = [abs(h[INP] - h[OUTN]), abs(h[INN] - h[OUTP])]
    variance = (ota_gain * params.vos_sigma) ** 2
    variance += sum((gain * feedback_current * params.network["r_f_sigma"]) ** 2 for gain in resistor_gains)
    return float(np.sqrt(variance))
