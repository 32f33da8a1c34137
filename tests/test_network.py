"""Network six-port tests."""

import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
sys.path.insert(0, os.path.join(ROOT, "model"))

import channel  # noqa: E402
import decks  # noqa: E402
import network  # noqa: E402

FREQ = np.logspace(3, np.log10(2e9), 127)


def branch(g=0.0, c=0.0, c_s=0.0, r_s=0.0):
    return {"g": g, "c": c, "c_s": c_s, "r_s": r_s}


# A narrow-mode network: each capacitor in series with its switch, wiring
# on every pin and the taps across the inputs.
NARROW = {
    "differential": {
        "r_f": branch(1 / 10.2e3), "r_1": branch(1 / 3.9e3),
        "c_f": branch(c=1.7e-12, c_s=4.8e-12, r_s=170.0),
        "input": branch(1 / 1.1e6, 1.3e-12, c_s=9.2e-12, r_s=45.0),
        "gate": branch(c=0.12e-12, c_s=0.4e-12, r_s=900.0),
        "output": branch(c=0.07e-12),
    },
    "common": {
        "r_f": branch(1 / 10.2e3), "r_1": branch(1 / 3.9e3), "c_f": branch(c=1.7e-12, c_s=4.8e-12, r_s=170.0),
        "input": branch(c=0.4e-12), "gate": branch(c=0.12e-12), "output": branch(c=0.07e-12),
    },
}


def sweeps(halves, seed=1):
    """Three injections of each kind into a network built from its halves.

    Each sweep drives the six pins with fixed random voltages, in antiphase
    or in phase on each pair, and takes the currents that the network
    draws, as a bench in the channel would read them.
    """
    y = channel.network_matrix(halves, FREQ)
    generator = np.random.default_rng(seed)
    result = {"differential": [], "common": []}
    for kind, sign in (("differential", -1), ("common", 1)):
        for _ in range(network.SWEEPS):
            half = generator.normal(size=3) + 1j * generator.normal(size=3)
            voltages = np.zeros((len(FREQ), 6), dtype=complex)
            voltages[:, list(channel.HALF_P)] = half
            voltages[:, list(channel.HALF_N)] = sign * half
            currents = np.einsum("fij,fj->fi", y, voltages)
            pins = [list(channel.HALF_P), list(channel.HALF_N)]
            result[kind].append(([voltages[:, side] for side in pins], [currents[:, side] for side in pins]))
    return result["differential"], result["common"]


def test_a_network_of_known_elements_is_fitted_back():
    print("network: six-port of a known narrow network, fitted back")
    differential, common = network.half_blocks(FREQ, *sweeps(NARROW))
    halves, errors = network.fit_network(FREQ, differential, common)
    print(f"network: worst branch error {max(errors.values()):.2e}")
    for half in network.HALVES:
        for name, expected in NARROW[half].items():
            for key, value in expected.items():
                tolerance = {"g": 1e-12, "c": 1e-19, "c_s": 1e-19, "r_s": 1e-6}[key]
                assert halves[half][name][key] == pytest.approx(value, rel=1e-6, abs=tolerance), (half, name, key)
    assert max(errors.values()) < 1e-9


def test_element_values_split_the_pairs_from_the_wiring():
    elements = network.elements(NARROW)
    assert elements["r_f"] == pytest.approx(10.2e3)
    assert elements["c_f"] == pytest.approx(6.5e-12)
    assert elements["r_switch"] == pytest.approx(170.0)
    assert elements["c_in"] == pytest.approx((1.3e-12 + 9.2e-12 - 0.4e-12) / 2)
    assert elements["c_g"] == pytest.approx(0.2e-12)
    assert elements["c_wire_in"] == pytest.approx(0.4e-12)
    assert elements["c_wire_out"] == pytest.approx(0.07e-12)


def test_a_capacitor_across_the_inputs_loads_each_side_once_in_the_differential_half():
    halves = {half: {name: branch() for name in network.BRANCHES} for half in network.HALVES}
    halves["differential"]["input"] = branch(c=2e-12)
    y = channel.network_matrix(halves, np.array([1e6]))[0] / (2j * np.pi * 1e6)
    assert y[channel.INP, channel.INP].real == pytest.approx(1e-12)
    assert y[channel.INP, channel.INN].real == pytest.approx(-1e-12)
    assert y[channel.VGP, channel.VGP] == 0


def test_a_plain_branch_stays_plain():
    s = 2j * np.pi * FREQ
    element = network.fit_branch(FREQ, 1e-4 + s * 2e-15, np.full(len(FREQ), 1e-3))
    assert element["c_s"] == 0 and element["r_s"] == 0
    assert element["g"] == pytest.approx(1e-4) and element["c"] == pytest.approx(2e-15)


def test_a_switch_at_twice_the_resistance_is_read_as_twice():
    s = 2j * np.pi * FREQ
    scale = np.abs(1e-4 + s * 7e-12)
    readings = []
    for r_s in (100.0, 200.0):
        y = s * 1.7e-12 + s * 4.8e-12 / (1 + s * r_s * 4.8e-12)
        readings.append(network.fit_branch(FREQ, y, scale)["r_s"])
    assert readings[0] == pytest.approx(100.0, rel=1e-6)
    assert readings[1] == pytest.approx(200.0, rel=1e-6)


@pytest.mark.parametrize("case", ["two sweeps", "not a number", "short column", "one port never driven"])
def test_a_broken_measurement_fails(case):
    print(f"network: {case}")
    differential, common = sweeps(NARROW)
    if case == "two sweeps":
        differential = differential[:2]
    elif case == "not a number":
        differential[1][1][0][5, 2] = np.nan
    elif case == "short column":
        common[0][0][1] = common[0][0][1][:-1]
    elif case == "one port never driven":
        for voltages, _ in differential:
            for side in voltages:
                side[:, 2] = 0
    with pytest.raises(network.NetworkError):
        network.half_blocks(FREQ, differential, common)


def test_a_branch_with_a_value_that_is_not_finite_fails():
    y = np.full(len(FREQ), 1e-4, dtype=complex)
    y[3] = np.inf
    with pytest.raises(network.NetworkError):
        network.fit_branch(FREQ, y, np.full(len(FREQ), 1e-3))


class FakeCorner:
    folder = None


@pytest.mark.parametrize("name, reason", [
    ("sixport_no_column.dat", "no column i_outn"),
    ("sixport_missing.dat", "missing"),
])
def test_a_missing_or_garbled_sweep_file_fails(name, reason):
    corner = FakeCorner()
    corner.folder = __import__("pathlib").Path(CASES)
    columns = ["v_inp", "i_inp", "v_outn", "i_outn"]
    with pytest.raises(decks.DeckError, match=reason):
        decks.table(corner, name, columns)
