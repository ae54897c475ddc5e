#!/usr/bin/env python3
"""Copies of the stage netlists with estimated wire inductance in series, for make stability."""

import argparse
import re
import sys
from pathlib import Path

# about 1 pH per um of drawn path, taken over the mean length of each kind of path
HENRY_PER_METRE = 1e-12 / 1e-6

DEVICE = re.compile(r"(?i)^(x\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(npn13g2\b.*)$")
CMIM = re.compile(r"(?i)^(x\S+)\s+(\S+)\s+(\S+)\s+cap_cmim\b(.*)$")
EMITTER_PIN = re.compile(r"^e\d$")
PATH = re.compile(r"^(\S+)\s+(\w+)_paths\s+n=\d+\s+max=\S+\s+mean=([0-9.]+)\s+min=\S+\s*$")


def read_paths(path):
    """{(cell, kind): mean length in um} from the file that make layout writes."""
    if not path.is_file():
        raise ValueError(f"{path} is missing; make layout writes it")
    lengths = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip():
            continue
        found = PATH.match(line)
        if not found:
            raise ValueError(f"{path} line {number} is garbled: {line[:80]}")
        lengths[(found[1], found[2])] = float(found[3])
    return lengths


def label(instance):
    return re.sub(r"\W+", "_", instance).strip("_").lower()


def add_wires(text, cell, henry):
    """The cell with henry["emitter"] at its emitter pin, henry["mid"] between the lower HBTs' collectors and each
    cascode emitter, and henry["bypass"] in series with every cmim from a cascode base to vss."""
    lines = text.splitlines()
    start = next((index for index, line in enumerate(lines) if re.match(rf"(?i)^\.subckt\s+{cell}\s", line)), None)
    if start is None:
        raise ValueError(f"no .subckt {cell}")
    stop = next((index for index in range(start, len(lines)) if re.match(r"(?i)^\.ends\b", lines[index])), None)
    if stop is None:
        raise ValueError(f".subckt {cell} has no .ends")
    body = lines[start + 1:stop]

    # emitter pin
    words = lines[start].split()
    emitters = [index for index, word in enumerate(words) if EMITTER_PIN.match(word)]
    if len(emitters) != 1:
        raise ValueError(f".subckt {cell} has {len(emitters)} emitter pins, not one")
    pin = words[emitters[0]]
    words[emitters[0]] = f"{pin}_pin"
    added = [f"Lwire_{pin} {pin}_pin {pin} {henry['emitter']:.4g}"]

    # cascode node: each cascode emitter reaches the node through a wire of its own, because every upper
    # device has its own strap to the lower rows and the straps are in parallel
    devices = {index: DEVICE.match(line) for index, line in enumerate(body)}
    devices = {index: device for index, device in devices.items() if device}
    collectors = {device[2] for device in devices.values()}
    cascodes = {index: device for index, device in devices.items() if device[4] in collectors}
    nodes = {device[4] for device in cascodes.values()}
    if len(nodes) != 1:
        raise ValueError(f".subckt {cell} has {len(nodes)} cascode nodes, not one")
    node = nodes.pop()
    for index, device in cascodes.items():
        wire = f"{label(device[1])}_wire"
        body[index] = f"{device[1]} {device[2]} {device[3]} {wire} {device[5]} {device[6]}"
        added.append(f"Lwire_{label(device[1])} {wire} {node} {henry['mid']:.4g}")

    # cascode-base bypass: each cmim to vss gets its own wire
    bases = {device[3] for device in cascodes.values()}
    bypasses = 0
    for index, line in enumerate(body):
        cmim = CMIM.match(line)
        if not cmim or {cmim[2], cmim[3]} - bases != {"vss"}:
            continue
        base = cmim[2] if cmim[2] in bases else cmim[3]
        wire = f"{label(cmim[1])}_wire"
        body[index] = f"{cmim[1]} {base} {wire} cap_cmim{cmim[4]}"
        added.append(f"Lwire_{label(cmim[1])} {wire} vss {henry['bypass']:.4g}")
        bypasses += 1
    if not bypasses:
        raise ValueError(f".subckt {cell} has no cmim from a cascode base to vss")

    lines[start:stop] = [" ".join(words)] + body + ["* estimated wire inductance"] + added
    return "\n".join(lines) + "\n", bypasses


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlists", nargs="+", type=Path, help="the stage cells' netlists")
    parser.add_argument("--paths", type=Path, required=True, help="the path lengths that make layout writes")
    parser.add_argument("--out", type=Path, required=True)
    arguments = parser.parse_args()

    arguments.out.mkdir(parents=True, exist_ok=True)
    for netlist in arguments.netlists:
        cell = netlist.stem
        try:
            lengths = read_paths(arguments.paths)
            missing = [kind for kind in ("emitter", "mid", "bypass") if (cell, kind) not in lengths]
            if missing:
                raise ValueError(f"{arguments.paths} gives no {' or '.join(missing)} path of {cell}")
            henry = {kind: lengths[(cell, kind)] * 1e-6 * HENRY_PER_METRE for kind in ("emitter", "mid", "bypass")}
            text, bypasses = add_wires(netlist.read_text(), cell, henry)
        except (OSError, ValueError) as error:
            sys.exit(f"wire_inductance: {netlist}: {error}")
        (arguments.out / netlist.name).write_text(f"* {netlist} with estimated wire inductance, written by make stability\n" + text)
        print(f"{netlist.name}: " + ", ".join(f"{kind} {value * 1e12:.1f} pH" for kind, value in henry.items())
              + f", {bypasses} bypass cmims")


if __name__ == "__main__":
    main()
