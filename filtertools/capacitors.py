"""Capacitor ratios, scaling and unit arrays of the cascade."""

import argparse
import math
import re
import sys
from pathlib import Path

import numpy as np

from filtertools.charge_model import Capacitor, Integrator, Network, response, dc_offsets

FS = 10e6
UNIT_FF = 50.0
UNIT_SIDE_UM = 4.85
MIM_FF_PER_UM2 = 2.0
MIM_EDGE_UM = {"low": 0.055, "nominal": 0.15, "high": 0.245}
MIM_AREA_FF = {"low": 1.78, "nominal": 2.0, "high": 2.23}

# sections of the elliptic prototype, in cascade order
POLE_SECTION1 = 0.8436
HIGH_Q = {"a1": -1.7418, "b1": -1.8327, "b0": 0.9365}
LOW_Q = {"a1": -1.4533, "b1": -1.7382, "b0": 0.7967}

# passband centring, written beside the capacitors in the netlists
SECTION1_GAIN_DB = 0.10
HIGH_Q_BOOST = 0.012

ANTIALIAS_HZ = 3.9e6
DR_BAND_HZ = 5e6
ROOT = Path(__file__).resolve().parent.parent


def boost_q(b1, b0, factor):
    """Raise the Q of a pole pair by factor, keeping its frequency, through the bilinear map."""
    roots = np.roots([1.0, b1, b0])
    s = 2 * FS * (roots - 1) / (roots + 1)
    omega = abs(s[0])
    quality = omega / (-2 * s[0].real)
    s_new = omega * (-1 / (2 * quality * factor) + 1j * math.sqrt(1 - 1 / (2 * quality * factor) ** 2))
    z_new = (1 + s_new / (2 * FS)) / (1 - s_new / (2 * FS))
    return -2 * z_new.real, abs(z_new) ** 2


def pole_q(b1, b0):
    roots = np.roots([1.0, b1, b0])
    s = 2 * FS * (roots - 1) / (roots + 1)
    return abs(s[0]) / (2 * math.pi), abs(s[0]) / (-2 * s[0].real)


def ideal_sections(section1_gain=1.0, q_boost=1.0):
    """Target H(z) of each section as (numerator, denominator) in powers of z, unity DC gain."""
    k = section1_gain * (1 - POLE_SECTION1) / 2
    first = (np.array([k, k]), np.array([1.0, -POLE_SECTION1]))
    sections = [first]
    for coefficients, factor in ((HIGH_Q, q_boost), (LOW_Q, 1.0)):
        b1, b0 = boost_q(coefficients["b1"], coefficients["b0"], factor)
        numerator = np.array([1.0, coefficients["a1"], 1.0])
        denominator = np.array([1.0, b1, b0])
        numerator = numerator * np.polyval(denominator, 1) / np.polyval(numerator, 1)
        sections.append((numerator, denominator))
    return sections


def ideal_response(frequencies, section1_gain=1.0, q_boost=1.0):
    z = np.exp(2j * np.pi * np.asarray(frequencies) / FS)
    total = np.ones_like(z)
    for numerator, denominator in ideal_sections(section1_gain, q_boost):
        total = total * np.polyval(numerator, z) / np.polyval(denominator, z)
    return total


def antialias(frequency, corner=ANTIALIAS_HZ):
    return 1 / (1 + 1j * frequency / corner)


def biquad_ratios(coefficients, q_factor=1.0):
    """K values of a biquad with integrating capacitors of 1.

    Both biquads realize (1 + D) z^2 + (K4 K5 - D - 2) z + 1 over
    K3 z^2 + (K1 K5 - 2 K3) z + K3, with D = K6 in the low-Q section and
    D = K5 K6 in the high-Q one, where the damping capacitor is unswitched
    and feeds the first integrator.
    """
    b1, b0 = boost_q(coefficients["b1"], coefficients["b0"], q_factor)
    damping = 1 / b0 - 1
    k4k5 = (1 + b0 + b1) / b0
    k4 = k5 = math.sqrt(k4k5)
    k1 = k4
    k3 = k4k5 / (coefficients["a1"] + 2)
    return {"K1": k1, "K3": k3, "K4": k4, "K5": k5, "D": damping}


def section1_ratios(gain=1.0):
    c3 = 1 / POLE_SECTION1 - 1
    c1 = gain * c3 / 2
    return {"CA": 1.0, "C1": c1, "C2": 2 * c1, "C3": c3}


def branches(network, values):
    """Adders of the three capacitor kinds to a network, values mapping names to ratios."""
    add = network.capacitors.append

    def unswitched(name, source, target):
        add(Capacitor(name, values[name], (source, source), ("vg:" + target,) * 2, target, "unswitched"))

    def inverting(name, source, target, phase):
        left = (source, "gnd") if phase == 1 else ("gnd", source)
        right = ("vg:" + target, "gnd") if phase == 1 else ("gnd", "vg:" + target)
        add(Capacitor(name, values[name], left, right, target, "delay-free"))

    def delayed(name, source, target, phase):
        # samples in the other phase, gives its charge in this one
        left = ("gnd", source) if phase == 1 else (source, "gnd")
        right = ("vg:" + target, "gnd") if phase == 1 else ("gnd", "vg:" + target)
        add(Capacitor(name, values[name], left, right, target, "delayed"))

    return unswitched, inverting, delayed


def build_network(values=None, section1_gain_db=None, high_q_boost=None):
    """The cascade with one OTA an integrator; values maps capacitor names to ratios."""
    section1_gain_db = SECTION1_GAIN_DB if section1_gain_db is None else section1_gain_db
    high_q_boost = HIGH_Q_BOOST if high_q_boost is None else high_q_boost
    s1 = section1_ratios(10 ** (section1_gain_db / 20))
    hq = biquad_ratios(HIGH_Q, 1 + high_q_boost)
    lq = biquad_ratios(LOW_Q)
    v = {
        "s1_c1": s1["C1"], "s1_c2": s1["C2"], "s1_c3": s1["C3"], "s1_ca": 1.0,
        "hq_k1": hq["K1"], "hq_k4": hq["K4"], "hq_k6": hq["D"] / hq["K5"], "hq_ca": 1.0,
        "hq_k5": hq["K5"], "hq_k3": hq["K3"], "hq_cb": 1.0,
        "lq_k1": lq["K1"], "lq_k4": lq["K4"], "lq_ca": 1.0,
        "lq_k5": lq["K5"], "lq_k3": lq["K3"], "lq_k6": lq["D"], "lq_cb": 1.0,
    }
    if values:
        v.update(values)

    integrators = [
        Integrator("s1", 1, "section1"),
        Integrator("hq1", 2, "biquad_hq"),
        Integrator("hq2", 1, "biquad_hq"),
        Integrator("lq1", 2, "biquad_lq"),
        Integrator("lq2", 1, "biquad_lq"),
    ]
    network = Network(integrators, output="lq2")
    unswitched, inverting, delayed = branches(network, v)

    # section1: C2 cross-coupled, C3 damping
    unswitched("s1_c1", "in", "s1")
    inverting("s1_c2", "-in", "s1", 1)
    inverting("s1_c3", "s1", "s1", 1)

    # biquad_hq: inputs cross-coupled, damping K6 unswitched into the first integrator
    delayed("hq_k1", "-s1", "hq1", 2)
    delayed("hq_k4", "hq2", "hq1", 2)
    unswitched("hq_k6", "-hq2", "hq1")
    inverting("hq_k5", "hq1", "hq2", 1)
    unswitched("hq_k3", "-s1", "hq2")

    # biquad_lq
    delayed("lq_k1", "-hq2", "lq1", 2)
    delayed("lq_k4", "lq2", "lq1", 2)
    inverting("lq_k5", "lq1", "lq2", 1)
    inverting("lq_k6", "lq2", "lq2", 1)
    unswitched("lq_k3", "-hq2", "lq2")

    integrating = {"s1": "s1_ca", "hq1": "hq_ca", "hq2": "hq_cb", "lq1": "lq_ca", "lq2": "lq_cb"}
    network.integrating = {name: v[cap] for name, cap in integrating.items()}
    network.integrating_names = integrating
    network.values = v
    return network


def normalized(network):
    """The network with every capacitor divided by its integrating capacitor, as the model wants."""
    scaled = []
    for capacitor in network.capacitors:
        integrating = network.integrating[capacitor.integrator]
        scaled.append(Capacitor(capacitor.name, capacitor.value / integrating, capacitor.left,
                                capacitor.right, capacitor.integrator, capacitor.kind))
    copy = Network(network.integrators, scaled, network.output)
    return copy


def swings(network, band=DR_BAND_HZ, points=600):
    frequencies = np.linspace(band / points, band, points)
    at1, at2 = response(normalized(network), frequencies, FS)
    peaks = np.maximum(np.abs(at1).max(axis=0), np.abs(at2).max(axis=0))
    return dict(zip(network.names(), peaks))


def dynamic_range_scale(network, rounds=4):
    """Scale each OTA output to the output's peak: its input branches by k, its loads by 1/k."""
    values = dict(network.values)
    for _ in range(rounds):
        network = build_network(values)
        peaks = swings(network)
        target = peaks[network.output]
        for integrator in network.names():
            if integrator == network.output:
                continue
            k = target / peaks[integrator]
            for capacitor in network.capacitors:
                source = next(node for node in capacitor.left if node != "gnd").lstrip("-")
                feeds = capacitor.integrator == integrator
                driven = source == integrator
                if feeds and not driven:
                    values[capacitor.name] *= k
                elif driven and not feeds:
                    values[capacitor.name] /= k
    return build_network(values)


def area_scale(network, smallest_ff=UNIT_FF):
    """Capacitances in fF: each OTA's group (its inputs and integrating capacitor) scaled to a smallest of 50 fF."""
    values = dict(network.values)
    farads = {}
    for integrator in network.names():
        group = [c.name for c in network.capacitors if c.integrator == integrator]
        group.append(network.integrating_names[integrator])
        scale = smallest_ff / min(values[name] for name in group)
        for name in group:
            farads[name] = values[name] * scale
    return farads


def unit_split(value_ff):
    """Whole units plus one rectangle of 1 to 2 units with the unit's perimeter-to-area ratio."""
    ratio = value_ff / UNIT_FF
    if ratio < 1 - 1e-9:
        raise ValueError(f"{value_ff:.2f} fF is below one unit")
    whole = int(math.floor(ratio + 1e-9))
    rest = ratio - whole
    if rest < 1e-6:
        return whole, None
    # fold one whole unit into the rectangle so that it lies between 1 and 2 units
    whole -= 1
    area_ratio = 1 + rest
    side = UNIT_SIDE_UM + MIM_EDGE_UM["nominal"]
    # effective sides a, b: a b = r s^2 and a + b = 2 r s keep area and perimeter in proportion
    root = math.sqrt(area_ratio ** 2 - area_ratio)
    long_side = side * (area_ratio + root) - MIM_EDGE_UM["nominal"]
    short_side = side * (area_ratio - root) - MIM_EDGE_UM["nominal"]
    return whole, (round(long_side, 3), round(short_side, 3))


def drawn_value(whole, rectangle, corner="nominal"):
    edge, area = MIM_EDGE_UM[corner], MIM_AREA_FF[corner]
    value = whole * area * (UNIT_SIDE_UM + edge) ** 2
    if rectangle:
        value += area * (rectangle[0] + edge) * (rectangle[1] + edge)
    return value


def ratio_errors(farads):
    """Worst relative error of every capacitor against its integrating capacitor, at cap low and high."""
    network = build_network()
    worst = 0.0
    for corner in ("low", "high"):
        for capacitor in network.capacitors:
            integrating = network.integrating_names[capacitor.integrator]
            want = farads[capacitor.name] / farads[integrating]
            got = drawn_value(*unit_split(farads[capacitor.name]), corner) / drawn_value(
                *unit_split(farads[integrating]), corner)
            worst = max(worst, abs(got / want - 1))
    return worst


def design():
    network = dynamic_range_scale(build_network())
    farads = area_scale(network)
    return network, farads


def cascade_response(network, frequencies, gain=np.inf, corner=ANTIALIAS_HZ):
    at1, at2 = response(normalized(network), frequencies, FS, gain,
                        input_filter=(lambda f: antialias(f, corner)) if corner else None)
    index = network.names().index(network.output)
    return at1[:, index], at2[:, index]


def offset_gains(network):
    """Filter output per volt of input offset of each OTA, at DC."""
    gains = {}
    for name in network.names():
        outputs = dc_offsets(normalized(network), {name: 1.0})
        gains[name] = outputs[network.output]
    return gains


# netlist writer

BEGIN = "* begin capacitors written by python3 -m filtertools.capacitors"
END = "* end capacitors"

NODES = {
    # capacitor: (bottom plate p, bottom plate n, top plate p, top plate n)
    "s1_c1": ("inp", "inn", "vg_p", "vg_n"),
    "s1_c2": ("c2_p", "c2_n", "sum_p", "sum_n"),
    "s1_c3": ("c3_p", "c3_n", "sum_p", "sum_n"),
    "s1_ca": ("outp", "outn", "vg_p", "vg_n"),
    "hq_k1": ("k1_p", "k1_n", "sum1_p", "sum1_n"),
    "hq_k4": ("k4_p", "k4_n", "sum1_p", "sum1_n"),
    "hq_k6": ("o2_n", "o2_p", "vg1_p", "vg1_n"),
    "hq_ca": ("o1_p", "o1_n", "vg1_p", "vg1_n"),
    "hq_k5": ("k5_p", "k5_n", "sum2_p", "sum2_n"),
    "hq_k3": ("inn", "inp", "vg2_p", "vg2_n"),
    "hq_cb": ("o2_p", "o2_n", "vg2_p", "vg2_n"),
    "lq_k1": ("k1_p", "k1_n", "sum1_p", "sum1_n"),
    "lq_k4": ("k4_p", "k4_n", "sum1_p", "sum1_n"),
    "lq_ca": ("o1_p", "o1_n", "vg1_p", "vg1_n"),
    "lq_k5": ("k5_p", "k5_n", "sum2_p", "sum2_n"),
    "lq_k6": ("k6_p", "k6_n", "sum2_p", "sum2_n"),
    "lq_k3": ("inn", "inp", "vg2_p", "vg2_n"),
    "lq_cb": ("outp", "outn", "vg2_p", "vg2_n"),
}

FILES = {"s1": "s1_core.spice", "hq": "hq_core.spice", "lq": "lq_core.spice"}


def netlist_lines(prefix, farads, network):
    lines = [BEGIN]
    lines.append(f"* {SECTION1_GAIN_DB:+.2f} dB of DC gain in section1 and {HIGH_Q_BOOST * 100:.1f}% more Q in"
                 " biquad_hq centre the passband against the anti-alias droop and the finite OTA gain")
    names = [name for name in NODES if name.startswith(prefix + "_")]
    for name in names:
        whole, rectangle = unit_split(farads[name])
        ratio = farads[name] / UNIT_FF
        lines.append(f"* {name[len(prefix) + 1:]} {farads[name]:.2f} fF, {ratio:.4f} units")
        bottom_p, bottom_n, top_p, top_n = NODES[name]
        for half, bottom, top in (("p", bottom_p, top_p), ("n", bottom_n, top_n)):
            for unit in range(whole):
                lines.append(f"XC{name[len(prefix) + 1:]}_{half}{unit} {top} {bottom} sky130_fd_pr__cap_mim_m3_1"
                             f" w={UNIT_SIDE_UM} l={UNIT_SIDE_UM}")
            if rectangle:
                lines.append(f"XC{name[len(prefix) + 1:]}_{half}r {top} {bottom} sky130_fd_pr__cap_mim_m3_1"
                             f" w={rectangle[0]} l={rectangle[1]}")
    lines.append(END)
    return lines


def write_netlists(farads, network, folder=ROOT / "spice"):
    for prefix, file_name in FILES.items():
        path = folder / file_name
        text = path.read_text()
        pattern = re.compile(re.escape(BEGIN) + ".*?" + re.escape(END), re.S)
        if not pattern.search(text):
            raise SystemExit(f"{path}: no generated capacitor block to replace")
        text = pattern.sub(lambda _: "\n".join(netlist_lines(prefix, farads, network)), text)
        path.write_text(text)
        print(f"wrote capacitors of {file_name}", file=sys.stderr)


# each section alone, designed and extracted

MIM_DEVICE = "sky130_fd_pr__cap_mim_m3_1"
CAP_CORNERS = {"typ": "nominal", "nominal": "nominal", "low": "low", "high": "high"}

# ratio: (integrating capacitor, top plate, bottom plate, the bottom plate of the other half), P half, as the
# flat extraction names the nets
EXTRACTED_NETS = {
    "hq": {
        "hq_ca": ("hq_ca", "vg1_p", "o1_p", "o1_n"),
        "hq_k1": ("hq_ca", "xcore_sum1_p", "xcore_k1_p", "xcore_k1_n"),
        "hq_k4": ("hq_ca", "xcore_sum1_p", "xcore_k4_p", "xcore_k4_n"),
        "hq_k6": ("hq_ca", "vg1_p", "outn", "outp"),
        "hq_cb": ("hq_cb", "vg2_p", "outp", "outn"),
        "hq_k5": ("hq_cb", "xcore_sum2_p", "xcore_k5_p", "xcore_k5_n"),
        "hq_k3": ("hq_cb", "vg2_p", "inn", "inp"),
    },
    "lq": {
        "lq_ca": ("lq_ca", "vg1_p", "o1_p", "o1_n"),
        "lq_k1": ("lq_ca", "xcore_sum1_p", "xcore_k1_p", "xcore_k1_n"),
        "lq_k4": ("lq_ca", "xcore_sum1_p", "xcore_k4_p", "xcore_k4_n"),
        "lq_cb": ("lq_cb", "vg2_p", "outp", "outn"),
        "lq_k5": ("lq_cb", "xcore_sum2_p", "xcore_k5_p", "xcore_k5_n"),
        "lq_k6": ("lq_cb", "xcore_sum2_p", "xcore_k6_p", "xcore_k6_n"),
        "lq_k3": ("lq_cb", "vg2_p", "inn", "inp"),
    },
    "s1": {
        "s1_ca": ("s1_ca", "vg_p", "outp", "outn"),
        "s1_c1": ("s1_ca", "vg_p", "inp", "inn"),
        "s1_c2": ("s1_ca", "xcore_sum_p", "xcore_c2_p", "xcore_c2_n"),
        "s1_c3": ("s1_ca", "xcore_sum_p", "xcore_c3_p", "xcore_c3_n"),
    },
}


# nets that carry the supply ripple, or against which a node's common mode moves with it (vss)
RIPPLE_NETS = ("vdd", "vss", "vbp", "vbpc", "vbt", "vbn", "vbnc", "vbcm", "p1", "p1b", "p1e", "p2", "p2b", "p2e",
               "vcmo", "vcmi")


def amplifier_pairs(ota, cmfb, fold):
    """The inner P and N nets of one OTA and its CMFB: folding nodes, PMOS sources, refresh plates."""
    return ((fold + "_p", fold + "_n"), (ota + "_srcp", ota + "_srcn"), (cmfb + "_rtp", cmfb + "_rtn"),
            (cmfb + "_rbp", cmfb + "_rbn"))


# P and N nets whose charge reaches an integrator: virtual grounds (the OTA inputs), summing nodes, OTA inner
# nodes; biquad_lq's first folding nodes are its trim ports
SENSITIVE_PAIRS = {
    "hq": (("vg1_p", "vg1_n"), ("vg2_p", "vg2_n"), ("xcore_sum1_p", "xcore_sum1_n"), ("xcore_sum2_p", "xcore_sum2_n"))
    + amplifier_pairs("xota1", "xcmfb1", "fold1") + amplifier_pairs("xota2", "xcmfb2", "fold2"),
    "lq": (("vg1_p", "vg1_n"), ("vg2_p", "vg2_n"), ("xcore_sum1_p", "xcore_sum1_n"), ("xcore_sum2_p", "xcore_sum2_n"),
           ("trimp", "trimn")) + amplifier_pairs("xota1", "xcmfb1", "fold1")[1:]
    + amplifier_pairs("xota2", "xcmfb2", "fold2"),
    "s1": (("vg_p", "vg_n"), ("xcore_sum_p", "xcore_sum_n")) + amplifier_pairs("xota", "xcmfb", "fold"),
}


def mim_ff(width, length, corner="nominal"):
    """The kit's MIM value in fF, with the area and edge term of a cap corner."""
    edge, area = MIM_EDGE_UM[corner], MIM_AREA_FF[corner]
    return area * (width + edge) * (length + edge)


def written_values(prefix="hq", path=None):
    """Capacitances in fF of the P half, as the capacitor block of a section netlist draws them."""
    path = Path(path) if path else ROOT / "spice" / FILES[prefix]
    text = path.read_text()
    block = re.search(re.escape(BEGIN) + "(.*?)" + re.escape(END), text, re.S)
    if not block:
        raise ValueError(f"{path}: no generated capacitor block")
    values = {}
    for match in re.finditer(rf"^XC(\w+?)_p\w* \S+ \S+ {MIM_DEVICE} w=(\S+) l=(\S+)\s*$", block[1], re.M):
        name = f"{prefix}_{match[1]}"
        values[name] = values.get(name, 0.0) + mim_ff(float(match[2]), float(match[3]))
    missing = [name for name in NODES if name.startswith(prefix + "_") and name not in values]
    if missing:
        raise ValueError(f"{path}: no capacitor for {', '.join(missing)}")
    return values


def alone_network(prefix, values):
    """One section alone between its input and its output, values in any one unit."""
    if prefix == "s1":
        network = Network([Integrator("s1", 1, "section1")], output="s1")
        unswitched, inverting, delayed = branches(network, values)
        unswitched("s1_c1", "in", "s1")
        inverting("s1_c2", "-in", "s1", 1)
        inverting("s1_c3", "s1", "s1", 1)
        integrating = {"s1": "s1_ca"}
    elif prefix in ("hq", "lq"):
        first, second = prefix + "1", prefix + "2"
        block = "biquad_" + prefix
        network = Network([Integrator(first, 2, block), Integrator(second, 1, block)], output=second)
        unswitched, inverting, delayed = branches(network, values)
        delayed(prefix + "_k1", "-in", first, 2)
        delayed(prefix + "_k4", second, first, 2)
        inverting(prefix + "_k5", first, second, 1)
        unswitched(prefix + "_k3", "-in", second)
        if prefix == "hq":
            unswitched("hq_k6", "-" + second, first)
        else:
            inverting("lq_k6", second, second, 1)
        integrating = {first: prefix + "_ca", second: prefix + "_cb"}
    else:
        raise ValueError(f"no section '{prefix}'")
    network.integrating = {name: values[cap] for name, cap in integrating.items()}
    network.integrating_names = integrating
    network.values = dict(values)
    return network


def alone_response(prefix, values, frequencies):
    """Gain of one section alone with ideal amplifiers, at the end of phase 1 (falling clk edge)."""
    network = alone_network(prefix, values)
    at1, _ = response(normalized(network), frequencies, FS)
    return at1[:, network.names().index(network.output)]


def read_extracted(path):
    """Capacitor lines of a flat extracted netlist: MIM devices (net, net, w, l) and couplings {(net, net): F}."""
    devices, couplings = [], {}
    text = Path(path).read_text()
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if MIM_DEVICE in words:
            sizes = dict(word.split("=", 1) for word in words if "=" in word)
            try:
                devices.append((words[1], words[2], float(sizes["w"]), float(sizes["l"])))
            except (KeyError, ValueError):
                raise ValueError(f"{path}: MIM without a readable w and l: {line}") from None
        elif words[0][0] in "Cc" and len(words) >= 4:
            try:
                value = float(words[3])
            except ValueError:
                raise ValueError(f"{path}: coupling with no plain value: {line}") from None
            pair = tuple(sorted(words[1:3]))
            couplings[pair] = couplings.get(pair, 0.0) + value
    if not devices:
        raise ValueError(f"{path}: no {MIM_DEVICE} device")
    return devices, couplings


def floating_nets(path):
    """Nets of a flat extracted netlist that only capacitive couplings reach: metal tied to nothing.

    The sign-off's extraction ties each such net to ground through 1e15 Ohm so that it simulates; a resistor
    of 1e12 Ohm or more counts as no connection.
    """
    touched, coupled = set(), set()
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if not words or words[0].startswith("*") or words[0].startswith("+"):
            continue
        if words[0].lower() == ".subckt":
            touched.update(words[2:])
        elif words[0][0] in "Cc" and len(words) >= 4:
            coupled.update(words[1:3])
        elif words[0][0] in "Rr" and len(words) >= 4 and _ohms(words[3]) >= 1e12:
            continue
        elif words[0][0] in "XxMmRrDd":
            touched.update(word for word in words[1:] if "=" not in word)
    if not touched:
        raise ValueError(f"{path}: no device or port")
    return sorted(coupled - touched - {"0"})


def _ohms(word):
    try:
        return float(word)
    except ValueError:
        return 0.0


def _is_net(net, name):
    # a net in pieces, as a resistance extraction writes it, counts whole
    return net == name or net.startswith(name + "__")


def between(devices, couplings, first, second, corner):
    """Capacitance in fF from every net of first to every net of second: MIMs at the corner and couplings."""
    total = 0.0
    for one, two, width, length in devices:
        if (_is_net(one, first) and _is_net(two, second)) or (_is_net(one, second) and _is_net(two, first)):
            total += mim_ff(width, length, corner)
    for (one, two), farads in couplings.items():
        if (_is_net(one, first) and _is_net(two, second)) or (_is_net(one, second) and _is_net(two, first)):
            total += farads * 1e15
    return total


def mirrored(net):
    """The N half's name of a P half net."""
    if net.endswith("_p"):
        return net[:-2] + "_n"
    if net.endswith("_n"):
        return net[:-2] + "_p"
    return {"outp": "outn", "outn": "outp", "inp": "inn", "inn": "inp"}.get(net, net)


def ripple_imbalances(path, prefix="hq"):
    """C(ripple net, P net) - C(ripple net, N net) in aF for every ripple net and sensitive pair, largest first."""
    devices, couplings = read_extracted(path)
    pairs = SENSITIVE_PAIRS[prefix]
    nets = {net for pair in couplings for net in pair} | {net for device in devices for net in device[:2]}
    wanted = list(RIPPLE_NETS) + [net for pair in pairs for net in pair]
    missing = [name for name in wanted if not any(_is_net(net, name) for net in nets)]
    if missing:
        raise ValueError(f"{path}: no net {', '.join(missing)}")
    rows = []
    for ripple in RIPPLE_NETS:
        for positive, negative in pairs:
            difference = (between(devices, couplings, ripple, positive, "nominal")
                          - between(devices, couplings, ripple, negative, "nominal"))
            rows.append((ripple, positive, negative, difference * 1000))
    return sorted(rows, key=lambda row: -abs(row[3]))


def extracted_ratios(path, cap="typ", prefix="hq"):
    """Each ratio of an extracted section to its integrating capacitor, per half, and its design value.

    A capacitor is taken from every net of its own bottom plate to its top plate, less the same from the
    other half's bottom plate, so that a stray to the other output counts against it.
    """
    corner = CAP_CORNERS.get(cap)
    if corner is None:
        raise ValueError(f"unknown cap corner '{cap}'")
    devices, couplings = read_extracted(path)
    design_values = written_values(prefix)
    nets = EXTRACTED_NETS[prefix]
    ratios = {}
    for half in ("p", "n"):
        differential = {}
        for name, (_, top, bottom, other) in nets.items():
            if half == "n":
                top, bottom, other = mirrored(top), mirrored(bottom), mirrored(other)
            differential[name] = (between(devices, couplings, top, bottom, corner)
                                  - between(devices, couplings, top, other, corner))
        for name, (integrating, *_) in nets.items():
            if name == integrating:
                continue
            got = differential[name] / differential[integrating]
            want = design_values[name] / design_values[integrating]
            ratios[(name, half)] = (got, want)
    return ratios


def report(network, farads):
    print("capacitors (fF):")
    for name, value in farads.items():
        whole, rectangle = unit_split(value)
        shape = f"{float(rectangle[0]):g} x {float(rectangle[1]):g} um" if rectangle else "no rectangle"
        print(f"  {name:7s} {value:8.2f}  {whole:3d} units + {shape}")
    print(f"  total of one half {sum(farads.values()) / 1000:.3f} pF")
    print("peak swing over 0 to 5 MHz, relative to the output:")
    peaks = swings(network)
    for name, peak in peaks.items():
        print(f"  {name:4s} {peak / peaks[network.output]:.4f}")
    print(f"worst ratio error at cap low and high: {ratio_errors(farads) * 100:.3f}%")
    frequencies = np.array([125e3, 250e3, 375e3, 500e3, 1e6, 1.25e6, 2.4e6, 3.9e6])
    at1, at2 = cascade_response(network, frequencies)
    print("response with the anti-alias RC, sampled at the end of phase 1 (and of phase 2):")
    for f, a, b in zip(frequencies, at1, at2):
        print(f"  {f / 1e3:7.0f} kHz {20 * np.log10(abs(a)):8.3f} dB ({20 * np.log10(abs(b)):8.3f} dB)")
    print("output per volt of OTA input offset at DC:")
    for name, gain in offset_gains(network).items():
        print(f"  {name:4s} {gain:8.3f}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--write", action="store_true", help="rewrite the capacitor blocks of the section netlists")
    parser.add_argument("--extracted", help="print the ratios of this extracted section netlist instead")
    parser.add_argument("--section", default="hq", choices=sorted(FILES), help="section of --extracted")
    parser.add_argument("--cap", default="typ", choices=sorted(CAP_CORNERS), help="cap corner of --extracted")
    arguments = parser.parse_args(argv)
    if arguments.extracted:
        print(f"ratios of {arguments.extracted} at cap {arguments.cap}:")
        ratios = extracted_ratios(arguments.extracted, arguments.cap, arguments.section)
        for (name, half), (got, want) in ratios.items():
            integrating = EXTRACTED_NETS[arguments.section][name][0][3:].upper()
            print(f"  {name[3:].upper()} to {integrating}, {half} half  {got:.5f}  design {want:.5f}"
                  f"  {(got / want - 1) * 100:+.3f}%")
        return
    network, farads = design()
    report(network, farads)
    if arguments.write:
        write_netlists(farads, network)


if __name__ == "__main__":
    main()
