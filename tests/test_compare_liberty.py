"""The mirror slice's delays from the comparison walk against a second simulation: its own Liberty
tables, looked up at each step's side state, the pin's slew and the bench's 4 fF.

Only the mirror is held to this. The Liberty runs drive every input from an ideal source, and the
pass-transistor slices load their buffers differently in each side state, which is what the walk
measures and the tables leave out. Their tables also hold the slowest way into each state, while the
walk enters each state by its own."""
import numpy as np
import pytest

import compare_reader as reader
from test_liberty_views import REPO, parse, values

DESIGN = "ov_fa_mirror_1"
LOAD_PF = 0.004
SHARE = 0.15
EDGES = {True: "rise", False: "fall"}


def interpolate(table, slew_ns, load_pf):
    """Bilinear in the table's slew and load, inside its grid only."""
    slews = [float(x) for x in table.complex["index_1"][0][0].split(",")]
    loads = [float(x) for x in table.complex["index_2"][0][0].split(",")]
    grid = np.array(values(table))
    if not (slews[0] <= slew_ns <= slews[-1] and loads[0] <= load_pf <= loads[-1]):
        raise ValueError(f"slew {slew_ns} ns or load {load_pf} pF lies outside the table")
    row = min(int(np.searchsorted(slews, slew_ns, side="right")) - 1, len(slews) - 2)
    column = min(int(np.searchsorted(loads, load_pf, side="right")) - 1, len(loads) - 2)
    x = (slew_ns - slews[row]) / (slews[row + 1] - slews[row])
    y = (load_pf - loads[column]) / (loads[column + 1] - loads[column])
    return ((1 - x) * (1 - y) * grid[row, column] + x * (1 - y) * grid[row + 1, column]
            + (1 - x) * y * grid[row, column + 1] + x * y * grid[row + 1, column + 1])


def holds(when, side):
    """Whether a Liberty `when` of ANDed pins, each maybe negated, holds for the side inputs."""
    result = True
    for term in when.split("&"):
        name = term.lstrip("!")
        if name not in side or term.count("!") > 1 or not name:
            raise ValueError(f"when '{when}' not understood")
        result = result and (side[name] != term.startswith("!"))
    return result


def table_delay(cell, output, related, side, rising, slew_ns):
    """The delay, in ns, of the one conditional arc whose `when` holds."""
    pins = [group for group in cell.all("pin") if group.args == [output]]
    if len(pins) != 1:
        raise ValueError(f"no pin {output}")
    found = [timing for timing in pins[0].all("timing")
             if timing.attributes["related_pin"] == related and "when" in timing.attributes
             and holds(timing.attributes["when"], side)]
    if len(found) != 1:
        raise ValueError(f"{len(found)} arcs from {related} to {output} hold for {side}")
    return interpolate(found[0].all(f"cell_{EDGES[rising]}")[0], slew_ns, LOAD_PF)


def pin_slew(time, volts, vdd, rising, start, end):
    """20% to 80% of the pin's last edge in the window."""
    low = reader.crossings(time, volts, 0.2 * vdd, rising, start, end)
    high = reader.crossings(time, volts, 0.8 * vdd, rising, start, end)
    if not low or not high:
        raise ValueError("the pin misses its 20% or 80% level")
    return high[-1] - low[-1] if rising else low[-1] - high[-1]


def pairs(corner):
    """(walk delay, table delay, what) in s for every timed output of every single-input step."""
    vdd = reader.corner_vdd(corner)
    walk = reader.read_walk()
    design = next(item for item in reader.read_designs() if item.name == DESIGN)
    folder = REPO / "build" / "compare" / corner / DESIGN
    waves = reader.load_raw(folder / "walk" / "out.raw", reader.walk_columns(design))
    op = reader.read_op(reader.load_raw(folder / "op" / "out.raw", reader.op_columns()), vdd)
    library = parse((REPO / "lib" / f"ovadder_{corner}.lib").read_text())
    cell = [group for group in library.all("cell") if group.args == [DESIGN]][0]

    found = []
    for step in range(1, len(walk)):
        record = reader.read_step(waves, walk, step, vdd, op, {})
        if len(record.changed) != 1:
            continue
        pin = record.changed[0]
        rising = bool(record.new >> reader.PINS[pin] & 1)
        start = step * reader.STEP
        slew = pin_slew(waves["time"], waves[f"v({pin})"], vdd, rising, start, start + reader.STEP)
        side = {name.upper(): bool(record.new >> shift & 1) for name, shift in reader.PINS.items() if name != pin}
        for name, output in record.outputs.items():
            if output.delay_pin is None:
                continue
            up = bool(reader.LOGIC[name](record.new))
            expected = table_delay(cell, name.upper(), pin.upper(), side, up, slew * 1e9) * 1e-9
            found.append((output.delay_pin, expected, (name, EDGES[up], step)))
    return found


def worst(found):
    """The pair furthest from its table, as a share of the table's delay."""
    if not found:
        raise ValueError("no delays to compare")
    return max(found, key=lambda item: abs(item[0] / item[1] - 1))


# the check itself

@pytest.fixture(scope="module", params=["tt", "ss"])
def measured(request):
    return request.param, pairs(request.param)


def test_every_timed_step_is_compared(measured):
    corner, found = measured
    # 24 single-input steps switch S, and 12 of them CO
    assert len(found) == 36, corner


def test_walk_delays_lie_near_the_tables(measured):
    corner, found = measured
    walk, table, what = worst(found)
    print(f"{corner}: worst {what}: walk {walk * 1e12:.1f} ps, table {table * 1e12:.1f} ps")
    assert abs(walk / table - 1) <= SHARE, (corner, what, walk, table)


@pytest.mark.parametrize("output", ["s", "co"])
@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_csv_extremes_lie_near_the_tables(measured, output, edge):
    corner, found = measured
    table = reader.read_csv(REPO / "build" / "results" / f"compare_{corner}.csv")[DESIGN]
    expected = [item[1] for item in found if item[2][:2] == (output, edge)]
    for pick, figure in ((min, "min"), (max, "max")):
        walk = float(table[f"{output}_delay_pin_{edge}_{figure}_ps"]) * 1e-12
        assert abs(walk / pick(expected) - 1) <= SHARE, (corner, output, edge, figure, walk, pick(expected))


# its short tests

@pytest.mark.parametrize("off, inside", [(SHARE - 0.001, True), (SHARE + 0.001, False)])
def test_share_at_its_limit(off, inside):
    walk, table, _ = worst([(100e-12 * (1 + off), 100e-12, "a")])
    assert (abs(walk / table - 1) <= SHARE) == inside


@pytest.mark.parametrize("order", [1, -1])
def test_worst_takes_the_furthest_in_either_order(order):
    found = [(110e-12, 100e-12, "near"), (80e-12, 100e-12, "far"), (104e-12, 100e-12, "nearest")][::order]
    assert worst(found)[2] == "far"


def test_worst_refuses_nothing():
    with pytest.raises(ValueError):
        worst([])


@pytest.mark.parametrize("when, side, expected", [
    ("A&!CI", {"A": True, "CI": False}, True),
    ("A&!CI", {"A": True, "CI": True}, False),
    ("!A&!B", {"A": False, "B": False}, True),
])
def test_when_is_evaluated(when, side, expected):
    assert holds(when, side) == expected


@pytest.mark.parametrize("when", ["A|B", "!!A", "A&", "C"])
def test_garbled_when_is_refused(when):
    with pytest.raises(ValueError):
        holds(when, {"A": True, "B": False})


def test_lookup_outside_the_grid_is_refused():
    library = parse((REPO / "lib" / "ovadder_tt.lib").read_text())
    cell = [group for group in library.all("cell") if group.args == [DESIGN]][0]
    with pytest.raises(ValueError):
        table_delay(cell, "CO", "A", {"B": True, "CI": False}, True, 5.0)
    with pytest.raises(ValueError):
        table_delay(cell, "CO", "A", {"B": True}, True, 0.05)


def test_interpolation_hits_the_grid_points():
    library = parse((REPO / "lib" / "ovadder_tt.lib").read_text())
    cell = [group for group in library.all("cell") if group.args == [DESIGN]][0]
    pin = [group for group in cell.all("pin") if group.args == ["S"]][0]
    timing = [t for t in pin.all("timing") if t.attributes["related_pin"] == "A" and "when" in t.attributes][0]
    table = timing.all("cell_rise")[0]
    slews = [float(x) for x in table.complex["index_1"][0][0].split(",")]
    loads = [float(x) for x in table.complex["index_2"][0][0].split(",")]
    grid = values(table)
    assert interpolate(table, slews[1], loads[1]) == pytest.approx(grid[1][1])
    middle = interpolate(table, 0.5 * (slews[1] + slews[2]), loads[1])
    assert middle == pytest.approx(0.5 * (grid[1][1] + grid[2][1]))


def test_missing_walk_is_refused(tmp_path):
    with pytest.raises(reader.ReadError):
        reader.load_raw(tmp_path / "out.raw", reader.walk_columns(reader.read_designs()[0]))
