"""Rational fit of sampled responses"""

import numpy as np


class FitError(Exception):
    pass


def starting_poles(f_low, f_high, pairs):
    """Lightly damped complex pairs spread evenly on a log scale."""
    omega = 2 * np.pi * np.logspace(np.log10(f_low), np.log10(f_high), pairs)
    return -omega / 100 + 1j * omega


def _split(poles):
    """Real poles and the upper member of each complex pair."""
    real = poles[np.abs(poles.imag) <= 1e-9 * np.abs(poles)].real
    upper = poles[poles.imag > 1e-9 * np.abs(poles)]
    return np.sort(real), upper[np.argsort(upper.imag)]


def _basis(s, real, upper):
    """Partial fractions with real coefficients, one column a coefficient."""
    columns = [1 / (s - a) for a in real]
    for a in upper:
        columns.append(1 / (s - a) + 1 / (s - np.conj(a)))
        columns.append(1j / (s - a) - 1j / (s - np.conj(a)))
    return np.array(columns).T


def solve(matrix, rhs):
    """Least squares in real arithmetic, with columns scaled to unit norm."""
    stacked = np.vstack([matrix.real, matrix.imag])
    target = np.concatenate([rhs.real, rhs.imag])
    scale = np.linalg.norm(stacked, axis=0)
    scale[scale == 0] = 1
    solution, *_ = np.linalg.lstsq(stacked / scale, target, rcond=None)
    return solution / scale


def _relocate(s, responses, weights, real, upper):
    """One pole relocation step of vector fitting."""
    basis = _basis(s, real, upper)
    order = basis.shape[1]
    count = len(responses)

    # sigma(s) H(s) = fit(s), sigma = 1 + sum of c~ times the basis
    blocks, rhs = [], []
    for index, (response, weight) in enumerate(zip(responses, weights)):
        own = np.hstack([basis, np.ones((len(s), 1)), s[:, None]])
        row = np.zeros((len(s), count * (order + 2)), dtype=complex)
        row[:, index * (order + 2):(index + 1) * (order + 2)] = own
        row = np.hstack([row, -response[:, None] * basis])
        blocks.append(weight[:, None] * row)
        rhs.append(weight * response)
    solution = solve(np.vstack(blocks), np.concatenate(rhs))
    sigma = solution[count * (order + 2):]

    # zeros of sigma become the new poles
    blocks_a = [np.array([[a]]) for a in real]
    vectors_b = [np.array([1.0]) for _ in real]
    for a in upper:
        blocks_a.append(np.array([[a.real, a.imag], [-a.imag, a.real]]))
        vectors_b.append(np.array([2.0, 0.0]))
    size = order
    matrix_a = np.zeros((size, size))
    vector_b = np.zeros(size)
    position = 0
    for block, vector in zip(blocks_a, vectors_b):
        width = len(vector)
        matrix_a[position:position + width, position:position + width] = block
        vector_b[position:position + width] = vector
        position += width
    poles = np.linalg.eigvals(matrix_a - np.outer(vector_b, sigma))

    # reflect unstable poles
    poles = np.where(poles.real > 0, -poles.real + 1j * poles.imag, poles)
    return _split(poles)


def vector_fit(freq, responses, pairs=6, iterations=12, prune=1e-3):
    """Common poles and each response's residues, direct and s terms.

    freq is in hertz, responses is a list of complex arrays on it. Each
    response is weighted by its own magnitude, so the fit is relative.
    """
    s = 2j * np.pi * np.asarray(freq, dtype=float)
    responses = [np.asarray(response, dtype=complex) for response in responses]
    if any(response.shape != s.shape for response in responses):
        raise FitError("every response must be sampled on the frequency grid")
    if not all(np.all(np.isfinite(response)) for response in responses):
        raise FitError("a response holds a value that is not finite")
    weights = [1 / np.maximum(np.abs(response), 1e-30) for response in responses]

    real, upper = _split(starting_poles(freq[0], freq[-1], pairs))
    for _ in range(iterations):
        real, upper = _relocate(s, responses, weights, real, upper)

    # Drop poles that no response needs, because a spare pole can settle
    # next to the jw axis at the edge of the band and spoil the DC value.
    poles, terms = _residues(s, responses, weights, real, upper)
    needed = np.zeros(len(poles), dtype=bool)
    for response, term in zip(responses, terms):
        for index, (pole, residue) in enumerate(zip(poles, term["residues"])):
            share = np.max(np.abs(residue / (s - pole)) / np.abs(response))
            needed[index] |= share > prune
    count = len(real)
    pair_needed = needed[count:count + len(upper)] | needed[count + len(upper):]
    real, upper = real[needed[:count]], upper[pair_needed]
    return _residues(s, responses, weights, real, upper)


def _residues(s, responses, weights, real, upper):
    """Residues, direct and s terms of each response for fixed poles."""
    basis = _basis(s, real, upper)
    terms = []
    for response, weight in zip(responses, weights):
        own = np.hstack([basis, np.ones((len(s), 1)), s[:, None]])
        coefficients = solve(weight[:, None] * own, weight * response)
        terms.append(_expand(coefficients, real, upper))
    return np.concatenate([real, upper, np.conj(upper)]), terms


def _expand(coefficients, real, upper):
    """Complex residues for every pole, in the order real, upper, lower."""
    residues = list(coefficients[:len(real)].astype(complex))
    pair_terms = coefficients[len(real):-2].reshape(-1, 2)
    uppers = [c1 + 1j * c2 for c1, c2 in pair_terms]
    residues += uppers + [np.conj(r) for r in uppers]
    return {"residues": np.array(residues), "direct": coefficients[-2], "slope": coefficients[-1]}


def evaluate(poles, term, freq):
    """Pole-residue form at the given frequencies."""
    s = 2j * np.pi * np.asarray(freq, dtype=float)
    value = term["direct"] + term["slope"] * s
    for pole, residue in zip(poles, term["residues"]):
        value = value + residue / (s - pole)
    return value


def zeros(poles, term):
    """Zeros of one response, from its numerator on a normalised s."""
    scale = np.exp(np.mean(np.log(np.abs(poles))))
    poles = poles / scale
    residues = term["residues"] / scale
    numerator = np.poly1d([term["slope"] * scale, term["direct"]]) * np.poly1d(np.poly(poles))
    for index, residue in enumerate(residues):
        numerator = numerator + residue * np.poly1d(np.poly(np.delete(poles, index)))
    coefficients = np.real_if_close(numerator.coeffs, tol=1e6)
    coefficients = coefficients[np.argmax(np.abs(coefficients) > 1e-12 * np.max(np.abs(coefficients))):]
    return np.roots(coefficients) * scale
