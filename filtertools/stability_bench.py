"""Loop gain of every OTA in the filter, both switch states"""

import copy
import os
import re
import subprocess
import sys
from pathlib import Path

from filtertools.netlist import NetlistError, instance_model, instance_nets, read_files, split_drains

ROOT = Path(__file__).resolve().parent.parent
SECTION_FILES = ["s1_core", "section1", "hq_core", "biquad_hq", "lq_core", "biquad_lq", "elliptic_lowpass"]

# the OTAs, by the section instance in elliptic_lowpass and the OTA instance in the section
OTAS = [("s1", "xs1", "xota"), ("hq1", "xhq", "xota1"), ("hq2", "xhq", "xota2"),
        ("lq1", "xlq", "xota1"), ("lq2", "xlq", "xota2")]
CASCODE_GATES = {"vbnc", "vbpc"}
SHARED = ["vcmo", "vcmi", "vbcm"]
ROLES = ["dev_p", "dev_n", "out_p", "out_n", "vg_p", "vg_n", "cmfb"]

SERVO = """* bench-only DC paths of the frozen circuit
* The inductors close the operating point at DC and are open from a few hertz up, so the
* virtual grounds sit at vcmi, follow the output difference, and the cmfb node holds the
* offset that the switched-capacitor CMFB keeps across its sense capacitors.
.subckt op_servo outp outn vgp vgn cmfb vcmi vcmo vbcm
Bvgp vgp_set 0 v = v(vcmi) + (v(outp) - v(outn))/2
Bvgn vgn_set 0 v = v(vcmi) - (v(outp) - v(outn))/2
Bcm cm_set 0 v = (v(outp) + v(outn))/2 + v(vbcm) - v(vcmo)
Lvgp vgp_set vgp 1e9
Lvgn vgn_set vgn 1e9
Lcm cm_set cmfb 1e9
.ends op_servo
"""

LOOP = """
* {label}, phase {state} closed, {mode}
alter vclk dc = {clock}
alter vprobe_{label}_p acmag = 1
alter vprobe_{label}_n acmag = 1
alter vprobe_{label}_n acphase = {n_phase}
ac dec 20 10k 2g
let probe_v = (v({dev_p}) + {sign}*v({dev_n}))/2
let probe_i = (i(vprobe_{label}_p) + {sign}*i(vprobe_{label}_n))/2
set vplot = $curplot
alter vprobe_{label}_p acmag = 0
alter vprobe_{label}_n acmag = 0
alter iprobe_{label}_p acmag = 1
alter iprobe_{label}_n acmag = 1
alter iprobe_{label}_n acphase = {n_phase}
ac dec 20 10k 2g
let load_v = (v({out_p}) + {sign}*v({out_n}))/2
let load_i = (i(vprobe_{label}_p) + {sign}*i(vprobe_{label}_n))/2
alter iprobe_{label}_p acmag = 0
alter iprobe_{label}_n acmag = 0
let k = {{$vplot}}.probe_i*load_v - {{$vplot}}.probe_v*load_i
let loop = k/({{$vplot}}.probe_v - load_i - 2*k)
let loop_phase = cph(loop)*180/pi
let low_gain = vdb(loop)[0]
let unity = 0
let unity_phase = -1200
meas ac unity when vdb(loop)=0 fall=last >> measures.log
meas ac unity_phase find loop_phase at=unity >> measures.log
let margin = 180 + unity_phase
echo "loop {label} {state} {mode} $&unity $&margin $&low_gain"
"""


class BenchError(RuntimeError):
    """The bench could not build or run its deck."""


def progress(message):
    print(f"stability: {message}", file=sys.stderr, flush=True)


def ota_lines(section):
    """OTA instance lines of a section, by lower-case instance name."""
    return {line.split()[0].lower(): line for line in section.lines if instance_model(line) == "ota"}


def probe_copy(subcircuits, schematic):
    """Copies of the sections and the top level whose OTAs' output devices drive nodes of their own.

    Returns the netlist text, the top-level node of each OTA's roles, and the top level's ports.
    """
    ota = copy.deepcopy(subcircuits["ota"])
    ota.name = "ota_probe"
    ota.ports += ["outp_probe", "outn_probe"]
    moved = split_drains(ota, {"outp", "outn"}, CASCODE_GATES, {"outp": "outp_probe", "outn": "outn_probe"})
    if min(moved.values()) < 1:
        raise BenchError(f"no cascode of the OTA drives its outputs: {moved}")

    top = copy.deepcopy(subcircuits["elliptic_lowpass"])
    top.name = "elliptic_probe"
    top_index = {line.split()[0].lower(): index for index, line in enumerate(top.lines)}
    sections = {}
    nodes = {}
    for label, section_instance, ota_instance in OTAS:
        top_line = top.lines[top_index[section_instance]]
        section_name = instance_model(top_line)
        if section_instance not in sections:
            section = copy.deepcopy(subcircuits[section_name])
            section.name = section_name + "_probe"
            sections[section_instance] = (section, list(section.ports), {})
        section, original_ports, extra = sections[section_instance]

        # the OTA's nets, read from the schematic of its section
        line = ota_lines(schematic[section_name]).get(ota_instance)
        if line is None:
            raise BenchError(f"{section_name} has no OTA {ota_instance}")
        nets = instance_nets(line)
        roles = {"dev_p": f"{ota_instance}_dev_p", "dev_n": f"{ota_instance}_dev_n",
                 "out_p": nets[2], "out_n": nets[3], "vg_p": nets[1], "vg_n": nets[0], "cmfb": nets[4]}

        # split the output devices from the network, in the OTA or in the flat extracted block
        instances = ota_lines(section)
        if instances:
            index = section.lines.index(instances[ota_instance])
            words = section.lines[index].split()
            section.lines[index] = " ".join(words[:-1] + [roles["dev_p"], roles["dev_n"], "ota_probe"])
        else:
            moved = split_drains(section, {roles["out_p"], roles["out_n"]}, CASCODE_GATES,
                                 {roles["out_p"]: roles["dev_p"], roles["out_n"]: roles["dev_n"]})
            if min(moved.values()) < 1:
                raise BenchError(f"no cascode drives {roles['out_p']} or {roles['out_n']} in {section_name}: {moved}")
            progress(f"{label}: {sum(moved.values())} output device terminals moved in the extracted {section_name}")

        # bring every role out to the top level
        for role, net in roles.items():
            if net in original_ports:
                nodes[(label, role)] = instance_nets(top_line)[original_ports.index(net)]
                continue
            if net not in extra:
                section.ports.append(net)
                extra[net] = f"{label}_{role}"
            nodes[(label, role)] = extra[net]

    # connect the new section ports in the top level
    for section_instance, (section, original_ports, extra) in sections.items():
        index = top_index[section_instance]
        words = top.lines[index].split()
        top.lines[index] = " ".join(words[:-1] + [extra[net] for net in section.ports[len(original_ports):]] + [section.name])

    # bring the nets out of elliptic_probe
    for net in list(dict.fromkeys(list(nodes.values()) + SHARED)):
        if net not in top.ports:
            top.ports.append(net)

    text = ota.text() + "".join(section.text() for section, _, _ in sections.values()) + top.text()
    return text, nodes, top.ports


def write_deck(folder, header, netlist, subcircuits, schematic):
    probe_text, nodes, ports = probe_copy(subcircuits, schematic)
    probe_path = Path(folder) / "probe.spice"
    probe_path.write_text("* sections and top level with each OTA's output devices on a node of their own\n"
                          "* written by python3 -m filtertools.stability_bench\n" + probe_text)
    labels = [label for label, _, _ in OTAS]
    node = lambda label, role: nodes[(label, role)]
    lines = [
        "stability: loop gain of every OTA in both switch states",
        f".include {header}",
        f".include {netlist}",
        f".include {ROOT}/benches/sections.sp",
        f".include {probe_path}",
        "",
        "* tighten the operating point",
        "* The default tolerances leave up to 1 mV on the high-gain nodes, which moves the margins.",
        ".options reltol=1e-6 vntol=1e-9 abstol=1e-15",
        "",
        SERVO,
        "* supplies, clock held to freeze the phases, references",
        "Vdd vdd 0 {vdd}",
        "Vss vss 0 0",
        "Vclk clk_src vss {vdd}",
        "Rclk clk_src clk 50",
        "Iref vss iref 10u",
        "Rref iref vss 10meg",
    ]
    lines += [f"Vtrim{bit} trim{bit} vss 0" for bit in (4, 3, 2, 1, 0)]
    lines += [
        "",
        "* input at its common mode through the source impedance",
        "Vsrc_p src_p vss {vdd/2}",
        "Vsrc_n src_n vss {vdd/2}",
        "Rsrc_p src_p inp 100",
        "Rsrc_n src_n inn 100",
        "",
        "* filter and the ADC input it drives",
        "Xdut " + " ".join(ports) + " elliptic_probe",
        "XCadc_p outp vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2",
        "XCadc_n outn vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2",
        "",
        "* Tian probes, series voltage from the OTA's output devices, shunt current into the network",
    ]
    for label in labels:
        for side in "pn":
            lines.append(f"Vprobe_{label}_{side} {node(label, 'dev_' + side)} {node(label, 'out_' + side)} dc 0 ac 0")
            lines.append(f"Iprobe_{label}_{side} vss {node(label, 'out_' + side)} dc 0 ac 0")
    lines += ["", "* operating point servos and starting guesses"]
    for label in labels:
        lines.append(f"Xservo_{label} " + " ".join(node(label, role) for role in ("out_p", "out_n", "vg_p", "vg_n", "cmfb"))
                     + " vcmi vcmo vbcm op_servo")
        lines.append(f".nodeset v({node(label, 'out_p')})={{vdd/2}} v({node(label, 'out_n')})={{vdd/2}}"
                     f" v({node(label, 'dev_p')})={{vdd/2}} v({node(label, 'dev_n')})={{vdd/2}}"
                     f" v({node(label, 'vg_p')})={{vdd/4}} v({node(label, 'vg_n')})={{vdd/4}}"
                     f" v({node(label, 'cmfb')})={{0.42*vdd}}")
    saves = ["v(vdd)"]
    for label in labels:
        saves += [f"v({node(label, role)})" for role in ("dev_p", "dev_n", "out_p", "out_n")]
        saves += [f"i(vprobe_{label}_p)", f"i(vprobe_{label}_n)"]
    lines += ["", ".control", "set num_threads=1", "save " + " ".join(saves), "op",
              "let supply = v(vdd)", 'set supply = "$&supply"']
    for label in labels:
        for state, clock in ((1, "$supply"), (2, "0")):
            for mode, sign, n_phase in (("dm", -1, 180), ("cm", 1, 0)):
                lines.append(LOOP.format(label=label, state=state, mode=mode, clock=clock, sign=sign, n_phase=n_phase,
                                         dev_p=node(label, "dev_p"), dev_n=node(label, "dev_n"),
                                         out_p=node(label, "out_p"), out_n=node(label, "out_n")))
    lines += [".endc", ".end", ""]
    path = Path(folder) / "stability.sp"
    path.write_text("\n".join(lines))
    return path


def margins(log):
    """Worst margin of each OTA and mode over both switch states, from the deck's loop lines."""
    found = {}
    for match in re.finditer(r"^loop (\S+) ([12]) (dm|cm) (\S+) (\S+) (\S+)\s*$", log, re.M):
        label, state, mode, unity, margin, low_gain = match.groups()
        unity, margin, low_gain = float(unity), float(margin), float(low_gain)
        valid = unity > 0 and -360 < margin < 360
        progress(f"{label} phase {state} {mode}: unity {unity / 1e6:.1f} MHz, margin {margin:.1f} deg, "
                 f"{low_gain:.1f} dB at 10 kHz" + ("" if valid else ", no crossover found"))
        found.setdefault((label, mode), []).append(margin if valid else -1000.0)
    return found


def main():
    try:
        folder = os.environ["SIGNOFF_DIR"]
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
    except KeyError as missing:
        sys.exit(f"stability: {missing} is not set; run this bench through signoff")

    try:
        schematic = read_files([ROOT / "spice" / f"{name}.spice" for name in SECTION_FILES])
        subcircuits = read_files([netlist] + [ROOT / "spice" / f"{name}.spice" for name in SECTION_FILES])
        deck = write_deck(folder, header, netlist, subcircuits, schematic)
    except (NetlistError, BenchError, KeyError) as error:
        sys.exit(f"stability: cannot write the deck: {error}")

    progress(f"running {deck}")
    run = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True)
    log = run.stdout + run.stderr
    Path(folder, "stability.log").write_text(log)
    fatal = re.findall(r"(?im)^.*(?:error|singular matrix|timestep too small|no convergence).*$", log)
    if run.returncode != 0 or fatal:
        sys.exit(f"stability: ngspice failed (exit {run.returncode}): " + " | ".join(fatal[:5]))

    found = margins(log)
    for label, _, _ in OTAS:
        for mode in ("dm", "cm"):
            values = found.get((label, mode), [])
            if len(values) != 2:
                sys.exit(f"stability: {label} {mode} has {len(values)} of its 2 switch states")
            print(f"{mode}_phase_margin_deg = {min(values):.4f}")


if __name__ == "__main__":
    main()
