# Poly contacts inside npc

import functools
from pathlib import Path

import pytest

from wamul.cells import LAYOUTS, build
from wamul.geometry.shapes import covered

ROOT = Path(__file__).resolve().parents[1]



@functools.cache
def built(name):
    return build(name, ROOT)


@pytest.mark.parametrize("name", LAYOUTS)
def test_poly_contacts_inside_npc(say, name):
    cell = built(name)
    poly = cell.boxes("poly")
    npc = cell.boxes("npc")
    contacts = [box for box in cell.boxes("licon1") if any(box.overlaps(other) for other in poly)]
    assert contacts, f"{name}: no poly contact found"

    # report every contact before failing, so that one run lists them all
    outside = []
    for contact in contacts:
        inside = covered(contact, npc)
        say(f"{name}: poly contact at {contact} {'inside' if inside else 'outside'} npc")
        if not inside:
            outside.append(str(contact))
    assert not outside, f"{name}: poly contacts outside npc: {', '.join(outside)}"
