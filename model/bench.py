"""saddle-sense model bench"""

import json
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import budget  # noqa: E402
import channel  # noqa: E402
import decks  # noqa: E402
import fit  # noqa: E402
import network  # noqa: E402

OTA_SAMPLES = 24
NETWORK_COPIES = 50
FIT_PAIRS = 7
FIT_BAND = (1e3, 2e9)
FIT_CHECK = (1e3, 200e6)
MODES = (("wide", 0), ("narrow", 1))

# source impedances of the noise runs: resistance and capacitance a gate line
NOISE_SOURCES = ((1e-3, 0.0), (2e3, 0.0), (8e3, 0.0), (8e3, 2e-12))


def complex_pairs(values):
    return [[float(v.real), float(v.imag)] for v in np.atleast_1d(values)]


# the six-port's pairs in the half-circuit order input, gate, opposite
# output: each pin with its ammeter, then the sources that drive the pair
PORT_PAIRS = (("inputs", ("inp", "vip"), ("inn", "vin"), "iip", "iin"),
              ("gates", ("gp", "vgp"), ("gn", "vgn"), "igp", "ign"),
              ("outputs", ("outn", "von"), ("outp", "vop"), "ion", "iop"))
SIDES = [[pair[1][0] for pair in PORT_PAIRS], [pair[2][0] for pair in PORT_PAIRS]]
PORT_NAMES = [f"{kind}_{pin}" for _, p, n, _, _ in PORT_PAIRS for pin, _ in (p, n) for kind in "vi"]


def sixport_control():
    """One sweep for each pair driven in antiphase and in phase."""
    control = []
    for pair, _, _, p_source, n_source in PORT_PAIRS:
        for mode in ("dm", "cm"):
            control += [f"alter @{p_source}[acmag] = 1", f"alter @{n_source}_{mode}[acmag] = 1",
                        "ac dec 20 1k 2g"]
            for _, p, n, _, _ in PORT_PAIRS:
                for pin, ammeter in (p, n):
                    control += [f"let v_{pin} = v({pin})", f"let i_{pin} = i({ammeter})"]
            control += [f"wrdata sixport_{pair}_{mode}.dat " + " ".join(PORT_NAMES),
                        f"alter @{p_source}[acmag] = 0", f"alter @{n_source}_{mode}[acmag] = 0"]
    return control


def measure_network(corner, bw):
    """Half-circuit matrices of the network in the channel, in one mode."""
    decks.run(corner, "sixport.sp", f"sixport_bw{bw}", params={"bw": bw}, control=sixport_control())
    freq, sweeps = None, {"dm": [], "cm": []}
    for pair, *_ in PORT_PAIRS:
        for mode in ("dm", "cm"):
            path = corner.folder / f"sixport_{pair}_{mode}.dat"
            data = decks.table(corner, path.name, PORT_NAMES)
            path.rename(corner.folder / f"sixport_bw{bw}_{pair}_{mode}.dat")
            if freq is None:
                freq = data["frequency"]
            elif not np.allclose(freq, data["frequency"]):
                raise decks.DeckError("the six-port sweeps ran on different grids")
            sweeps[mode].append([[np.stack([data[f"{kind}_{pin}"] for pin in side], -1)
                                  for side in SIDES] for kind in "vi"])
    ydm, ycm = network.half_blocks(freq, sweeps["dm"], sweeps["cm"])
    return freq, ydm, ycm


def resistor_sigma(corner):
    """Relative sigma of a feedback resistor over fixed-seed mismatch.

    Every copy of the network draws its own mismatch, so the copies give
    two resistors each at the ports, with no device read by name.
    """
    lines, control = [], []
    for copy in range(1, NETWORK_COPIES + 1):
        lines += [f"vp{copy} drive inp{copy} dc 0", f"vn{copy} drive inn{copy} dc 0",
                  f"xnet{copy} inp{copy} inn{copy} gp{copy} gn{copy} 0 0 0 high 0 saddle_rauch"]
        for side in "pn":
            control += [f"let resistance = 1 / i(v{side}{copy})", f'echo "r_{side}{copy} = $&resistance"']
    figures = decks.run(corner, "network_mismatch.sp", "network_mismatch",
                        lines=[".param MC_MM_SWITCH=1", *lines], control=control)
    names = [f"r_{side}{copy}" for copy in range(1, NETWORK_COPIES + 1) for side in "pn"]
    missing = [name for name in names if name not in figures]
    if missing:
        raise decks.DeckError(f"network_mismatch.sp printed no {missing[0]}")
    values = np.array([figures[name] for name in names])
    return float(np.std(values, ddof=1) / np.mean(values))


def measure_twoport(corner):
    """Y parameters of the OTA in the channel, from two injections."""
    figures = decks.run(corner, "twoport.sp", "twoport", params={"bw": 0})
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


def transistor_response(corner, bw):
    decks.run(corner, "channel_ac.sp", f"channel_ac_bw{bw}", params={"bw": bw})
    data = decks.table(corner, "channel_ac.dat", ["z"])
    (corner.folder / "channel_ac.dat").rename(corner.folder / f"channel_ac_bw{bw}.dat")
    return data["frequency"], data["z"]


def transistor_noise(corner, bw):
    """The channel's own .noise, integrated from 1 kHz to 500 MHz."""
    figures = decks.run(corner, "channel_noise.sp", f"channel_noise_bw{bw}", params={"bw": bw})
    if "noise_uvrms" not in figures:
        raise decks.DeckError(f"channel_noise_bw{bw}.sp printed no noise_uvrms")
    (corner.folder / "channel_noise.dat").rename(corner.folder / f"channel_noise_bw{bw}.dat")
    return figures["noise_uvrms"]


def model_mode(corner, mode, bw, ota, r_f_sigma):
    """Fit the network in one mode, write its parameters and print its figures."""
    freq, differential, common = measure_network(corner, bw)
    halves, errors = network.fit_network(freq, differential, common)
    elements = network.elements(halves)
    raw = {
        "corner": corner.name, "mode": mode, "temp": corner.temp, "vdd": corner.vdd,
        "vocm": corner.vocm, "icm": corner.icm,
        "network": {**halves, "r_mirror": 200e3, "c_mirror": 2e-12, "c_load": 2e-12,
                    "r_f_sigma": r_f_sigma, "elements": elements, "fit_error": errors},
        "ota": ota,
    }
    path = corner.folder / f"model_params_{mode}.json"
    path.write_text(json.dumps(raw, indent=1))
    params = channel.load(path)
    worst = {half: max((key for key in errors if key.startswith(half)), key=errors.get)
             for half in network.HALVES}
    print(f"model: {mode} network R_F {elements['r_f']:.1f} Ohm, R_1 {elements['r_1']:.1f} Ohm, "
          f"C_F {elements['c_f'] * 1e12:.3f} pF, C_IN {elements['c_in'] * 1e12:.3f} pF, "
          f"C_G {elements['c_g'] * 1e12:.3f} pF, C_F switch {elements['r_switch']:.1f} Ohm; "
          "worst branch fits " + ", ".join(f"{key} {errors[key] * 100:.3f} %" for key in worst.values())
          + " of the node's admittance", file=sys.stderr)

    # model against the transistors
    spice_freq, spice_z = transistor_response(corner, bw)
    model_z = channel.transimpedance(params, spice_freq)
    np.savetxt(corner.folder / f"model_z_{mode}.dat",
               np.column_stack([spice_freq, model_z.real, model_z.imag, spice_z.real, spice_z.imag]),
               header="frequency model_re model_im spice_re spice_im")
    spice_f3db = channel.corner_frequency(spice_freq, spice_z)
    model_f3db = channel.corner_frequency(spice_freq, model_z)
    figures = {
        "spice_f3db_mhz": spice_f3db / 1e6,
        "f3db_mhz": model_f3db / 1e6,
        "f3db_err_pct": abs(model_f3db / spice_f3db - 1) * 100,
        "z_kohm": abs(channel.transimpedance(params, [100e3])[0]) / 1e3,
        "vn_uvrms": channel.integrated_noise(params) * 1e6,
        "vos_sigma_mv": channel.offset_sigma(params) * 1e3,
        **budget.corner_figures(params, mode),
        "spice_sampled_noise_uvrms": transistor_noise(corner, bw),
    }
    prefix = "" if mode == "wide" else f"{mode}_"
    for name, value in figures.items():
        print(f"{prefix}{name} = {value:.6g}")
    return elements


def main():
    corner = decks.Corner()
    print(f"model: corner {corner.name}", file=sys.stderr)

    # OTA block benches, which both modes share
    freq, y, vg_cm = measure_twoport(corner)
    poles, terms, fit_errors = fit_twoport(freq, y)
    offsets = ota_offset(corner, vg_cm)
    noise_freq, noise_density, noise_current, noise_correlation = ota_noise(corner, vg_cm)
    ota = {
        "poles": complex_pairs(poles),
        **{name: {"residues": complex_pairs(term["residues"]), "direct": float(term["direct"]),
                  "slope": float(term["slope"])} for name, term in terms.items()},
        "noise_freq": noise_freq.tolist(), "noise_density": noise_density.tolist(),
        "noise_current": noise_current.tolist(), "noise_correlation": complex_pairs(noise_correlation),
        "vos_sigma": float(np.std(offsets, ddof=1)), "vos_samples": offsets.tolist(),
        "vg_cm": vg_cm, "fit_error": fit_errors,
    }
    print(f"ota_vos_sigma_mv = {ota['vos_sigma'] * 1e3:.6g}")

    # network and channel in each mode
    r_f_sigma = resistor_sigma(corner)
    elements = {mode: model_mode(corner, mode, bw, ota, r_f_sigma) for mode, bw in MODES}
    band = freq <= 20e6
    reverse = np.max(np.abs(y["y12"][band]) / (2 * np.pi * freq[band] * elements["wide"]["c_f"]))
    print(f"model: OTA fit error up to {FIT_CHECK[1] / 1e6:.0f} MHz "
          + ", ".join(f"{k} {v * 100:.3f} %" for k, v in fit_errors.items())
          + f"; Y12 is {reverse * 100:.3f} % of s C_F up to 20 MHz", file=sys.stderr)


if __name__ == "__main__":
    try:
        main()
    except (decks.DeckError, channel.ParameterError, fit.FitError, network.NetworkError,
            ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
