"""Rauch network from its six-port"""

import numpy as np

import fit

# half-circuit nodes: input, OTA gate and the opposite output
INPUT, GATE, OUTPUT = range(3)

# branches of each half circuit, the differential and the common-mode one,
# with the nodes that each joins (None is ground)
BRANCHES = {"r_f": (INPUT, OUTPUT), "r_1": (INPUT, GATE), "c_f": (GATE, OUTPUT),
            "input": (INPUT, None), "gate": (GATE, None), "output": (OUTPUT, None)}
HALVES = ("differential", "common")
ELEMENT_KEYS = ("g", "c", "c_s", "r_s")

SWEEPS = 3
FIT_BAND = (1e3, 500e6)
FIT_ITERATIONS = 20

# A branch takes a series R C only where it cuts the fit error this much.
SERIES_GAIN = 2


class NetworkError(Exception):
    pass


def branch_admittance(element, freq):
    """g + s c, plus c_s in series with r_s where the branch is switched."""
    s = 2j * np.pi * np.asarray(freq, dtype=float)
    value = element["g"] + s * element["c"]
    if element["c_s"] > 0:
        value = value + s * element["c_s"] / (1 + s * element["r_s"] * element["c_s"])
    return value


def half_blocks(freq, differential, common):
    """Differential and common-mode admittance matrices of the half circuit.

    Each argument holds the sweeps of one kind of injection as pairs of
    (voltages, currents) at the p and n pins, arrays of shape (frequency,
    3), in the order input, gate, opposite output. I = Y V over the three
    sweeps gives Y.
    """
    blocks = []
    for sweeps, sign in ((differential, -1), (common, 1)):
        if len(sweeps) != SWEEPS:
            raise NetworkError(f"{len(sweeps)} sweeps of one kind, expected {SWEEPS}")
        voltages, currents = [], []
        for (v_p, v_n), (i_p, i_n) in sweeps:
            for array in (v_p, v_n, i_p, i_n):
                if np.shape(array) != (len(freq), 3) or not np.all(np.isfinite(array)):
                    raise NetworkError("a sweep is not three finite columns on the frequency grid")
            voltages.append((v_p + sign * v_n) / 2)
            currents.append((i_p + sign * i_n) / 2)
        v = np.stack(voltages, -1)
        i = np.stack(currents, -1)
        if np.any(np.linalg.cond(v) > 1e12):
            raise NetworkError("the injections do not span the three ports")
        blocks.append(i @ np.linalg.inv(v))
    return blocks


def _solve(columns, target, weight):
    """Weighted least squares over the given columns."""
    return fit.solve(weight[:, None] * np.column_stack(columns), weight * target)


def half_matrix(branches, freq, names=tuple(BRANCHES)):
    """Admittance matrix of one half circuit from the named branches."""
    matrix = np.zeros((len(freq), 3, 3), dtype=complex)
    for name in names:
        a, b = BRANCHES[name]
        y = branch_admittance(branches[name], freq)
        matrix[:, a, a] += y
        if b is not None:
            matrix[:, b, b] += y
            matrix[:, a, b] -= y
            matrix[:, b, a] -= y
    return matrix


def branch_responses(matrix):
    """Admittance of every branch of a half circuit, with the scale it is fitted to.

    A coupling branch is minus the off-diagonal term, and a ground branch
    the row sum. Each branch is judged against the smaller total admittance
    of its nodes, because a branch far smaller than its node's total can
    err by as much as it likes without moving anything.
    """
    symmetric = (matrix + np.swapaxes(matrix, -1, -2)) / 2
    diagonal = np.abs(np.diagonal(symmetric, axis1=-2, axis2=-1))
    responses = {}
    for name, (a, b) in BRANCHES.items():
        if b is None:
            responses[name] = (np.sum(symmetric[:, a, :], axis=-1), diagonal[:, a])
        else:
            responses[name] = (-symmetric[:, a, b], np.minimum(diagonal[:, a], diagonal[:, b]))
    return responses


def _relative_error(element, freq, y, scale):
    return float(np.max(np.abs(branch_admittance(element, freq) - y) / scale))


def fit_branch(freq, y, scale):
    """Element values of one branch, fitted to its admittance.

    The plain branch is g + s c, a linear fit. A series c_s and r_s is
    added where it cuts the error by SERIES_GAIN. With tau = r_s c_s,
    multiplying through by (1 + s tau) makes the fit linear in g, tau and
    two coefficients, and repeated fits weighted by 1/|1 + s tau| converge
    on the least error. Errors are taken against the scale at each point.
    """
    freq = np.asarray(freq, dtype=float)
    y = np.asarray(y, dtype=complex)
    scale = np.asarray(scale, dtype=float)
    if y.shape != freq.shape or scale.shape != freq.shape:
        raise NetworkError("a branch is not sampled on the frequency grid")
    if not (np.all(np.isfinite(y)) and np.all(np.isfinite(scale)) and np.all(scale > 0)):
        raise NetworkError("a branch holds a value that is not finite")
    s = 2j * np.pi * freq
    weight = 1 / scale
    g, c = _solve([np.ones_like(s), s], y, weight)
    plain = {"g": float(g), "c": float(c), "c_s": 0.0, "r_s": 0.0}

    # y (1 + s tau) = g + s (c + c_s + g tau) + s^2 c tau
    tau = 0.0
    for _ in range(FIT_ITERATIONS):
        g, first, second, tau = _solve([np.ones_like(s), s, s ** 2, -s * y], y,
                                       weight / np.abs(1 + s * tau))
    if tau <= 0:
        return plain
    c = second / tau
    c_s = first - c - g * tau
    if c_s <= 0:
        return plain
    series = {"g": float(g), "c": float(c), "c_s": float(c_s), "r_s": float(tau / c_s)}
    if _relative_error(series, freq, y, scale) * SERIES_GAIN > _relative_error(plain, freq, y, scale):
        return plain
    return series


def fit_network(freq, differential, common):
    """Branches of both half circuits and each one's largest error."""
    freq = np.asarray(freq, dtype=float)
    band = (freq >= FIT_BAND[0]) & (freq <= FIT_BAND[1])
    if np.count_nonzero(band) < 10:
        raise NetworkError(f"fewer than ten points from {FIT_BAND[0]:g} to {FIT_BAND[1]:g} Hz")
    halves, errors = {}, {}
    for half, matrix in zip(HALVES, (differential, common)):
        halves[half] = {}
        for name, (y, scale) in branch_responses(matrix[band]).items():
            element = fit_branch(freq[band], y, scale)
            halves[half][name] = element
            errors[f"{half} {name}"] = _relative_error(element, freq[band], y, scale)
    return halves, errors


def elements(halves):
    """Element values of the network, read off its two half circuits.

    Capacitance across a pair counts twice in the differential half and
    not at all in the common-mode one, and wiring counts once in both.
    """
    def total(half, name):
        branch = halves[half][name]
        return branch["c"] + branch["c_s"]

    differential = halves["differential"]
    return {
        "r_f": 1 / differential["r_f"]["g"],
        "r_1": 1 / differential["r_1"]["g"],
        "c_f": total("differential", "c_f"),
        "r_switch": differential["c_f"]["r_s"],
        "c_in": (total("differential", "input") - total("common", "input")) / 2,
        "c_g": (total("differential", "gate") - total("common", "gate")) / 2,
        "c_wire_in": total("common", "input"),
        "c_wire_gate": total("common", "gate"),
        "c_wire_out": total("common", "output"),
    }
