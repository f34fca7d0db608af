# CDL reader for the hand-written schematics

import re
from dataclasses import dataclass

from ..geometry.rules import value

DEVICES = {"sky130_fd_pr__nfet_01v8": "n", "sky130_fd_pr__pfet_01v8_hvt": "p"}


class CdlError(ValueError):
    pass


@dataclass
class Transistor:
    name: str
    drain: str
    gate: str
    source: str
    body: str
    kind: str
    width: float
    length: float


def read_cdl(path, cell, ports):
    try:
        text = open(path).read()
    except OSError as error:
        raise CdlError(f"{path}: cannot read the schematic ({error.strerror})") from None
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)

    # find the subcircuit and its end
    heads = [index for index, line in enumerate(lines) if line.lower().startswith(".subckt")]
    if len(heads) != 1:
        raise CdlError(f"{path}: expected one .subckt, found {len(heads)}")
    head = lines[heads[0]].split()
    if head[1] != cell:
        raise CdlError(f"{path}: subcircuit is {head[1]}, not {cell}")
    if tuple(head[2:]) != tuple(ports):
        raise CdlError(f"{path}: ports are {' '.join(head[2:])}, expected {' '.join(ports)}")
    ends = [index for index, line in enumerate(lines) if line.lower().split()[0] == ".ends"]
    if not ends or ends[0] < heads[0]:
        raise CdlError(f"{path}: no .ends after .subckt {cell}")

    transistors = []
    for line in lines[heads[0] + 1:ends[0]]:
        fields = line.split()
        if not fields[0].upper().startswith(("X", "M")) or len(fields) < 6:
            raise CdlError(f"{path}: cannot read line '{line}'")
        model = fields[5]
        if model not in DEVICES:
            raise CdlError(f"{path}: unknown device {model} in '{line}'")
        params = dict(re.findall(r"(\w+)=([\d.eE+-]+)", line))
        try:
            width, length = float(params["w"]), float(params["l"])
        except KeyError:
            raise CdlError(f"{path}: no w or l in '{line}'") from None
        if width < value("model.w") - 1e-9:
            raise CdlError(f"{path}: model.w: {fields[0]} is {width} um wide, under {value('model.w')} um")
        transistors.append(Transistor(fields[0], fields[1], fields[2], fields[3], fields[4], DEVICES[model], width, length))
    return transistors
