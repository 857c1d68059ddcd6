"""Passband at finite OTA gain"""

import argparse
import copy
import math
import sys

import numpy as np

from filtertools import capacitors
from filtertools.charge_model import Capacitor, phase_map, response

TONES_HZ = [125e3, 250e3, 375e3, 500e3]
GAINS_DB = [66.0, 59.0, 57.5]

# anti-alias corners of the passband rows: typical, and ss_hot with res and cap high at 125 C
ANTIALIAS_HZ = {"3.9 MHz": 3.9e6, "2.9 MHz": 2.9e6}


def progress(message):
    print(f"passband_budget: {message}", file=sys.stderr, flush=True)


def amplifier_gain(gain_db):
    """Linear DC gain of every OTA; infinity stands for ideal amplifiers."""
    if gain_db == math.inf:
        return math.inf
    if not math.isfinite(gain_db) or gain_db <= 0:
        raise ValueError(f"an OTA gain of {gain_db} dB cannot close the loops")
    return 10 ** (gain_db / 20)


def db(value):
    return 20 * np.log10(np.abs(value))


def with_virtual_ground_load(network, farads, load_ff):
    """The network with load_ff to signal ground at every OTA's virtual ground, as an OTA's input capacitance."""
    loaded = copy.deepcopy(network)
    for name in loaded.names():
        integrating = loaded.integrating_names[name]
        ratio = load_ff / farads[integrating] * loaded.integrating[name]
        loaded.capacitors.append(Capacitor("input_" + name, ratio, ("gnd", "gnd"), ("vg:" + name,) * 2,
                                           name, "virtual ground"))
    return loaded


def passband_gain(network, gain_db, corner=None, frequencies=TONES_HZ):
    """Cascade gain in dB at the falling clk edge, through the anti-alias RC when a corner is given."""
    at_phase1, _ = capacitors.cascade_response(network, np.asarray(frequencies), amplifier_gain(gain_db), corner)
    return db(at_phase1)


def finite_gain_loss(network, gain_db, frequencies=TONES_HZ):
    """Gain at gain_db minus the gain of the same capacitors with ideal amplifiers, in dB."""
    return passband_gain(network, gain_db, None, frequencies) - passband_gain(network, math.inf, None, frequencies)


def pole_pairs(network, gain_db):
    """Frequency in Hz and Q of each complex pole pair, lowest first, from one clock period's state map."""
    normalized = capacitors.normalized(network)
    gain = amplifier_gain(gain_db)
    phase1, _, _ = phase_map(normalized, 1, gain)
    phase2, _, _ = phase_map(normalized, 2, gain)
    pairs = []
    for z in np.linalg.eigvals(phase1 @ phase2):
        if z.imag <= 1e-12:
            continue
        s = capacitors.FS * np.log(z)
        pairs.append((abs(s) / (2 * math.pi), abs(s) / (-2 * s.real)))
    return sorted(pairs)


def high_q_loss(values, gain_db, frequencies=TONES_HZ):
    """Finite-gain loss of biquad_hq alone, the reference of its own row, in dB."""
    normalized = capacitors.normalized(capacitors.alone_network("hq", values))
    output = normalized.names().index("hq2")
    finite, _ = response(normalized, frequencies, capacitors.FS, amplifier_gain(gain_db))
    ideal, _ = response(normalized, frequencies, capacitors.FS)
    return db(finite[:, output]) - db(ideal[:, output])


def gain_list(text):
    try:
        gains = [float(word) for word in text.split(",")]
        for gain in gains:
            amplifier_gain(gain)
    except ValueError as error:
        raise argparse.ArgumentTypeError(f"'{text}': {error}") from None
    return gains


def row(label, values, digits=3):
    return f"| {label} | " + " | ".join(f"{value:+.{digits}f}" for value in values) + " |"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--gains", type=gain_list, default=GAINS_DB,
                        help="OTA DC gains in dB, every OTA alike, comma separated (default 66,59,57.5)")
    parser.add_argument("--virtual-ground-ff", type=float, default=0.0,
                        help="capacitance to signal ground at every virtual ground, in fF (default 0)")
    arguments = parser.parse_args(argv)
    if not math.isfinite(arguments.virtual_ground_ff) or arguments.virtual_ground_ff < 0:
        parser.error("--virtual-ground-ff must be zero or positive")

    # design the capacitors as the netlists hold them
    progress("designing the centred cascade")
    network, farads = capacitors.design()
    if arguments.virtual_ground_ff:
        progress(f"adding {arguments.virtual_ground_ff:g} fF at every virtual ground")
        network = with_virtual_ground_load(network, farads, arguments.virtual_ground_ff)
    ideal = db(capacitors.ideal_response(TONES_HZ))
    centred = passband_gain(network, math.inf)
    tones = " | ".join(f"{tone / 1e3:g} kHz" for tone in TONES_HZ)
    rule = "|---|" + "---|" * len(TONES_HZ)

    # loss of finite gain against ideal amplifiers
    progress("finite-gain loss of the cascade")
    print("Finite-gain loss of the cascade, dB, against the same capacitors with ideal amplifiers, no anti-alias RC")
    print(f"| OTA gain | {tones} |")
    print(rule)
    for gain_db in arguments.gains:
        print(row(f"{gain_db:g} dB", finite_gain_loss(network, gain_db)))
    print()

    # centred cascade against the ideal sections
    print("Cascade against the ideal sections, dB, no anti-alias RC")
    print(f"| OTA gain | {tones} |")
    print(rule)
    print(row("ideal sections (absolute)", ideal))
    print(row("ideal amplifiers", centred - ideal))
    for gain_db in arguments.gains:
        print(row(f"{gain_db:g} dB", passband_gain(network, gain_db) - ideal))
    print()

    # what the passband rows see, less the effects the model leaves out
    progress("passband gain through the anti-alias RC")
    print("Passband gain of the charge model through the anti-alias RC, dB")
    print(f"| OTA gain, RC corner | {tones} |")
    print(rule)
    for gain_db in [math.inf] + arguments.gains:
        for label, corner in ANTIALIAS_HZ.items():
            name = "ideal amplifiers" if gain_db == math.inf else f"{gain_db:g} dB"
            print(row(f"{name}, {label}", passband_gain(network, gain_db, corner)))
    print()

    # pole pairs, as the Q loss of each biquad
    progress("pole pairs")
    print("Pole pairs of the cascade")
    print("| OTA gain | low-Q f0 (kHz) | low-Q Q | change | high-Q f0 (kHz) | high-Q Q | change |")
    print("|---|---|---|---|---|---|---|")
    (low_f, low_q), (high_f, high_q) = pole_pairs(network, math.inf)
    print(f"| ideal amplifiers | {low_f / 1e3:.2f} | {low_q:.4f} | | {high_f / 1e3:.2f} | {high_q:.4f} | |")
    for gain_db in arguments.gains:
        (f_low, q_low), (f_high, q_high) = pole_pairs(network, gain_db)
        print(f"| {gain_db:g} dB | {f_low / 1e3:.2f} | {q_low:.4f} | {(q_low / low_q - 1) * 100:+.2f}% |"
              f" {f_high / 1e3:.2f} | {q_high:.4f} | {(q_high / high_q - 1) * 100:+.2f}% |")
    print()

    # biquad_hq alone, against its own row's reference
    progress("biquad_hq alone")
    values = capacitors.written_values("hq")
    print("Finite-gain loss of biquad_hq alone, dB, against its designed capacitors with ideal amplifiers")
    print(f"| OTA gain | {tones} |")
    print(rule)
    for gain_db in arguments.gains:
        print(row(f"{gain_db:g} dB", high_q_loss(values, gain_db)))


if __name__ == "__main__":
    main()
