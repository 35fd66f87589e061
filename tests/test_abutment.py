import klayout.db as kdb
import pytest

from test_template import parse_lef, read_gds

METAL1 = (8, 0)
METAL1_TEXT = (8, 25)
FAR = 10**7


class JunctionError(ValueError):
    pass


# tiler

def tile(slice_layout, pitch, count=2):
    """A new layout whose top cell holds `count` copies of the slice, each `pitch` to the right."""
    layout = kdb.Layout()
    layout.dbu = slice_layout.dbu
    source = slice_layout.top_cell()
    cell = layout.create_cell(source.name)
    cell.copy_tree(source)
    top = layout.create_cell("tiled")
    for k in range(count):
        top.insert(kdb.CellInstArray(cell.cell_index(), kdb.Trans(k * pitch, 0)))
    return layout


def merged(layout, layer):
    index = layout.find_layer(*layer)
    if index is None:
        raise JunctionError(f"no layer {layer[0]}/{layer[1]}")
    tops = layout.top_cells()
    if len(tops) != 1:
        raise JunctionError(f"{len(tops)} top cells")
    return kdb.Region(tops[0].begin_shapes_rec(index)).merged()


def labels(layout):
    index = layout.find_layer(*METAL1_TEXT)
    if index is None:
        raise JunctionError("no Metal1 labels")
    out = []
    it = layout.top_cell().begin_shapes_rec(index)
    while not it.at_end():
        if it.shape().is_text():
            text = it.shape().text.transformed(it.trans())
            out.append((text.string, text.x, text.y))
        it.next()
    return out


def piece_under(metal, found, name):
    """The merged Metal1 piece under the one label called `name`."""
    spots = [(x, y) for text, x, y in found if text == name]
    if len(spots) != 1:
        raise JunctionError(f"{len(spots)} labels {name}")
    x, y = spots[0]
    piece = metal.interacting(kdb.Region(kdb.Box(x - 1, y - 1, x + 1, y + 1)))
    if piece.count() != 1:
        raise JunctionError(f"label {name} on {piece.count()} pieces of Metal1")
    return piece


# the check

def junction(slice_layout, pitch):
    """The Metal1 shape where CO of one slice meets CI of the next.

    It must be a single shape, and exactly the CO piece of the left slice joined to the CI
    piece of the right one, so that it touches no other metal of either slice.
    """
    lone = merged(slice_layout, METAL1)
    found = labels(slice_layout)
    co = piece_under(lone, found, "CO")
    ci = piece_under(lone, found, "CI")
    for rail in ("VDD", "VSS"):
        piece = piece_under(lone, found, rail)
        if (piece ^ co).is_empty() or (piece ^ ci).is_empty():
            raise JunctionError(f"a carry pin is on {rail}")

    edge = co & kdb.Region(kdb.Box(pitch - 1, -FAR, pitch, FAR))
    if edge.is_empty():
        raise JunctionError("CO does not reach the right edge")
    if (ci & kdb.Region(kdb.Box(0, -FAR, 1, FAR))).is_empty():
        raise JunctionError("CI does not reach the left edge")

    pair = merged(tile(slice_layout, pitch), METAL1)
    line = kdb.Region(kdb.Box(pitch - 1, edge.bbox().bottom, pitch + 1, edge.bbox().top))
    crossing = pair.overlapping(line)
    if crossing.count() != 1:
        raise JunctionError(f"{crossing.count()} shapes cross the junction on the carry track")
    expected = (co + ci.moved(pitch, 0)).merged()
    if not (crossing ^ expected).is_empty():
        raise JunctionError("the junction's shape holds more than CO and CI")
    return crossing


# synthetic slices

PITCH = 10080


def synthetic(co_end=PITCH, extra=()):
    """A slice of rails, a CI stub at the left edge and a CO stub that ends at `co_end`."""
    layout = kdb.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("ov_fa_sample_1")
    metal = layout.layer(*METAL1)
    text = layout.layer(*METAL1_TEXT)
    shapes = [("VSS", (0, -220, PITCH, 220)), ("VDD", (0, 3560, PITCH, 4000)),
              ("CI", (0, 1600, 640, 1760)), ("CO", (9340, 1600, co_end, 1760))]
    for name, box in shapes + list(extra):
        cell.shapes(metal).insert(kdb.Box(*box))
        if name:
            x0, y0, x1, y1 = box
            cell.shapes(text).insert(kdb.Text(name, kdb.Trans((x0 + x1) // 2, (y0 + y1) // 2)))
    return layout


def test_synthetic_junction_passes():
    assert junction(synthetic(), PITCH).area() == (PITCH - 9340 + 640) * 160


def test_co_one_nm_short_of_the_edge():
    with pytest.raises(JunctionError, match="right edge"):
        junction(synthetic(co_end=PITCH - 1), PITCH)


def test_other_net_touching_the_junction():
    # CO reaches the edge above the carry track too, where another net sits at the left edge
    touching = [("", (9900, 1760, PITCH, 2100)), ("X", (0, 1900, 300, 2100))]
    with pytest.raises(JunctionError, match="more than CO and CI"):
        junction(synthetic(extra=touching), PITCH)


def test_other_net_one_nm_off_the_junction():
    apart = [("", (9900, 1760, PITCH, 2100)), ("X", (1, 1900, 300, 2100))]
    assert junction(synthetic(extra=apart), PITCH).count() == 1


def test_carry_pin_on_a_rail():
    with pytest.raises(JunctionError, match="on VSS"):
        junction(synthetic(extra=[("", (300, 220, 460, 1600))]), PITCH)


@pytest.mark.parametrize("layer", [METAL1, METAL1_TEXT])
def test_missing_layer(layer):
    layout = synthetic()
    layout.delete_layer(layout.find_layer(*layer))
    with pytest.raises(JunctionError):
        junction(layout, PITCH)


def relabelled(old, new):
    layout = synthetic()
    text = layout.find_layer(*METAL1_TEXT)
    for shape in list(layout.top_cell().shapes(text).each()):
        if shape.text.string == old:
            if new is None:
                layout.top_cell().shapes(text).erase(shape)
            else:
                shape.text = kdb.Text(new, shape.text.trans)
    return layout


def test_missing_or_doubled_label():
    with pytest.raises(JunctionError, match="0 labels CO"):
        junction(relabelled("CO", None), PITCH)
    with pytest.raises(JunctionError, match="2 labels CI"):
        junction(relabelled("VSS", "CI"), PITCH)


# the drawn slices

@pytest.fixture(scope="module")
def slices(generated, cell_names):
    out = {}
    for name in cell_names:
        macro = parse_lef((generated / "lef" / f"{name}.lef").read_text())["macros"][name]
        if macro["class"] == "BLOCK" and {"CI", "CO"} <= set(macro["pins"]):
            out[name] = (read_gds(generated / "gds" / f"{name}.gds", name), macro["size"][0])
    assert out, "no adder slice among the generated cells"
    return out


def test_carry_junction_is_one_shape(slices):
    for name, (layout, pitch) in slices.items():
        assert junction(layout, pitch).count() == 1, name
