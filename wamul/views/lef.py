# LEF abstract writer

from ..geometry.shapes import Box, components, um

SUPPLIES = {"VPWR": ("POWER", "met1"), "VGND": ("GROUND", "met1"), "VPB": ("POWER", "nwell"), "VNB": ("GROUND", "pwell")}


def _intersection_area(first, second):
    width = min(first.x2, second.x2) - max(first.x1, second.x1)
    height = min(first.y2, second.y2) - max(first.y1, second.y1)
    return max(width, 0) * max(height, 0)


def _rect(box):
    return f"        RECT {um(box.x1):.3f} {um(box.y1):.3f} {um(box.x2):.3f} {um(box.y2):.3f} ;"


def _rail(cell, piece):
    return any(box.x1 <= 0 and box.x2 >= cell.width for box in piece)


def nets(cell):
    """Group li1 and met1 into connected pieces, join the pieces that an mcon overlaps, and name
    each group that carries a pin label. Returns {pin: (li1 boxes, met1 boxes)}, the li1 pieces
    and the met1 pieces away from the rails."""
    li1 = components(cell.boxes("li1"))
    met1 = [piece for piece in components(cell.boxes("met1")) if not _rail(cell, piece)]
    pieces = [("li1", piece) for piece in li1] + [("met1", piece) for piece in met1]

    # join li1 and met1 pieces through the contacts between them
    group = list(range(len(pieces)))

    def root(index):
        while group[index] != index:
            group[index] = group[group[index]]
            index = group[index]
        return index

    for contact in cell.boxes("mcon"):
        touched = [index for index, (_, piece) in enumerate(pieces) if any(contact.overlaps(box) for box in piece)]
        for index in touched[1:]:
            group[root(index)] = root(touched[0])

    named = {}
    for label in cell.labels:
        if label.layer != "li1.label":
            continue
        point = label.box
        for index, (layer, piece) in enumerate(pieces):
            if layer == "li1" and any(box.x1 <= point.x1 and point.x2 <= box.x2 and box.y1 <= point.y1
                                      and point.y2 <= box.y2 for box in piece):
                members = [pieces[other] for other in range(len(pieces)) if root(other) == root(index)]
                named.setdefault(label.text, tuple([box for kind, member in members if kind == wanted
                                                    for box in member] for wanted in ("li1", "met1")))
                break
        else:
            raise ValueError(f"{cell.name}: pin {label.text} is not on li1")
    return named, li1, met1


def gate_area(cell, wiring):
    """Gate area under every poly that an li1 box of the net contacts."""
    contacts = [box for box in cell.boxes("licon1") if any(box.overlaps(li) for li in wiring)
                and any(box.overlaps(poly) for poly in cell.boxes("poly"))]
    total = 0
    for group in components(cell.boxes("poly")):
        if not any(contact.overlaps(poly) for contact in contacts for poly in group):
            continue
        for poly in group:
            total += sum(_intersection_area(poly, diff) for diff in cell.boxes("diff"))
    return total / 1e6


def macro(cell, directions):
    named, li1, met1 = nets(cell)
    width, height = um(cell.width), um(cell.height)
    lines = [f"MACRO {cell.name}", "  CLASS CORE ;", f"  FOREIGN {cell.name} ;", "  ORIGIN 0.000 0.000 ;",
             f"  SIZE {width:.3f} BY {height:.3f} ;", "  SYMMETRY X Y R90 ;", "  SITE unithd ;"]

    # write the pins in the schematic's port order
    names = set(named) | set(SUPPLIES)
    for name in [port for port in cell.ports if port in names] + sorted(names - set(cell.ports)):
        if name in SUPPLIES:
            use, layer = SUPPLIES[name]
            lines += [f"  PIN {name}", "    DIRECTION INOUT ;", f"    USE {use} ;"]
            if layer == "met1":
                lines.append("    SHAPE ABUTMENT ;")
            lines += ["    PORT", f"      LAYER {layer} ;"]
            if layer == "met1":
                y = 0 if name == "VGND" else cell.height
                lines.append(_rect(Box(0, y - 240, cell.width, y + 240)))
            elif layer == "nwell":
                lines += [_rect(box) for box in cell.boxes("nwell")]
            else:
                lines.append(_rect(Box(0, 0, cell.width, 1015)))
            lines += ["    END", f"  END {name}"]
            continue
        direction = directions[name]
        lines += [f"  PIN {name}", f"    DIRECTION {direction} ;", "    USE SIGNAL ;"]
        wiring, above = named[name]
        if direction == "INPUT":
            lines.append(f"    ANTENNAGATEAREA {gate_area(cell, wiring):.6f} ;")
        # An input that runs on met1 inside the cell is reached on that met1 alone. Its li1
        # under the met1 leaves the router no room for a contact, and a contact that the router
        # drops on the li1 beside the cell's own mcon merges with it into a non-rectangular
        # mcon (ct.1).
        if above:
            lines += ["    PORT", "      LAYER met1 ;"] + [_rect(box) for box in sorted(above)]
        else:
            lines += ["    PORT", "      LAYER li1 ;"] + [_rect(box) for box in sorted(wiring)]
        lines += ["    END", f"  END {name}"]

    # cover the rest of li1 and of met1 away from the rails as obstruction
    taken = {id(box) for wiring, above in named.values() for box in (above or wiring)}
    rest = [box for piece in li1 for box in piece if id(box) not in taken]
    lines += ["  OBS", "      LAYER li1 ;"] + [_rect(box) for box in sorted(rest)]
    straps = [box for piece in met1 for box in piece if id(box) not in taken]
    if straps:
        lines += ["      LAYER met1 ;"] + [_rect(box) for box in sorted(straps)]
    lines += ["  END", f"END {cell.name}"]
    return lines


def write_lef(cells, directions, path, command):
    lines = [f"# Generated by {command}; do not edit.", "VERSION 5.7 ;", '  NOWIREEXTENSIONATPIN ON ;',
             '  DIVIDERCHAR "/" ;', '  BUSBITCHARS "[]" ;']
    for cell in cells:
        lines += macro(cell, directions[cell.name])
    lines.append("END LIBRARY")
    with open(path, "w") as stream:
        stream.write("\n".join(lines) + "\n")
