#!/usr/bin/env python3
"""Thin-oxide device stress."""

import argparse
import os
import pathlib
import re
import sys

import numpy

THIN = ("sg13_lv_nmos", "sg13_lv_pmos")
LEAVES = THIN + ("sg13_hv_nmos", "sg13_hv_pmos", "cap_cmim", "rhigh", "rppd", "rsil", "ptap1", "ntap1")
GROUNDS = {"0", "gnd", "gnd!"}


class StressError(Exception):
    """The stress can't be judged from what was given."""


def logical_lines(text):
    """Join continuation lines and drop comments."""
    lines = []
    for raw in text.splitlines():
        line = re.split(r"\s;|\s\$\s", raw)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+") and lines:
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return lines


def parse(text):
    """Subcircuits {name: (ports, body)} and the top-level body."""
    subcircuits, top, current = {}, [], None
    skipping = False
    for line in logical_lines(text):
        word = line.split()[0].lower()
        if word == ".control":
            skipping = True
        elif word == ".endc":
            skipping = False
        elif skipping:
            continue
        elif word == ".subckt":
            words = line.split()
            ports = [token.lower() for token in words[2:] if "=" not in token and token.lower() != "params:"]
            current = words[1].lower()
            subcircuits[current] = (ports, [])
        elif word == ".ends":
            current = None
        elif current is not None:
            subcircuits[current][1].append(line)
        else:
            top.append(line)
    return subcircuits, top


def instance(line):
    """The nodes and the subcircuit of an X line, leaving out parameters."""
    words = [token for token in re.sub(r"\s*=\s*", "=", line).split() if "=" not in token]
    return words[0].lower(), [node.lower() for node in words[1:-1]], words[-1].lower()


def flatten(subcircuits, body, prefix="", mapping=None):
    """Yield (path, model, flat nodes) of every leaf device below body."""
    mapping = mapping or {}

    def flat(node):
        if node in GROUNDS:
            return "0"
        return mapping.get(node, prefix + node)

    for line in body:
        if line[0].lower() != "x":
            continue
        name, nodes, model = instance(line)
        if model in LEAVES:
            yield prefix + name, model, [flat(node) for node in nodes]
        elif model in subcircuits:
            ports, inner = subcircuits[model]
            if len(ports) != len(nodes):
                raise StressError(f"{prefix + name}: {len(nodes)} nodes for the {len(ports)} ports of {model}")
            yield from flatten(subcircuits, inner, prefix + name + ".", {port: flat(node) for port, node in zip(ports, nodes)})
        else:
            raise StressError(f"{prefix + name}: no definition of {model}")


def read_raw(path):
    """Vectors {name: array} of an ngspice raw file, binary or ASCII."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise StressError(f"no raw file at {path}")
    data = path.read_bytes()
    names, count, points, position = [], None, None, 0
    while True:
        end = data.find(b"\n", position)
        if end < 0:
            raise StressError(f"{path}: the header ends without data")
        line = data[position:end].decode("latin-1")
        position = end + 1
        if line.startswith("No. Variables:"):
            count = int(line.split(":")[1])
        elif line.startswith("No. Points:"):
            points = int(line.split(":")[1])
        elif line.startswith("Variables:"):
            if count is None:
                raise StressError(f"{path}: variables come before their count")
            for _ in range(count):
                end = data.find(b"\n", position)
                fields = data[position:end].decode("latin-1").split()
                position = end + 1
                names.append(re.sub(r"^v\((.*)\)$", r"\1", fields[1].lower()))
        elif line.startswith("Binary:") or line.startswith("Values:"):
            break
    if not names or points is None:
        raise StressError(f"{path}: no variables or no point count in the header")
    if line.startswith("Binary:"):
        values = numpy.frombuffer(data[position:], dtype="<f8")
        if values.size < count * points:
            raise StressError(f"{path}: {values.size} values for {count} x {points}")
        table = values[: count * points].reshape(points, count)
    else:
        # Each point starts with its index beside the first value
        numbers = [float(line.split()[-1]) for line in data[position:].decode("latin-1").split("\n") if line.strip()]
        if len(numbers) < count * points:
            raise StressError(f"{path}: {len(numbers)} values for {count} x {points}")
        table = numpy.array(numbers[: count * points]).reshape(points, count)
    return {name: table[:, index] for index, name in enumerate(names)}


def worst(devices, vectors):
    """(volts, device path, time) of the largest voltage between two terminals of a thin-oxide device."""
    time = vectors.get("time")
    if time is None:
        raise StressError("the raw file has no time vector")
    zero = numpy.zeros_like(time)
    found = (-1.0, "", 0.0)
    judged = 0
    for path, model, nodes in devices:
        if model not in THIN:
            continue
        missing = [node for node in nodes if node != "0" and node not in vectors]
        if missing:
            raise StressError(f"{path}: the node {missing[0]} was not saved")
        waves = numpy.array([vectors.get(node, zero) if node != "0" else zero for node in nodes])
        spread = waves.max(axis=0) - waves.min(axis=0)
        index = int(spread.argmax())
        judged += 1
        if spread[index] > found[0]:
            found = (float(spread[index]), path, float(time[index]))
    if not judged:
        raise StressError("no thin-oxide device found")
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("deck", help="the deck as simulated, with its included cells")
    parser.add_argument("raw", help="ngspice raw file holding every node")
    parser.add_argument("--vdd", type=float, default=None, help="the corner's supply, default SIGNOFF_VDD")
    arguments = parser.parse_args(argv)

    # Read the netlist with everything it includes
    deck = pathlib.Path(arguments.deck)
    if not deck.is_file():
        raise StressError(f"no deck at {deck}")
    text = deck.read_text()
    for name in re.findall(r'(?im)^\.include\s+"?([^"\s]+)"?', text):
        included = (deck.parent / name) if not os.path.isabs(name) else pathlib.Path(name)
        if included.is_file() and included.suffix in (".spice", ".sp", ".cir"):
            text += "\n" + included.read_text()
    print(f"reading {deck}")
    subcircuits, top = parse(text)
    devices = list(flatten(subcircuits, top))
    print(f"{sum(model in THIN for _, model, _ in devices)} thin-oxide devices")

    # Judge every thin-oxide device
    vdd = arguments.vdd if arguments.vdd is not None else float(os.environ.get("SIGNOFF_VDD", "nan"))
    if not vdd > 0:
        raise StressError("no supply given (--vdd or SIGNOFF_VDD)")
    volts, path, time = worst(devices, read_raw(arguments.raw))
    print(f"worst device {path} at {time * 1e6:.3f} us")
    print(f"lv_max_v = {volts:.4f}")
    print(f"lv_stress_pct = {100 * volts / vdd:.2f}")


if __name__ == "__main__":
    try:
        main()
    except StressError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
