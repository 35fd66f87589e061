import pytest

from conftest import run

SQUARE = [(0, 0, 10, 10)]


def parse(text):
    """Results of boolean_cases by name: polygon lists, box lists, areas and touch flags."""
    lines = text.splitlines()
    if not lines or lines[-1] != "done":
        raise ValueError("boolean_cases output does not end with done")
    results = {}
    position = 0

    def take(count, word, width):
        nonlocal position
        items = []
        for _ in range(count):
            if position >= len(lines) - 1:
                raise ValueError(f"missing {word} line")
            fields = lines[position].split()
            position += 1
            if not fields or fields[0] != word:
                raise ValueError(f"expected {word}: {lines[position - 1]!r}")
            numbers = [int(field) for field in fields[1:]]
            if width and len(numbers) != width or len(numbers) % 2:
                raise ValueError(f"bad {word} line: {lines[position - 1]!r}")
            items.append(numbers)
        return items

    while position < len(lines) - 1:
        fields = lines[position].split()
        position += 1
        if len(fields) != 3:
            raise ValueError(f"line not understood: {lines[position - 1]!r}")
        kind, name, value = fields
        if name in results:
            raise ValueError(f"{name} given twice")
        if kind == "result":
            polygons = take(int(value), "polygon", 0)
            results[name] = [list(zip(p[0::2], p[1::2])) for p in polygons]
        elif kind == "rects":
            results[name] = [tuple(r) for r in take(int(value), "rect", 4)]
        elif kind == "area":
            results[name] = int(value)
        elif kind == "touch" and value in ("0", "1"):
            results[name] = value == "1"
        else:
            raise ValueError(f"line not understood: {lines[position - 1]!r}")
    return results


def shoelace(points):
    twice = sum(x0 * y1 - x1 * y0 for (x0, y0), (x1, y1) in zip(points, points[1:] + points[:1]))
    return abs(twice) / 2


def inside(points, x, y):
    crossings = 0
    for (x0, y0), (x1, y1) in zip(points, points[1:] + points[:1]):
        if (y0 > y) != (y1 > y) and x < x0 + (y - y0) * (x1 - x0) / (y1 - y0):
            crossings += 1
    return crossings % 2 == 1


def cells(polygons, low=-10, high=40):
    """Sample points, one per unit square, that no Manhattan or 45-degree edge passes through."""
    found = set()
    for x in range(low, high):
        for y in range(low, high):
            if any(inside(points, x + 0.3, y + 0.6) for points in polygons):
                found.add((x, y))
    return found


def boxes(*rects):
    return [[(x0, y0), (x1, y0), (x1, y1), (x0, y1)] for x0, y0, x1, y1 in rects]


def check_region(polygons, expected, area):
    """polygons cover exactly the expected region, each once."""
    assert sum(shoelace(p) for p in polygons) == area
    assert cells(polygons) == cells(expected)
    for points in polygons:
        assert len(points) >= 3


@pytest.fixture(scope="module")
def results(compile_case):
    result = run([str(compile_case("boolean_cases"))])
    assert result.returncode == 0, result.stderr
    return parse(result.stdout)


# shared edge

def test_edge_merge_is_one_piece(results):
    for name in ("edge_merge", "edge_unite"):
        assert len(results[name]) == 1, name
        check_region(results[name], boxes((0, 0, 20, 10)), 200)


def test_edge_intersect_is_empty(results):
    assert results["edge_intersect"] == []


def test_edge_subtract_leaves_first(results):
    check_region(results["edge_subtract"], boxes(*SQUARE), 100)


def test_edge_area(results):
    assert results["edge_area"] == 200


def test_edge_touches_both_ways(results):
    assert results["edge_touch"] is True
    assert results["edge_touch_reversed"] is True


# one nm past the shared edge, each way

def test_gap_of_one_nm_does_not_touch(results):
    assert results["apart_touch"] is False
    assert results["apart_touch_reversed"] is False
    assert len(results["apart_unite"]) == 2
    check_region(results["apart_unite"], boxes((0, 0, 10, 10), (11, 0, 20, 10)), 190)


def test_overlap_of_one_nm_touches(results):
    assert results["sliver_touch"] is True
    check_region(results["sliver_intersect"], boxes((9, 0, 10, 10)), 10)


# overlap

def test_overlap_union(results):
    for name in ("overlap_merge", "overlap_unite"):
        assert len(results[name]) == 1, name
        check_region(results[name], boxes((0, 0, 10, 10), (5, 5, 15, 15)), 175)


def test_overlap_intersect(results):
    check_region(results["overlap_intersect"], boxes((5, 5, 10, 10)), 25)


def test_overlap_subtract_both_orders(results):
    check_region(results["overlap_subtract"], boxes((0, 0, 10, 5), (0, 5, 5, 10)), 75)
    check_region(results["overlap_subtract_reversed"], boxes((10, 5, 15, 15), (5, 10, 10, 15)), 75)


def test_overlap_area_counts_once(results):
    assert results["overlap_area"] == 175


def test_overlap_rectangles(results):
    check_rectangles(results["overlap_rects"], boxes((0, 0, 10, 10), (5, 5, 15, 15)), 175)


def test_overlap_touches(results):
    assert results["overlap_touch"] is True


def check_rectangles(rects, expected, area):
    for x0, y0, x1, y1 in rects:
        assert x0 < x1 and y0 < y1
    for index, a in enumerate(rects):
        for b in rects[index + 1:]:
            assert min(a[2], b[2]) <= max(a[0], b[0]) or min(a[3], b[3]) <= max(a[1], b[1]), (a, b)
    assert sum((x1 - x0) * (y1 - y0) for x0, y0, x1, y1 in rects) == area
    assert cells(boxes(*rects)) == cells(expected)


# nested

def test_nested_union_is_outer(results):
    for name in ("nested_merge", "nested_unite"):
        assert len(results[name]) == 1, name
        check_region(results[name], boxes((0, 0, 30, 30)), 900)
    assert results["nested_area"] == 900


def test_nested_intersect_is_inner(results):
    check_region(results["nested_intersect"], boxes((10, 10, 20, 20)), 100)


def test_nested_subtract_leaves_ring(results):
    ring = boxes((0, 0, 30, 10), (0, 20, 30, 30), (0, 10, 10, 20), (20, 10, 30, 20))
    check_region(results["nested_subtract"], ring, 800)
    assert results["nested_ring_area"] == 800
    check_rectangles(results["nested_ring_rects"], ring, 800)


def test_nested_subtract_reversed_is_empty(results):
    assert results["nested_subtract_reversed"] == []


def test_nested_touches(results):
    assert results["nested_touch"] is True


# corner only

def test_corner_merge_keeps_both(results):
    check_region(results["corner_merge"], boxes((0, 0, 10, 10), (10, 10, 20, 20)), 200)


def test_corner_intersect_is_empty(results):
    assert results["corner_intersect"] == []


def test_corner_does_not_touch(results):
    assert results["corner_touch"] is False
    assert results["corner_touch_reversed"] is False


# empty inputs

@pytest.mark.parametrize("name", ["empty_merge", "empty_unite_both", "empty_intersect_left",
                                  "empty_intersect_right", "empty_subtract_left", "empty_grow"])
def test_empty_gives_empty(results, name):
    assert results[name] == []


@pytest.mark.parametrize("name", ["empty_unite_left", "empty_unite_right", "empty_subtract_right"])
def test_empty_leaves_other_side(results, name):
    check_region(results[name], boxes(*SQUARE), 100)


def test_empty_rectangles_area_and_touch(results):
    assert results["empty_rects"] == []
    assert results["empty_area"] == 0
    assert results["empty_touch_left"] is False
    assert results["empty_touch_right"] is False
    assert results["empty_touch_both"] is False


# grow

def test_grow_out_and_in(results):
    check_region(results["grow_out"], boxes((-5, -5, 15, 15)), 400)
    check_region(results["grow_in"], boxes((2, 2, 8, 8)), 36)
    assert results["grow_in_to_nothing"] == []


def test_grow_closes_gap_at_limit(results):
    assert len(results["grow_closes_gap"]) == 1
    check_region(results["grow_closes_gap"], boxes((-2, -2, 26, 12)), 28 * 14)


def test_grow_leaves_gap_past_limit(results):
    assert len(results["grow_leaves_gap"]) == 2
    check_region(results["grow_leaves_gap"], boxes((-2, -2, 12, 12), (13, -2, 27, 12)), 2 * 14 * 14)


# 45 degrees

def test_triangle(results):
    triangle = [[(0, 0), (20, 0), (0, 20)]]
    assert results["triangle_area"] == 200
    check_region(results["triangle_intersect"], [[(0, 0), (15, 0), (15, 5), (5, 15), (0, 15)]], 175)
    check_region(results["triangle_subtract"], [[(15, 5), (15, 15), (5, 15)]], 50)
    pieces = cells(results["triangle_intersect"]) | cells(results["triangle_subtract"])
    assert pieces == cells(boxes((0, 0, 15, 15)))
    assert not cells(results["triangle_subtract"]) & cells(triangle)


# the parser and the region check themselves

def test_parse_rejects_garbled_output():
    good = "result a 1\npolygon 0 0 1 0 1 1\narea b 4\ntouch c 1\ndone\n"
    assert parse(good) == {"a": [[(0, 0), (1, 0), (1, 1)]], "b": 4, "c": True}
    for bad in ("result a 1\npolygon 0 0 1 0 1 1\n",            # no done
                "result a 2\npolygon 0 0 1 0 1 1\ndone\n",      # one polygon short
                "result a 1\npolygon 0 0 1 0 1\ndone\n",        # odd coordinate count
                "rects a 1\nrect 0 0 1\ndone\n",                # short box
                "touch a 2\ndone\n",                            # not a flag
                "area a 4\narea a 4\ndone\n",                   # repeated name
                "volume a 4\ndone\n"):                          # unknown kind
        with pytest.raises(ValueError):
            parse(bad)


def test_check_region_fails_one_past():
    check_region(boxes((0, 0, 10, 10)), boxes((0, 0, 10, 10)), 100)
    with pytest.raises(AssertionError):
        check_region(boxes((0, 0, 11, 10)), boxes((0, 0, 10, 10)), 110)
    with pytest.raises(AssertionError):
        check_region(boxes((0, 0, 10, 10)), boxes((0, 0, 10, 10)), 101)


def test_check_rectangles_fails_on_overlap():
    with pytest.raises(AssertionError):
        check_rectangles([(0, 0, 10, 10), (9, 0, 20, 10)], boxes((0, 0, 20, 10)), 200)
    check_rectangles([(0, 0, 10, 10), (10, 0, 20, 10)], boxes((0, 0, 20, 10)), 200)
