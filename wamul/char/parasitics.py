# Layout parasitics on a schematic

import re
from dataclasses import dataclass
from pathlib import Path

from .ngspice import SpiceError

PARAMETER = re.compile(r"(\w+)=([-+\d.eE]+)")
JUNCTION = ("ad", "as", "pd", "ps")


class ParasiticsError(SpiceError):
    pass


@dataclass(frozen=True)
class Device:
    drain: str
    gate: str
    source: str
    model: str
    width: float
    junction: dict


@dataclass(frozen=True)
class Layout:
    """Devices and wiring capacitors of one cell as signoff extract writes it."""
    source: str
    ports: tuple
    devices: tuple
    capacitors: tuple


def read_extracted(path: Path, cell: str) -> Layout:
    """The cell's devices with their junction areas, and its wiring capacitors."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise ParasiticsError(f"{path}: cannot read the extracted netlist ({error.strerror})") from None
    heads = re.findall(rf"^\.subckt {re.escape(cell)} (.*)$", text, re.M | re.I)
    if len(heads) != 1:
        raise ParasiticsError(f"{path}: expected one .subckt {cell}, found {len(heads)}")
    devices, capacitors = [], []
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields or fields[0].startswith("*") or fields[0].lower() in (".subckt", ".ends"):
            continue
        where = f"{path}, line {number}"
        if fields[0][0] in "Xx":
            params = {name.lower(): float(value) for name, value in PARAMETER.findall(line)}
            missing = [name for name in ("w", *JUNCTION) if name not in params]
            if len(fields) < 6 or missing:
                raise ParasiticsError(f"{where}: cannot read device '{line}' (lacks {', '.join(missing) or 'nodes'})")
            devices.append(Device(fields[1], fields[2], fields[3], fields[5], params["w"],
                                  {name: params[name] for name in JUNCTION}))
        elif fields[0][0] in "Cc":
            if len(fields) != 4:
                raise ParasiticsError(f"{where}: cannot read capacitor '{line}'")
            try:
                value = float(fields[3])
            except ValueError:
                raise ParasiticsError(f"{where}: capacitor value '{fields[3]}' is not a number") from None
            capacitors.append((fields[1], fields[2], value))
        else:
            raise ParasiticsError(f"{where}: unexpected line '{line}'")
    if not devices:
        raise ParasiticsError(f"{path}: the cell {cell} has no devices")
    return Layout(str(path), tuple(heads[0].split()), tuple(devices), tuple(capacitors))


def annotate(subcircuit: str, layout: Layout, drawn: dict | None = None) -> str:
    """A schematic subcircuit with the layout's junction areas on each transistor and its
    wiring capacitors added.

    Each transistor takes the areas and perimeters of the layout devices that share its model,
    gate and channel nodes (all fingers of a folded device), turned round where the layout names
    the channel nodes the other way. Areas scale with the schematic width over the drawn width,
    and perimeters move by twice the difference, so a nearby size can be studied on the
    parasitics of the drawn one. drawn, the size plan that the layout was drawn from, maps each
    transistor to its fingers (f) and finger width (w); a layout that differs from it is refused."""
    lines, used = [], set()
    for line in subcircuit.rstrip("\n").split("\n"):
        fields = line.split()
        if not fields or fields[0][0] not in "Xx":
            if fields and fields[0].lower() == ".ends":
                lines += [f"CP{index} {first} {second} {value:.6g}"
                          for index, (first, second, value) in enumerate(layout.capacitors)]
            lines.append(line)
            continue
        name, (drain, gate, source, _, model) = fields[0], fields[1:6]
        width = float(dict(PARAMETER.findall(line))["w"])
        matched = [index for index, device in enumerate(layout.devices)
                   if device.model == model and device.gate == gate and {device.drain, device.source} == {drain, source}]
        if not matched:
            raise ParasiticsError(f"{layout.source}: no drawn device matches {name} ({model}, gate {gate}, "
                                  f"channel {drain} to {source})")
        used.update(matched)
        if drawn is not None:
            check_drawn(layout, name, [layout.devices[index] for index in matched], drawn)

        # turn each drawn finger round to the schematic's drain and source
        totals = dict.fromkeys(JUNCTION, 0.0)
        for index in matched:
            device = layout.devices[index]
            same = device.drain == drain
            for ours, theirs in (("ad", "ad" if same else "as"), ("as", "as" if same else "ad"),
                                 ("pd", "pd" if same else "ps"), ("ps", "ps" if same else "pd")):
                totals[ours] += device.junction[theirs]
        drawn_width = sum(layout.devices[index].width for index in matched)
        areas = {name: totals[name] * width / drawn_width for name in ("ad", "as")}
        perimeters = {name: max(totals[name] + 2 * (width - drawn_width), 0.0) for name in ("pd", "ps")}
        junction = " ".join(f"{key}={value:.6g}" for key, value in {**areas, **perimeters}.items())
        lines.append(f"{line} {junction}")
    unused = len(layout.devices) - len(used)
    if unused:
        raise ParasiticsError(f"{layout.source}: {unused} drawn devices match no schematic transistor")
    return "\n".join(lines) + "\n"


def check_drawn(layout: Layout, name: str, devices: list, drawn: dict) -> None:
    """Refuse a layout whose fingers of one transistor differ from the plan it was drawn from."""
    if name not in drawn:
        raise ParasiticsError(f"{layout.source}: the drawn plan has no size for {name}")
    plan = drawn[name]
    widths = sorted(device.width for device in devices)
    if len(devices) != plan["f"] or any(abs(found - plan["w"]) > 0.005 for found in widths):
        raise ParasiticsError(f"{layout.source}: {name} is drawn as {len(devices)} x "
                              f"{'/'.join(f'{found:g}' for found in widths)} um, not the plan's "
                              f"{plan['f']} x {plan['w']:g} um, so the netlist is not of that plan")
