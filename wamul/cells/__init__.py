# Cell layout sources

import importlib
from pathlib import Path

from .catalog import CATALOG, entry, ports
from .cdl import CdlError, read_cdl

LAYOUTS = ("nand2_1", "aoi21_1", "mfa_1", "ama1_1", "ama4_1", "nand2_2", "nor2_1", "oai21_1", "aoi22_1")


class SizeError(ValueError):
    pass


def check_sizes(name, transistors, sizes):
    """Hold the CDL's total widths to the finger plan that the layout draws."""
    if all(key.startswith("X") for key in sizes):
        check_device_sizes(name, transistors, sizes)
        return
    totals = {}
    for transistor in transistors:
        key = (transistor.gate, transistor.kind)
        totals[key] = totals.get(key, 0.0) + transistor.width
    for net, plan in sizes.items():
        for kind in ("n", "p"):
            fingers, width = plan["f" + kind], plan["w" + kind]
            if abs(totals.get((net, kind), 0.0) - fingers * width) > 1e-6:
                raise SizeError(f"{name}: the CDL gives {kind}-channel {net} {totals.get((net, kind), 0.0):.3f} um, "
                                f"the layout draws {fingers} x {width:.3f} um")


def check_device_sizes(name, transistors, sizes):
    """The same for a cell sized per device: every CDL transistor has a plan of f fingers of w um."""
    found = {transistor.name: transistor for transistor in transistors}
    if set(found) != set(sizes):
        missing = sorted(set(sizes) - set(found))
        unknown = sorted(set(found) - set(sizes))
        raise SizeError(f"{name}: the CDL lacks {', '.join(missing) or 'nothing'} and has no size for "
                        f"{', '.join(unknown) or 'nothing'}")
    for device, plan in sizes.items():
        if abs(found[device].width - plan["f"] * plan["w"]) > 1e-6:
            raise SizeError(f"{name}: the CDL gives {device} {found[device].width:.3f} um, "
                            f"the layout draws {plan['f']} x {plan['w']:.3f} um")


def build(name, root="."):
    cell = entry(name)
    if name not in LAYOUTS:
        raise SizeError(f"{name}: no layout source yet (built: {', '.join(LAYOUTS)})")
    transistors = read_cdl(Path(root) / "cells" / f"{name}.cdl", name, ports(name))
    if len(transistors) != cell.transistors:
        raise CdlError(f"{name}: the CDL holds {len(transistors)} transistors, not {cell.transistors}")
    from .sizes import SIZES
    check_sizes(name, transistors, SIZES[name])
    source = importlib.import_module(f"{__name__}.{name}")
    return source.build(SIZES[name])


__all__ = ["CATALOG", "LAYOUTS", "build", "entry", "ports"]
