"""Merge the parallel fingers of an extracted netlist into multi-finger devices"""

import argparse
import re
import sys
from collections import defaultdict
from pathlib import Path

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?$", re.I)
TRANSISTOR = re.compile(r"^sky130_fd_pr__[np]fet_\w+$")
GEOMETRY = ("w", "l", "ad", "as", "pd", "ps")


class MergeError(ValueError):
    pass


def number(text):
    match = NUMBER.match(text)
    if not match:
        raise MergeError(f"'{text}' is no number")
    return float(match[1]) * SUFFIXES.get((match[2] or "").lower(), 1.0)


def parse_transistor(fields):
    """Nets and geometry of a line 'X d g s b model key=value ...', or None for another device."""
    if len(fields) < 6 or not TRANSISTOR.match(fields[5]):
        return None
    drain, gate, source, bulk, model = fields[1:6]
    values = {}
    for pair in fields[6:]:
        key, _, value = pair.partition("=")
        if key.lower() in values or not value:
            raise MergeError(f"{fields[0]}: cannot read '{pair}'")
        values[key.lower()] = number(value)
    unknown = set(values) - set(GEOMETRY) - {"nf"}
    missing = set(GEOMETRY) - set(values)
    if unknown or missing:
        raise MergeError(f"{fields[0]}: unexpected {sorted(unknown)} or missing {sorted(missing)}")
    if values.get("nf", 1.0) != 1.0:
        raise MergeError(f"{fields[0]}: already has nf={values['nf']:g}")
    return {"name": fields[0], "drain": drain, "gate": gate, "source": source, "bulk": bulk, "model": model,
            **values}


def merge(lines):
    """The lines with every group of parallel fingers written as one device of nf fingers.

    Fingers are parallel when they share model, gate, bulk, length and finger width and join the same two nets
    as drain and source, either way round. A finger with every terminal on one net carries no current and is left
    out. Other lines pass unchanged.
    """
    groups = defaultdict(list)
    order = []
    kept = []
    dropped = 0
    for line in lines:
        fields = line.split()
        device = parse_transistor(fields) if fields and fields[0][0] in "Xx" else None
        if device is None:
            kept.append(line)
            continue
        if len({device["drain"], device["gate"], device["source"], device["bulk"]}) == 1:
            dropped += 1
            continue
        ends = tuple(sorted((device["drain"], device["source"])))
        key = (device["model"], device["gate"], device["bulk"], ends, device["l"], device["w"])
        if key not in groups:
            order.append(key)
            kept.append(key)
        groups[key].append(device)

    merged = []
    for item in kept:
        if isinstance(item, str):
            merged.append(item)
            continue
        fingers = groups[item]
        model, gate, bulk, (drain, source), length, width = item
        # areas and perimeters of each end, with the fingers turned to the group's orientation
        ends = {drain: [0.0, 0.0], source: [0.0, 0.0]}
        for finger in fingers:
            ends[finger["drain"]][0] += finger["ad"]
            ends[finger["drain"]][1] += finger["pd"]
            ends[finger["source"]][0] += finger["as"]
            ends[finger["source"]][1] += finger["ps"]
        if drain == source:
            ends[drain] = [ends[drain][0] / 2, ends[drain][1] / 2]
        name = fingers[0]["name"]
        merged.append(f"{name} {drain} {gate} {source} {bulk} {model} w={width * len(fingers):.6g} l={length:.6g} "
                      f"nf={len(fingers)} ad={ends[drain][0]:.6g} as={ends[source][0]:.6g} "
                      f"pd={ends[drain][1]:.6g} ps={ends[source][1]:.6g}")
    fingers = sum(len(group) for group in groups.values())
    return merged, fingers, len(groups), dropped


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("extracted", type=Path, help="netlist as Magic extracted it")
    parser.add_argument("output", type=Path)
    arguments = parser.parse_args(argv)
    try:
        lines = arguments.extracted.read_text().splitlines()
        if any(line.startswith("+") for line in lines):
            raise MergeError("continuation lines are not read")
        if not any(line.lower().startswith(".subckt") for line in lines):
            raise MergeError("no .subckt line")
        merged, fingers, devices, dropped = merge(lines)
    except (OSError, MergeError) as problem:
        sys.exit(f"merge_fingers: {arguments.extracted}: {problem}")
    if devices == 0:
        sys.exit(f"merge_fingers: {arguments.extracted}: no transistor found")
    header = [f"* {arguments.extracted.name} with parallel fingers merged by python3 -m filtertools.merge_fingers"]
    arguments.output.parent.mkdir(parents=True, exist_ok=True)
    arguments.output.write_text("\n".join(header + merged) + "\n")
    print(f"merge_fingers: {fingers} fingers into {devices} devices, {dropped} shorted dummies left out; "
          f"wrote {arguments.output}")


if __name__ == "__main__":
    main()
