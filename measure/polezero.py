"""Pole identification of a frequency response by vector fitting, unstable poles kept."""

import dataclasses

import numpy as np

from .data import MeasurementError

ITERATIONS = 30
SETTLED = 1e-9


@dataclasses.dataclass
class Fit:
    """h(s) = sum of residue / (s - pole) + constant, with poles and s in rad/s."""

    poles: np.ndarray
    residues: np.ndarray
    constant: complex
    error: float

    def __call__(self, s):
        s = np.asarray(s, dtype=complex)
        return self.constant + np.sum(self.residues[None, :] / (s[:, None] - self.poles[None, :]), axis=1)


def _split(poles):
    """Real poles and the upper member of each complex pair, from a set closed under conjugation."""
    poles = np.asarray(poles, dtype=complex)
    scale = np.maximum(np.abs(poles), 1e-300)
    real = np.sort(poles[np.abs(poles.imag) <= 1e-9 * scale].real)
    upper = poles[poles.imag > 1e-9 * scale]
    return real, upper[np.argsort(upper.imag)]


def _basis(s, real, upper):
    """Real-coefficient basis: 1/(s-a) for a real pole, and for a pair a, a* the two
    functions 1/(s-a) + 1/(s-a*) and j/(s-a) - j/(s-a*)."""
    columns = [1.0 / (s - a) for a in real]
    for a in upper:
        first, second = 1.0 / (s - a), 1.0 / (s - np.conj(a))
        columns += [first + second, 1j * first - 1j * second]
    return np.array(columns).T if columns else np.zeros((len(s), 0), complex)


def _stack(rows):
    """Complex equations as real ones, real parts above imaginary parts."""
    return np.concatenate((rows.real, rows.imag), axis=0)


def _solve(matrix, target):
    """Least squares with the columns scaled to unit length first, for conditioning."""
    norms = np.linalg.norm(matrix, axis=0)
    norms[norms == 0] = 1.0
    solution, *_ = np.linalg.lstsq(matrix / norms, target, rcond=None)
    return solution / norms


def _relocate(s, h, weight, real, upper):
    """One pole relocation step (Gustavsen and Semlyen, with Gustavsen's relaxation): the zeros
    of the fitted sigma(s) become the new poles.

    Usual implementations flip every right-half-plane zero into the left half-plane here. This
    one never does, since those are the poles a stability check looks for."""
    basis = _basis(s, real, upper)
    count = basis.shape[1]
    fitted = np.hstack((basis, np.ones((len(s), 1))))
    scaled_h = (weight * h)[:, None]
    rows = np.hstack((weight[:, None] * fitted, -scaled_h * fitted))
    matrix = _stack(rows)
    target = np.zeros(matrix.shape[0])

    # Relaxed non-triviality: the real part of sigma summed over the band is fixed, with the
    # row weighted to match the data, in place of fixing sigma's constant at 1.
    scale = np.linalg.norm(weight * h) / len(s)
    constraint = np.zeros(matrix.shape[1])
    constraint[count + 1:] = scale * np.sum(fitted.real, axis=0)
    matrix = np.vstack((matrix, constraint))
    target = np.append(target, scale * len(s))
    solution = _solve(matrix, target)
    sigma_residues, sigma_constant = solution[count + 1:-1], solution[-1]

    # A constant that vanishes leaves the zeros undefined: fix it and solve again.
    if abs(sigma_constant) < 1e-8:
        sigma_constant = 1e-8 if sigma_constant >= 0 else -1e-8
        matrix = _stack(np.hstack((weight[:, None] * fitted, -scaled_h * basis)))
        target = _stack(weight * h * sigma_constant)
        solution = _solve(matrix, target)
        sigma_residues = solution[count + 1:]

    # state-space form of sigma, and its zeros
    size = count
    system = np.zeros((size, size))
    column = np.zeros(size)
    index = 0
    for a in real:
        system[index, index] = a
        column[index] = 1.0
        index += 1
    for a in upper:
        system[index:index + 2, index:index + 2] = [[a.real, a.imag], [-a.imag, a.real]]
        column[index] = 2.0
        index += 2
    zeros = np.linalg.eigvals(system - np.outer(column, sigma_residues) / sigma_constant)
    return _split(zeros)


def _residues(s, h, weight, real, upper):
    basis = _basis(s, real, upper)
    fitted = np.hstack((basis, np.ones((len(s), 1))))
    solution = _solve(_stack(weight[:, None] * fitted), _stack(weight * h))
    residues, index = [], 0
    for _ in real:
        residues.append(solution[index])
        index += 1
    for _ in upper:
        residues.append(solution[index] + 1j * solution[index + 1])
        index += 2
    return np.array(residues, dtype=complex), float(solution[-1])


def _starting_poles(frequency, order):
    """Lightly damped pairs spread evenly in log frequency over the band, and one real pole if
    the order is odd."""
    pairs = order // 2
    omega = 2 * np.pi * np.logspace(np.log10(frequency[0]), np.log10(frequency[-1]), pairs)
    poles = list(-omega / 100 + 1j * omega)
    real = [-2 * np.pi * np.sqrt(frequency[0] * frequency[-1])] if order % 2 else []
    return np.array(real, dtype=float), np.array(poles, dtype=complex)


def vector_fit(frequency, response, order, iterations=ITERATIONS):
    """Rational fit of a response sampled at real frequencies in Hz, with `order` poles.

    The fit weights each point by 1/|h|, so every part of the band is fitted to the same
    relative error, which the returned Fit gives as an rms over the band.
    """
    frequency = np.asarray(frequency, dtype=float)
    h = np.asarray(response, dtype=complex)
    if frequency.ndim != 1 or frequency.shape != h.shape:
        raise MeasurementError("a fit needs one response value for every frequency")
    if len(frequency) < 2 * order + 2:
        raise MeasurementError(f"{len(frequency)} points are too few for a fit of order {order}")
    if not np.all(np.isfinite(h)) or np.any(h == 0):
        raise MeasurementError("the response holds zero, nan or inf")
    if not np.all(np.diff(frequency) > 0) or frequency[0] <= 0:
        raise MeasurementError("fit frequencies must be positive and rise")

    # Work in s normalized to the top of the band, so the matrices stay well scaled.
    unit = 2 * np.pi * frequency[-1]
    s = 1j * 2 * np.pi * frequency / unit
    weight = 1.0 / np.abs(h)
    real, upper = _starting_poles(frequency, order)
    real, upper = real / unit, upper / unit
    for _ in range(iterations):
        new_real, new_upper = _relocate(s, h, weight, real, upper)
        moved = len(new_real) != len(real) or len(new_upper) != len(upper)
        if not moved:
            old = np.concatenate((real, upper))
            new = np.concatenate((new_real, new_upper))
            moved = np.max(np.abs(new - old) / np.maximum(np.abs(old), 1e-12)) > SETTLED
        real, upper = new_real, new_upper
        if not moved:
            break

    residues, constant = _residues(s, h, weight, real, upper)
    poles = np.concatenate((real, upper, np.conj(upper))) * unit
    residues = np.concatenate((residues[:len(real)], residues[len(real):], np.conj(residues[len(real):]))) * unit
    fit = Fit(poles, residues, constant, 0.0)
    fit.error = float(np.sqrt(np.mean(np.abs((fit(1j * 2 * np.pi * frequency) - h) / h) ** 2)))
    if not np.isfinite(fit.error):
        raise MeasurementError(f"the fit of order {order} did not give finite values")
    return fit


def damping(pole):
    """Damping ratio -Re(p)/|p|; negative in the right half-plane."""
    return float(-np.real(pole) / np.abs(pole))


def share(fit, index, frequency, response):
    """Largest part of the response, relative to it, that one pole (with its conjugate) carries
    anywhere in the band."""
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    pole, residue = fit.poles[index], fit.residues[index]
    part = residue / (s - pole)
    if pole.imag != 0:
        part = part + np.conj(residue) / (s - np.conj(pole))
    return float(np.max(np.abs(part) / np.abs(response)))


def common_poles(low, high, frequency, response, tolerance=0.01, significance=1e-5):
    """Poles of the lower-order fit that the higher-order fit repeats within tolerance * |p|,
    whose magnitude lies in the band, and which carry at least `significance` of the response
    somewhere in it, upper half-plane and real axis only. Each is given as the one of the two
    with the lesser damping.

    The last test drops the poles that a fit places to follow the data's rounding: they sit
    near the axis with residues at the data's precision, and can repeat between orders."""
    frequency = np.asarray(frequency, dtype=float)
    found = []
    for index, pole in enumerate(low.poles):
        if pole.imag < 0:
            continue
        magnitude = abs(pole)
        if not frequency[0] <= magnitude / (2 * np.pi) <= frequency[-1]:
            continue
        distance = np.abs(high.poles - pole)
        if np.min(distance) > tolerance * magnitude:
            continue
        if share(low, index, frequency, response) < significance:
            continue
        found.append(min((pole, high.poles[np.argmin(distance)]), key=damping))
    return found


def least_damped(candidates):
    """The entry of least damping among (pole, label) pairs; ties keep the first."""
    if not candidates:
        raise MeasurementError("no pole appeared at both fit orders within the band")
    worst = candidates[0]
    for entry in candidates[1:]:
        if damping(entry[0]) < damping(worst[0]):
            worst = entry
    return worst
