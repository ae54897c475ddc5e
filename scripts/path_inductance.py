#!/usr/bin/env python3
"""Extracted stage netlists with the estimated inductance of their drawn paths inserted."""

import argparse
import math
import re
import sys
from pathlib import Path

# A path counts as a 2 um strap: about 1 pH per um, and TopMetal2's 11 mohm per square, which is the least
# that any of its metal gives. Without the resistance, the short loops of pH inductors made the matrix
# factorisation ten times slower in the transients, and with Le2 shorted twenty times. A device's own
# emitter path is the exception and carries its inductance alone: with mohm resistors on both the
# emitter and the collector of each device, ngspice's .noise of stage 1 missed the two-port form by 0.035%
# to 0.12% of F at the five corners, against the 0.1% that the fit allows (under 2e-9 without the emitter
# ones). Their 18 to 127 mohm, in parallel over each stage's
# devices, come to 2.3 and 1.7 mohm, a fourteenth and a twenty-fifth of the plate's own 32 and 42 mohm.
HENRY_PER_UM = 1e-12
OHM_PER_UM = 11e-3 / 2

# A wide run (the emitter plate, the vss bar) counts as the 2 um strap of the same inductance by Grover's
# formula for a flat strip, ln(2 l / (w + t)) + 1/2 + (w + t) / (3 l) times l, with TopMetal2's thickness.
# The inductance falls only with the logarithm of the width.
STRAP_UM = 2.0
THICKNESS_UM = 3.0

DEVICE = re.compile(r"(?i)^(x\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(npn13g2\b.*)$")
CMIM = re.compile(r"(?i)^(x\S+)\s+(\S+)\s+(\S+)\s+cap_cmim\b(.*)$")
EMITTER_PIN = re.compile(r"^e\d$")
SUMMARY = re.compile(r"^(\S+)\s+\w+_paths\s+n=\d+\s+max=\S+\s+mean=\S+\s+min=\S+\s*$")
RECORD = re.compile(r"^(\S+)\s+(lower|reference|plate|bypass|ground)((?:\s+\w+=[0-9.]+)+)\s*$")
FIELDS = {
    "lower": ("emitter", "collector"),
    "reference": ("emitter",),
    "plate": ("run", "width"),
    "bypass": ("cap",),
    "ground": ("line", "bar", "width", "decoupling"),
}


def read_paths(path):
    """{cell: {kind: [{field: value}]}} from the file that make layout writes, one record a drawn path."""
    if not path.is_file():
        raise ValueError(f"{path} is missing; make layout writes it")
    cells = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip() or SUMMARY.match(line):
            continue
        found = RECORD.match(line)
        if not found:
            raise ValueError(f"{path} line {number} is garbled: {line[:80]}")
        fields = dict(field.split("=") for field in found[3].split())
        if sorted(fields) != sorted(FIELDS[found[2]]):
            raise ValueError(f"{path} line {number} gives {', '.join(sorted(fields))} for a {found[2]} path")
        cells.setdefault(found[1], {}).setdefault(found[2], []).append(
            {name: float(value) for name, value in fields.items()})
    return cells


def strap_length(run, width):
    """Length in um of the 2 um strap whose inductance equals that of a run of the given width (um)."""
    if run <= 0:
        return 0.0
    if width <= 0:
        raise ValueError(f"a run of {run:g} um has a width of {width:g} um")

    def factor(wide):
        return math.log(2 * run / (wide + THICKNESS_UM)) + 0.5 + (wide + THICKNESS_UM) / (3 * run)

    return run * factor(width) / factor(STRAP_UM)


def label(instance):
    return re.sub(r"\W+", "_", instance).strip("_").lower()


def take(records, kind, count, cell):
    found = records.get(kind, [])
    if len(found) != count:
        raise ValueError(f"the layout gives {len(found)} {kind} paths of {cell}, its netlist has {count}")
    return found


def add_paths(text, cell, records):
    """The cell with a wire of its own for each lower device's emitter and collector, each reference emitter and
    each cascode-base bypass cmim, one wire for the emitter plate at its pin, and one from its frame to its vss
    pin. The devices of an array are alike, so the layout's paths are given to them in the order listed."""
    lines = text.splitlines()
    start = next((index for index, line in enumerate(lines) if re.match(rf"(?i)^\.subckt\s+{cell}\s", line)), None)
    if start is None:
        raise ValueError(f"no .subckt {cell}")
    stop = next((index for index in range(start, len(lines)) if re.match(r"(?i)^\.ends\b", lines[index])), None)
    if stop is None:
        raise ValueError(f".subckt {cell} has no .ends")
    body = lines[start + 1:stop]
    added = []

    def wire(name, plus, minus, length, resistive=True):
        if not resistive:
            added.append(f"Lpath_{name} {plus} {minus} {length * HENRY_PER_UM:.4g}")
            return
        added.append(f"Lpath_{name} {plus} {name}_l {length * HENRY_PER_UM:.4g}")
        added.append(f"Rpath_{name} {name}_l {minus} {length * OHM_PER_UM:.4g}")

    # emitter plate: the pin moves out to the plate's edge, and the cell's own node e1 stays the plate
    words = lines[start].split()
    emitters = [index for index, word in enumerate(words) if EMITTER_PIN.match(word)]
    if len(emitters) != 1:
        raise ValueError(f".subckt {cell} has {len(emitters)} emitter pins, not one")
    plate = words[emitters[0]]
    words[emitters[0]] = f"{plate}_pin"
    plate_run = take(records, "plate", 1, cell)[0]
    wire("plate", f"{plate}_pin", plate, strap_length(plate_run["run"], plate_run["width"]))

    devices = {index: DEVICE.match(line) for index, line in enumerate(body)}
    devices = {index: device for index, device in devices.items() if device}
    collectors = {device[2] for device in devices.values()}
    cascodes = {index: device for index, device in devices.items() if device[4] in collectors and device[4] != plate}
    nodes = {device[4] for device in cascodes.values()}
    if len(nodes) != 1:
        raise ValueError(f".subckt {cell} has {len(nodes)} cascode nodes, not one")
    node = nodes.pop()

    # lower devices: emitter to the plate, collector to the cascode node
    lower = {index: device for index, device in devices.items() if device[4] == plate and device[2] == node}
    for (index, device), path in zip(lower.items(), take(records, "lower", len(lower), cell)):
        name = label(device[1])
        body[index] = f"{device[1]} {name}_c {device[3]} {name}_e {device[5]} {device[6]}"
        wire(f"{name}_e", f"{name}_e", plate, path["emitter"], resistive=False)
        wire(f"{name}_c", f"{name}_c", node, path["collector"])

    # reference devices of the mirror, whose emitters land on the same plate
    references = {index: device for index, device in devices.items() if device[4] == plate and device[2] != node}
    for (index, device), path in zip(references.items(), take(records, "reference", len(references), cell)):
        name = label(device[1])
        body[index] = f"{device[1]} {device[2]} {device[3]} {name}_e {device[5]} {device[6]}"
        wire(f"{name}_e", f"{name}_e", plate, path["emitter"], resistive=False)

    # cascode-base bypass: each cmim to the frame on its own wire
    bases = {device[3] for device in cascodes.values()}
    bypasses = {index: cmim for index, cmim in ((index, CMIM.match(line)) for index, line in enumerate(body))
                if cmim and {cmim[2], cmim[3]} - bases == {"vss"}}
    for (index, cmim), path in zip(bypasses.items(), take(records, "bypass", len(bypasses), cell)):
        name = label(cmim[1])
        base = cmim[2] if cmim[2] in bases else cmim[3]
        body[index] = f"{cmim[1]} {base} {name}_w cap_cmim{cmim[4]}"
        wire(f"{name}_w", f"{name}_w", "vss", path["cap"])

    # The ground paths run from the bypass rows, so a cell drawn without them has none.
    grounds = take(records, "ground", len(records.get("ground", [])), cell)
    if bypasses and not grounds:
        raise ValueError(f"the layout gives no ground path of {cell}, which has a bypass")
    if grounds:
        add_ground(words, body, grounds, wire, cell)

    lines[start:stop] = [" ".join(words)] + body + ["* estimated inductance of the drawn paths"] + added
    return "\n".join(lines) + "\n"


def add_ground(words, body, grounds, wire, cell):
    """The cell's own vss is its substrate frame. Each bypass row's line runs from the frame to its tap on the
    vss bar, and the bar runs down to the vss pin. The supply decoupling meets the line of the row that the
    layout marks, at its tap."""
    if words.count("vss") != 1:
        raise ValueError(f".subckt {cell} has no vss pin")
    words[words.index("vss")] = "vss_pin"
    marked = [number for number, path in enumerate(grounds) if path["decoupling"]]
    if len(marked) != 1:
        raise ValueError(f"the layout marks {len(marked)} ground paths of {cell} for the decoupling, not one")
    tap = f"ground{marked[0]}_tap"

    # supply decoupling and its snubber
    decoupling = 0
    for index, line in enumerate(body):
        words_here = line.split()
        if len(words_here) > 3 and words_here[0][0] in "Xx" and sorted(words_here[1:3]) in (["vcc", "vss"], ["snub", "vss"]):
            body[index] = " ".join(tap if word == "vss" else word for word in words_here)
            decoupling += 1
    if not decoupling:
        raise ValueError(f".subckt {cell} has no supply decoupling to vss")

    for number, path in enumerate(grounds):
        wire(f"ground{number}_line", "vss", f"ground{number}_tap", path["line"])
        wire(f"ground{number}_bar", f"ground{number}_tap", "vss_pin", strap_length(path["bar"], path["width"]))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlists", nargs="+", type=Path, help="the stage cells' extracted netlists")
    parser.add_argument("--paths", type=Path, required=True, help="the path lengths that make layout writes")
    parser.add_argument("--out", type=Path, required=True)
    arguments = parser.parse_args()

    arguments.out.mkdir(parents=True, exist_ok=True)
    for netlist in arguments.netlists:
        try:
            records = read_paths(arguments.paths)
            if netlist.stem not in records:
                raise ValueError(f"{arguments.paths} gives no paths of {netlist.stem}")
            text = add_paths(netlist.read_text(), netlist.stem, records[netlist.stem])
        except (OSError, ValueError) as error:
            sys.exit(f"path_inductance: {netlist}: {error}")
        written = arguments.out / netlist.name
        written.write_text(f"* {netlist} with the estimated inductance of its drawn paths, "
                           "written by scripts/path_inductance.py; do not edit\n" + text)
        print(f"path_inductance: wrote {written}")


if __name__ == "__main__":
    main()
