"""In-band output noise estimate"""

import argparse
import datetime
import json
import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from filtertools.capacitors import ANTIALIAS_HZ, FILES, FS, build_network, normalized, written_values
from filtertools.charge_model import phase_map, response

ROOT = Path(__file__).resolve().parent.parent
OTA_DECK = ROOT / "benches" / "blocks" / "ota_noise.sp"
ANTIALIAS_DECK = ROOT / "benches" / "blocks" / "antialias_noise.sp"
RUNS = ROOT / "build" / "noise"
REPORT = ROOT / "doc" / "noise.md"
SPICE_INIT = "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n"

BOLTZMANN = 1.380649e-23
TEMPERATURE_C = 27.0
BAND_HZ = 500e3
FULL_SCALE_VPP = 0.8

# loads of every OTA output besides the section capacitors, fF a side
WIRE_FF = 15.0
CMFB_FF = 150.0
ADC_FF = 1000.0

# spectrum of the .noise runs
LOWEST_HZ = 1e3
GAIN_REFERENCE_HZ = 1e6
IMAGES = 40


class NoiseError(RuntimeError):
    """A run that failed, or an output that can't be read."""


def progress(message):
    print(f"noise: {message}", file=sys.stderr, flush=True)


def kelvin(celsius=TEMPERATURE_C):
    return celsius + 273.15


def ktc_variance(capacitance, celsius=TEMPERATURE_C):
    """Voltage variance that a capacitor holds when its switch opens, V^2."""
    return BOLTZMANN * kelvin(celsius) / capacitance


def integrate(values, frequencies):
    values, frequencies = np.asarray(values), np.asarray(frequencies)
    return float(np.sum((values[1:] + values[:-1]) * np.diff(frequencies)) / 2)


def folded_in_band(variance, transfer_squared, frequencies, fs=FS):
    """Output power in the band from a white sample sequence of the given variance.

    The samples are independent, so their power spreads evenly over 0 to fs/2, and the band
    keeps its share through the squared transfer given over the band.
    """
    return variance * integrate(transfer_squared, frequencies) / (fs / 2)


# drawn capacitors and the model built from them

def drawn_capacitors():
    """Capacitances of one half in F, as the section netlists draw them."""
    farads = {}
    for prefix in FILES:
        for name, value in written_values(prefix).items():
            farads[name] = value * 1e-15
    return farads


def drawn_network(farads):
    network = build_network(values={name: value * 1e15 for name, value in farads.items()})
    return network, normalized(network)


def _strip(node):
    return node[1:] if node.startswith("-") else node


def loop_capacitors(network, farads):
    """Feedback, input and load capacitance of one half for every OTA in each phase, in F."""
    loops = {}
    for name in network.names():
        for phase in (1, 2):
            feedback = farads[network.integrating_names[name]]
            inputs, load = 0.0, (WIRE_FF + CMFB_FF) * 1e-15
            if name == network.output:
                load += ADC_FF * 1e-15
            for capacitor in network.capacitors:
                left, right = capacitor.left[phase - 1], capacitor.right[phase - 1]
                value = farads[capacitor.name]
                if right == "vg:" + name:
                    if _strip(left) == name:
                        feedback += value
                    else:
                        inputs += value
                elif _strip(left) == name:
                    load += value
            loops[(name, phase)] = (feedback, inputs, load)
    return loops


# transfers of a charge or a voltage put in at the end of one phase

def _maps(model):
    maps = {}
    for phase in (1, 2):
        state, _, _, charge = phase_map(model, phase, with_inverse=True)
        maps[phase] = (state, charge)
    return maps


def injection_transfer(model, phase, now, after, frequencies):
    """Output at the end of phase 1 per unit of a source sampled at the end of the given phase.

    now is the charge that the source puts into each virtual ground in its own phase, after the
    charge that it puts in during the phase that follows, both in units of the integrating capacitor.
    """
    maps = _maps(model)
    state1, charge1 = maps[1]
    state2, charge2 = maps[2]
    index = model.names().index(model.output)
    identity = np.eye(state1.shape[0])
    loop = state1 @ state2
    gains = []
    for frequency in np.atleast_1d(frequencies):
        z = np.exp(2j * np.pi * frequency / FS)
        if phase == 1:
            drive = state1 @ charge2 @ after + z * charge1 @ now
        else:
            drive = state1 @ charge2 @ now + charge1 @ after
        gains.append(np.linalg.solve(z * identity - loop, drive)[index])
    return np.array(gains)


def ota_vectors(model, name, phase):
    """Charges of a unit voltage at an OTA's input in one phase, now and in the next phase."""
    names = model.names()
    count = len(names)
    following = 2 if phase == 1 else 1
    now, after = np.zeros(count), np.zeros(count)
    row = names.index(name)
    integrating = [(1.0, (name, name), ("vg:" + name,) * 2)]
    for value, left, right in [(c.value, c.left, c.right) for c in model.capacitors] + integrating:
        if right[phase - 1] != "vg:" + name:
            continue
        now[row] -= value
        later = right[following - 1]
        if later.startswith("vg:"):
            after[names.index(later[3:])] += value
    return now, after


def capacitor_vectors(model, capacitor, phase):
    """Charges of a unit charge left on a capacitor at the end of one phase, now and next."""
    names = model.names()
    count = len(names)
    following = 2 if phase == 1 else 1
    now, after = np.zeros(count), np.zeros(count)
    if capacitor.right[phase - 1].startswith("vg:"):
        now[names.index(capacitor.right[phase - 1][3:])] -= 1.0
    if capacitor.right[following - 1].startswith("vg:"):
        after[names.index(capacitor.right[following - 1][3:])] += 1.0
    return now, after


def band_grid(points=401):
    return np.linspace(0.0, BAND_HZ, points)


def ktc_powers(network, model, farads, celsius=TEMPERATURE_C):
    """In-band output power of the kT/C of every switched capacitor, both phases and both halves."""
    frequencies = band_grid()
    powers = {}
    for capacitor in model.capacitors:
        if capacitor.kind == "unswitched":
            continue
        value = farads[capacitor.name]
        integrating = farads[network.integrating_names[capacitor.integrator]]
        # both halves sample their own kT/C, so the differential charge has twice the variance
        variance = 2 * BOLTZMANN * kelvin(celsius) * value / integrating ** 2
        total = 0.0
        for phase in (1, 2):
            now, after = capacitor_vectors(model, capacitor, phase)
            gain = injection_transfer(model, phase, now, after, frequencies)
            total += folded_in_band(variance, np.abs(gain) ** 2, frequencies)
        powers[capacitor.name] = total
    return powers


# ngspice runs

def model_library():
    if "PDK_ROOT" not in os.environ:
        raise NoiseError("PDK_ROOT is not set")
    library = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    if not library.is_file():
        raise NoiseError(f"no model library at {library}")
    return library


def header(parameters, blocks, celsius=TEMPERATURE_C, supply=1.8):
    lines = ["* tt", f".lib {model_library()} tt", f".temp {celsius:g}", f".param vdd={supply}"]
    lines += [f".param {name}={value:.6g}" for name, value in parameters.items()]
    lines += [f".include {ROOT / 'spice' / block}" for block in blocks]
    return "\n".join(lines) + "\n"


def run_deck(folder, deck, header_text):
    """One batch run in its own folder; returns its output and the CPU seconds that it took."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICE_INIT)
    (folder / "header.spice").write_text(header_text)
    (folder / deck.name).write_text(deck.read_text())
    with (folder / "run.log").open("w") as log_file:
        process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=folder, stdout=log_file,
                                   stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    log = (folder / "run.log").read_text()
    fatal = re.search(r"(?im)^\s*error\b|timestep too small|singular matrix|could not find", log)
    if process.returncode != 0 or fatal:
        raise NoiseError(f"ngspice failed in {folder}; see {folder / 'run.log'}")
    return log, usage.ru_utime + usage.ru_stime


def device_totals(log, source="run.log"):
    """Every device's integrated output noise from the noise summary; none may be negative or not a number."""
    totals = {}
    for name, text in re.findall(r"^onoise_total(\S*)\s*=\s*(\S+)\s*$", log, re.M):
        try:
            value = float(text)
        except ValueError:
            raise NoiseError(f"{source}: unreadable noise total {name} = {text}") from None
        if not math.isfinite(value) or value < 0:
            raise NoiseError(f"{source}: noise total {name or 'of the output'} reads {text}")
        totals[name.lstrip("._") or "total"] = value
    if "total" not in totals:
        raise NoiseError(f"{source}: no onoise_total")
    return totals


def read_spectrum(path):
    """Frequency, output density and input-referred density (V/sqrt(Hz)) that ngspice's wrdata wrote."""
    path = Path(path)
    if not path.is_file():
        raise NoiseError(f"{path}: no noise spectrum")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise NoiseError(f"{path}:{number}: not a number in '{line.strip()}'") from None
        if len(values) != 4 or values[0] != values[2]:
            raise NoiseError(f"{path}:{number}: expected frequency, output, frequency, input")
        rows.append(values)
    if len(rows) < 20:
        raise NoiseError(f"{path}: {len(rows)} points, too few for a spectrum")
    data = np.array(rows)
    frequencies, output, inputs = data[:, 0], data[:, 1], data[:, 3]
    if not np.all(np.isfinite(data)) or np.any(output <= 0) or np.any(inputs <= 0):
        raise NoiseError(f"{path}: a density that is not positive or not a number")
    if np.any(np.diff(frequencies) <= 0):
        raise NoiseError(f"{path}: frequencies do not rise")
    return frequencies, output, inputs


def closed_loop(frequencies, output, inputs, band=BAND_HZ):
    """Figures of one closed loop from its .noise spectrum.

    The wideband variance is the output noise above the band over the loop's noise gain squared, so it
    is the input-referred noise that each sample holds. The noise in the band stays as a density.
    """
    gain = output / inputs
    reference = float(np.interp(math.log(GAIN_REFERENCE_HZ), np.log(frequencies), gain))
    below = np.nonzero(gain < reference / math.sqrt(2))[0]
    below = below[frequencies[below] > GAIN_REFERENCE_HZ]
    if not len(below):
        raise NoiseError("the loop gain does not fall within the spectrum")
    k = below[0]
    bandwidth = float(np.interp(reference / math.sqrt(2), [gain[k], gain[k - 1]], [frequencies[k], frequencies[k - 1]]))
    if frequencies[0] > band or frequencies[-1] < 20 * bandwidth:
        raise NoiseError("the spectrum does not cover the band and twenty loop bandwidths")
    above = frequencies >= band
    wideband = integrate(output[above] ** 2, frequencies[above]) / reference ** 2
    white = float(np.interp(math.log(FS), np.log(frequencies), inputs))
    return {"noise_gain": reference, "bandwidth_hz": bandwidth, "wideband_variance": wideband,
            "density_at_fs": white, "frequencies": frequencies, "input_density": inputs}


def in_band_density(loop, frequencies):
    """Input-referred power density over the band grid, zero below the lowest simulated frequency."""
    logs = np.log(np.maximum(frequencies, LOWEST_HZ))
    density = np.exp(np.interp(logs, np.log(loop["frequencies"]), np.log(loop["input_density"] ** 2)))
    return np.where(frequencies >= LOWEST_HZ, density, 0.0)


def ota_runs(loops, jobs=2):
    def one(key):
        name, phase = key
        feedback, inputs, load = loops[key]
        folder = RUNS / f"ota_{name}_phase{phase}"
        text = header({"cf": feedback, "cin": inputs, "cload": load}, ["bias.spice", "vcm_ref.spice", "ota.spice"])
        log, seconds = run_deck(folder, OTA_DECK, text)
        totals = device_totals(log, folder / "run.log")
        loop = closed_loop(*read_spectrum(folder / "ota_noise.txt"))
        loop["devices"] = len(totals) - 1
        loop["cpu_s"] = seconds
        progress(f"{name} phase {phase}: {loop['density_at_fs'] * 1e9:.2f} nV/rtHz at 10 MHz, noise gain"
                 f" {loop['noise_gain']:.3f}, loop bandwidth {loop['bandwidth_hz'] / 1e6:.1f} MHz")
        return key, loop

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        return dict(pool.map(one, sorted(loops)))


def ota_powers(model, loops):
    """In-band output power of each OTA, with the parts that make it up.

    folded is the wideband noise sampled in each phase, direct the noise below the band edge, which is
    the same in both phases and so goes through both transfers at once, and white_alone what the white
    floor would give over the band if it were neither sampled nor folded.
    """
    frequencies = band_grid()
    parts = {}
    for name in model.names():
        folded = 0.0
        held = np.zeros(len(frequencies), complex)
        for phase in (1, 2):
            now, after = ota_vectors(model, name, phase)
            gain = injection_transfer(model, phase, now, after, frequencies)
            folded += folded_in_band(loops[(name, phase)]["wideband_variance"], np.abs(gain) ** 2, frequencies)
            held += gain
        direct = integrate(in_band_density(loops[(name, 1)], frequencies) * np.abs(held) ** 2, frequencies)
        white = loops[(name, 1)]["density_at_fs"] ** 2
        parts[name] = {"power": folded + direct, "folded": folded, "direct": direct,
                       "white_alone": white * integrate(np.abs(held) ** 2, frequencies)}
    return parts


def passband_gain(network):
    """Root-mean-square gain of the filter over the band, anti-alias RC included."""
    frequencies = band_grid(201)
    at1, _ = response(normalized(network), frequencies, FS, input_filter=lambda f: 1 / (1 + 1j * f / ANTIALIAS_HZ))
    gain = np.abs(at1[:, network.names().index(network.output)]) ** 2
    return math.sqrt(integrate(gain, frequencies) / BAND_HZ)


def antialias_run():
    folder = RUNS / "antialias"
    log, seconds = run_deck(folder, ANTIALIAS_DECK, header({}, ["antialias.spice"]))
    totals = device_totals(log, folder / "run.log")
    found = re.search(r"^resistance\s*=\s*(\S+)", log, re.M)
    if not found:
        raise NoiseError(f"{folder / 'run.log'}: no resistance")
    resistance = float(found[1])
    frequencies, output, _ = read_spectrum(folder / "antialias_noise.txt")
    low = float(output[0])
    expected = math.sqrt(2 * 4 * BOLTZMANN * kelvin() * resistance)
    progress(f"antialias: {resistance:.1f} ohm a side, {low * 1e9:.3f} nV/rtHz at {frequencies[0]:.0f} Hz,"
             f" 8kTR gives {expected * 1e9:.3f}")
    return {"resistance": resistance, "simulated": low, "expected": expected, "at_hz": float(frequencies[0]),
            "devices": len(totals) - 1, "cpu_s": seconds}


def antialias_power(network, resistance, celsius=TEMPERATURE_C):
    """In-band output power of both series resistors through the RC, with every image that folds into the band."""
    density = 2 * 4 * BOLTZMANN * kelvin(celsius) * resistance
    offsets = band_grid(201)
    total = 0.0
    for image in range(IMAGES + 1):
        for sign in ((1,) if image == 0 else (1, -1)):
            frequencies = image * FS + sign * offsets
            at1, _ = response(normalized(network), frequencies, FS,
                              input_filter=lambda f: 1 / (1 + 1j * f / ANTIALIAS_HZ))
            gain = at1[:, network.names().index(network.output)]
            total += density * integrate(np.abs(gain) ** 2, offsets)
    return total


# report

def commit():
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True,
                              check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                               capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        raise NoiseError("cannot read the commit") from None
    return head + (" with uncommitted changes" if dirty else "")


def uv(power):
    return math.sqrt(power) * 1e6


def write_report(result, path=REPORT):
    total = result["total_v"]
    referred = total / result["gain"]
    full_scale = FULL_SCALE_VPP / (2 * math.sqrt(2))
    order = result["order"]
    runs = [loop["cpu_s"] for loop in result["loops"].values()] + [result["antialias"]["cpu_s"]]
    devices = sum(loop["devices"] for loop in result["loops"].values())
    lines = [
        "# In-band output noise",
        "",
        f"Generated by `make noise` (python3 -m filtertools.noise) from commit {result['commit']}, run on"
        f" {result['date']}. Do not edit by hand.",
        "",
        "The figures are an estimate from ngspice's .noise and kT/C, not a noise simulation of the clocked",
        "filter, because ngspice has no periodic noise analysis and its devices are silent in transient.",
        "Every run is at tt (1.8 V, 27 C) on the schematics without mismatch, and no other corner was run.",
        "",
        "## Result",
        "",
        f"The in-band output noise (0 to 500 kHz) is {total * 1e6:.0f} uV rms differential. The rms gain of the",
        f"filter over the band is {result['gain']:.3f}, so the noise referred to the input is"
        f" {referred * 1e6:.0f} uV rms. Against the",
        f"0.8 Vpp differential full scale ({full_scale * 1e3:.1f} mV rms) this allows an SNR of"
        f" {20 * math.log10(full_scale / referred):.1f} dB.",
        "",
        "| Source | uV rms at the output |",
        "|---|---|",
    ]
    for name, power in result["contributions"].items():
        lines.append(f"| {name} | {uv(power):.0f} |")
    lines += [
        f"| total | {total * 1e6:.0f} |",
        "",
        "## Method",
        "",
        "Each OTA is simulated with its own bias block in a capacitive loop that has the feedback, input and",
        "load capacitance of its section in each phase (benches/blocks/ota_noise.sp). The input-referred",
        "noise above 500 kHz is integrated over the loop's bandwidth and taken as one independent sample at",
        "the end of each phase, so its power spreads evenly over 0 to 5 MHz. The noise below 500 kHz, mostly",
        "flicker noise, is the same in both phases and is kept as a density from 1 kHz up. Noise below",
        "1 kHz is not counted.",
        "",
        "The kT/C of every switched capacitor is taken at the end of both phases in both halves. Each source",
        "is referred to the output, sampled at the end of phase 1, by the charge model of the drawn",
        "capacitors over 0 to 500 kHz. The anti-alias resistors are referred through the 3.9 MHz RC and the",
        "charge model, with every image up to 400 MHz that folds into the band.",
        "",
        "The loads of each OTA are the section's capacitors, 15 fF of wire, 150 fF for the CMFB and, on the",
        "output OTA, the ADC's 1 pF. Switch resistance, the trim DAC's current noise and the bias lines'",
        "noise, which reaches all five OTAs alike, are not modelled. The CMFB's capacitors act on the common",
        "mode only and are left out.",
        "",
        "| OTA | Phase | Feedback fF | Input fF | Load fF | Noise gain | Loop bandwidth MHz | Input noise at 10 MHz nV/rtHz | Sampled noise uV rms |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    for name in order:
        for phase in (1, 2):
            loop = result["loops"][(name, phase)]
            feedback, inputs, load = result["loop_capacitors"][(name, phase)]
            lines.append(f"| {name} | {phase} | {feedback * 1e15:.0f} | {inputs * 1e15:.0f} | {load * 1e15:.0f}"
                         f" | {loop['noise_gain']:.3f} | {loop['bandwidth_hz'] / 1e6:.0f}"
                         f" | {loop['density_at_fs'] * 1e9:.2f} | {uv(loop['wideband_variance']):.0f} |")
    lines += [
        "",
        "The table below splits each OTA's share. The last column compares the folded wideband part with",
        "what the white floor would give if it were integrated over 0 to 500 kHz alone, which is how far",
        "that shortcut would read low.",
        "",
        "| OTA | Folded uV rms | Below 500 kHz uV rms | Shortcut low by dB |",
        "|---|---|---|---|",
    ]
    for name in order:
        part = result["ota_parts"][name]
        lines.append(f"| {name} | {uv(part['folded']):.0f} | {uv(part['direct']):.0f}"
                     f" | {10 * math.log10(part['folded'] / part['white_alone']):.1f} |")
    aa = result["antialias"]
    silent = abs(aa["simulated"] / aa["expected"] - 1) > 0.05
    lines += [
        "",
        "## Anti-alias resistors",
        "",
        f"The anti-alias RC was run alone (benches/blocks/antialias_noise.sp). Each res_high_po resistor measures",
        f"{aa['resistance']:.1f} ohm, and the differential output density at {aa['at_hz']:.0f} Hz is"
        f" {aa['simulated'] * 1e9:.3f} nV/rtHz against",
        f"{aa['expected'] * 1e9:.3f} nV/rtHz from 4kTR of both resistors.",
    ]
    if silent:
        lines.append("The resistors do not make their thermal noise in .noise, so it is added by hand from 4kTR"
                     " of the measured resistance.")
    else:
        lines.append("The resistors make their thermal noise in .noise, and the estimate uses 4kTR of the measured"
                     " resistance.")
    lines += [
        "",
        "## Runs",
        "",
        f"The estimate took {len(runs)} ngspice runs, one thread each, two at a time, of"
        f" {min(runs):.1f} to {max(runs):.1f} CPU seconds each.",
        f"None of the {devices + aa['devices']} device noise terms in their summaries reads negative or"
        " undefined, which the script checks. You can repeat the estimate with `make noise`, which takes about a"
        " minute on two cores.",
        "",
    ]
    Path(path).write_text("\n".join(lines))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--jobs", type=int, choices=(1, 2), default=2, help="ngspice runs at a time")
    parser.add_argument("--report", default=str(REPORT), help="markdown report to write")
    arguments = parser.parse_args(argv)

    try:
        # capacitors and loops
        farads = drawn_capacitors()
        network, model = drawn_network(farads)
        loops = loop_capacitors(network, farads)
        progress(f"{len(loops)} OTA loops from the drawn capacitors")

        # simulations
        simulated = ota_runs(loops, arguments.jobs)
        antialias = antialias_run()
        if abs(antialias["simulated"] / antialias["expected"] - 1) > 0.05:
            progress("antialias: resistors do not match 4kTR; their noise is added from 4kTR")

        # powers at the output
        contributions = {}
        parts = ota_powers(model, simulated)
        for name, part in parts.items():
            contributions[f"OTA {name}"] = part["power"]
        for name, power in ktc_powers(network, model, farads).items():
            contributions[f"kT/C {name}"] = power
        contributions["anti-alias resistors"] = antialias_power(network, antialias["resistance"])
        total = math.sqrt(sum(contributions.values()))
        result = {
            "commit": commit(),
            "date": datetime.date.today().isoformat(),
            "order": network.names(),
            "loops": simulated,
            "loop_capacitors": loops,
            "contributions": contributions,
            "total_v": total,
            "gain": passband_gain(network),
            "ota_parts": parts,
            "antialias": antialias,
        }
    except (OSError, ValueError, NoiseError) as problem:
        sys.exit(f"noise: {problem}")

    # outputs
    RUNS.mkdir(parents=True, exist_ok=True)
    summary = {"total_rms_v": total, "input_referred_rms_v": total / result["gain"], "band_hz": BAND_HZ,
               "corner": "tt", "commit": result["commit"],
               "contributions_rms_v": {name: math.sqrt(power) for name, power in contributions.items()},
               "run_cpu_s": {f"{name} phase {phase}": loop["cpu_s"] for (name, phase), loop in simulated.items()}
               | {"antialias": antialias["cpu_s"]}}
    (RUNS / "noise.json").write_text(json.dumps(summary, indent=2) + "\n")
    write_report(result, arguments.report)
    for name, power in contributions.items():
        print(f"{name:24s} {uv(power):8.1f} uV rms")
    print(f"{'total':24s} {total * 1e6:8.1f} uV rms")
    progress(f"wrote {arguments.report} and {RUNS / 'noise.json'}")


if __name__ == "__main__":
    main()
