import math
from fractions import Fraction

import gdstk
import klayout.db as kdb
import pytest


# leaf of tests/cases/gds_sample.cpp, in nm
LEAF_POLYGONS = [
    ((8, 0), [(0, 0), (3000, 0), (3000, 1000), (1000, 1000), (1000, 2000), (0, 2000)]),
    ((10, 2), [(2000, 1500), (2600, 1500), (2600, 1900), (2000, 1900)]),
    ((63, 5), [(-400, -300), (-100, -300), (-100, 700), (-400, 700)]),
]
LEAF_PATH = ((10, 0), 200, [(500, 500), (500, 2500), (2500, 2500)])
LEAF_LABELS = [((8, 25), "L1", (2500, 500)), ((10, 25), "L2", (500, 2500)),
               ((63, 7), "odd", (-250, 0))]

# reflection about x, then this many degrees counter-clockwise
ORIENTS = {
    "R0": (False, 0), "R90": (False, 90), "R180": (False, 180), "R270": (False, 270),
    "MX": (True, 0), "MXR90": (True, 90), "MY": (True, 180), "MYR90": (True, 270),
}

# record types
HEADER, BGNLIB, UNITS, ENDLIB = 0x0002, 0x0102, 0x0305, 0x0400
STRNAME, SREF, ENDEL, SNAME = 0x0606, 0x0A00, 0x1100, 0x1206
STRANS, ANGLE, XY = 0x1A01, 0x1C05, 0x1003


# GDSII stream helpers

def records(data):
    out = []
    position = 0
    while position < len(data):
        if position + 4 > len(data):
            raise ValueError(f"truncated record header at byte {position}")
        length = int.from_bytes(data[position:position + 2], "big")
        kind = int.from_bytes(data[position + 2:position + 4], "big")
        if length < 4 or length % 2 or position + length > len(data):
            raise ValueError(f"bad record length {length} at byte {position}")
        out.append((kind, data[position + 4:position + length]))
        position += length
    if not out or out[0][0] != HEADER or out[-1][0] != ENDLIB:
        raise ValueError("stream does not run from HEADER to ENDLIB")
    return out


def encode_real8(value):
    if value == 0:
        return bytes(8)
    sign = 0x80 if value < 0 else 0
    fraction = abs(Fraction(value))
    exponent = 0
    while fraction >= 1:
        fraction /= 16
        exponent += 1
    while fraction < Fraction(1, 16):
        fraction *= 16
        exponent -= 1
    mantissa = round(fraction * 2**56)
    if mantissa >> 56:
        mantissa >>= 4
        exponent += 1
    return bytes([sign | (exponent + 64)]) + mantissa.to_bytes(7, "big")


def decode_real8(data):
    if len(data) != 8:
        raise ValueError("a GDSII real is 8 bytes")
    mantissa = Fraction(int.from_bytes(data[1:], "big"), 2**56)
    value = mantissa * Fraction(16) ** ((data[0] & 0x7F) - 64)
    return float(-value if data[0] & 0x80 else value)


def transform(point, orient, offset):
    reflect, angle = ORIENTS[orient]
    x, y = point
    if reflect:
        y = -y
    for _ in range(angle // 90):
        x, y = -y, x
    return (x + offset[0], y + offset[1])


def canonical(points):
    points = [tuple(p) for p in points]
    if len(points) > 1 and points[0] == points[-1]:
        points.pop()
    candidates = []
    for sequence in (points, points[::-1]):
        for start in range(len(sequence)):
            candidates.append(tuple(sequence[start:] + sequence[:start]))
    return min(candidates)


def nm(value):
    return round(value * 1000)


def expected_polygons(orient, offset):
    return sorted((layer, canonical([transform(p, orient, offset) for p in points]))
                  for layer, points in LEAF_POLYGONS)


# the sample library

@pytest.fixture(scope="module")
def sample(run_case):
    lines, path = run_case("gds_sample")
    placements = {}
    reals = {}
    outside = {}
    for line in lines:
        fields = line.split()
        if fields[0] == "place" and len(fields) == 4:
            placements[fields[1]] = (int(fields[2]), int(fields[3]))
        elif fields[0] == "real8" and len(fields) == 3:
            reals[fields[1]] = bytes.fromhex(fields[2])
        elif fields[0] in ("real8_refused", "real8_accepted") and len(fields) == 2:
            outside[fields[1]] = fields[0] == "real8_refused"
        else:
            raise AssertionError(f"gds_sample line not understood: {line!r}")
    return {"path": path, "placements": placements, "reals": reals, "outside": outside}


@pytest.fixture(scope="module")
def gdstk_library(sample):
    return gdstk.read_gds(str(sample["path"]))


@pytest.fixture(scope="module")
def klayout_layout(sample):
    layout = kdb.Layout()
    layout.read(str(sample["path"]))
    return layout


def gdstk_cell(library, name):
    found = [cell for cell in library.cells if cell.name == name]
    assert len(found) == 1, f"{name} appears {len(found)} times"
    return found[0]


def test_sample_places_every_orientation_once(sample):
    assert set(sample["placements"]) == set(ORIENTS)
    offsets = list(sample["placements"].values())
    assert len(set(offsets)) == len(offsets)


def test_sample_orientations_all_differ():
    shapes = {orient: tuple(expected_polygons(orient, (0, 0))) for orient in ORIENTS}
    assert len(set(shapes.values())) == len(ORIENTS)


# stream structure

def test_stream_records_and_units(sample):
    stream = records(sample["path"].read_bytes())
    assert stream[0] == (HEADER, (600).to_bytes(2, "big"))
    assert stream[1][0] == BGNLIB
    units = [payload for kind, payload in stream if kind == UNITS]
    assert len(units) == 1 and len(units[0]) == 16
    assert decode_real8(units[0][:8]) == 1e-3
    assert decode_real8(units[0][8:]) == 1e-9
    assert units[0] == encode_real8(1e-3) + encode_real8(1e-9)


def test_leaf_written_before_top(sample):
    stream = records(sample["path"].read_bytes())
    names = [payload.rstrip(b"\0").decode() for kind, payload in stream if kind == STRNAME]
    assert names == ["leaf", "top"]


def test_stream_strans_and_angle(sample):
    stream = records(sample["path"].read_bytes())
    references = []
    for index, (kind, payload) in enumerate(stream):
        if kind == SREF:
            element = []
            for item in stream[index + 1:]:
                if item[0] == ENDEL:
                    break
                element.append(item)
            references.append(dict(element))
    assert len(references) == len(ORIENTS)
    by_offset = {}
    for reference in references:
        xy = reference[XY]
        offset = (int.from_bytes(xy[:4], "big", signed=True), int.from_bytes(xy[4:], "big", signed=True))
        by_offset[offset] = reference
    for orient, offset in sample["placements"].items():
        reflect, angle = ORIENTS[orient]
        reference = by_offset[offset]
        assert reference[SNAME].rstrip(b"\0") == b"leaf"
        flags = int.from_bytes(reference.get(STRANS, bytes(2)), "big")
        assert flags == (0x8000 if reflect else 0), orient
        written = decode_real8(reference[ANGLE]) if ANGLE in reference else 0.0
        assert written == angle, orient


def test_records_reject_truncated_stream(sample):
    data = sample["path"].read_bytes()
    with pytest.raises(ValueError):
        records(data[:-2])
    with pytest.raises(ValueError):
        records(data[:-1])
    with pytest.raises(ValueError):
        records(b"")


# units

def test_units_gdstk(sample):
    unit, precision = gdstk.gds_units(str(sample["path"]))
    assert precision == pytest.approx(1e-9, rel=1e-12)
    assert precision / unit == pytest.approx(1e-3, rel=1e-12)


def test_units_klayout(klayout_layout):
    assert klayout_layout.dbu == pytest.approx(1e-3, rel=1e-12)


# leaf contents

def test_leaf_polygons_gdstk(gdstk_library):
    leaf = gdstk_cell(gdstk_library, "leaf")
    found = sorted(((polygon.layer, polygon.datatype), canonical([(nm(x), nm(y)) for x, y in polygon.points]))
                   for polygon in leaf.polygons)
    assert found == expected_polygons("R0", (0, 0))


def test_leaf_polygons_klayout(klayout_layout):
    leaf = klayout_layout.cell("leaf")
    found = []
    for index in klayout_layout.layer_indexes():
        info = klayout_layout.get_info(index)
        for shape in leaf.shapes(index).each():
            if shape.is_polygon() or shape.is_box() or shape.is_simple_polygon():
                points = [(p.x, p.y) for p in shape.polygon.each_point_hull()]
                found.append(((info.layer, info.datatype), canonical(points)))
    assert sorted(found) == expected_polygons("R0", (0, 0))


def test_layers(gdstk_library, klayout_layout):
    wanted = {layer for layer, _ in LEAF_POLYGONS} | {LEAF_PATH[0]} | {layer for layer, _, _ in LEAF_LABELS}
    leaf = gdstk_cell(gdstk_library, "leaf")
    seen = {(p.layer, p.datatype) for p in leaf.polygons}
    seen |= {(path.layers[0], path.datatypes[0]) for path in leaf.paths}
    seen |= {(label.layer, label.texttype) for label in leaf.labels}
    assert seen == wanted
    layers = {(klayout_layout.get_info(i).layer, klayout_layout.get_info(i).datatype)
              for i in klayout_layout.layer_indexes()}
    assert layers == wanted


def test_leaf_path_gdstk(gdstk_library):
    leaf = gdstk_cell(gdstk_library, "leaf")
    assert len(leaf.paths) == 1
    path = leaf.paths[0]
    layer, width, points = LEAF_PATH
    assert (path.layers, path.datatypes) == ((layer[0],), (layer[1],))
    assert {nm(w) for row in path.widths() for w in row} == {width}
    assert [(nm(x), nm(y)) for x, y in path.spine()] == points
    assert path.ends == ("flush",)


def test_leaf_path_klayout(klayout_layout):
    layer, width, points = LEAF_PATH
    index = klayout_layout.find_layer(*layer)
    assert index is not None
    shapes = list(klayout_layout.cell("leaf").shapes(index).each())
    assert len(shapes) == 1 and shapes[0].is_path()
    path = shapes[0].path
    assert path.width == width
    assert [(p.x, p.y) for p in path.each_point()] == points
    assert (path.bgn_ext, path.end_ext, path.round) == (0, 0, False)


def test_leaf_labels_gdstk(gdstk_library):
    leaf = gdstk_cell(gdstk_library, "leaf")
    found = sorted(((label.layer, label.texttype), label.text, (nm(label.origin[0]), nm(label.origin[1])))
                   for label in leaf.labels)
    assert found == sorted(LEAF_LABELS)
    assert {label.anchor for label in leaf.labels} == {"o"}


def test_leaf_labels_klayout(klayout_layout):
    found = []
    for layer, _, _ in LEAF_LABELS:
        index = klayout_layout.find_layer(*layer)
        assert index is not None, layer
        for shape in klayout_layout.cell("leaf").shapes(index).each():
            assert shape.is_text()
            text = shape.text
            assert (text.halign, text.valign) == (kdb.HAlign.HAlignCenter, kdb.VAlign.VAlignCenter)
            found.append((layer, text.string, (text.x, text.y)))
    assert sorted(found) == sorted(LEAF_LABELS)


# placed copies

def test_instances_gdstk(sample, gdstk_library):
    top = gdstk_cell(gdstk_library, "top")
    assert len(top.references) == len(ORIENTS)
    by_offset = {(nm(r.origin[0]), nm(r.origin[1])): r for r in top.references}
    for orient, offset in sample["placements"].items():
        reflect, angle = ORIENTS[orient]
        reference = by_offset[offset]
        assert reference.cell_name == "leaf"
        assert reference.x_reflection == reflect, orient
        assert round(math.degrees(reference.rotation)) % 360 == angle, orient
        assert reference.magnification == 1

        polygons = sorted(((p.layer, p.datatype), canonical([(nm(x), nm(y)) for x, y in p.points]))
                          for p in reference.get_polygons(include_paths=False))
        assert polygons == expected_polygons(orient, offset), orient

        paths = reference.get_paths()
        assert len(paths) == 1
        layer, width, points = LEAF_PATH
        spine = [(nm(x), nm(y)) for x, y in paths[0].spine()]
        assert spine == [transform(p, orient, offset) for p in points]
        assert {nm(w) for row in paths[0].widths() for w in row} == {width}

        labels = sorted(((label.layer, label.texttype), label.text, tuple(map(nm, label.origin)))
                        for label in reference.get_labels())
        assert labels == sorted((layer, text, transform(at, orient, offset))
                                for layer, text, at in LEAF_LABELS)


def test_instances_klayout(sample, klayout_layout):
    top = klayout_layout.cell("top")
    instances = list(top.each_inst())
    assert len(instances) == len(ORIENTS)
    by_offset = {(i.trans.disp.x, i.trans.disp.y): i for i in instances}
    for orient, offset in sample["placements"].items():
        reflect, angle = ORIENTS[orient]
        instance = by_offset[offset]
        assert instance.cell.name == "leaf"
        assert instance.trans == kdb.Trans(angle // 90, reflect, *offset), orient


def test_flattened_copies_klayout(sample):
    layout = kdb.Layout()
    layout.read(str(sample["path"]))
    top = layout.cell("top")
    top.flatten(True)

    # each copy lies within 3 um of its offset, and offsets are 10 um apart in x
    spacing = 10000
    copies = {offset[0] // spacing: orient for orient, offset in sample["placements"].items()}
    polygons = {orient: [] for orient in ORIENTS}
    paths = {orient: [] for orient in ORIENTS}
    labels = {orient: [] for orient in ORIENTS}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        layer = (info.layer, info.datatype)
        for shape in top.shapes(index).each():
            centre = shape.bbox().center().x
            orient = copies[round(centre / spacing)]
            if shape.is_text():
                labels[orient].append((layer, shape.text.string, (shape.text.x, shape.text.y)))
            elif shape.is_path():
                path = shape.path
                paths[orient].append((layer, path.width, [(p.x, p.y) for p in path.each_point()]))
            else:
                points = [(p.x, p.y) for p in shape.polygon.each_point_hull()]
                polygons[orient].append((layer, canonical(points)))

    for orient, offset in sample["placements"].items():
        assert sorted(polygons[orient]) == expected_polygons(orient, offset), orient
        layer, width, points = LEAF_PATH
        assert paths[orient] == [(layer, width, [transform(p, orient, offset) for p in points])], orient
        assert sorted(labels[orient]) == sorted(
            (layer, text, transform(at, orient, offset)) for layer, text, at in LEAF_LABELS), orient


# GDSII reals

KNOWN_REALS = {
    "0": "0000000000000000",
    "1": "4110000000000000",
    "90": "425a000000000000",
    "180": "42b4000000000000",
    "270": "4310e00000000000",
    "-90": "c25a000000000000",
    "-0.5": "c080000000000000",
    "0.0625": "4010000000000000",
    "16": "4210000000000000",
}


def test_real8_matches_python(sample):
    reals = sample["reals"]
    for text in ("0", "1", "0.001", "1e-9", "90", "270", "-90"):
        assert text in reals, text
    for text, written in reals.items():
        assert written == encode_real8(float(text)), text
        assert decode_real8(written) == float(text), text


def test_real8_known_values(sample):
    for text, expected in KNOWN_REALS.items():
        assert sample["reals"][text].hex() == expected, text
        assert encode_real8(float(text)).hex() == expected, text


def test_real8_decoder_rejects_short_input():
    with pytest.raises(ValueError):
        decode_real8(bytes(7))


def test_real8_refuses_what_it_cannot_hold(sample):
    assert sample["outside"] == {"1e76": True, "-1e76": True, "1e-80": True, "inf": True, "nan": True}
