"""Steady-state tones from a record that still carries the filter's own decaying modes

A record taken once a clock period from a linear sampled-data filter that was switched on a few microseconds
earlier is the steady state plus the filter's natural modes:

    y[n] = d + sum_k Re(A_k exp(j w_k n)) + sum_m Re(c_m z_m^n)

where w_k = 2 pi f_k / fs are the known tones (and their harmonics, where asked for), d the offset, and z_m the
poles, which decay (|z_m| < 1). The poles are not known beforehand, because the amplifiers' finite gain and the
extracted capacitors move them a little.

1. A least-squares fit of y to the offset and the tones alone leaves a residue that holds most of the modes;
   the matrix pencil method (the eigenvalues of the shifted pencil of the leading singular vectors of the
   residue's Hankel matrix) gives first guesses of their poles.
2. Levenberg-Marquardt refines the log-radius and angle of each pole, from that guess and from a few fixed
   ones, with the linear terms solved at every step (variable projection); the set that leaves the least
   residual is kept.
3. A joint least-squares fit of y to the offset, each tone's cosine and sine, and each pole's z_m^n gives the
   tones' phasors.

Poles found outside the unit circle, too close to it to decay within the record, or small enough to have
decayed within a few samples are left out: in a record that has already settled, the residue holds only
numerical noise, whose poles mean nothing.

A tone near a pole (the 500 kHz passband tone beside biquad_hq's pole at about 520 kHz) is still parted from
it, because the pole decays within the record; harmonics 100 kHz apart on either side of a pole, in a record of
one period of the fundamental, are not (design-failure note on the fitted ring).
"""

import numpy as np

# poles this close to the unit circle do not decay within a record, and are numerical noise
LARGEST_RADIUS = 0.999
# poles this small have decayed within a few samples and are left out
SMALLEST_RADIUS = 0.2


class FitError(ValueError):
    """A record that the fit cannot use."""


def pencil_poles(residue, count):
    """The count poles of a sum of damped exponentials, by the matrix pencil method."""
    length = residue.size
    rows = length // 2
    if rows <= count or length - rows <= count:
        raise FitError(f"a residue of {length} samples is too short for {count} modes")
    hankel = np.array([residue[i:i + length - rows + 1] for i in range(rows)])
    _, _, right = np.linalg.svd(hankel, full_matrices=False)
    basis = right[:count].conj().T
    shifted = np.linalg.pinv(basis[:-1]) @ basis[1:]
    return np.linalg.eigvals(shifted)


def decaying(poles):
    """Poles that decay within a record and have not yet decayed at its start, one of each conjugate pair."""
    kept = []
    for pole in poles:
        radius = abs(pole)
        if not SMALLEST_RADIUS <= radius <= LARGEST_RADIUS:
            continue
        if pole.imag < -1e-12:
            pole = pole.conjugate()
        if any(abs(pole - other) < 1e-9 for other in kept):
            continue
        kept.append(complex(pole))
    return kept


def _basis(size, omegas, poles, dc):
    index = np.arange(size)
    columns = [np.ones(size)] if dc else []
    for omega in omegas:
        columns += [np.cos(omega * index), np.sin(omega * index)]
    for pole in poles:
        power = pole ** index
        columns += [power.real, power.imag]
    return np.column_stack(columns)


def _residual(samples, omegas, poles, dc):
    basis = _basis(samples.size, omegas, poles, dc)
    if not np.all(np.isfinite(basis)):
        raise np.linalg.LinAlgError("a pole's powers overflow")
    solution, *_ = np.linalg.lstsq(basis, samples, rcond=None)
    return samples - basis @ solution, solution


def _refine(samples, omegas, poles, dc, rounds=30):
    """Levenberg-Marquardt on the log-radius and angle of each pole, the linear terms solved at every step."""
    params = np.array([value for pole in poles for value in (np.log(abs(pole)), np.angle(pole))])

    def poles_of(values):
        return [np.exp(values[i] + 1j * values[i + 1]) for i in range(0, values.size, 2)]

    def cost(values):
        # a pole that grows, or a basis that the solver cannot take, is never better than the last step
        if np.any(values[0::2] >= 0):
            return np.full(samples.size, np.inf)
        try:
            residual = _residual(samples, omegas, poles_of(values), dc)[0]
        except np.linalg.LinAlgError:
            return np.full(samples.size, np.inf)
        return residual if np.all(np.isfinite(residual)) else np.full(samples.size, np.inf)

    damping = 1e-3
    current = cost(params)
    for _ in range(rounds):
        jacobian = np.empty((samples.size, params.size))
        for k in range(params.size):
            step = 1e-7
            moved = params.copy()
            moved[k] += step
            jacobian[:, k] = (cost(moved) - current) / step
        if not np.all(np.isfinite(jacobian)):
            break
        normal = jacobian.T @ jacobian
        gradient = jacobian.T @ current
        while True:
            delta = -np.linalg.solve(normal + damping * np.diag(np.diag(normal) + 1e-30), gradient)
            trial = params + delta
            trial_residual = cost(trial)
            if np.all(np.isfinite(trial_residual)) and trial_residual @ trial_residual < current @ current:
                params, current = trial, trial_residual
                damping = max(damping / 10, 1e-9)
                break
            damping *= 10
            if damping > 1e9:
                return poles_of(params)
        if np.max(np.abs(delta)) < 1e-10:
            break
    return poles_of(params)


# first guesses besides the pencil's, as (radius, cycles a sample): the filter's poles lie in the passband's
# upper half, where its response peaks
START_RADII = (0.9, 0.97)
START_CYCLES = (0.03, 0.05, 0.07)


def _best_poles(samples, omegas, modes, dc):
    """Refine the pencil's guess and a few fixed ones, and keep the set that leaves the least residual."""
    rest, _ = _residual(samples, omegas, [], dc)
    starts = []
    guesses = decaying(pencil_poles(rest, 2 * modes))[:modes]
    if len(guesses) == modes:
        starts.append(guesses)
    grid = [radius * np.exp(2j * np.pi * cycles) for radius in START_RADII for cycles in START_CYCLES]
    for first in range(len(grid)):
        starts.append([grid[(first + step) % len(grid)] for step in range(modes)])
    best, best_cost = [], None
    for start in starts:
        poles = decaying(_refine(samples, omegas, start, dc))
        try:
            residual, _ = _residual(samples, omegas, poles, dc)
        except np.linalg.LinAlgError:
            continue
        cost = float(residual @ residual)
        if np.isfinite(cost) and (best_cost is None or cost < best_cost):
            best, best_cost = poles, cost
    return best


def describe(offset, poles, fs):
    """Lines that report a fit: each pole's radius and frequency, then the offset."""
    lines = [f"fitted mode: pole radius {abs(pole):.5f} a clock period at "
             f"{abs(np.angle(pole)) * fs / (2 * np.pi) / 1e3:.1f} kHz" for pole in poles]
    return lines + [f"fitted offset {offset * 1e3:+.4f} mV"]


def fit(samples, fs, frequencies, modes=1, dc=True):
    """Steady-state phasors of the tones, the offset and the poles used.

    samples: one a clock period; frequencies in Hz, below fs / 2; modes: how many complex pole pairs to fit.
    Returns (phasors, offset, poles): each phasor is the complex peak amplitude with its phase referred to
    sample 0, as dft.tone_phasors gives it.
    """
    samples = np.asarray(samples, dtype=float)
    if samples.ndim != 1 or not np.all(np.isfinite(samples)):
        raise FitError("the record must be a finite 1-D series")
    omegas = [2 * np.pi * frequency / fs for frequency in frequencies]
    for frequency, omega in zip(frequencies, omegas):
        if not 0 < omega < np.pi:
            raise FitError(f"tone at {frequency:g} Hz is not between DC and fs/2")
    if (1 if dc else 0) + 2 * len(omegas) + 2 * modes >= samples.size:
        raise FitError(f"too many unknowns for {samples.size} samples")

    poles = []
    if modes:
        poles = _best_poles(samples, omegas, modes, dc)

    _, solution = _residual(samples, omegas, poles, dc)
    start = 1 if dc else 0
    phasors = []
    for number in range(len(omegas)):
        cosine, sine = solution[start + 2 * number], solution[start + 2 * number + 1]
        # a cos(w n) + b sin(w n) = Re((a - j b) exp(j w n))
        phasors.append(complex(cosine, -sine))
    offset = float(solution[0]) if dc else 0.0
    return np.array(phasors), offset, poles
