#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# merge_fingers.py   one device per multi-finger transistor of the extraction
# ----------------------------------------------------------------------------
"""Write the extracted core with its fingers merged.

Magic extracts every finger of a multi-finger MOS as a device of its own, so
the drawn core simulates as about 1600 transistors against the schematic's
406. The fingers that share drain, gate, source, bulk and length are merged
here into one device with the summed width, areas and perimeters and ng set to
the finger count. Devices with all four terminals on one net (the dummies) are
dropped. Coupling capacitors under COUPLING_FLOOR are split into one
capacitor to vss at each end, which keeps every net's total capacitance, and
the capacitors between each pair of nets are summed into one. The result is
the netlist that the benches simulate as gvs_core.
"""

import argparse
import re
import sys
from pathlib import Path

SUMMED = ("w", "ad", "as", "pd", "ps")
COUPLING_FLOOR = 0.5e-15
GROUND = "vss"
DRAIN_SOURCE = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}

UNITS = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[fpnumkg])?$", re.IGNORECASE)


def value(text):
    match = NUMBER.match(text)
    if not match:
        raise ValueError(f"not a number: {text!r}")
    scale = UNITS[match[2].lower()] if match[2] else 1.0
    return float(match[1]) * scale


def join_continuations(text):
    return re.sub(r"\n\+", " ", text)


def parse_device(line):
    """(name, nodes, model, parameters) of an X line with four nodes and a model."""
    fields = line.split()
    positional = [field for field in fields if "=" not in field]
    if len(positional) != 6:
        raise ValueError(f"expected a name, four nodes and a model: {line!r}")
    parameters = {}
    for field in fields:
        if "=" in field:
            key, text = field.split("=", 1)
            parameters[key.lower()] = text
    for key in ("w", "l"):
        if key not in parameters:
            raise ValueError(f"no {key} on {line!r}")
    return positional[0], positional[1:5], positional[5], parameters


def merge(text):
    """Merged netlist text and (devices in, devices out, dummies dropped)."""
    lines = join_continuations(text).splitlines()
    groups = {}
    order = []
    kept = []
    body_start = None
    dropped = 0
    count = 0
    capacitance = {}
    for index, line in enumerate(lines):
        stripped = line.strip()
        if stripped.lower().startswith("c"):
            fields = stripped.split()
            if len(fields) != 4:
                raise ValueError(f"expected a name, two nodes and a value: {line!r}")
            first, second, farads = fields[1], fields[2], value(fields[3])
            if body_start is None:
                body_start = index
            ends = [(first, second)] if farads >= COUPLING_FLOOR else \
                [(first, GROUND), (second, GROUND)]
            for pair in ends:
                if pair[0] == pair[1]:
                    continue
                key = tuple(sorted(pair))
                capacitance[key] = capacitance.get(key, 0.0) + farads
            continue
        if not stripped.lower().startswith("x"):
            kept.append((index, line))
            continue
        name, nodes, model, parameters = parse_device(stripped)
        count += 1
        drain, gate, source, bulk = nodes
        if drain == gate == source == bulk:
            dropped += 1
            continue
        ends = tuple(sorted((drain, source)))
        key = (ends, gate, bulk, model, parameters["l"])
        if key not in groups:
            groups[key] = {"nodes": nodes, "fingers": 0,
                           **{field: 0.0 for field in SUMMED}, "extra": {}}
            order.append(key)
            if body_start is None:
                body_start = index
        group = groups[key]
        flipped = drain != group["nodes"][0]
        for field in SUMMED:
            if field in parameters:
                target = DRAIN_SOURCE[field] if flipped and field in DRAIN_SOURCE else field
                group[target] += value(parameters[field])
        group["fingers"] += int(value(parameters.get("ng", "1")))
        for field, text_value in parameters.items():
            if field not in SUMMED and field not in ("l", "ng", "m"):
                group["extra"][field] = text_value

    devices = []
    for number, key in enumerate(order):
        group = groups[key]
        _, _, _, model, length = key
        fields = [f"XM{number}", *group["nodes"], model,
                  *(f"{field}={group[field]:.6g}" for field in SUMMED),
                  f"l={length}", f"ng={group['fingers']}",
                  *(f"{field}={text_value}" for field, text_value in group["extra"].items())]
        devices.append(" ".join(fields))

    transistors = len(devices)
    for number, ((first, second), farads) in enumerate(sorted(capacitance.items())):
        devices.append(f"C{number} {first} {second} {farads:.6g}")

    out = []
    placed = False
    for index, line in kept:
        if not placed and body_start is not None and index > body_start:
            out += devices
            placed = True
        out.append(line)
    if not placed or transistors == 0:
        raise ValueError("no devices found to merge")
    return "\n".join(out) + "\n", (count, transistors, dropped)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("source", type=Path)
    parser.add_argument("target", type=Path)
    arguments = parser.parse_args(argv)
    try:
        text, (count, merged, dropped) = merge(arguments.source.read_text())
    except (OSError, ValueError) as error:
        sys.exit(f"merge_fingers: {error}")
    header = (f"* Written by layout/merge_fingers.py from {arguments.source.name}: "
              f"{count} extracted devices, {merged} after merging fingers, {dropped} dummies dropped\n")
    arguments.target.write_text(header + text)
    print(f"{count} devices, {merged} merged, {dropped} dummies dropped")


if __name__ == "__main__":
    main()
