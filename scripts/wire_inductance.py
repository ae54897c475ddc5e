#!/usr/bin/env python3
"""Copies of the stage netlists with estimated wire inductance in series, for make stability."""

import argparse
import re
import sys
from pathlib import Path

# About 1 pH per um of drawn path. The layout does not give lengths yet, so every path counts as 10 um.
EMITTER_HENRY = 10e-12
BYPASS_HENRY = 10e-12

DEVICE = re.compile(r"(?i)^(x\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+npn13g2\b")
CMIM = re.compile(r"(?i)^(x\S+)\s+(\S+)\s+(\S+)\s+cap_cmim\b(.*)$")
EMITTER_PIN = re.compile(r"^e\d$")


def label(instance):
    return re.sub(r"\W+", "_", instance).strip("_").lower()


def cascode_bases(lines):
    """Base nodes of the HBTs whose emitter is another HBT's collector."""
    devices = [DEVICE.match(line) for line in lines]
    devices = [device for device in devices if device]
    collectors = {device[2] for device in devices}
    return {device[3] for device in devices if device[4] in collectors}


def add_wires(text, cell):
    lines = text.splitlines()
    start = next((index for index, line in enumerate(lines) if re.match(rf"(?i)^\.subckt\s+{cell}\s", line)), None)
    if start is None:
        raise ValueError(f"no .subckt {cell}")
    stop = next((index for index in range(start, len(lines)) if re.match(r"(?i)^\.ends\b", lines[index])), None)
    if stop is None:
        raise ValueError(f".subckt {cell} has no .ends")
    body = lines[start + 1:stop]

    # emitter pin: the cell's own emitter node now reaches the pin through the wire
    words = lines[start].split()
    emitters = [index for index, word in enumerate(words) if EMITTER_PIN.match(word)]
    if len(emitters) != 1:
        raise ValueError(f".subckt {cell} has {len(emitters)} emitter pins, not one")
    pin = words[emitters[0]]
    words[emitters[0]] = f"{pin}_pin"
    added = [f"Lwire_{pin} {pin}_pin {pin} {EMITTER_HENRY:g}"]

    # cascode-base bypass: each cmim from the cascode base to vss gets its own wire to vss
    bases = cascode_bases(body)
    bypasses = 0
    for index, line in enumerate(body):
        cmim = CMIM.match(line)
        if not cmim or {cmim[2], cmim[3]} - bases != {"vss"}:
            continue
        base = cmim[2] if cmim[2] in bases else cmim[3]
        node = f"{label(cmim[1])}_wire"
        body[index] = f"{cmim[1]} {base} {node} cap_cmim{cmim[4]}"
        added.append(f"Lwire_{label(cmim[1])} {node} vss {BYPASS_HENRY:g}")
        bypasses += 1
    if not bypasses:
        raise ValueError(f".subckt {cell} has no cmim from a cascode base to vss")

    lines[start:stop] = [" ".join(words)] + body + ["* estimated wire inductance"] + added
    return "\n".join(lines) + "\n", bypasses


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlists", nargs="+", type=Path, help="build/netlist/lna_stage*.spice")
    parser.add_argument("--out", type=Path, required=True)
    arguments = parser.parse_args()

    arguments.out.mkdir(parents=True, exist_ok=True)
    for netlist in arguments.netlists:
        try:
            text, bypasses = add_wires(netlist.read_text(), netlist.stem)
        except (OSError, ValueError) as error:
            sys.exit(f"wire_inductance: {netlist}: {error}")
        (arguments.out / netlist.name).write_text(f"* {netlist} with estimated wire inductance, written by make stability\n" + text)
        print(f"{netlist.name}: emitter wire and {bypasses} bypass wires")


if __name__ == "__main__":
    main()
