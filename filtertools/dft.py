"""Coherent DFT measurements"""

import itertools
import math

import numpy as np

ON_BIN_TOLERANCE = 1e-6


class ToneError(ValueError):
    """A tone that a record cannot measure coherently."""


def _samples(samples):
    samples = np.asarray(samples, dtype=float)
    if samples.ndim != 1 or samples.size < 2:
        raise ToneError(f"need a 1-D record of at least 2 samples, got shape {samples.shape}")
    if not np.all(np.isfinite(samples)):
        raise ToneError("record holds a sample that is not finite")
    return samples


def tone_bin(frequency, count, fs):
    """DFT bin of a tone, which must lie exactly on a bin between DC and fs/2."""
    if not 0 < frequency < fs / 2:
        raise ToneError(
            f"tone at {frequency:g} Hz is not between DC and fs/2 = {fs / 2:g} Hz")
    position = frequency * count / fs
    index = round(position)
    if abs(position - index) > ON_BIN_TOLERANCE:
        raise ToneError(
            f"tone at {frequency:g} Hz is off-bin: {position:.6f} bins of "
            f"{fs / count:g} Hz in a {count}-sample record")
    return index


def fold_bin(index, count):
    """Bin into which index aliases, folded into 0 .. count/2."""
    index %= count
    return count - index if 2 * index > count else index


def _phasor(spectrum, index, count):
    # DC and Nyquist have no mirror image
    scale = 1 / count if index == 0 or 2 * index == count else 2 / count
    return spectrum[index] * scale


def tone_phasors(samples, fs, freqs):
    """Complex peak amplitude of each tone, phase referred to sample 0."""
    samples = _samples(samples)
    count = samples.size
    bins = [tone_bin(frequency, count, fs) for frequency in freqs]
    spectrum = np.fft.fft(samples)
    return np.array([_phasor(spectrum, index, count) for index in bins])


def gain_db(samples, fs, freqs, input_peak):
    """Gain in dB of each tone, from its output peak over its input peak."""
    return phasor_gains_db(tone_phasors(samples, fs, freqs), freqs, input_peak)


def phasor_gains_db(phasors, freqs, input_peak):
    """Gain in dB of each tone from its output phasor, however measured, over its input peak."""
    peaks = np.broadcast_to(np.asarray(input_peak, dtype=float), (len(freqs),))
    if not np.all(peaks > 0):
        raise ToneError(f"input peak {input_peak} must be positive")
    output = np.abs(phasors)
    gains = []
    for frequency, out, peak in zip(freqs, output, peaks):
        if out == 0:
            raise ToneError(f"no output at the tone at {frequency:g} Hz")
        gains.append(20 * math.log10(out / peak))
    return gains


def harmonic_bins(fundamental_bin, count, harmonics):
    """Folded bins of the harmonics, each checked against DC and the fundamental."""
    bins = {}
    for order in harmonics:
        index = fold_bin(order * fundamental_bin, count)
        if index == 0:
            raise ToneError(f"harmonic {order} aliases onto DC in a {count}-sample record")
        if index == fundamental_bin:
            raise ToneError(
                f"harmonic {order} aliases onto the fundamental in a {count}-sample record")
        bins[order] = index
    return bins


def thd_dbc(samples, fs, f0, harmonics=range(2, 11)):
    """THD in dBc, with harmonics above fs/2 folded back by aliasing."""
    samples = _samples(samples)
    count = samples.size
    fundamental_bin = tone_bin(f0, count, fs)
    bins = harmonic_bins(fundamental_bin, count, harmonics)
    spectrum = np.fft.fft(samples)
    fundamental = abs(_phasor(spectrum, fundamental_bin, count))
    if fundamental == 0:
        raise ToneError(f"no output at the fundamental {f0:g} Hz")

    # Count each bin once where two harmonics alias together, since the
    # bin holds their sum and not two separate tones.
    power = sum(abs(_phasor(spectrum, index, count)) ** 2 for index in set(bins.values()))
    if power == 0:
        return -math.inf
    return 10 * math.log10(power / fundamental ** 2)


def colliding_products(bins, count):
    """Products of order 2 and 3 among the tone bins that alias onto a tone.

    Returns (bin, product) pairs, where product holds the signed bins
    whose sum aliases onto that tone's bin.
    """
    tones = sorted(set(bins))
    hits = []
    for order in (2, 3):
        for combination in itertools.combinations_with_replacement(tones, order):
            for signs in itertools.product((1, -1), repeat=order - 1):
                product = (combination[0],) + tuple(
                    sign * index for sign, index in zip(signs, combination[1:]))

                # Skip terms that cancel, such as a + b - b
                if any(-term in product for term in product):
                    continue

                landing = fold_bin(sum(product), count)
                if landing in tones:
                    hits.append((landing, product))
    return hits


def farthest_from(values, target):
    """The value farthest from target, the first one on a tie."""
    values = list(values)
    if not values:
        raise ValueError("no values to choose from")
    return max(values, key=lambda value: abs(value - target))


def largest(values):
    """The largest value."""
    values = list(values)
    if not values:
        raise ValueError("no values to choose from")
    return max(values)
