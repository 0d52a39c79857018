"""Extracted netlists with the drawn fingers of each device gathered by m."""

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


def main():
    source, target = (Path(argument) for argument in sys.argv[1:3])
    merged = merge(source.read_text())
    target.write_text(merged)
    before = sum(1 for line in source.read_text().splitlines() if line.startswith("X"))
    after = sum(1 for line in merged.splitlines() if line.startswith("X"))
    print(f"extracted: {source} gathered from {before} to {after} instances in {target}")


if __name__ == "__main__":
    main()
