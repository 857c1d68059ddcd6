"""SPICE subcircuits as text, read and rewritten line by line"""

import re
from dataclasses import dataclass, field
from pathlib import Path


class NetlistError(ValueError):
    """A netlist that the rewrite cannot read."""


@dataclass
class Subcircuit:
    name: str
    ports: list
    parameters: list
    lines: list = field(default_factory=list)

    def text(self):
        header = " ".join([".subckt", self.name] + self.ports + self.parameters)
        return "\n".join([header] + self.lines + [f".ends {self.name}"]) + "\n"


def logical_lines(text):
    """Lines with continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$ ")[0].rstrip() if "$ " in raw else raw.rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise NetlistError(f"continuation with nothing to continue: {raw}")
            lines[-1] += " " + stripped[1:].strip()
        else:
            lines.append(stripped)
    return lines


def read_subcircuits(text):
    """Every .subckt of a netlist text, by lower-case name."""
    found = {}
    current = None
    for line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise NetlistError(f"nested .subckt {words[1]} in {current.name}")
            ports = [word for word in words[2:] if "=" not in word]
            parameters = [word for word in words[2:] if "=" in word]
            current = Subcircuit(words[1].lower(), ports, parameters)
        elif keyword == ".ends":
            if current is None:
                raise NetlistError(".ends without .subckt")
            found.setdefault(current.name, current)
            current = None
        elif current is not None:
            current.lines.append(line)
    if current is not None:
        raise NetlistError(f".subckt {current.name} has no .ends")
    return found


def read_files(paths):
    subcircuits = {}
    for path in paths:
        for name, subcircuit in read_subcircuits(Path(path).read_text()).items():
            subcircuits.setdefault(name, subcircuit)
    return subcircuits


def instance_model(line):
    """Model or subcircuit name of an X line, the last word that is no parameter."""
    words = [word for word in line.split() if "=" not in word]
    return words[-1].lower()


def instance_nets(line):
    words = [word for word in line.split() if "=" not in word]
    return words[1:-1]


def is_mosfet(line):
    return line[0] in "Xx" and re.search(r"sky130_fd_pr__[np]fet", instance_model(line)) is not None


def split_drains(subcircuit, nets, gates, renamed):
    """Move the terminal on each net in nets of every MOSFET gated by one of gates to renamed[net].

    Returns how many terminals moved for each net.
    """
    moved = {net: 0 for net in nets}
    lines = []
    for line in subcircuit.lines:
        if is_mosfet(line):
            words = line.split()
            drain, gate, source = words[1], words[2], words[3]
            if gate in gates:
                if drain in nets:
                    moved[drain] += 1
                    words[1] = renamed[drain]
                if source in nets:
                    moved[source] += 1
                    words[3] = renamed[source]
                line = " ".join(words)
        lines.append(line)
    subcircuit.lines = lines
    return moved
