"""saddle-sense model bench"""

import json
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import budget  # noqa: E402
import channel  # noqa: E402
import decks  # noqa: E402
import fit  # noqa: E402

OTA_SAMPLES = 24
RESISTOR_SAMPLES = 200
FIT_PAIRS = 7
FIT_BAND = (1e3, 2e9)
FIT_CHECK = (1e3, 200e6)

# source impedances of the noise runs: resistance and capacitance a gate line
NOISE_SOURCES = ((1e-3, 0.0), (2e3, 0.0), (8e3, 0.0), (8e3, 2e-12))


def complex_pairs(values):
    return [[float(v.real), float(v.imag)] for v in np.atleast_1d(values)]


def measure_elements(corner, devices):
    """Series and parallel sums of the network's devices by role."""
    lines, control = decks.element_lines(devices)
    figures = decks.run(corner, "elements.sp", "elements", lines=lines, control=control)

    def members(pattern):
        names = [name for name in devices if re.fullmatch(pattern, name)]
        if not names:
            raise decks.DeckError(f"the network has no device matching {pattern}")
        for name in names:
            if f"g_{name}" not in figures or f"c_{name}" not in figures:
                raise decks.DeckError(f"elements.sp printed nothing for {name}")
        return names

    def series(pattern):
        names = members(pattern)
        return sum(1 / figures[f"g_{n}"] for n in names), sum(2 * figures[f"c_{n}"] for n in names)

    def parallel(pattern):
        return sum(figures[f"c_{n}"] for n in members(pattern))

    def plates_out(other):
        """Narrow plates on an output, in series with their plate node.

        While the narrow mode is out, the plate node floats on 1 MOhm and
        rides on the output, so the output sees only the plates in series
        with the node's parasitic.
        """
        plates = parallel(rf"xcnf{other}\d+")
        node = parallel(rf"xsg{other}1") + parallel(rf"cwfa{other}") + parallel(rf"xrhf{other}1")
        return plates * node / (plates + node)

    # Each half is checked against the other, because the model is differential.
    values = {}
    for side, other in (("p", "n"), ("n", "p")):
        values[side] = {
            "r_f": series(rf"xrf{side}\d+"), "r_1": series(rf"xr1{side}"),
            "r_tap": series(rf"xrti{side}\d+"), "c_f": parallel(rf"xcf{side}\d+"),
            "c_wire_out": parallel(rf"cwo{side}") + plates_out(other),
            "c_wire_gate": parallel(rf"cwg{side}") + parallel(rf"xsg{side}1") + parallel(rf"xsg{side}2"),
            "c_wire_in": parallel(rf"xsi{side}1"),
        }
    for key in values["p"]:
        p, n = np.ravel(values["p"][key]), np.ravel(values["n"][key])
        if not np.allclose(p, n, rtol=1e-3):
            raise decks.DeckError(f"the network's halves differ in {key}: {p} against {n}")
    half = values["p"]
    return {
        "r_f": half["r_f"][0], "c_r_f": half["r_f"][1],
        "r_1": half["r_1"][0], "c_r_1": half["r_1"][1],
        "r_tap": half["r_tap"][0], "c_r_tap": half["r_tap"][1],
        "c_f": half["c_f"], "c_in": parallel(r"xcin\d*"),
        "c_wire_out": half["c_wire_out"], "c_wire_gate": half["c_wire_gate"],
        "c_wire_in": half["c_wire_in"],
    }


def resistor_sigma(corner, devices):
    """Relative sigma of one feedback resistor over fixed-seed mismatch."""
    lines, control = decks.chain_lines(devices, "xrfp", RESISTOR_SAMPLES)
    figures = decks.run(corner, "resistor_mismatch.sp", "resistor_mismatch",
                        lines=[".param MC_MM_SWITCH=1", *lines], control=control)
    values = np.array([figures[f"r_chain{k}"] for k in range(1, RESISTOR_SAMPLES + 1)])
    return float(np.std(values, ddof=1) / np.mean(values))


def measure_twoport(corner):
    """Y parameters of the OTA in the channel, from two injections."""
    figures = decks.run(corner, "twoport.sp", "twoport")
    names = ["v1", "v2", "i1", "i2"]
    gate = decks.table(corner, "twoport_gate.dat", names)
    output = decks.table(corner, "twoport_output.dat", names)
    freq = gate["frequency"]
    if not np.allclose(freq, output["frequency"]):
        raise decks.DeckError("the two injections ran on different grids")

    # I = Y V for both injections at once
    voltages = np.stack([np.stack([gate["v1"], output["v1"]], -1),
                         np.stack([gate["v2"], output["v2"]], -1)], -2)
    currents = np.stack([np.stack([gate["i1"], output["i1"]], -1),
                         np.stack([gate["i2"], output["i2"]], -1)], -2)
    y = currents @ np.linalg.inv(voltages)
    return freq, {"y11": y[:, 0, 0], "y12": y[:, 0, 1], "y21": y[:, 1, 0], "y22": y[:, 1, 1]}, figures["vg_cm"]


def fit_twoport(freq, y):
    """Common poles of Y11, Y21 and Y22 and each one's residues."""
    names = ["y11", "y21", "y22"]
    band = (freq >= FIT_BAND[0]) & (freq <= FIT_BAND[1])
    poles, terms = fit.vector_fit(freq[band], [y[name][band] for name in names], pairs=FIT_PAIRS)
    check = (freq >= FIT_CHECK[0]) & (freq <= FIT_CHECK[1])
    errors = {}
    for name, term in zip(names, terms):
        model = fit.evaluate(poles, term, freq[check])
        errors[name] = float(np.max(np.abs(model - y[name][check]) / np.abs(y[name][check])))
    return poles, dict(zip(names, terms)), errors


def ota_offset(corner, vg_cm):
    """Input offsets of OTA_SAMPLES mismatch samples, sample k with seed k."""
    offsets = []
    for k in range(1, OTA_SAMPLES + 1):
        figures = decks.run(corner, "ota_offset.sp", f"ota_offset_{k}", params={"vg_cm": vg_cm},
                            lines=[".param MC_MM_SWITCH=1"], seed=k)
        offsets.append(figures["vos_mv"] * 1e-3)
    return np.array(offsets)


def ota_noise(corner, vg_cm):
    """OTA input noise voltage, noise current and their correlation.

    The OTA alone is driven from four noiseless source impedances in each
    gate line: none, two resistors and a resistor with a capacitor across
    it. The noise at the source is |en - Zs in|^2 for a differential source
    impedance Zs, so the last three runs give the current's density and
    its complex correlation with the voltage at each frequency.
    """
    densities = []
    for k, (resistance, capacitance) in enumerate(NOISE_SOURCES):
        decks.run(corner, "ota_noise.sp", f"ota_noise_{k}",
                  params={"vg_cm": vg_cm, "rsource": resistance, "csource": capacitance})
        path = corner.folder / "ota_noise.dat"
        if not path.is_file():
            raise decks.DeckError(f"{path} is missing")
        data = np.loadtxt(path, skiprows=1, ndmin=2)
        freq = data[:, 0]
        densities.append(data[:, 1] ** 2)
        path.rename(corner.folder / f"ota_noise_{k}.dat")

    # solve for the current and the correlation at each frequency
    voltage = densities[0]
    omega = 2 * np.pi * freq
    sources = [2 * r / (1 + 1j * omega * r * c) for r, c in NOISE_SOURCES[1:]]
    current = np.zeros(len(freq))
    correlation = np.zeros(len(freq), dtype=complex)
    for i in range(len(freq)):
        matrix = [[abs(z[i]) ** 2, -2 * z[i].real, -2 * z[i].imag] for z in sources]
        rhs = [density[i] - voltage[i] for density in densities[1:]]
        power, real, imaginary = np.linalg.solve(matrix, rhs)
        current[i] = max(power, 0.0)
        correlation[i] = real + 1j * imaginary

    # A correlation above one is rounding where the current is negligible.
    limit = np.sqrt(voltage * current)
    correlation *= np.minimum(1, limit / np.maximum(np.abs(correlation), 1e-300))
    return freq, np.sqrt(voltage), np.sqrt(current), correlation


def transistor_response(corner):
    decks.run(corner, "channel_ac.sp", "channel_ac")
    data = decks.table(corner, "channel_ac.dat", ["z"])
    return data["frequency"], data["z"]


def main():
    corner = decks.Corner()
    devices = decks.network_devices(corner.netlist)
    print(f"model: corner {corner.name}, {len(devices)} network devices", file=sys.stderr)

    # block benches
    network = measure_elements(corner, devices)
    network["r_f_sigma"] = resistor_sigma(corner, devices)
    network.update(r_mirror=200e3, c_mirror=2e-12, c_load=2e-12)
    freq, y, vg_cm = measure_twoport(corner)
    poles, terms, fit_errors = fit_twoport(freq, y)
    band = freq <= 20e6
    reverse = float(np.max(np.abs(y["y12"][band]) / (2 * np.pi * freq[band] * network["c_f"])))
    offsets = ota_offset(corner, vg_cm)
    noise_freq, noise_density, noise_current, noise_correlation = ota_noise(corner, vg_cm)

    raw = {
        "corner": corner.name, "temp": corner.temp, "vdd": corner.vdd,
        "vocm": corner.vocm, "icm": corner.icm,
        "network": network,
        "ota": {
            "poles": complex_pairs(poles),
            **{name: {"residues": complex_pairs(term["residues"]), "direct": float(term["direct"]),
                      "slope": float(term["slope"])} for name, term in terms.items()},
            "noise_freq": noise_freq.tolist(), "noise_density": noise_density.tolist(),
            "noise_current": noise_current.tolist(), "noise_correlation": complex_pairs(noise_correlation),
            "vos_sigma": float(np.std(offsets, ddof=1)), "vos_samples": offsets.tolist(),
            "vg_cm": vg_cm, "fit_error": fit_errors, "y12_share": reverse,
        },
    }
    path = corner.folder / "model_params.json"
    path.write_text(json.dumps(raw, indent=1))
    params = channel.load(path)

    # model against the transistors
    spice_freq, spice_z = transistor_response(corner)
    model_z = channel.transimpedance(params, spice_freq)
    np.savetxt(corner.folder / "model_z.dat",
               np.column_stack([spice_freq, model_z.real, model_z.imag, spice_z.real, spice_z.imag]),
               header="frequency model_re model_im spice_re spice_im")
    spice_f3db = channel.corner_frequency(spice_freq, spice_z)
    model_f3db = channel.corner_frequency(spice_freq, model_z)
    error = abs(model_f3db / spice_f3db - 1) * 100

    print(f"model: fit error up to {FIT_CHECK[1] / 1e6:.0f} MHz "
          + ", ".join(f"{k} {v * 100:.3f} %" for k, v in fit_errors.items())
          + f"; Y12 is {reverse * 100:.3f} % of s C_F up to 20 MHz", file=sys.stderr)
    print(f"spice_f3db_mhz = {spice_f3db / 1e6:.4f}")
    print(f"f3db_mhz = {model_f3db / 1e6:.4f}")
    print(f"f3db_err_pct = {error:.3f}")
    print(f"z_kohm = {abs(np.interp(100e3, spice_freq, model_z.real)) / 1e3:.4f}")
    print(f"vn_uvrms = {channel.integrated_noise(params) * 1e6:.2f}")
    print(f"vos_sigma_mv = {channel.offset_sigma(params) * 1e3:.3f}")
    print(f"ota_vos_sigma_mv = {params.vos_sigma * 1e3:.3f}")
    for name, value in budget.corner_figures(params).items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (decks.DeckError, channel.ParameterError, fit.FitError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
