from decimal import Decimal, InvalidOperation

import klayout.db as kdb
import pytest

METAL1 = (8, 0)
METAL1_PIN = (8, 2)
METAL1_TEXT = (8, 25)
NWELL = (31, 0)
PR_BOUNDARY = (189, 4)
LEF_M2_PITCH = 480
ROUTER_PITCH = 420
BITS = 8


def to_nm(text):
    try:
        value = Decimal(text) * 1000
    except InvalidOperation:
        raise ValueError(f"not a number: {text!r}") from None
    if value != value.to_integral_value():
        raise ValueError(f"{text} um is not a whole number of nm")
    return int(value)


# LEF

class LefError(ValueError):
    pass


def parse_lef(text):
    """Macros and sites of a LEF file in nm. Any statement not listed here is an error."""
    library = {"macros": {}, "sites": {}, "header": {}, "comments": []}
    stack = []
    ended = False
    layer = None

    def lengths(fields, count):
        if len(fields) != count:
            raise LefError(f"expected {count} numbers in {fields}")
        return tuple(to_nm(field) for field in fields)

    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if not line:
            continue
        if line.startswith("#"):
            library["comments"].append((number, line))
            continue
        if ended:
            raise LefError(f"line {number} after END LIBRARY: {raw!r}")
        tokens = line.split()
        word = tokens[0]
        body = tokens[1:-1] if tokens[-1] == ";" else None
        context = stack[-1][0] if stack else "library"
        try:
            if context == "library":
                if word in ("VERSION", "BUSBITCHARS", "DIVIDERCHAR") and body and len(body) == 1:
                    library["header"][word] = body[0]
                elif word == "MACRO" and len(tokens) == 2:
                    macro = {"name": tokens[1], "pins": {}, "obs": []}
                    library["macros"][tokens[1]] = macro
                    stack.append(("macro", macro))
                elif word == "SITE" and len(tokens) == 2:
                    site = {"name": tokens[1]}
                    library["sites"][tokens[1]] = site
                    stack.append(("site", site))
                elif tokens == ["END", "LIBRARY"]:
                    ended = True
                else:
                    raise LefError("unknown statement")
            elif context in ("macro", "site"):
                item = stack[-1][1]
                if word == "CLASS" and body and len(body) == 1:
                    item["class"] = body[0]
                elif word == "SIZE" and body and len(body) == 3 and body[1] == "BY":
                    item["size"] = lengths([body[0], body[2]], 2)
                elif word == "SYMMETRY" and body:
                    item["symmetry"] = tuple(body)
                elif word == "END" and len(tokens) == 2:
                    if tokens[1] != item["name"]:
                        raise LefError(f"END {tokens[1]} closes {item['name']}")
                    stack.pop()
                elif context == "site":
                    raise LefError("unknown statement in SITE")
                elif word == "ORIGIN" and body is not None:
                    item["origin"] = lengths(body, 2)
                elif word == "FOREIGN" and body and len(body) == 3:
                    item["foreign"] = (body[0],) + lengths(body[1:], 2)
                elif word == "SITE" and body and len(body) == 1:
                    item["site"] = body[0]
                elif word == "PIN" and len(tokens) == 2:
                    pin = {"name": tokens[1], "ports": []}
                    item["pins"][tokens[1]] = pin
                    stack.append(("pin", pin))
                elif tokens == ["OBS"]:
                    layer = None
                    stack.append(("obs", item["obs"]))
                else:
                    raise LefError("unknown statement in MACRO")
            elif context == "pin":
                pin = stack[-1][1]
                if word in ("DIRECTION", "USE", "SHAPE") and body and len(body) == 1:
                    pin[word.lower()] = body[0]
                elif tokens == ["PORT"]:
                    layer = None
                    stack.append(("port", pin["ports"]))
                elif word == "END" and len(tokens) == 2:
                    if tokens[1] != pin["name"]:
                        raise LefError(f"END {tokens[1]} closes pin {pin['name']}")
                    stack.pop()
                else:
                    raise LefError("unknown statement in PIN")
            else:
                shapes = stack[-1][1]
                if word == "LAYER" and body and len(body) == 1:
                    layer = body[0]
                elif word == "RECT" and body is not None:
                    if layer is None:
                        raise LefError("RECT before LAYER")
                    x0, y0, x1, y1 = lengths(body, 4)
                    if x0 >= x1 or y0 >= y1:
                        raise LefError("empty RECT")
                    shapes.append((layer, (x0, y0, x1, y1)))
                elif tokens == ["END"]:
                    stack.pop()
                else:
                    raise LefError(f"unknown statement in {context.upper()}")
        except (LefError, ValueError) as error:
            raise LefError(f"line {number}: {error}: {raw!r}") from None
    if stack or not ended:
        raise LefError("file ends inside a block or without END LIBRARY")
    return library


# GDS

def read_gds(path, name):
    layout = kdb.Layout()
    layout.read(str(path))
    tops = [cell.name for cell in layout.top_cells()]
    assert tops == [name], f"{path}: top cells {tops}"
    return layout


def region(layout, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return kdb.Region()
    return kdb.Region(layout.top_cell().begin_shapes_rec(index)).merged()


def full_width_bands(metal, width):
    """y spans over which the metal covers the whole of x = 0 .. width."""
    ys = sorted({point.y for polygon in metal.each() for point in polygon.each_point_hull()}
                | {point.y for polygon in metal.each() for hole in range(polygon.holes())
                   for point in polygon.each_point_hole(hole)})
    bands = []
    for low, high in zip(ys, ys[1:]):
        if (kdb.Region(kdb.Box(0, low, width, high)) - metal).is_empty():
            if bands and bands[-1][1] == low:
                bands[-1] = (bands[-1][0], high)
            else:
                bands.append((low, high))
    return bands


def uncovered(rect, metal):
    return kdb.Region(kdb.Box(*rect)) - metal


# fixtures

@pytest.fixture(scope="module")
def numbers(template):
    return {name[:-3]: to_nm(str(value)) for name, value in template.items() if name.endswith("_um")}


@pytest.fixture(scope="module")
def views(generated, cell_names):
    out = {}
    for name in cell_names:
        gds = generated / "gds" / f"{name}.gds"
        lef = generated / "lef" / f"{name}.lef"
        assert gds.is_file(), f"{gds} missing"
        assert lef.is_file(), f"{lef} missing"
        library = parse_lef(lef.read_text())
        assert list(library["macros"]) == [name], f"{lef}: macros {list(library['macros'])}"
        out[name] = {"layout": read_gds(gds, name), "macro": library["macros"][name],
                     "comments": library["comments"]}
    return out


def rails(numbers):
    half = numbers["rail_width"] // 2
    return [(numbers["vss_rail_y"] - half, numbers["vss_rail_y"] + half),
            (numbers["vdd_rail_y"] - half, numbers["vdd_rail_y"] + half)]


def cell_width(view):
    boundary = region(view["layout"], PR_BOUNDARY)
    assert boundary.count() == 1 and boundary.is_box(), "prBoundary is not one box"
    box = boundary.bbox()
    assert (box.left, box.bottom) == (0, 0), f"prBoundary starts at {box.p1}"
    return box.width(), box.height()


# template numbers

def test_template_values(numbers):
    assert numbers["rail_width"] == 440
    assert numbers["vss_rail_y"] == 0
    assert numbers["vdd_rail_y"] == numbers["height"] == 3780


def test_template_parser_rejects_garbled(template_parser):
    assert template_parser("height_um = 3.78\n") == {"height_um": Decimal("3.78")}
    for bad in ("height_um 3.78\n", "height_um = 3.78 um\n", "height_um = \n",
                "height_um = 3.78\nheight_um = 3.78\n", ""):
        with pytest.raises(ValueError):
            template_parser(bad)


def test_to_nm_is_exact():
    assert to_nm("10.08") == 10080
    assert to_nm("-0.22") == -220
    for bad in ("0.0005", "1.2345", "x", ""):
        with pytest.raises(ValueError):
            to_nm(bad)


# rails

def test_rails(views, numbers):
    expected = rails(numbers)
    for name, view in views.items():
        width, _ = cell_width(view)
        metal = region(view["layout"], METAL1)
        assert full_width_bands(metal, width) == expected, name


def test_full_width_bands_sees_a_wider_rail():
    metal = kdb.Region(kdb.Box(0, -220, 960, 221))
    assert full_width_bands(metal, 960) == [(-220, 221)]
    metal = kdb.Region(kdb.Box(1, -220, 960, 220))
    assert full_width_bands(metal, 960) == []


# NWell

def test_nwell_edges(views, numbers):
    bottom = numbers["nwell_bottom"]
    top = numbers["height"] + numbers["nwell_top_overhang"]
    for name, view in views.items():
        width, _ = cell_width(view)
        nwell = region(view["layout"], NWELL)
        assert not nwell.is_empty(), name
        box = nwell.bbox()
        assert (box.bottom, box.top) == (bottom, top), name
        assert uncovered((0, bottom, width, top), nwell).is_empty(), name


# size

def test_height_is_the_row(views, numbers):
    # stands in for signoff's height rows, which read the bounding box with the half rail and
    # the NWell overhang
    for name, view in views.items():
        _, height = cell_width(view)
        assert height == numbers["height"], name
        assert view["macro"]["size"][1] == numbers["height"], name
        assert view["macro"]["origin"] == (0, 0), name


def test_site(generated, numbers):
    library = parse_lef((generated / "lef" / "ovSite.lef").read_text())
    assert library["macros"] == {}
    site = library["sites"]["ovSite"]
    assert site["size"] == (numbers["site_width"], numbers["height"])
    assert site["class"] == "CORE"


def test_lef_names_its_generator(views, generated):
    firsts = [view["comments"][:1] for view in views.values()]
    firsts.append(parse_lef((generated / "lef" / "ovSite.lef").read_text())["comments"][:1])
    for first in firsts:
        assert first and first[0][0] == 1 and "ovgen" in first[0][1]


def test_read_gds_fails_on_missing_or_foreign_file(tmp_path):
    with pytest.raises(RuntimeError):
        read_gds(tmp_path / "ov_none_1.gds", "ov_none_1")
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02\x02")
    with pytest.raises(RuntimeError):
        read_gds(garbled, "garbled")


def test_uncovered_sees_one_nm():
    metal = kdb.Region(kdb.Box(0, 0, 1000, 400))
    assert uncovered((0, 0, 1000, 400), metal).is_empty()
    assert not uncovered((0, 0, 1001, 400), metal).is_empty()
    assert not uncovered((0, -1, 1000, 400), metal).is_empty()


# LEF parser

GOOD_LEF = """VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO ov_sample
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN ov_sample 0 0 ;
  SIZE 0.96 BY 3.78 ;
  SYMMETRY X Y ;
  SITE ovSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.315 1.53 0.715 1.83 ;
    END
  END A
  OBS
    LAYER Metal2 ;
      RECT 0.1 0.2 0.3 0.4 ;
  END
END ov_sample

END LIBRARY
"""


def test_parse_lef_reads_sample():
    macro = parse_lef(GOOD_LEF)["macros"]["ov_sample"]
    assert macro["size"] == (960, 3780)
    assert macro["class"] == "CORE"
    assert macro["pins"]["A"]["ports"] == [("Metal1", (315, 1530, 715, 1830))]
    assert macro["pins"]["A"]["direction"] == "INPUT"
    assert macro["obs"] == [("Metal2", (100, 200, 300, 400))]


@pytest.mark.parametrize("old, new", [
    ("SIZE 0.96 BY 3.78 ;", "SIZE 0.96 BY 3.78"),                    # no semicolon
    ("SIZE 0.96 BY 3.78 ;", "SIZE 0.96 3.78 ;"),                     # no BY
    ("RECT 0.315 1.53 0.715 1.83 ;", "RECT 0.315 1.53 0.715 ;"),     # three numbers
    ("RECT 0.315 1.53 0.715 1.83 ;", "RECT 0.315 1.53 0.3155 1.83 ;"),  # under 1 nm
    ("RECT 0.315 1.53 0.715 1.83 ;", "RECT 0.715 1.53 0.315 1.83 ;"),   # reversed
    ("      LAYER Metal1 ;\n", ""),                                  # RECT before LAYER
    ("  CLASS CORE ;", "  CLASS CORE ;\n  PROPERTY x 1 ;"),          # unknown statement
    ("  END A", "  END B"),                                          # wrong END
    ("END LIBRARY\n", ""),                                           # no END LIBRARY
    ("END LIBRARY\n", "END LIBRARY\nMACRO x\n"),                     # text after the end
    ("  END\nEND ov_sample", "END ov_sample"),                        # OBS left open
])
def test_parse_lef_rejects_garbled(old, new):
    assert old in GOOD_LEF
    with pytest.raises(LefError):
        parse_lef(GOOD_LEF.replace(old, new, 1))


# design review R8: bit pitch and operand pins on the router's grid

def off_grid_pins(numbers, pitch, origins, grid=ROUTER_PITCH):
    pins = [numbers["pin_a_x"], numbers["pin_b_x"], numbers["pin_s_x"]]
    return [(origin, bit, pin) for origin in origins for bit in range(BITS) for pin in pins
            if (origin + bit * pitch + pin) % grid]


def test_bit_pitch_tracks(numbers):
    pitch = numbers["bit_pitch"]
    assert numbers["m2_lef_pitch"] == LEF_M2_PITCH
    assert numbers["m2_router_pitch"] == ROUTER_PITCH
    assert pitch % LEF_M2_PITCH == 0 and pitch // LEF_M2_PITCH == 21
    assert pitch % ROUTER_PITCH == 0 and pitch // ROUTER_PITCH == 24


def test_operand_pins_on_router_tracks(numbers):
    for name in ("pin_a_x", "pin_b_x", "pin_s_x"):
        assert numbers[name] % ROUTER_PITCH == 0, name
        assert 0 < numbers[name] < numbers["bit_pitch"], name


def test_array_keeps_pins_on_router_tracks(numbers):
    step = numbers["array_x_step"]
    assert step % LEF_M2_PITCH == 0 and step % ROUTER_PITCH == 0
    origins = [k * step for k in range(4)]
    assert off_grid_pins(numbers, numbers["bit_pitch"], origins) == []


def pin_shapes(layout, name):
    """The Metal1 pin shapes that hold a label `name`."""
    pins = region(layout, METAL1_PIN)
    index = layout.find_layer(*METAL1_TEXT)
    assert index is not None, "no Metal1 labels"
    spots = [shape.text.position() for shape in layout.top_cell().shapes(index).each()
             if shape.is_text() and shape.text.string == name]
    assert spots, f"no label {name}"
    return [p.bbox() for p in pins.each() if any(p.bbox().contains(spot) for spot in spots)]


def test_slice_pins_on_the_template_grid(views, numbers):
    # a router's Via1 landing on Metal1 is 0.29 um by 0.21 um
    slices = {name: view for name, view in views.items() if view["macro"]["class"] == "BLOCK"}
    assert slices, "no adder slice"
    for name, view in slices.items():
        width, _ = cell_width(view)
        assert width == numbers["bit_pitch"], name
        for pin, x in (("A", numbers["pin_a_x"]), ("B", numbers["pin_b_x"]), ("S", numbers["pin_s_x"])):
            boxes = pin_shapes(view["layout"], pin)
            assert any(b.center().x == x and min(b.width(), b.height()) >= 210 and max(b.width(), b.height()) >= 290
                       for b in boxes), f"{name} {pin}: {boxes}"
        for pin, edge in (("CI", 0), ("CO", width)):
            boxes = pin_shapes(view["layout"], pin)
            assert any(edge in (b.left, b.right) and b.center().y == numbers["carry_y"] for b in boxes), \
                f"{name} {pin}: {boxes}"


def test_pitch_of_11_52_um_is_off_the_router_grid(numbers):
    pitch = to_nm("11.52")
    assert pitch % LEF_M2_PITCH == 0
    off = off_grid_pins(numbers, pitch, [0])
    assert sorted({bit for _, bit, _ in off}) == [1, 2, 3, 4, 5, 6]


def test_array_off_the_step_is_off_the_router_grid(numbers):
    assert off_grid_pins(numbers, numbers["bit_pitch"], [LEF_M2_PITCH]) != []
