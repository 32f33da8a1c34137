"""saddle-sense channel model"""

import json
from pathlib import Path

import numpy as np

BOLTZMANN = 1.380649e-23
KELVIN = 273.15
NOISE_BAND = (1e3, 20e6)

# node order of the nodal equations
INP, INN, VGP, VGN, OUTP, OUTN = range(6)

NETWORK_KEYS = ("r_f", "c_r_f", "r_1", "c_r_1", "c_f", "c_in", "c_wire_out", "c_wire_gate",
                "c_wire_in", "r_tap", "c_r_tap", "r_mirror", "c_mirror", "c_load", "r_f_sigma")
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
        values = [*self.network.values(), self.vos_sigma, *self.noise_density, *self.noise_current]
        positive = ("r_f", "r_1", "r_tap", "c_f")
        if not np.all(np.isfinite(values)) or min(self.network[k] for k in positive) <= 0:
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


def _conductance(matrix, a, b, y):
    """Stamp an admittance between nodes a and b (None is ground)."""
    for node, sign in ((a, 1), (b, -1)):
        if node is None:
            continue
        matrix[..., node, node] += y
        other = b if node == a else a
        if other is not None:
            matrix[..., node, other] -= y


def nodal_matrix(params, freq):
    """Admittance matrix of the channel at each frequency."""
    net = params.network
    s = 2j * np.pi * np.asarray(freq, dtype=float)
    matrix = np.zeros((len(s), 6, 6), dtype=complex)

    # mirror, input taps, input capacitor, load
    for node in (INP, INN):
        _conductance(matrix, node, None, 1 / net["r_mirror"] + s * net["c_mirror"])
        _conductance(matrix, node, None, 1 / net["r_tap"] + s * (net["c_r_tap"] / 2 + net["c_wire_in"]))
    _conductance(matrix, INP, INN, s * net["c_in"])
    for node in (OUTP, OUTN):
        _conductance(matrix, node, None, s * (net["c_load"] + net["c_wire_out"]))
    for node in (VGP, VGN):
        _conductance(matrix, node, None, s * net["c_wire_gate"])

    # R_F crosses to the opposite output, C_F closes each half on its gate
    for a, b in ((INP, OUTN), (INN, OUTP)):
        _conductance(matrix, a, b, 1 / net["r_f"])
        for node in (a, b):
            _conductance(matrix, node, None, s * net["c_r_f"] / 2)
    for a, b in ((INP, VGP), (INN, VGN)):
        _conductance(matrix, a, b, 1 / net["r_1"])
        for node in (a, b):
            _conductance(matrix, node, None, s * net["c_r_1"] / 2)
    for a, b in ((OUTN, VGP), (OUTP, VGN)):
        _conductance(matrix, a, b, s * net["c_f"])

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
    """Differential output for each injection, a map of node to current.

    The nodal matrix is built and factored once for all injections.
    """
    currents = np.zeros((len(freq), 6, len(injections)), dtype=complex)
    for column, injection in enumerate(injections):
        for node, current in injection.items():
            currents[:, node, column] = current
    voltages = np.linalg.solve(nodal_matrix(params, freq), currents)
    return [voltages[:, OUTP, column] - voltages[:, OUTN, column] for column in range(len(injections))]


def transimpedance(params, freq):
    """Z(s): differential output over the mirror's differential current."""
    return _outputs(params, freq, [{INP: 0.5, INN: -0.5}])[0]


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


def noise_gains(params, freq):
    """Differential output per unit of each noise source.

    Resistors carry a current source across them. The OTA has its input
    voltage in series with the gates and its input current drawn from the
    positive gate node into the OTA and returned to the negative one.
    """
    net = params.network
    resistors = (("r_f", INP, OUTN), ("r_f", INN, OUTP), ("r_1", INP, VGP),
                 ("r_1", INN, VGN), ("r_mirror", INP, None), ("r_mirror", INN, None),
                 ("r_tap", INP, None), ("r_tap", INN, None))
    injections = [{a: 1} if b is None else {a: 1, b: -1} for _, a, b in resistors]

    # The series voltage drives the pins as a gate voltage would.
    y = ota_admittance(params, freq)
    injections.append({VGP: -y["y11"], VGN: y["y11"], OUTP: -y["y21"], OUTN: y["y21"]})
    injections.append({VGP: -1, VGN: 1})

    outputs = _outputs(params, freq, injections)
    gains = {}
    for (name, _, _), output in zip(resistors, outputs):
        gains.setdefault(name, []).append((output, net[name]))
    gains["ota"] = (outputs[-2], outputs[-1])
    return gains


def ota_noise(params, freq):
    """OTA input noise voltage and current densities and their correlation."""
    log_freq, log_points = np.log(freq), np.log(params.noise_freq)
    voltage = np.exp(np.interp(log_freq, log_points, np.log(params.noise_density)))
    current = np.interp(log_freq, log_points, params.noise_current)
    correlation = (np.interp(log_freq, log_points, params.noise_correlation.real)
                   + 1j * np.interp(log_freq, log_points, params.noise_correlation.imag))
    return voltage, current, correlation


def output_noise(params, freq):
    """Differential output noise density and the share of each source."""
    kt4 = 4 * BOLTZMANN * (params.temp + KELVIN)
    gains = noise_gains(params, freq)
    shares = {}
    for name in ("r_f", "r_1", "r_mirror", "r_tap"):
        shares[name] = sum(np.abs(gain) ** 2 * kt4 / resistance for gain, resistance in gains[name])

    # |He en + Hi in|^2 with the two sources correlated
    voltage_gain, current_gain = gains["ota"]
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
    net = params.network

    # The taps end on the input common mode, so they carry no DC current.
    vin_cm = (params.vocm / net["r_f"] + params.icm) / (1 / net["r_f"] + 1 / net["r_mirror"])
    feedback_current = (params.vocm - vin_cm) / net["r_f"]
    gains = noise_gains(params, freq)
    ota_gain = abs(gains["ota"][0][0])
    resistor_gains = [abs(gain[0]) for gain, _ in gains["r_f"]]
    variance = (ota_gain * params.vos_sigma) ** 2
    variance += sum((gain * feedback_current * net["r_f_sigma"]) ** 2 for gain in resistor_gains)
    return float(np.sqrt(variance))
