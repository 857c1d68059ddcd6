"""Tester offset trim on the transistor-level filter

A trim sample searches, holds and spans the code at 27 C and 1.8 V, then holds the chosen code at each end of
temperature, 1.62 V and then 1.98 V, each end after a reset, in one ngspice process with ideal code sources
on the DAC, so that every run sees one mismatch draw.

With --register the trim register runs in Icarus (d_cosim) and drives the DAC: the tester writes each code
through sclk, sdi and sle, and at each end the register reloads the chosen code from nv_code and nv_valid
after its reset, as in the product. d_cosim runs Icarus once a process, so each part (27 C, and each end) runs
in an ngspice process of its own on one deck with one seed, and so one mismatch draw; the quiescent starts
still come from the ideal sources' deck in the bench's process. ngspice lowers trtol to 1 under any XSPICE
instance, so every deck keeps it at 7 (design-failure note on the start-up run's time step).
"""

import argparse
import json
import os
import subprocess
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
# tester timing: half an sclk period, and sle held for the two synchroniser stages and the load
SCLK_HALF = 20e-9
SLE_HOLD = 400e-9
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
.include {root}/benches/{codes}
.include {root}/benches/quiescent.sp

Vdd vdd vss {{vdd}}

* input shorted at mid-supply
Vsp src_p vss {{vdd/2}}
Vsn src_n vss {{vdd/2}}
.save v(outp) v(outn) v(xdut.vcmo) v(xdut.vcmi) v(xdut.vbcm) {saved}
.end
"""
# the register's deck, and the deck with ideal code sources, which runs the whole sample without --register and
# gives the quiescent starts in either mode
REGISTER = ("trim_register.sp", "trim_register_tester.sp", "v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)")
IDEAL = ("trim_quiescent.sp", "trim_zero.sp", "")
VVP = "trim_reg.vvp"


def progress(message):
    print(f"trim: {message}", file=sys.stderr, flush=True)


class Filter:
    """The filter in one ngspice process, so that every step sees one mismatch draw."""

    def __init__(self, deck, register):
        self.spice = Spice()
        self.spice.load(deck)
        # keep ngspice's default trtol with the register's XSPICE instances
        self.spice.command("set xtrtol=7")
        self.register = register
        self.supply = None
        self.code = 0
        self.stop_at = 0.0

    def quiescent(self, temperature, supply):
        """vcmo, vcmi and vbcm of an operating point at the temperature and supply (ideal code sources only)."""
        if self.register:
            raise SpiceError("an operating point with the register would leave d_cosim unable to run again")
        self.spice.command(f"alterparam vdd = {supply}")
        self.spice.command("reset")
        self.spice.command(f"option temp = {temperature}")
        self.spice.command("op")
        return [float(self.spice.vector(f"v(xdut.{node})")[0]) for node in ("vcmo", "vcmi", "vbcm")]

    def start(self, temperature, supply, references, stored=None, settle=SETTLE):
        """One run from the quiescent filter: references from Filter.quiescent, stored the code that storage
        offers the register (None for nv_valid low, which leaves code 0). The only reset comes before the run."""
        self.spice.command(f"alterparam vdd = {supply}")
        for param, value in zip(("ic_vcmo", "ic_vcmi", "ic_vbcm"), references):
            self.spice.command(f"alterparam {param} = {value:.6f}")
        if stored is not None and self.register:
            self.spice.command("alterparam nv_valid = 1")
            for name, bit in zip(("nv4", "nv3", "nv2", "nv1", "nv0"), code_bits(stored)):
                self.spice.command(f"alterparam {name} = {bit}")
        self.spice.command("reset")
        self.spice.command(f"option temp = {temperature}")
        self.supply = supply
        if not self.register:
            self.set_sources(stored or 0)
        self.stop_at = settle
        self.spice.command("delete all")
        self.spice.command(f"stop when time = {self.stop_at}")
        self.spice.command(f"tran 1n {RUN_LIMIT} 0 10n")
        used = self.spice.temperatures()[-1]
        if abs(used - temperature) > 1e-6:
            raise SpiceError(f"asked for {temperature} C, ngspice ran at {used} C")
        progress(f"run at {used:g} C and {supply:g} V, {self.holder()} {self.held_code():+d}")
        return self.offset(RING_PERIODS)

    def holder(self):
        return "register holds" if self.register else "code sources hold"

    def set_sources(self, code):
        """Ideal code sources at the supply, where no register drives the DAC."""
        for name, bit in zip(("vtrim4", "vtrim3", "vtrim2", "vtrim1", "vtrim0"), code_bits(code)):
            self.spice.command(f"alter {name} dc = {bit * self.supply}")
        self.code = code

    def held_code(self):
        """Signed code on the register's outputs, as the DAC reads it, or the one the ideal sources hold."""
        if not self.register:
            return self.code
        high = [bool(self.spice.vector(f"v(trim{bit})")[-1] > self.supply / 2) for bit in (4, 3, 2, 1, 0)]
        magnitude = 8 * high[1] + 4 * high[2] + 2 * high[3] + high[4]
        return -magnitude if high[0] else magnitude

    def advance(self, duration):
        self.stop_at += duration
        self.spice.command("delete all")
        self.spice.command(f"stop when time = {self.stop_at}")
        self.spice.command("resume")

    def write(self, code):
        """The tester shifts the code in on sclk and sdi, sign bit first, and raises sle; or the ideal sources
        take it at once."""
        if not self.register:
            self.set_sources(code)
            return
        for bit in code_bits(code):
            self.spice.command(f"alter vsdi dc = {bit * self.supply}")
            self.advance(SCLK_HALF)
            self.spice.command(f"alter vsclk dc = {self.supply}")
            self.advance(SCLK_HALF)
            self.spice.command("alter vsclk dc = 0")
        self.spice.command("alter vsdi dc = 0")
        self.spice.command(f"alter vsle dc = {self.supply}")
        self.advance(SLE_HOLD)
        self.spice.command("alter vsle dc = 0")
        held = self.held_code()
        if held != code:
            raise SpiceError(f"the tester wrote code {code:+d}, the register holds {held:+d}")

    def step(self, code, settle=STEP_SETTLE):
        self.write(code)
        offset = self.resume(settle)
        progress(f"code {code:+d}: {offset * 1e3:+.3f} mV")
        return offset

    def fitted_step(self, code, settle=SPAN_SETTLE):
        """Offset at a code, settled value from the fit of the samples after the code reached the DAC."""
        self.write(code)
        start = self.stop_at
        self.advance(settle)
        offset = fitted_offset(*self.record(), start + SPAN_SKIP)
        progress(f"code {code:+d}: {offset * 1e3:+.3f} mV (fitted)")
        return offset

    def move_supply(self, supply):
        """Move the supply, the input common mode and the clock's amplitude together, mid-run; the register's
        outputs follow the supply."""
        self.supply = supply
        self.spice.command(f"alter vdd dc = {supply}")
        self.spice.command(f"alter vsp dc = {supply / 2}")
        self.spice.command(f"alter vsn dc = {supply / 2}")
        self.spice.command(f"alter @vclk[pulse] = [ 0 {supply} 0 1n 1n 49n 100n ]")
        if not self.register:
            self.set_sources(self.code)
        offset = self.resume(SUPPLY_SETTLE, RING_PERIODS)
        progress(f"supply moved to {supply:g} V: {offset * 1e3:+.3f} mV, {self.holder()} {self.held_code():+d}")
        return offset

    def resume(self, settle, periods=WINDOW_PERIODS):
        self.advance(settle)
        return self.offset(periods)

    def record(self):
        """Time and differential output of the run so far, which must have reached its stop."""
        time = self.spice.vector("time")
        output = self.spice.vector("v(outp)") - self.spice.vector("v(outn)")
        if time[-1] < self.stop_at - CLOCK_PERIOD:
            raise SpiceError(f"the run stopped at {time[-1]:.4g} s, before {self.stop_at:.4g} s")
        return time, output

    def offset(self, periods=WINDOW_PERIODS):
        return window_mean(*self.record(), periods)


def code_bits(code):
    """The five trim bits of a signed code, sign bit first, as trim4 to trim0 carry them."""
    sign, magnitude = trim_bits(code)
    return [sign] + [(magnitude >> bit) & 1 for bit in (3, 2, 1, 0)]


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


def write_deck(folder, header, netlist, kind):
    name, codes, saved = kind
    path = (Path(folder) / name).resolve()
    path.write_text(DECK.format(header=header, netlist=netlist, root=ROOT, codes=codes, saved=saved))
    return path


def span(circuit, zero):
    """Output shift at full code of either sign from the offset at code 0."""
    up = circuit.fitted_step(SPAN_CODE) - zero
    down = circuit.fitted_step(-SPAN_CODE) - zero
    return up, down


def part(job, circuit=None):
    """One part of the sample: on the register's deck in a process of its own, or on the ideal sources' deck
    in the bench's process (circuit given); returns its readings."""
    circuit = circuit or Filter(job["deck"], register=True)
    if job["part"] == "span":
        zero = circuit.start(job["temperature"], job["supply"], job["references"])
        progress(f"code +0: {zero * 1e3:+.3f} mV")
        up, down = span(circuit, zero)
        return {"up": up, "down": down}

    if job["part"] == "search":
        untrimmed = circuit.start(TRIM_TEMPERATURE, TRIM_SUPPLY, job["references"])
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
        held = circuit.step(code) if last_code != code else last_offset
        up, down = span(circuit, untrimmed)
        return {"untrimmed": untrimmed, "code": code, "held": held, "up": up, "down": down}

    # an end of temperature: storage offers the chosen code, which the register loads after its reset
    code = job["code"]
    low = circuit.start(job["temperature"], LOW_SUPPLY, job["references"], stored=code, settle=END_SETTLE)
    low_code = circuit.held_code()
    high = circuit.move_supply(HIGH_SUPPLY)
    return {"low": low, "high": high, "codes": [low_code, circuit.held_code()]}


def run_part(folder, job):
    """Run one part on the register's deck in its own process, in the run folder, where d_cosim finds the
    register."""
    done = subprocess.run([sys.executable, "-m", "filtertools.trim_bench", "--part", json.dumps(job)],
                          cwd=folder, stdout=subprocess.PIPE, text=True, check=False,
                          env={**os.environ, "PYTHONPATH": str(ROOT)})
    lines = [line for line in done.stdout.splitlines() if line.startswith("part: ")]
    if done.returncode != 0 or len(lines) != 1:
        raise SpiceError(f"the {job['part']} part ended with status {done.returncode} and "
                         f"{len(lines)} result lines")
    return json.loads(lines[0][len("part: "):])


def compile_register(folder):
    rtl = ROOT / "rtl" / "trim_reg.sv"
    try:
        subprocess.run(["iverilog", "-g2012", "-o", str(Path(folder) / VVP), str(rtl)], check=True)
    except (OSError, subprocess.CalledProcessError) as error:
        raise SpiceError(f"cannot build the trim register with iverilog: {error}") from None


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--span", action="store_true", help="measure the trim span at the corner instead of trimming")
    parser.add_argument("--register", action="store_true",
                        help="drive the DAC through the trim register in Icarus, one ngspice process a part")
    parser.add_argument("--part", help=argparse.SUPPRESS)
    arguments = parser.parse_args(argv)
    if arguments.part:
        try:
            print("part: " + json.dumps(part(json.loads(arguments.part))))
        except SpiceError as error:
            sys.exit(f"trim: {error}")
        return

    try:
        folder = os.environ["SIGNOFF_DIR"]
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        temperature = float(os.environ["SIGNOFF_TEMP"])
        supply = float(os.environ["SIGNOFF_VDD"])
    except KeyError as missing:
        sys.exit(f"trim: {missing} is not set; run this bench through signoff")

    try:
        # quiescent starts from the deck with ideal code sources, in this process; without --register the
        # whole sample runs there too
        ideal = Filter(write_deck(folder, header, netlist, IDEAL), register=False)
        if arguments.register:
            compile_register(folder)
            deck = str(write_deck(folder, header, netlist, REGISTER))

            def run(job):
                return run_part(folder, {**job, "deck": deck})
        else:
            def run(job):
                return part(job, ideal)

        if arguments.span:
            found = run({"part": "span", "temperature": temperature, "supply": supply,
                         "references": ideal.quiescent(temperature, supply)})
            print(f"span_positive_mv = {found['up'] * 1e3:.4f}")
            print(f"span_negative_mv = {found['down'] * 1e3:.4f}")
            return

        search = run({"part": "search", "references": ideal.quiescent(TRIM_TEMPERATURE, TRIM_SUPPLY)})
        code = search["code"]
        held = [(TRIM_TEMPERATURE, TRIM_SUPPLY, code, search["held"])]
        for end in END_TEMPERATURES:
            found = run({"part": "end", "temperature": end, "code": code,
                         "references": ideal.quiescent(end, LOW_SUPPLY)})
            held.append((end, LOW_SUPPLY, found["codes"][0], found["low"]))
            held.append((end, HIGH_SUPPLY, found["codes"][1], found["high"]))
    except SpiceError as error:
        sys.exit(f"trim: {error}")

    print(f"offset_untrimmed_mv = {search['untrimmed'] * 1e3:.4f}")
    for end_temperature, end_supply, held_code, offset in held:
        progress(f"code {held_code:+d} held at {end_temperature:g} C and {end_supply:g} V: {offset * 1e3:+.3f} mV")
        print(f"held_code = {held_code}")
        print(f"offset_trimmed_mv = {offset * 1e3:.4f}")
    print(f"code = {code}")
    up, down = search["up"], search["down"]
    print(f"span_positive_mv = {up * 1e3:.4f}")
    print(f"span_negative_mv = {down * 1e3:.4f}")

    # mean step over the whole span
    print(f"step_mv = {(up - down) / (2 * SPAN_CODE) * 1e3:.4f}")


if __name__ == "__main__":
    main()
