# GDSII writer

import math
import struct

from .layers import LAYERS, layer

HEADER, BGNLIB, LIBNAME, UNITS, ENDLIB = 0x0002, 0x0102, 0x0206, 0x0305, 0x0400
BGNSTR, STRNAME, ENDSTR = 0x0502, 0x0606, 0x0700
BOUNDARY, TEXT, LAYER, DATATYPE, XY, ENDEL = 0x0800, 0x0C00, 0x0D02, 0x0E02, 0x1003, 0x1100
TEXTTYPE, PRESENTATION, STRING = 0x1602, 0x1701, 0x1906

# Fixed modification times keep the file byte-for-byte repeatable.
STAMP = (1970, 1, 1, 0, 0, 0) * 2


def real8(value):
    if value == 0:
        return b"\0" * 8
    sign = 0x80 if value < 0 else 0
    value = abs(value)
    exponent = math.ceil(math.log(value, 16))
    mantissa = value / 16.0 ** exponent
    if mantissa >= 1:
        mantissa /= 16
        exponent += 1
    bits = round(mantissa * 2 ** 56)
    if bits >= 2 ** 56:
        bits //= 16
        exponent += 1
    return bytes([sign | (exponent + 64)]) + bits.to_bytes(7, "big")


def record(kind, payload=b""):
    if len(payload) % 2:
        payload += b"\0"
    return struct.pack(">HH", len(payload) + 4, kind) + payload


def shorts(*values):
    return struct.pack(f">{len(values)}h", *values)


def ascii(text):
    return text.encode("ascii")


def structure(cell):
    # refuse layers missing from the table, which the loop below would drop
    for name in list(cell.shapes) + [label.layer for label in cell.labels]:
        layer(name)

    data = [record(BGNSTR, shorts(*STAMP)), record(STRNAME, ascii(cell.name))]

    # write each rectangle as a closed boundary
    for name in LAYERS:
        gds_layer, datatype = LAYERS[name].gds
        for box in cell.shapes.get(name, []):
            points = (box.x1, box.y1, box.x2, box.y1, box.x2, box.y2, box.x1, box.y2, box.x1, box.y1)
            data += [record(BOUNDARY), record(LAYER, shorts(gds_layer)), record(DATATYPE, shorts(datatype)),
                     record(XY, struct.pack(">10i", *points)), record(ENDEL)]

    # write labels at their box centres
    for label in cell.labels:
        gds_layer, texttype = LAYERS[label.layer].gds
        x = (label.box.x1 + label.box.x2) // 2
        y = (label.box.y1 + label.box.y2) // 2
        data += [record(TEXT), record(LAYER, shorts(gds_layer)), record(TEXTTYPE, shorts(texttype)),
                 record(PRESENTATION, shorts(0x0005)), record(XY, struct.pack(">2i", x, y)),
                 record(STRING, ascii(label.text)), record(ENDEL)]

    data.append(record(ENDSTR))
    return b"".join(data)


def write_gds(cells, path, library="wamul"):
    for cell in cells:
        cell.check()
    data = [record(HEADER, shorts(600)), record(BGNLIB, shorts(*STAMP)), record(LIBNAME, ascii(library)),
            record(UNITS, real8(1e-3) + real8(1e-9))]
    data += [structure(cell) for cell in cells]
    data.append(record(ENDLIB))
    with open(path, "wb") as stream:
        stream.write(b"".join(data))
