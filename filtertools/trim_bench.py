"""Tester offset trim on the transistor-level filter"""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from filtertools import modefit
from filtertools.spice_shared import Spice, SpiceError
from filtertools.trim_search import search_trim, trim_bits

ROOT = Path(__file__).resolve().parent.parent
CLOCK_PERIOD = 100e-9
SAMPLE_PHASE = 50e-9
# from the quiescent start (benches/quiescent.sp), read over one period of the high-Q ring
SETTLE = 8e-6
END_SETTLE = 7e-6
STEP_SETTLE = 3e-6
# a full-code step rings biquad_lq's pole; its settled value comes from a fit of the offset and one decaying
# mode to the samples from SPAN_SKIP after the step (filtertools.modefit), which in trim samples 1 and 2 read
# within 0.03 mV of the same fit over 6 us (design-failure note on the fitted ring)
SPAN_SETTLE = 2.5e-6
SPAN_SKIP = 0.2e-6
SUPPLY_SETTLE = 5e-6
WINDOW_PERIODS = 10
# 19 clock periods are one period of biquad_hq's pole at 526 kHz, so a mean over them takes out most of
# the ring that a start or a supply step leaves; code steps ring biquad_lq's pole and keep the short window
RING_PERIODS = 19
RUN_LIMIT = 60e-6
TRIM_TEMPERATURE = 27.0
TRIM_SUPPLY = 1.8
SPAN_CODE = 15
LOW_SUPPLY = 1.62
HIGH_SUPPLY = 1.98
END_TEMPERATURES = [-40.0, 125.0]

DECK = """trim: input shorted, offset searched by the tester's successive approximation
.include {header}
.include {netlist}
.include {root}/benches/sections.sp
.include {root}/benches/fixture.sp
.include {root}/benches/trim_zero.sp
.include {root}/benches/quiescent.sp

Vdd vdd vss {{vdd}}

* input shorted at mid-supply
Vsp src_p vss {{vdd/2}}
Vsn src_n vss {{vdd/2}}
.save v(outp) v(outn) v(xdut.vcmo) v(xdut.vcmi) v(xdut.vbcm)
.end
"""


def progress(message):
    print(f"trim: {message}", file=sys.stderr, flush=True)


class Filter:
    """The filter in one ngspice process, so that every step sees one mismatch draw."""

    def __init__(self, deck):
        self.spice = Spice()
        self.spice.load(deck)
        self.supply = None
        self.stop_at = 0.0

    def start(self, temperature, supply, code, settle=SETTLE):
        self.spice.command(f"alterparam vdd = {supply}")
        self.spice.command("reset")
        self.spice.command(f"option temp = {temperature}")
        self.quiescent()
        self.spice.command(f"option temp = {temperature}")
        self.supply = supply
        self.set_code(code)
        self.stop_at = settle
        self.spice.command("delete all")
        self.spice.command(f"stop when time = {self.stop_at}")
        self.spice.command(f"tran 1n {RUN_LIMIT} 0 10n")
        used = self.spice.temperatures()[-1]
        if abs(used - temperature) > 1e-6:
            raise SpiceError(f"asked for {temperature} C, ngspice ran at {used} C")
        progress(f"run at {used:g} C and {supply:g} V, code {code:+d}")
        return self.offset(RING_PERIODS)

    def quiescent(self):
        """Start from the quiescent filter: the .ic voltages of quiescent.sp from an operating point here."""
        self.spice.command("op")
        for param, node in (("ic_vcmo", "vcmo"), ("ic_vcmi", "vcmi"), ("ic_vbcm", "vbcm")):
            value = float(self.spice.vector(f"v(xdut.{node})")[0])
            self.spice.command(f"alterparam {param} = {value:.6f}")
        self.spice.command("reset")

    def set_code(self, code):
        sign, magnitude = trim_bits(code)
        bits = [sign] + [(magnitude >> bit) & 1 for bit in (3, 2, 1, 0)]
        for name, bit in zip(("vtrim4", "vtrim3", "vtrim2", "vtrim1", "vtrim0"), bits):
            self.spice.command(f"alter {name} dc = {bit * self.supply}")

    def step(self, code, settle=STEP_SETTLE):
        self.set_code(code)
        offset = self.resume(settle)
        progress(f"code {code:+d}: {offset * 1e3:+.3f} mV")
        return offset

    def move_supply(self, supply, code):
        """Move the supply, the input common mode and the clock's amplitude together, mid-run."""
        self.supply = supply
        self.spice.command(f"alter vdd dc = {supply}")
        self.spice.command(f"alter vsp dc = {supply / 2}")
        self.spice.command(f"alter vsn dc = {supply / 2}")
        self.spice.command(f"alter @vclk[pulse] = [ 0 {supply} 0 1n 1n 49n 100n ]")
        self.set_code(code)
        offset = self.resume(SUPPLY_SETTLE, RING_PERIODS)
        progress(f"supply moved to {supply:g} V: {offset * 1e3:+.3f} mV")
        return offset

    def fitted_step(self, code, settle=SPAN_SETTLE):
        """Offset at a code, settled value from the fit of the samples after the step."""
        self.set_code(code)
        start = self.stop_at
        self.stop_at += settle
        self.spice.command("delete all")
        self.spice.command(f"stop when time = {self.stop_at}")
        self.spice.command("resume")
        time = self.spice.vector("time")
        output = self.spice.vector("v(outp)") - self.spice.vector("v(outn)")
        if time[-1] < self.stop_at - CLOCK_PERIOD:
            raise SpiceError(f"the run stopped at {time[-1]:.4g} s, before {self.stop_at:.4g} s")
        offset = fitted_offset(time, output, start + SPAN_SKIP)
        progress(f"code {code:+d}: {offset * 1e3:+.3f} mV (fitted)")
        return offset

    def resume(self, settle, periods=WINDOW_PERIODS):
        self.stop_at += settle
        self.spice.command("delete all")
        self.spice.command(f"stop when time = {self.stop_at}")
        self.spice.command("resume")
        return self.offset(periods)

    def offset(self, periods=WINDOW_PERIODS):
        time = self.spice.vector("time")
        output = self.spice.vector("v(outp)") - self.spice.vector("v(outn)")
        if time[-1] < self.stop_at - CLOCK_PERIOD:
            raise SpiceError(f"the run stopped at {time[-1]:.4g} s, before {self.stop_at:.4g} s")
        return window_mean(time, output, periods)


def window_mean(time, output, periods=WINDOW_PERIODS):
    """Mean of the output at the sampling instants (falling clk edges) of the last whole periods."""
    last = np.floor((time[-1] - SAMPLE_PHASE) / CLOCK_PERIOD)
    instants = (last - np.arange(periods)) * CLOCK_PERIOD + SAMPLE_PHASE
    if instants[-1] < time[0]:
        raise SpiceError(f"the record from {time[0]:.4g} s is shorter than {periods} periods")
    return float(np.mean(np.interp(instants, time, output)))


def fitted_offset(time, output, start):
    """Settled offset from the sampling instants after start: the fit of a constant and one decaying mode."""
    first = np.ceil((start - SAMPLE_PHASE) / CLOCK_PERIOD)
    last = np.floor((time[-1] - SAMPLE_PHASE) / CLOCK_PERIOD)
    instants = np.arange(first, last + 1) * CLOCK_PERIOD + SAMPLE_PHASE
    try:
        _, offset, _ = modefit.fit(np.interp(instants, time, output), 1 / CLOCK_PERIOD, [], modes=1)
    except modefit.FitError as error:
        raise SpiceError(f"the record after {start:.4g} s cannot be fitted: {error}") from None
    return offset


def write_deck(folder, header, netlist):
    path = Path(folder) / "trim.sp"
    path.write_text(DECK.format(header=header, netlist=netlist, root=ROOT))
    return path


def span(circuit, zero):
    """Output shift at full code of either sign from the offset at code 0."""
    up = circuit.fitted_step(SPAN_CODE) - zero
    down = circuit.fitted_step(-SPAN_CODE) - zero
    return up, down


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--span", action="store_true", help="measure the trim span at the corner instead of trimming")
    arguments = parser.parse_args(argv)
    try:
        folder = os.environ["SIGNOFF_DIR"]
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        temperature = float(os.environ["SIGNOFF_TEMP"])
        supply = float(os.environ["SIGNOFF_VDD"])
    except KeyError as missing:
        sys.exit(f"trim: {missing} is not set; run this bench through signoff")

    try:
        circuit = Filter(write_deck(folder, header, netlist))
        if arguments.span:
            zero = circuit.start(temperature, supply, 0)
            progress(f"code +0: {zero * 1e3:+.3f} mV")
            up, down = span(circuit, zero)
            print(f"span_positive_mv = {up * 1e3:.4f}")
            print(f"span_negative_mv = {down * 1e3:.4f}")
            return

        # search at 27 C and 1.8 V
        untrimmed = circuit.start(TRIM_TEMPERATURE, TRIM_SUPPLY, 0)
        progress(f"untrimmed offset {untrimmed * 1e3:+.3f} mV")
        first = [untrimmed]

        def measure(code):
            if code == 0 and first:
                return first.pop()
            return circuit.step(code)

        result = search_trim(measure)
        code = result.code
        progress(f"search chose code {code:+d}")

        # hold the chosen code at 27 C, one more step where the last probe was another code
        last_code, last_offset = result.steps[-1]
        held = [circuit.step(code) if last_code != code else last_offset]
        codes = [code]
        up, down = span(circuit, untrimmed)

        # hold it at both ends of temperature, low supply then high
        for end_temperature in END_TEMPERATURES:
            held.append(circuit.start(end_temperature, LOW_SUPPLY, code, END_SETTLE))
            held.append(circuit.move_supply(HIGH_SUPPLY, code))
            codes += [code, code]
    except SpiceError as error:
        sys.exit(f"trim: {error}")

    print(f"offset_untrimmed_mv = {untrimmed * 1e3:.4f}")
    ends = [(TRIM_TEMPERATURE, TRIM_SUPPLY)] + [
        (end, supply) for end in END_TEMPERATURES for supply in (LOW_SUPPLY, HIGH_SUPPLY)]
    for (end_temperature, end_supply), held_code, offset in zip(ends, codes, held):
        progress(f"held code {held_code:+d} at {end_temperature:g} C and {end_supply:g} V: {offset * 1e3:+.3f} mV")
        print(f"held_code = {held_code}")
        print(f"offset_trimmed_mv = {offset * 1e3:.4f}")
    print(f"code = {code}")
    print(f"span_positive_mv = {up * 1e3:.4f}")
    print(f"span_negative_mv = {down * 1e3:.4f}")

    # mean step over the whole span, read after the longer span settling
    print(f"step_mv = {(up - down) / (2 * SPAN_CODE) * 1e3:.4f}")


if __name__ == "__main__":
    main()
