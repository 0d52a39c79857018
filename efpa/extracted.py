"""Extracted netlists with the drawn fingers of each device gathered by m."""

import argparse
import re
import sys
from pathlib import Path

DEVICE = re.compile(r"^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sg13_\w+)\s*(.*)$")


def _parameters(text):
    found = {}
    for word in text.split():
        name, equals, value = word.partition("=")
        if not equals or not name or not value:
            raise ValueError(f"unreadable device parameter {word!r}")
        found[name] = value
    return found


def merge(text):
    """Gather the MOS fingers that share nets, model and sizes into one instance with m.

    Fingers in parallel with the same drain, gate, source, bulk and sizes behave as
    one device of m fingers, each with its own gate resistance, so the merged netlist
    simulates as the flat one does, with a fraction of the instances.
    """
    groups, order, other = {}, [], []
    for line in text.splitlines():
        if not line.startswith("X") or not re.search(r"\ssg13_\w+", line):
            other.append(line)
            continue
        found = DEVICE.match(line)
        if not found:
            raise ValueError(f"unreadable device line {line!r}")
        parameters = _parameters(found[7])
        count = int(parameters.pop("m", "1"))
        key = (found[2], found[3], found[4], found[5], found[6], tuple(sorted(parameters.items())))
        if key not in groups:
            groups[key] = [found[1], 0]
            order.append(key)
        groups[key][1] += count
    if not order:
        raise ValueError("the netlist holds no sg13 MOS device")
    devices = []
    for key in order:
        name, count = groups[key]
        nets, model, parameters = key[:4], key[4], key[5]
        words = " ".join(f"{name}={value}" for name, value in parameters)
        devices.append(f"{name} {' '.join(nets)} {model} {words} m={count}")
    ends = [index for index, line in enumerate(other) if line.lower().startswith(".ends")]
    if len(ends) != 1:
        raise ValueError(f"expected one .ends, found {len(ends)}")
    end = ends[0]
    return "\n".join(other[:end] + devices + other[end:]) + "\n"


def _resistor_rows(text):
    rows = []
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        if len(words) != 5:
            raise ValueError(f"unreadable counted part {line!r}")
        net, model, touching, ohm, part = words
        if float(ohm) <= 0:
            raise ValueError(f"counted part {part} is not a positive resistance")
        rows.append((net, model, touching, float(ohm), part))
    if not rows:
        raise ValueError("no counted part given")
    return rows


def add_resistors(text, counted):
    """Put each counted part in series with its devices.

    A row NET MODEL SIDE OHM PART moves the channel terminals on NET of the devices of MODEL that
    touch SIDE to a node of their own and joins that node to NET through OHM. The bulk stays on
    its net, and wiring capacitance stays on the pin's side.
    """
    lines = text.splitlines()
    ends = [index for index, line in enumerate(lines) if line.lower().startswith(".ends")]
    if len(ends) != 1:
        raise ValueError(f"expected one .ends, found {len(ends)}")
    original = {index: line.split() for index, line in enumerate(lines) if line.startswith("X")}
    added = []
    for net, model, touching, ohm, part in _resistor_rows(counted):
        node = f"counted_{part}"
        moved = 0
        for index, first in original.items():
            if len(first) < 6 or model not in first:
                continue
            terminals = 4 if model.startswith("sg13_") else 2
            if touching not in first[1:1 + min(terminals, 3)]:
                continue
            words = lines[index].split()
            nets = words[1:1 + terminals]
            channel = [0, 2] if terminals == 4 else [0, 1]
            if model.startswith("sg13_") and nets[1] == net:
                channel.append(1)
            for position in channel:
                if nets[position] == net:
                    nets[position] = node
                    moved += 1
            lines[index] = " ".join([words[0]] + nets + words[1 + terminals:])
        if not moved:
            raise ValueError(f"counted part {part}: no {model} on {net} touches {touching}")
        added += [f"* {part}: counted metal and via resistance from efpa/power_path.py, not extraction",
                  f"Rcount_{part} {net} {node} {ohm:.5g}"]
    end = ends[0]
    return "\n".join(lines[:end] + added + lines[end:]) + "\n"


def main():
    parser = argparse.ArgumentParser(description="Gather extracted fingers and add the counted resistance")
    parser.add_argument("source", type=Path)
    parser.add_argument("target", type=Path)
    parser.add_argument("--resistors", type=Path, help="counted parts written by efpa/power_path.py")
    options = parser.parse_args()
    source, target = options.source, options.target
    merged = merge(source.read_text())
    if options.resistors:
        merged = add_resistors(merged, options.resistors.read_text())
        print(f"extracted: counted resistance from {options.resistors} added")
    target.write_text(merged)
    before = sum(1 for line in source.read_text().splitlines() if line.startswith("X"))
    after = sum(1 for line in merged.splitlines() if line.startswith("X"))
    print(f"extracted: {source} gathered from {before} to {after} instances in {target}")


if __name__ == "__main__":
    main()
