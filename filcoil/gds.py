"""GDS stream reading and writing"""

import struct
from dataclasses import dataclass, field
from pathlib import Path

HEADER = 0x00
BGNLIB = 0x01
LIBNAME = 0x02
UNITS = 0x03
ENDLIB = 0x04
BGNSTR = 0x05
STRNAME = 0x06
ENDSTR = 0x07
BOUNDARY = 0x08
PATH = 0x09
SREF = 0x0A
AREF = 0x0B
TEXT = 0x0C
LAYER = 0x0D
DATATYPE = 0x0E
WIDTH = 0x0F
XY = 0x10
ENDEL = 0x11
SNAME = 0x12
COLROW = 0x13
NODE = 0x15
TEXTTYPE = 0x16
STRING = 0x19
STRANS = 0x1A
MAG = 0x1B
ANGLE = 0x1C
PATHTYPE = 0x21
BOX = 0x2D
BOXTYPE = 0x2E

ELEMENTS = {BOUNDARY, PATH, SREF, AREF, TEXT, NODE, BOX}


class GdsError(Exception):
    pass


@dataclass
class Element:
    kind: int
    layer: int = 0
    datatype: int = 0
    points: list = field(default_factory=list)
    width: int = 0
    pathtype: int = 0
    name: str = ""
    string: str = ""
    reflect: bool = False
    angle: float = 0.0
    magnification: float = 1.0
    columns: int = 1
    rows: int = 1


@dataclass
class Layout:
    """A flattened top cell: rectangles and texts in database units"""
    top: str
    dbu_um: float
    rects: dict = field(default_factory=dict)
    texts: list = field(default_factory=list)

    def layer(self, key):
        return self.rects.get(key, [])


def real8(data):
    """Decode a GDS eight-byte real"""
    sign = -1 if data[0] & 0x80 else 1
    exponent = (data[0] & 0x7F) - 64
    mantissa = int.from_bytes(data[1:8], "big") / 2 ** 56
    return sign * mantissa * 16.0 ** exponent


def records(data):
    """Yield (record type, data type, payload, offset) of a GDS stream"""
    offset = 0
    while offset < len(data):
        if offset + 4 > len(data):
            raise GdsError(f"truncated record header at byte {offset}")
        length, rectype, datatype = struct.unpack(">HBB", data[offset:offset + 4])
        if length < 4 or offset + length > len(data):
            raise GdsError(f"bad record length {length} at byte {offset}")
        yield rectype, datatype, data[offset + 4:offset + length], offset
        offset += length
        if rectype == ENDLIB:
            return
    raise GdsError("no ENDLIB record")


def text_of(payload):
    return payload.rstrip(b"\0").decode("ascii", "replace")


def read_structures(path):
    """Read every structure of a GDS file, with the database unit in um"""
    data = Path(path).read_bytes()
    structures = {}
    dbu_um = None
    current = None
    element = None
    for rectype, _, payload, offset in records(data):
        if rectype == UNITS:
            dbu_um = real8(payload[8:16]) * 1e6
        elif rectype == BGNSTR:
            current = None
        elif rectype == STRNAME:
            current = structures.setdefault(text_of(payload), [])
        elif rectype in ELEMENTS:
            if current is None:
                raise GdsError(f"element outside a structure at byte {offset}")
            element = Element(rectype)
        elif element is None:
            continue
        elif rectype == LAYER:
            element.layer = struct.unpack(">h", payload[:2])[0]
        elif rectype in (DATATYPE, TEXTTYPE, BOXTYPE):
            element.datatype = struct.unpack(">h", payload[:2])[0]
        elif rectype == XY:
            values = struct.unpack(f">{len(payload) // 4}i", payload)
            element.points = list(zip(values[0::2], values[1::2]))
        elif rectype == WIDTH:
            element.width = struct.unpack(">i", payload[:4])[0]
        elif rectype == PATHTYPE:
            element.pathtype = struct.unpack(">h", payload[:2])[0]
        elif rectype == SNAME:
            element.name = text_of(payload)
        elif rectype == STRING:
            element.string = text_of(payload)
        elif rectype == STRANS:
            flags = struct.unpack(">H", payload[:2])[0]
            element.reflect = bool(flags & 0x8000)
            if flags & 0x0006:
                raise GdsError(f"absolute magnification or angle at byte {offset}")
        elif rectype == MAG:
            element.magnification = real8(payload)
        elif rectype == ANGLE:
            element.angle = real8(payload)
        elif rectype == COLROW:
            element.columns, element.rows = struct.unpack(">hh", payload[:4])
        elif rectype == ENDEL:
            current.append(element)
            element = None
    if dbu_um is None:
        raise GdsError(f"{path}: no UNITS record")
    return structures, dbu_um


def polygon_rects(points):
    """Split a rectilinear polygon into rectangles by horizontal slabs"""
    if len(points) > 1 and points[0] == points[-1]:
        points = points[:-1]
    if len(points) < 4:
        raise GdsError(f"degenerate polygon {points}")
    edges = []
    for (x1, y1), (x2, y2) in zip(points, points[1:] + points[:1]):
        if x1 == x2:
            if y1 != y2:
                edges.append((x1, min(y1, y2), max(y1, y2)))
        elif y1 != y2:
            raise GdsError(f"non-Manhattan edge ({x1}, {y1}) to ({x2}, {y2})")
    levels = sorted({y for _, y in points})
    rects = []
    for bottom, top in zip(levels, levels[1:]):
        crossings = sorted(x for x, low, high in edges if low <= bottom and high >= top)
        if len(crossings) % 2:
            raise GdsError(f"open polygon {points}")
        for left, right in zip(crossings[0::2], crossings[1::2]):
            if right > left:
                rects.append((left, bottom, right, top))
    return rects


def path_rects(element):
    """Give the rectangles of a Manhattan path"""
    half = element.width // 2
    if element.width % 2 or half <= 0:
        raise GdsError(f"path of width {element.width} on {element.layer}/{element.datatype}")
    extension = half if element.pathtype == 2 else 0
    if element.pathtype not in (0, 2):
        raise GdsError(f"path type {element.pathtype} on {element.layer}/{element.datatype}")
    rects = []
    for (x1, y1), (x2, y2) in zip(element.points, element.points[1:]):
        if x1 == x2:
            low, high = sorted((y1, y2))
            rects.append((x1 - half, low - extension, x1 + half, high + extension))
        elif y1 == y2:
            low, high = sorted((x1, x2))
            rects.append((low - extension, y1 - half, high + extension, y1 + half))
        else:
            raise GdsError(f"non-Manhattan path on {element.layer}/{element.datatype}")
    return rects


def transform(reflect, angle, dx, dy):
    """Give a point map for a reflection about x, a rotation and a shift"""
    quarter = round(angle / 90.0)
    if abs(angle - 90.0 * quarter) > 1e-9:
        raise GdsError(f"rotation of {angle} degrees")
    quarter %= 4
    cos, sin = [(1, 0), (0, 1), (-1, 0), (0, -1)][quarter]

    def apply(x, y):
        if reflect:
            y = -y
        return cos * x - sin * y + dx, sin * x + cos * y + dy
    return apply


def map_rect(apply, rect):
    x1, y1 = apply(rect[0], rect[1])
    x2, y2 = apply(rect[2], rect[3])
    return min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)


def flatten(structures, name, apply, layout, depth=0):
    if depth > 64:
        raise GdsError(f"cell {name} nests too deep")
    if name not in structures:
        raise GdsError(f"cell {name} is referenced but not defined")
    for element in structures[name]:
        if element.kind in (BOUNDARY, BOX):
            for rect in polygon_rects(element.points):
                key = (element.layer, element.datatype)
                layout.rects.setdefault(key, []).append(map_rect(apply, rect))
        elif element.kind == PATH:
            for rect in path_rects(element):
                key = (element.layer, element.datatype)
                layout.rects.setdefault(key, []).append(map_rect(apply, rect))
        elif element.kind == TEXT:
            x, y = apply(*element.points[0])
            layout.texts.append((element.layer, element.datatype, x, y, element.string))
        elif element.kind in (SREF, AREF):
            if abs(element.magnification - 1.0) > 1e-9:
                raise GdsError(f"instance of {element.name} magnified {element.magnification}")
            if element.kind == SREF:
                origins = [element.points[0]]
            else:
                (x0, y0), (xc, yc), (xr, yr) = element.points[:3]
                origins = [(x0 + (xc - x0) * i // element.columns + (xr - x0) * j // element.rows,
                            y0 + (yc - y0) * i // element.columns + (yr - y0) * j // element.rows)
                           for i in range(element.columns) for j in range(element.rows)]
            for ox, oy in origins:
                inner = transform(element.reflect, element.angle, ox, oy)

                def chained(x, y, inner=inner):
                    return apply(*inner(x, y))
                flatten(structures, element.name, chained, layout, depth + 1)


def read(path):
    """Read a GDS file and flatten its one top cell"""
    path = Path(path)
    if not path.is_file():
        raise GdsError(f"{path}: no such file")
    structures, dbu_um = read_structures(path)
    referenced = {element.name for elements in structures.values() for element in elements
                  if element.kind in (SREF, AREF)}
    tops = [name for name in structures if name not in referenced]
    if len(tops) != 1:
        raise GdsError(f"{path}: {len(tops)} top cells ({', '.join(tops)})")
    layout = Layout(tops[0], dbu_um)
    flatten(structures, tops[0], lambda x, y: (x, y), layout)
    return layout


def record(rectype, datatype, payload=b""):
    return struct.pack(">HBB", len(payload) + 4, rectype, datatype) + payload


def boundary(layer, datatype, rect):
    x1, y1, x2, y2 = rect
    points = [x1, y1, x2, y1, x2, y2, x1, y2, x1, y1]
    return (record(BOUNDARY, 0) + record(LAYER, 2, struct.pack(">h", layer))
            + record(DATATYPE, 2, struct.pack(">h", datatype))
            + record(XY, 3, struct.pack(">10i", *points)) + record(ENDEL, 0))


def add_to_top(path, shapes):
    """Append rectangles, keyed by (layer, datatype), to the top cell of a GDS file"""
    path = Path(path)
    data = path.read_bytes()
    top = read(path).top
    insert_at = None
    name = None
    for rectype, _, payload, offset in records(data):
        if rectype == STRNAME:
            name = text_of(payload)
        elif rectype == ENDSTR and name == top:
            insert_at = offset
    if insert_at is None:
        raise GdsError(f"{path}: no end of cell {top}")
    added = b"".join(boundary(layer, datatype, rect)
                     for (layer, datatype), rects in sorted(shapes.items()) for rect in rects)
    temporary = path.with_suffix(".tmp")
    temporary.write_bytes(data[:insert_at] + added + data[insert_at:])
    temporary.replace(path)


def text(layer, texttype, x, y, string):
    payload = string.encode("ascii")
    if len(payload) % 2:
        payload += b"\0"
    return (record(TEXT, 0) + record(LAYER, 2, struct.pack(">h", layer))
            + record(TEXTTYPE, 2, struct.pack(">h", texttype))
            + record(XY, 3, struct.pack(">2i", x, y)) + record(STRING, 6, payload) + record(ENDEL, 0))


def real8_bytes(value):
    """Encode a positive GDS eight-byte real"""
    exponent = 64
    while value >= 1:
        value /= 16
        exponent += 1
    while value < 1 / 16:
        value *= 16
        exponent -= 1
    return bytes([exponent]) + int(round(value * 2 ** 56)).to_bytes(7, "big")


def write(path, top, shapes, texts=(), dbu_um=0.001):
    """Write one cell of rectangles, keyed by (layer, datatype), and texts"""
    name = top.encode("ascii") + (b"\0" if len(top) % 2 else b"")
    stamp = struct.pack(">12h", *([2000, 1, 1, 0, 0, 0] * 2))
    data = (record(HEADER, 2, struct.pack(">h", 600)) + record(BGNLIB, 2, stamp)
            + record(LIBNAME, 6, name) + record(UNITS, 5, real8_bytes(dbu_um) + real8_bytes(dbu_um * 1e-6))
            + record(BGNSTR, 2, stamp) + record(STRNAME, 6, name))
    for (layer, datatype), rects in sorted(shapes.items()):
        data += b"".join(boundary(layer, datatype, rect) for rect in rects)
    data += b"".join(text(*item) for item in texts)
    data += record(ENDSTR, 0) + record(ENDLIB, 0)
    Path(path).write_bytes(data)
