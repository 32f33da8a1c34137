"""Channel model tests."""

import copy
import json
import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
sys.path.insert(0, os.path.join(ROOT, "model"))

import budget  # noqa: E402
import channel  # noqa: E402
import fit  # noqa: E402

FREQ = np.logspace(4, 9, 2001)

# network of the channel at its nominal values, with no parasitics
NETWORK = {"r_f": 10e3, "r_1": 4e3, "c_f": 1.7e-12, "c_in": 0.63e-12, "c_wire_in": 0.0,
           "r_tap": 1e6, "r_mirror": 200e3, "c_mirror": 2e-12, "c_load": 2e-12, "r_f_sigma": 0.003}

# input wiring of the wide mode, off switches and tap chains
INPUT_LOADS = {"c_wire_in": 0.25e-12}


def branch(g=0.0, c=0.0, c_s=0.0, r_s=0.0):
    return {"g": g, "c": c, "c_s": c_s, "r_s": r_s}


def rauch_halves(net):
    """Both half circuits of a Rauch network from its elements.

    C_IN and each side's tap to the common midpoint lie across the inputs,
    so the differential half sees twice the capacitance and the tap to
    ground, and the common-mode half neither.
    """
    couplings = {"r_f": branch(1 / net["r_f"]), "r_1": branch(1 / net["r_1"]),
                 "c_f": branch(c=net["c_f"]), "gate": branch(), "output": branch()}
    return {
        "differential": dict(couplings, input=branch(1 / net["r_tap"], net["c_wire_in"] + 2 * net["c_in"])),
        "common": dict(couplings, input=branch(c=net["c_wire_in"])),
    }


def term(direct, residues=()):
    return {"residues": [[r.real, r.imag] for r in residues], "direct": direct, "slope": 0.0}


def raw_parameters(network=None, poles=(), y21=None, y22=1e3, y11=0.0):
    """An OTA that is a voltage source of gain A(s) = -Y21 / Y22."""
    net = dict(NETWORK, **(network or {}))
    fixed = {key: net[key] for key in channel.NETWORK_KEYS}
    return {
        "corner": "tt", "temp": 27.0, "vdd": 1.8, "vocm": 0.9, "icm": 0.0,
        "network": dict(rauch_halves(net), **fixed),
        "ota": {
            "poles": [[p.real, p.imag] for p in poles],
            "y11": term(y11, [0j] * len(poles)),
            "y21": y21 if y21 is not None else term(-1e9 * y22),
            "y22": term(y22, [0j] * len(poles)),
            "noise_freq": [1e3, 1e9], "noise_density": [5e-9, 5e-9],
            "noise_current": [0.0, 0.0], "noise_correlation": [[0.0, 0.0], [0.0, 0.0]],
            "vos_sigma": 1e-3, "vg_cm": 0.86,
        },
    }


def parameters(**kwargs):
    return channel.Parameters(raw_parameters(**kwargs))


def input_load(s, net):
    """Admittance from one input to ground: the mirror, the wiring and the tap."""
    return 1 / net["r_mirror"] + 1 / net["r_tap"] + s * (net["c_mirror"] + net["c_wire_in"])


def textbook_rauch(freq, net):
    """Current-input Rauch transimpedance with an ideal OTA, per half circuit."""
    s = 2j * np.pi * freq
    input_admittance = 1 / net["r_mirror"] + 1 / net["r_tap"] + 1 / net["r_f"] + 1 / net["r_1"]
    input_capacitance = net["c_mirror"] + net["c_wire_in"] + 2 * net["c_in"]
    tau = net["c_f"] * net["r_1"] * net["r_f"]
    return net["r_f"] / (1 + s * tau * input_admittance + s ** 2 * tau * input_capacitance)


def half_circuit(freq, net, gain):
    """Rauch half circuit with an OTA of finite voltage gain, g = y / A."""
    s = 2j * np.pi * freq
    z = np.empty(len(freq), dtype=complex)
    for k, (sk, a) in enumerate(zip(s, gain)):
        # unknowns x (input) and y (output), with the gate at y / a
        matrix = np.array([
            [input_load(sk, net) + sk * 2 * net["c_in"] + 1 / net["r_f"] + 1 / net["r_1"],
             1 / net["r_f"] - 1 / (net["r_1"] * a)],
            [-1 / net["r_1"], (1 / net["r_1"] + sk * net["c_f"]) / a + sk * net["c_f"]],
        ])
        x, y = np.linalg.solve(matrix, [0.5, 0.0])
        z[k] = 2 * y
    return z


def test_ideal_ota_gives_the_textbook_rauch_response():
    print("model: ideal OTA against the textbook transimpedance")
    params = parameters(network=INPUT_LOADS)
    model = channel.transimpedance(params, FREQ)
    expected = textbook_rauch(FREQ, dict(NETWORK, **INPUT_LOADS))
    assert np.max(np.abs(model / expected - 1)) < 1e-4
    f0 = 1 / (2 * np.pi * np.sqrt(NETWORK["r_1"] * NETWORK["r_f"] * NETWORK["c_f"]
                                  * (NETWORK["c_mirror"] + 2 * NETWORK["c_in"])))
    assert channel.corner_frequency(FREQ, model) == pytest.approx(
        channel.corner_frequency(FREQ, expected), rel=1e-4)
    assert 0.5 * f0 < channel.corner_frequency(FREQ, model) < 1.5 * f0


def test_single_pole_ota_moves_the_corner_as_the_half_circuit_does():
    print("model: single-pole OTA against the half circuit")
    gain, pole = 1e3, -2 * np.pi * 50e3
    y22 = 1e3
    # Y21 = -A(s) Y22 with A(s) = gain / (1 - s / pole)
    y21 = term(0.0, [gain * y22 * pole])
    params = parameters(network=INPUT_LOADS, poles=[complex(pole)], y21=y21, y22=y22)
    s = 2j * np.pi * FREQ
    a = gain / (1 - s / pole)
    model = channel.transimpedance(params, FREQ)
    net = dict(NETWORK, **INPUT_LOADS)
    expected = half_circuit(FREQ, net, a)

    # The OTA's 1 kS output conductance tells above 100 MHz.
    band = FREQ <= 100e6
    assert np.max(np.abs(model[band] / expected[band] - 1)) < 1e-4

    ideal = channel.corner_frequency(FREQ, textbook_rauch(FREQ, net))
    finite = channel.corner_frequency(FREQ, model)
    print(f"model: corner {ideal / 1e6:.3f} MHz ideal, {finite / 1e6:.3f} MHz at 50 MHz GBW")
    assert finite == pytest.approx(channel.corner_frequency(FREQ, expected), rel=1e-4)
    assert abs(finite / ideal - 1) > 0.01


def test_doubling_r_f_doubles_the_transimpedance():
    print("model: R_F doubled")
    low = np.array([1e3])
    single = abs(channel.transimpedance(parameters(), low)[0])
    double = abs(channel.transimpedance(parameters(network={"r_f": 20e3}), low)[0])
    assert single == pytest.approx(10e3, rel=1e-4)
    assert double / single == pytest.approx(2, rel=1e-4)


def test_resistor_noise_alone_gives_the_textbook_low_frequency_density():
    print("model: output noise of the network at low frequency")
    params = parameters()
    params.noise_density = np.array([0.0, 0.0]) + 1e-30
    density, shares = channel.output_noise(params, np.array([1e3]))
    kt4 = 4 * channel.BOLTZMANN * (27 + channel.KELVIN)

    # R_F, the mirror and the taps inject into a virtual ground, R_1 sits at the noise gain
    r_f, r_1, r_mirror, r_tap = NETWORK["r_f"], NETWORK["r_1"], NETWORK["r_mirror"], NETWORK["r_tap"]
    noise_gain = 1 + r_f / r_mirror + r_f / r_tap
    expected = 2 * kt4 * (r_f + r_f ** 2 / r_mirror + r_f ** 2 / r_tap + r_1 * noise_gain ** 2)

    # Densities are near 1e-16 V^2/Hz, under pytest's default absolute tolerance of 1e-12.
    assert density[0] ** 2 == pytest.approx(expected, rel=1e-3, abs=0)
    assert shares["input"][0] == pytest.approx(2 * kt4 * r_f ** 2 / r_tap, rel=1e-3, abs=0)
    assert shares["r_f"][0] == pytest.approx(2 * kt4 * r_f, rel=1e-3, abs=0)


def test_correlated_ota_noise_adds_as_one_source():
    print("model: OTA noise current fully correlated with its voltage")
    params = parameters()
    freq = np.array([1e6, 10e6])

    # in = k en exactly, so the output is |He + k Hi|^2 Se
    k = 2e-5 + 3e-5j
    params.noise_density = np.array([5e-9, 5e-9])
    params.noise_current = np.abs(k) * params.noise_density
    params.noise_correlation = np.conj(k) * params.noise_density ** 2
    voltage_gain, current_gain = channel.ota_gains(params, freq)
    _, shares = channel.output_noise(params, freq)
    expected = np.abs(voltage_gain + k * current_gain) ** 2 * 25e-18
    assert shares["ota"] == pytest.approx(expected, rel=1e-9, abs=0)


def test_offset_of_an_ideal_network_is_the_ota_offset_times_the_dc_noise_gain():
    print("model: offset against its DC noise gain")
    params = parameters(network={"r_f_sigma": 0.0})
    gain = 1 + NETWORK["r_f"] / NETWORK["r_mirror"] + NETWORK["r_f"] / NETWORK["r_tap"]
    assert channel.offset_sigma(params) == pytest.approx(1e-3 * gain, rel=1e-4)


@pytest.mark.parametrize("name, reason", [
    ("model_params_garbled.json", "not JSON"),
    ("model_params_no_poles.json", "lacks poles"),
    ("model_params_short_residues.json", "1 residues for 2 poles"),
    ("model_params_negative_r_f.json", "positive"),
    ("model_params_no_gate_branch.json", "needs the branches"),
])
def test_a_bad_parameter_file_fails(name, reason):
    print(f"model: reading {name}")
    with pytest.raises(channel.ParameterError, match=reason):
        channel.load(os.path.join(CASES, name))


def test_a_missing_parameter_file_fails(tmp_path):
    with pytest.raises(channel.ParameterError, match="missing"):
        channel.load(tmp_path / "model_params.json")


def test_a_written_parameter_file_reads_back(tmp_path):
    path = tmp_path / "model_params.json"
    path.write_text(json.dumps(raw_parameters()))
    assert channel.load(path).r_f == pytest.approx(10e3, rel=1e-12)


def test_vector_fit_recovers_poles_and_zeros():
    print("model: rational fit of a known two-port")
    freq = np.logspace(3, np.log10(2e9), 131)
    s = 2j * np.pi * freq
    w = 2 * np.pi
    first = 0.4 * (1 - s / (w * 1.5e9)) / ((1 + s / (w * 1.3e6)) * (1 + s / (w * 300e6)))
    second = 6e-5 + s * 1e-13 + 1e-4 * (s / (w * 15e6)) / (1 + s / (w * 15e6))
    poles, terms = fit.vector_fit(freq, [first, second], pairs=5)
    for response, term_ in zip((first, second), terms):
        assert np.max(np.abs(fit.evaluate(poles, term_, freq) / response - 1)) < 1e-6
    found = np.sort(-poles.real / w)
    for expected in (1.3e6, 15e6, 300e6):
        assert np.min(np.abs(found / expected - 1)) < 1e-4
    assert np.min(np.abs(fit.zeros(poles, terms[0]) / (w * 1.5e9) - 1)) < 1e-4


def test_vector_fit_refuses_a_response_off_the_grid():
    with pytest.raises(fit.FitError):
        fit.vector_fit(np.logspace(3, 9, 10), [np.ones(9)])
    with pytest.raises(fit.FitError):
        fit.vector_fit(np.logspace(3, 9, 10), [np.full(10, np.nan)])


def test_budget_errors_grow_from_mid_scale():
    print("model: error budget against code")
    figures = {"droop_pct": 5.0, "alias_db": -20.0, "track_err_mv": 20.0,
               "vos_sigma_mv": 1.0, "sampled_noise_uvrms": 200.0}
    codes, errors = budget.errors_against_code(figures, 10)
    assert len(codes) == 1024
    # a full-scale code is half a volt, 512 codes, from mid-scale
    assert errors["droop"][-1] == pytest.approx(0.05 * 511.5, rel=1e-6)
    assert errors["aliasing"][-1] == pytest.approx(0.1 * 511.5, rel=1e-6)
    assert errors["track"][-1] == pytest.approx(20e-3 * 1023, rel=1e-6)
    assert errors["droop"][511] < 1
    assert np.all(errors["offset"] == pytest.approx(3e-3 * 1024))
    assert np.all(errors["noise"] == pytest.approx(0.2e-3 * 1024))


def test_budget_figures_of_a_textbook_channel():
    params = parameters()
    figures = budget.corner_figures(params)
    edge = budget.BAND_EDGES["wide"]
    z = textbook_rauch(np.array([100e3, edge, budget.SAMPLE_RATE - edge]), NETWORK)
    assert figures["droop_pct"] == pytest.approx((1 - abs(z[1] / z[0])) * 100, rel=1e-4)
    assert figures["alias_db"] == pytest.approx(20 * np.log10(abs(z[2] / z[0])), abs=1e-3)
    assert copy.deepcopy(figures)["sampled_noise_uvrms"] > 0
