# Magic .mag writer

from .layers import LAYERS, PURPOSE_OF, layer
from .shapes import Box

UNIT_NM = 5

# Magic's via1 contact area takes in the metal border around the cut (cifoutput
# squares-grid 55 150 170), so a via painted at its cut size writes no cut at all.
VIA1_BORDER_NM = 55

# Magic keeps only the standard-cell device types inside areaid.standardc:
# plain nfet and pfethvt drop the marker and bring the periphery rules.
TYPE_ORDER = [
    "nwell", "pwell", "scnfet", "scpfethvt", "scpfet", "ndiff", "pdiff", "psubdiff", "nsubdiff",
    "ndiffc", "pdiffc", "psubdiffcont", "nsubdiffcont", "poly", "polycont", "locali", "viali",
    "metal1", "via1", "metal2",
]


def magic_type(present):
    well = "nwell" if "nwell" in present else None
    active = None
    p_type = "psdm" in present
    if "diff" in present:
        if "poly" in present:
            active = ("scpfethvt" if "hvtp" in present else "scpfet") if p_type else "scnfet"
        elif "licon1" in present:
            active = "pdiffc" if p_type else "ndiffc"
        else:
            active = "pdiff" if p_type else "ndiff"
    elif "tap" in present:
        tap = "psubdiff" if p_type else "nsubdiff"
        active = tap + "cont" if "licon1" in present else tap
    elif "poly" in present:
        active = "polycont" if "licon1" in present else "poly"
    local = None
    if "mcon" in present:
        local = "viali"
    elif "li1" in present and "licon1" not in present:
        local = "locali"
    metal1 = None
    if "via" in present:
        metal1 = "via1"
    elif "met1" in present and "mcon" not in present:
        metal1 = "metal1"
    metal2 = "metal2" if "met2" in present and "via" not in present else None
    return [name for name in (well, active, local, metal1, metal2) if name]


def paint(cell):
    drawn = [layer(name).name for name in cell.shapes]
    boxes = [(name, box.grow(VIA1_BORDER_NM) if name == "via" else box) for name in drawn for box in cell.shapes[name]]
    xs = sorted({x for _, box in boxes for x in (box.x1, box.x2)})
    ys = sorted({y for _, box in boxes for y in (box.y1, box.y2)})

    # find the Magic types of every grid tile
    tiles = {}
    for row, (bottom, top) in enumerate(zip(ys, ys[1:])):
        for column, (left, right) in enumerate(zip(xs, xs[1:])):
            present = {name for name, box in boxes
                       if box.x1 <= left and box.x2 >= right and box.y1 <= bottom and box.y2 >= top}
            for name in magic_type(present):
                tiles.setdefault(name, set()).add((row, column))

    # merge tiles into runs along x, then stack equal runs along y
    result = {}
    for name, cells in tiles.items():
        runs = []
        for row in range(len(ys) - 1):
            column = 0
            while column < len(xs) - 1:
                if (row, column) in cells:
                    start = column
                    while (row, column) in cells:
                        column += 1
                    runs.append((row, start, column))
                else:
                    column += 1
        open_runs, rects = {}, []
        for row, start, end in runs:
            key = (start, end)
            if key in open_runs and open_runs[key][1] == row:
                open_runs[key] = (open_runs[key][0], row + 1)
            else:
                if key in open_runs:
                    rects.append((key, open_runs[key]))
                open_runs[key] = (row, row + 1)
        rects += list(open_runs.items())
        result[name] = sorted(Box(xs[start], ys[first], xs[end], ys[last]) for (start, end), (first, last) in rects)
    return result


def write_mag(cell, path):
    cell.check()
    lines = ["magic", "tech sky130A", "magscale 1 2", "timestamp 0"]
    painted = paint(cell)
    for name in TYPE_ORDER:
        if name in painted:
            lines.append(f"<< {name} >>")
            lines += [f"rect {box.x1 // UNIT_NM} {box.y1 // UNIT_NM} {box.x2 // UNIT_NM} {box.y2 // UNIT_NM}"
                      for box in painted[name]]

    # write labels, pins as ports
    lines.append("<< labels >>")
    for label in cell.labels:
        drawn = PURPOSE_OF[label.layer]
        kind = LAYERS[drawn].magic
        box = label.box
        lines.append(f"rlabel {kind} {box.x1 // UNIT_NM} {box.y1 // UNIT_NM} {box.x2 // UNIT_NM} {box.y2 // UNIT_NM} 0 {label.text}")
        if label.port is not None:
            lines.append(f"port {label.port} nsew")

    lines += ["<< properties >>", f"string FIXED_BBOX 0 0 {cell.width // UNIT_NM} {cell.height // UNIT_NM}", "<< end >>"]
    with open(path, "w") as stream:
        stream.write("\n".join(lines) + "\n")
