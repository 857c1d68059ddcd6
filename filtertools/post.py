"""Bench post-processing"""

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

from filtertools import dft, modefit
from filtertools.record import CLOCK_HZ, RecordError, sample_record

PASSBAND_KHZ = [125, 250, 375, 500]
STOPBAND_KHZ = [1000, 1250]

# Extra stopband tones on the 125 kHz grid of 80 samples.  No product of
# order 2 or 3 among these and the two main tones aliases onto a tone.
EXTRA_MHZ = [1.625, 1.75, 3.125]


class UsageError(ValueError):
    """An option or environment that the bench cannot use."""


def progress(message):
    print(f"post: {message}", file=sys.stderr, flush=True)


def number_list(text):
    """Parse a comma-separated list of numbers, which may be empty."""
    if not text.strip():
        return []
    numbers = []
    for item in text.split(","):
        item = item.strip()
        try:
            value = float(item)
        except ValueError:
            raise argparse.ArgumentTypeError(f"'{item}' in '{text}' is not a number") from None
        if not math.isfinite(value):
            raise argparse.ArgumentTypeError(f"'{item}' is not a finite number")
        numbers.append(value)
    return numbers


def record_path(options):
    if options.record:
        return Path(options.record)
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise UsageError("no --record given and SIGNOFF_DIR is not set")
    return Path(folder) / "record.txt"


def read_samples(options):
    path = record_path(options)
    progress(f"{options.bench}: sampling {path} at {options.samples} instants "
             f"from {options.first:.9g} s, {options.fs / 1e6:g} MHz, column pair {options.pair}")
    return sample_record(path, options.first, options.samples, options.fs, options.pair)


def tone_phasors(options, samples, frequencies):
    """Complex peak of each tone: the coherent DFT of a settled record, or the fit that takes out the
    filter's decaying modes (filtertools.modefit) where --modes is given."""
    if options.modes is None:
        return dft.tone_phasors(samples, options.fs, frequencies)
    phasors, offset, poles = modefit.fit(samples, options.fs, frequencies, options.modes)
    for line in modefit.describe(offset, poles, options.fs):
        progress(line)
    return phasors


def gains_db(options, samples, frequencies, input_peak):
    return dft.phasor_gains_db(tone_phasors(options, samples, frequencies), frequencies, input_peak)


def report_gains(name, frequencies, gains):
    for frequency, gain in zip(frequencies, gains):
        progress(f"{name} at {frequency / 1e3:g} kHz: {gain:.4f} dB")


def figure(value):
    # Add 0.0 so that a value that rounds to zero prints without a minus sign
    return f"{round(value, 4) + 0.0:.4f}"


def tones_hz(tones_khz, default_khz):
    tones_khz = default_khz if tones_khz is None else tones_khz
    if not tones_khz:
        raise UsageError("--tones lists no tone")
    return [khz * 1e3 for khz in tones_khz]


def passband(options):
    frequencies = tones_hz(options.tones, PASSBAND_KHZ)
    samples = read_samples(options)
    gains = gains_db(options, samples, frequencies, options.amplitude)
    report_gains("gain", frequencies, gains)
    progress(f"worst passband gain {dft.farthest_from(gains, 0.0):.4f} dB")
    return [("gain_db", gain) for gain in gains]


def stopband(options):
    main = tones_hz(options.tones, STOPBAND_KHZ)
    extra = [mhz * 1e6 for mhz in (EXTRA_MHZ if options.extra is None else options.extra)]
    samples = read_samples(options)

    # Warn of intermodulation onto a tone, which the deck may accept
    bins = [dft.tone_bin(frequency, options.samples, options.fs) for frequency in main + extra]
    for landing, product in dft.colliding_products(bins, options.samples):
        progress(f"warning: product {product} of bins lands on tone bin {landing}")

    gains = gains_db(options, samples, main + extra, options.amplitude)
    main_gains, extra_gains = gains[:len(main)], gains[len(main):]
    report_gains("gain", main, main_gains)
    report_gains("extra gain", extra, extra_gains)
    progress(f"highest stopband gain {dft.largest(gains):.4f} dB")
    return [("gain_db", gain) for gain in main_gains] + [
        ("extra_gain_db", gain) for gain in extra_gains]


def thd(options):
    fundamental = options.f0
    if options.highest_harmonic < 2:
        raise UsageError(f"--highest-harmonic {options.highest_harmonic} counts no harmonic")
    samples = read_samples(options)
    harmonics = range(2, options.highest_harmonic + 1)
    if options.modes is None:
        distortion = dft.thd_dbc(samples, options.fs, fundamental, harmonics)
        peak = abs(dft.tone_phasors(samples, options.fs, [fundamental])[0])
    else:
        distortion, peak = fitted_thd(options, samples, fundamental, harmonics)
    if not math.isfinite(distortion):
        raise dft.ToneError("no harmonic content at all, so THD has no finite value")
    progress(f"fundamental {2 * peak:.4f} Vpp, THD {distortion:.2f} dBc "
             f"over harmonics 2 to {options.highest_harmonic}")
    return [("thd_dbc", distortion), ("fundamental_vpp", 2 * peak)]


def folded(frequency, fs):
    """Frequency into which a tone aliases, between DC and fs / 2."""
    frequency %= fs
    return fs - frequency if frequency > fs / 2 else frequency


def fitted_thd(options, samples, fundamental, harmonics):
    """THD in dBc and the fundamental's peak, from the fit with the harmonics folded by the sampling."""
    tones = [fundamental]
    for order in harmonics:
        frequency = folded(order * fundamental, options.fs)
        if min(frequency, options.fs / 2 - frequency) < 1e-6 * options.fs:
            raise dft.ToneError(f"harmonic {order} aliases onto DC or fs/2")
        if abs(frequency - fundamental) < 1e-6 * options.fs:
            raise dft.ToneError(f"harmonic {order} aliases onto the fundamental")
        # harmonics that alias together share one tone
        if all(abs(frequency - other) >= 1e-6 * options.fs for other in tones):
            tones.append(frequency)
    phasors = np.abs(tone_phasors(options, samples, tones))
    peak = phasors[0]
    if peak == 0:
        raise dft.ToneError(f"no output at the fundamental {fundamental:g} Hz")
    power = float(np.sum(phasors[1:] ** 2))
    return (10 * math.log10(power / peak ** 2) if power > 0 else -math.inf), peak


def psrr(options):
    ripple = options.f0
    if not options.ripple > 0:
        raise UsageError(f"ripple amplitude {options.ripple} V must be positive")
    samples = read_samples(options)
    output = abs(tone_phasors(options, samples, [ripple])[0])
    if output == 0:
        raise dft.ToneError(f"no output at the ripple frequency {ripple:g} Hz")
    rejection = 20 * math.log10(options.ripple / output)
    progress(f"output ripple {output * 1e3:.4f} mV peak against {options.ripple * 1e3:g} mV "
             f"on vdd, {rejection:.2f} dB")
    return [("psrr_db", rejection)]


BENCHES = {
    "passband": (passband, 80),
    "stopband": (stopband, 80),
    "thd": (thd, 100),
    "psrr": (psrr, 100),
}


def parser():
    top = argparse.ArgumentParser(
        prog="python3 -m filtertools.post",
        description="Measure a bench's figures from its ngspice wrdata record.")
    benches = top.add_subparsers(dest="bench", required=True, metavar="BENCH")
    for name, (_, samples) in BENCHES.items():
        bench = benches.add_parser(name)
        bench.add_argument("--first", type=float, required=True,
                           help="first sample instant in seconds")
        bench.add_argument("--samples", type=int, default=samples,
                           help=f"samples, one a clock period (default {samples})")
        bench.add_argument("--fs", type=float, default=CLOCK_HZ,
                           help="clock rate in Hz (default 10e6)")
        bench.add_argument("--record", help="wrdata file (default $SIGNOFF_DIR/record.txt)")
        bench.add_argument("--pair", type=int, default=0,
                           help="column pair of the differential output (default 0)")
        bench.add_argument("--modes", type=int,
                           help="fit the record with this many decaying complex modes of the filter "
                                "(filtertools.modefit) in place of the coherent DFT of a settled record")
        if name in ("passband", "stopband"):
            bench.add_argument("--tones", type=number_list,
                               help="tones in kHz, comma-separated")
            bench.add_argument("--amplitude", type=float, default=0.1,
                               help="input peak of each tone in V differential (default 0.1)")
        if name == "stopband":
            bench.add_argument("--extra", type=number_list,
                               help="extra stopband tones in MHz, comma-separated")
        if name in ("thd", "psrr"):
            bench.add_argument("--f0", type=float, default=100e3,
                               help="tone frequency in Hz (default 100e3)")
        if name == "thd":
            bench.add_argument("--highest-harmonic", type=int, default=10,
                               help="highest harmonic counted (default 10)")
        if name == "psrr":
            bench.add_argument("--ripple", type=float, default=0.05,
                               help="supply ripple in V peak (default 0.05)")
    return top


def main(argv=None):
    options = parser().parse_args(argv)
    measure = BENCHES[options.bench][0]

    # Compute every figure before printing any
    try:
        if options.samples < 2:
            raise UsageError(f"--samples {options.samples} is fewer than 2")
        if not (math.isfinite(options.fs) and options.fs > 0):
            raise UsageError(f"--fs {options.fs} must be a positive rate in Hz")
        if not math.isfinite(options.first):
            raise UsageError(f"--first {options.first} must be a time in seconds")
        figures = measure(options)
    except (RecordError, dft.ToneError, modefit.FitError, UsageError) as error:
        print(f"post {options.bench}: error: {error}", file=sys.stderr)
        return 1

    for name, value in figures:
        print(f"{name} = {figure(value)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
