# .mag views through Magic's GDS writer

import functools
from pathlib import Path

import gdstk
import pytest

from wamul.cells import LAYOUTS, build, ports
from wamul.geometry.gds import write_gds
from wamul.geometry.layers import LayerError
from wamul.geometry.mag import write_mag
from wamul.geometry.shapes import Box, Cell

from magic_batch import run_script

ROOT = Path(__file__).resolve().parents[1]

# Layers that Magic writes back as drawn
KEPT = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon1": (66, 44),
    "li1": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via": (68, 44), "met2": (69, 20),
    "prBoundary": (235, 4),
}

# Layers that Magic grows again from its device and contact types
REGROWN = {
    "nsdm": (93, 44), "psdm": (94, 20), "hvtp": (78, 44), "npc": (95, 20), "areaid.standardc": (81, 4),
}

# Magic draws a pin shape only over each port label's own rectangle, so the core's pins hold Magic's.
PINS = {"nwell.pin": (64, 16), "pwell.pin": (122, 16), "li1.pin": (67, 16), "met1.pin": (68, 16), "met2.pin": (69, 16)}



@functools.cache
def built(name):
    return build(name, ROOT)


def run_magic(name, folder):
    """Load the .mag in Magic, write its GDS and return that GDS and Magic's log."""
    output = folder / f"{name}.magic.gds"
    log = run_script(f"load {name}\ngds write {output.name}\nquit -noprompt\n", folder, name)
    assert output.is_file(), f"{name}: Magic wrote no {output.name}:\n{log}"
    return output, log


def by_layer(top):
    layers = {}
    for polygon in top.get_polygons():
        layers.setdefault((polygon.layer, polygon.datatype), []).append(polygon)
    return layers


def label_set(top):
    return sorted((label.layer, label.texttype, label.text, round(label.origin[0] * 1000), round(label.origin[1] * 1000))
                  for label in top.get_labels())


def area(polygons):
    return sum(polygon.area() for polygon in gdstk.boolean(polygons, [], "or"))


_outputs = {}


def outputs(name, tmp_path_factory, say):
    """Write the core's GDS and Magic's GDS of one cell once, and return both top cells."""
    if name in _outputs:
        return _outputs[name]
    say(f"{name}: building")
    cell = built(name)
    folder = tmp_path_factory.mktemp(name)
    write_gds([cell], folder / f"{name}.gds")
    write_mag(cell, folder / f"{name}.mag")
    say(f"{name}: running Magic in {folder}")
    magic_path, log = run_magic(name, folder)
    say(f"{name}: Magic exited cleanly after {len(log.splitlines())} log lines")

    core = gdstk.read_gds(str(folder / f"{name}.gds"), unit=1e-6)
    magic = gdstk.read_gds(str(magic_path), unit=1e-6)
    tops = magic.top_level()
    say(f"{name}: Magic wrote {', '.join(top.name for top in magic.cells)} "
        f"(top {', '.join(top.name for top in tops)}), precision {magic.precision} m")
    assert len(tops) == 1, f"{name}: Magic wrote {len(tops)} top cells"
    assert tops[0].name == name, f"{name}: Magic named the top cell {tops[0].name}"
    _outputs[name] = core.top_level()[0], tops[0]
    return _outputs[name]


# compare the layers Magic keeps

def compare_kept(say, name, core, magic):
    ours, theirs = by_layer(core), by_layer(magic)
    mismatched = []
    for layer_name, key in KEPT.items():
        difference = gdstk.boolean(ours.get(key, []), theirs.get(key, []), "xor")
        say(f"{name}: {layer_name} {key[0]}/{key[1]} core {area(ours.get(key, [])):.4f} um2, "
            f"Magic {area(theirs.get(key, [])):.4f} um2, difference {area(difference):.4f} um2")
        if difference:
            mismatched.append(layer_name)
    assert not mismatched, f"{name}: Magic's GDS differs on {', '.join(mismatched)}"


@pytest.mark.parametrize("name", LAYOUTS)
def test_kept_layers_equal(say, name, tmp_path_factory):
    core, magic = outputs(name, tmp_path_factory, say)
    compare_kept(say, name, core, magic)


def test_via_and_tap_kept(say, tmp_path):
    cell = Cell("stack", 1380, 2720)
    cell.rect("prBoundary", 0, 0, 1.38, 2.72)

    # draw a met1 to met2 via and contacted n and p taps, which the cells do not use yet
    for metal in ("met1", "met2"):
        cell.rect(metal, 0.2, 1.0, 0.6, 1.4)
    cell.rect("via", 0.325, 1.125, 0.475, 1.275)
    for implant, y in (("nsdm", 1.0), ("psdm", 1.725)):
        cell.rect(implant, 0.675, y - 0.125, 1.225, y + 0.425)
        cell.rect("tap", 0.8, y, 1.1, y + 0.3)
        cell.rect("licon1", 0.865, y + 0.065, 1.035, y + 0.235)
        cell.rect("li1", 0.865, y - 0.015, 1.035, y + 0.315)

    write_gds([cell], tmp_path / "stack.gds")
    write_mag(cell, tmp_path / "stack.mag")
    say(f"stack: running Magic in {tmp_path}")
    magic_path, _ = run_magic("stack", tmp_path)
    core = gdstk.read_gds(str(tmp_path / "stack.gds"), unit=1e-6).top_level()[0]
    magic = gdstk.read_gds(str(magic_path), unit=1e-6).top_level()[0]
    for key in (KEPT["via"], KEPT["tap"]):
        assert by_layer(magic).get(key), f"stack: Magic wrote nothing on {key[0]}/{key[1]}"
    compare_kept(say, "stack", core, magic)


@pytest.mark.parametrize("name", LAYOUTS)
def test_labels_equal(say, name, tmp_path_factory):
    core, magic = outputs(name, tmp_path_factory, say)
    ours, theirs = label_set(core), label_set(magic)
    for label in theirs:
        say(f"{name}: Magic label {label[2]} on {label[0]}/{label[1]} at ({label[3]}, {label[4]}) nm")
    assert ours, f"{name}: the core wrote no labels"
    assert theirs == ours


# compare the layers Magic grows again

@pytest.mark.parametrize("name", LAYOUTS)
def test_regrown_layers_inside(say, name, tmp_path_factory):
    core, magic = outputs(name, tmp_path_factory, say)
    ours, theirs = by_layer(core), by_layer(magic)
    outside = []
    for layer_name, key in {**REGROWN, **PINS}.items():
        spill = gdstk.boolean(theirs.get(key, []), ours.get(key, []), "not")
        say(f"{name}: {layer_name} {key[0]}/{key[1]} core {area(ours.get(key, [])):.4f} um2, "
            f"Magic {area(theirs.get(key, [])):.4f} um2, outside the core {area(spill):.4f} um2")
        if spill:
            outside.append(layer_name)
    assert not outside, f"{name}: Magic's GDS reaches outside the core's {', '.join(outside)}"


@pytest.mark.parametrize("name", LAYOUTS)
def test_standard_cell_marker(say, name, tmp_path_factory):
    _, magic = outputs(name, tmp_path_factory, say)
    marker = by_layer(magic).get(REGROWN["areaid.standardc"], [])
    say(f"{name}: Magic's areaid.standardc holds {len(marker)} polygons, {area(marker):.4f} um2")
    assert marker, f"{name}: Magic dropped areaid.standardc, so the cell's devices are not standard-cell types"


@pytest.mark.parametrize("name", LAYOUTS)
def test_no_other_layers(say, name, tmp_path_factory):
    _, magic = outputs(name, tmp_path_factory, say)
    known = set(KEPT.values()) | set(REGROWN.values()) | set(PINS.values())
    layers = by_layer(magic)
    for key in sorted(layers):
        say(f"{name}: Magic wrote {len(layers[key])} polygons on {key[0]}/{key[1]}")
    assert set(layers) <= known, f"{name}: Magic wrote unexpected layers {sorted(set(layers) - known)}"


# check the port indexes

@pytest.mark.parametrize("name", LAYOUTS)
def test_port_indexes(say, name, tmp_path):
    path = tmp_path / f"{name}.mag"
    write_mag(built(name), path)
    lines = path.read_text().splitlines()
    indexes = {}
    for line, following in zip(lines, lines[1:]):
        if line.startswith("rlabel") and following.startswith("port "):
            indexes.setdefault(line.split()[-1], set()).add(int(following.split()[1]))
    for text, numbers in sorted(indexes.items(), key=lambda item: sorted(item[1])):
        say(f"{name}: port {text} has index {', '.join(map(str, sorted(numbers)))}")
    assert sorted(indexes) == sorted(ports(name))

    # Magic keeps one subcircuit port per index, so nets that share an index drop out of the extracted netlist.
    shared = {}
    for text, numbers in indexes.items():
        assert len(numbers) == 1, f"{name}: port {text} has indexes {sorted(numbers)}"
        shared.setdefault(numbers.pop(), []).append(text)
    clashes = {index: texts for index, texts in shared.items() if len(texts) > 1}
    assert not clashes, f"{name}: ports share indexes {clashes}"


# refuse bad input

def test_unknown_layer_refused(say, tmp_path):
    cell = Cell("stray", 1000, 1000)
    cell.rect("met1", 0, 0, 0.5, 0.5)
    cell.shapes["metal9"] = [Box(0, 0, 500, 500)]
    path = tmp_path / "stray.mag"
    with pytest.raises(LayerError) as caught:
        write_mag(cell, path)
    say(f"stray: metal9 refused by write_mag: {str(caught.value)[:60]}")
    assert "unknown layer 'metal9'" in str(caught.value)
    assert not path.exists()
