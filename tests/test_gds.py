# GDS writer against gdstk

import functools
import struct
from pathlib import Path

import gdstk
import pytest

from wamul.cells import LAYOUTS, build
from wamul.geometry import gds
from wamul.geometry.gds import real8, write_gds
from wamul.geometry.layers import LAYERS, LayerError
from wamul.geometry.shapes import Box, Cell

ROOT = Path(__file__).resolve().parents[1]



@functools.cache
def built(name):
    return build(name, ROOT)


def to_nm(value):
    return round(value * 1000, 6)


def core_rectangles(cell):
    return sorted((*LAYERS[name].gds, box.x1, box.y1, box.x2, box.y2)
                  for name, boxes in cell.shapes.items() for box in boxes)


def core_labels(cell):
    return sorted((*LAYERS[label.layer].gds, label.text, (label.box.x1 + label.box.x2) / 2, (label.box.y1 + label.box.y2) / 2)
                  for label in cell.labels)


def rectangle(polygon):
    points = [(to_nm(x), to_nm(y)) for x, y in polygon.points]
    xs, ys = sorted({x for x, _ in points}), sorted({y for _, y in points})
    assert len(points) == 4 and len(xs) == 2 and len(ys) == 2, f"not a rectangle: {points}"
    return polygon.layer, polygon.datatype, xs[0], ys[0], xs[1], ys[1]


# read the cells back

@pytest.mark.parametrize("name", LAYOUTS)
def test_cell_reads_back(say, name, tmp_path):
    say(f"{name}: building")
    cell = built(name)
    path = tmp_path / f"{name}.gds"
    write_gds([cell], path)
    library = gdstk.read_gds(str(path))
    say(f"{name}: read {path.name}, unit {library.unit} m, precision {library.precision} m")
    assert library.unit == pytest.approx(1e-6, rel=1e-12)
    assert library.precision == pytest.approx(1e-9, rel=1e-12)
    assert [top.name for top in library.cells] == [name]
    top = library.cells[0]

    # compare rectangles layer by layer
    found = sorted(rectangle(polygon) for polygon in top.polygons)
    expected = core_rectangles(cell)
    for layer_name in cell.shapes:
        gds_layer = LAYERS[layer_name].gds
        count = sum(1 for shape in found if shape[:2] == gds_layer)
        say(f"{name}: {layer_name} {gds_layer[0]}/{gds_layer[1]} holds {count} of {len(cell.shapes[layer_name])} rectangles")
    assert found == expected

    # compare label texts and positions
    labels = sorted((label.layer, label.texttype, label.text, to_nm(label.origin[0]), to_nm(label.origin[1]))
                    for label in top.labels)
    for label in labels:
        say(f"{name}: label {label[2]} on {label[0]}/{label[1]} at ({label[3]}, {label[4]}) nm")
    assert labels == core_labels(cell)
    assert not top.references and not top.paths


# refuse bad input

def test_unknown_layer_refused(say, tmp_path):
    cell = Cell("stray", 1000, 1000)
    cell.rect("met1", 0, 0, 0.5, 0.5)
    cell.shapes["metal9"] = [Box(0, 0, 500, 500)]
    path = tmp_path / "stray.gds"
    with pytest.raises(LayerError) as caught:
        write_gds([cell], path)
    say(f"stray: metal9 refused by write_gds: {str(caught.value)[:60]}")
    assert "unknown layer 'metal9'" in str(caught.value)
    assert not path.exists()


# check the real number encoding

@pytest.mark.parametrize("value", [1e-3, 1e-9, 1.0, 0.5, 0.1])
def test_real8(say, value, tmp_path):
    path = tmp_path / "units.gds"
    data = [gds.record(gds.HEADER, gds.shorts(600)), gds.record(gds.BGNLIB, gds.shorts(*gds.STAMP)),
            gds.record(gds.LIBNAME, gds.ascii("units")), gds.record(gds.UNITS, real8(1e-3) + real8(value)),
            gds.record(gds.ENDLIB)]
    path.write_bytes(b"".join(data))
    unit, precision = gdstk.gds_units(str(path))
    say(f"real8: {value!r} written as {real8(value).hex()}, read by gdstk as {precision!r}")
    assert precision == pytest.approx(value, rel=1e-15)
    assert unit == pytest.approx(value / 1e-3, rel=1e-15)

    # match gdstk's own encoding of the same database unit
    reference = tmp_path / "reference.gds"
    gdstk.Library("units", unit=1.0, precision=value).write_gds(str(reference))
    raw = reference.read_bytes()
    start = raw.find(struct.pack(">HH", 20, gds.UNITS))
    assert start >= 0, "gdstk wrote no UNITS record"
    theirs = raw[start + 12:start + 20]
    say(f"real8: gdstk writes {value!r} as {theirs.hex()}")
    assert real8(value) == theirs
