"""Delays of the adder slices after a given sequence of input states, against the committed Liberty.

The pass-transistor cores hold charge, so an arc's delay depends on how its starting state was
reached and how long it was held. Each run here starts at the DC point of the first state and
enters every further state with the Liberty's driver (a straight ramp of slew / 0.6), holding it
10 ns unless a test gives other holds. The last state change is the arc that is timed.
"""
import csv
import os
import re
import shutil
from concurrent.futures import ThreadPoolExecutor

import pytest

from compare_reader import crossings, read_raw
from conftest import REPO, run
from test_liberty_views import parse, values

EXTRACTED = REPO / "build" / "extracted"
CORNERS = {"tt": ("mos_tt", "res_typ", "cap_typ", 25, 1.2), "ss": ("mos_ss", "res_wcs", "cap_wcs", 125, 1.08)}
PINS = ("A", "B", "CI")
HOLD = 10e-9
START = 0.1e-9
SLEW = 0.0966e-9
LOAD = 23.4e-15


def sum_bit(state):
    return state[0] ^ state[1] ^ state[2]


def carry_bit(state):
    return (state[0] & state[1]) | (state[2] & (state[0] ^ state[1]))


def corner_lines(kit, corner):
    """The kit's models, passive corners and temperature of a corner, as deck lines."""
    mos, res, cap, temperature, _ = CORNERS[corner]
    models = kit / "libs.tech" / "ngspice" / "models"
    return [f".lib {models}/cornerMOSlv.lib {mos}", f".lib {models}/cornerRES.lib {res}",
            f".lib {models}/cornerCAP.lib {cap}", f".temp {temperature}"]


def simulate(kit, folder, deck):
    """Runs the deck's lines in `folder` on one thread with the kit's start-up file, and reads out.raw."""
    (folder / "run.sp").write_text("\n".join(deck) + "\n")
    shutil.copy(kit / "libs.tech" / "ngspice" / ".spiceinit", folder)
    with open(folder / ".spiceinit", "a") as init:
        init.write("set num_threads=1\n")
    result = run(["ngspice", "-b", "run.sp"], cwd=folder, env=dict(os.environ, PDK="ihp-sg13g2"))
    assert result.returncode == 0, result.stdout[-2000:]
    return read_raw(folder / "out.raw")


def sequence_delay(kit, folder, cell, states, output, corner="tt", slew=SLEW, load=LOAD, hold=HOLD):
    """Delay of `output` on the last step of `states`, from the changing input's 50% point to the
    output's last 50% crossing in its new direction within 10 ns. Each state after the first is held
    `hold`, or its own entry of `hold` where that is a list, from the end of its ramp to the next."""
    netlist = EXTRACTED / f"{cell}.spice"
    assert netlist.is_file(), f"{netlist} missing; make extract writes it"
    vdd = CORNERS[corner][4]
    ramp = slew / 0.6
    holds = list(hold) if isinstance(hold, (list, tuple)) else [hold] * (len(states) - 2)
    assert len(holds) == len(states) - 2, f"{len(holds)} holds for {len(states) - 2} entered states"
    edges = [START]
    for held in holds:
        edges.append(edges[-1] + ramp + held)
    stop = edges[-1] + ramp + HOLD
    changed = [k for k in range(3) if states[-1][k] != states[-2][k]]
    assert len(changed) == 1, f"the last step of {states} changes {len(changed)} inputs"
    function = sum_bit if output == "S" else carry_bit
    new_level = function(states[-1])
    assert new_level != function(states[-2]), f"{output} does not switch on the last step of {states}"

    deck = [f"* {cell}: {output} after {states}", *corner_lines(kit, corner), f".include {netlist}",
            f"vdd vdd 0 {vdd}"]
    for k, pin in enumerate(PINS):
        points = [(0.0, states[0][k])]
        for step, edge in enumerate(edges):
            if states[step + 1][k] != states[step][k]:
                points += [(edge, states[step][k]), (edge + ramp, states[step + 1][k])]
        ramps = " ".join(f"{t:.6g} {level * vdd:g}" for t, level in points)
        deck.append(f"v{pin.lower()} {pin.lower()} 0 pwl({ramps})")
    deck += [
        f"xdut a b ci s co vdd 0 {cell}",
        f"cs s 0 {load}",
        f"cco co 0 {load}",
        ".control",
        f"save v({output.lower()})",
        f"tran 1p {stop:.6g} 0 10p",
        "write out.raw",
        ".endc",
        ".end",
    ]
    waves = simulate(kit, folder, deck)
    time, volts = waves["time"], waves[f"v({output.lower()})"]
    found = crossings(time, volts, vdd / 2, bool(new_level), edges[-1], stop)
    assert found, f"{output} never crosses 50% after {states}"
    return found[-1] - (edges[-1] + ramp / 2)


# The xor8 slice's S fall in (A, B, CI) = (0, 0, 1) from its DC point and after CI rose from (0, 0, 0)

def test_xor8_fall_is_slower_after_a_transition_than_from_dc(kit, tmp_path):
    delays = {}
    for held in (0, 1, 10):
        folder = tmp_path / f"held{held}"
        folder.mkdir()
        states = [(0, 0, 1), (0, 0, 0)] if held == 0 else [(0, 0, 0), (0, 0, 1), (0, 0, 0)]
        delays[held] = sequence_delay(kit, folder, "ov_fa_xor8_1", states, "S", slew=0.0186e-9, hold=held * 1e-9)
    assert 0.3e-9 < delays[0] < 0.6e-9, delays
    assert delays[1] > 1.4 * delays[0], delays
    assert delays[10] == pytest.approx(delays[1], rel=0.05), delays


# The committed tables against the ways of the issue into two arcs' starting states: each conditional
# table and each default arc must lie at or above every way within 5% or 2 ps. The point is
# tt, 0.0966 ns and 23.4 fF; the same at ss, and tt at the far corner of the table, show that a way
# chosen at 23.4 fF holds at other points.

ARCS = {
    "xnor8 A-CO fall B&!CI": ("ov_fa_xnor8_1", "CO", "A", "B&!CI", "fall"),
    "xor8 CI-S rise !A&!B": ("ov_fa_xor8_1", "S", "CI", "!A&!B", "rise"),
}
WAYS = {
    "xnor8 A-CO fall B&!CI": {
        "A rises from DC (0,1,0)": [(0, 1, 0), (1, 1, 0), (0, 1, 0)],
        "DC (1,1,0)": [(1, 1, 0), (0, 1, 0)],
        "(1,1,1), CI falls": [(1, 1, 1), (1, 1, 0), (0, 1, 0)],
        "(0,1,1), A rises, CI falls": [(0, 1, 1), (1, 1, 1), (1, 1, 0), (0, 1, 0)],
    },
    "xor8 CI-S rise !A&!B": {
        "DC (0,0,0)": [(0, 0, 0), (0, 0, 1)],
        "(0,1,1), B falls, CI falls": [(0, 1, 1), (0, 0, 1), (0, 0, 0), (0, 0, 1)],
        "(0,1,1), CI falls, B falls": [(0, 1, 1), (0, 1, 0), (0, 0, 0), (0, 0, 1)],
    },
}
POINTS = {"tt 0.0966 ns 23.4 fF": ("tt", 0.0966, 0.0234), "ss 0.0966 ns 23.4 fF": ("ss", 0.0966, 0.0234),
          "tt 2.5074 ns 300 fF": ("tt", 2.5074, 0.3)}
ROWS = [(point, arc, way) for point in POINTS for arc in ARCS for way in WAYS[arc]]


@pytest.fixture(scope="module")
def way_delays(kit, tmp_path_factory):
    def simulate(row, folder):
        point, arc, way = row
        corner, slew, load = POINTS[point]
        cell, output = ARCS[arc][:2]
        return sequence_delay(kit, folder, cell, WAYS[arc][way], output, corner, slew * 1e-9, load * 1e-12)

    folders = [tmp_path_factory.mktemp("way") for _ in ROWS]
    with ThreadPoolExecutor(min(len(ROWS), len(os.sched_getaffinity(0)))) as pool:
        return dict(zip(ROWS, pool.map(simulate, ROWS, folders)))


def table_value(corner, slew, load, arc, conditional):
    cell_name, output, related, when, edge = arc
    library = parse((REPO / "lib" / f"ovadder_{corner}.lib").read_text())
    cells = [group for group in library.all("cell") if group.args == [cell_name]]
    assert len(cells) == 1, f"{cell_name} is in the library {len(cells)} times"
    pins = [pin for pin in cells[0].all("pin") if pin.args == [output]]
    assert len(pins) == 1
    timings = [timing for timing in pins[0].all("timing") if timing.attributes["related_pin"] == related
               and timing.attributes.get("when") == (when if conditional else None)]
    assert len(timings) == 1, f"{len(timings)} arcs {related} to {output} with when {when if conditional else None}"
    table = timings[0].all(f"cell_{edge}")[0]
    slews = [float(x) for x in table.complex["index_1"][0][0].split(",")]
    loads = [float(x) for x in table.complex["index_2"][0][0].split(",")]
    return values(table)[slews.index(slew)][loads.index(load)] * 1e-9


@pytest.mark.parametrize("conditional", [True, False], ids=["conditional", "default"])
@pytest.mark.parametrize("row", ROWS, ids=[f"{point}: {arc}: {way}" for point, arc, way in ROWS])
def test_table_covers_the_way(way_delays, row, conditional):
    table = table_value(*POINTS[row[0]], ARCS[row[1]], conditional)
    delay = way_delays[row]
    assert table >= delay - max(2e-12, 0.05 * delay), f"table {table * 1e12:.1f} ps, after the way {delay * 1e12:.1f} ps"



# The xor8 CI to S rise under !A&!B after B and CI fell together from the DC point of (0,1,1). The
# delay depends on how long (0,0,0) was held, because the first XOR's output leaks down slowly
# there, and the tables must cover every hold from the moment the outputs settle.

HELD = [(corner, hold) for corner in ("tt", "ss") for hold in (1, 3, 10)]
HELD_ARC = ("ov_fa_xor8_1", "S", "CI", "!A&!B", "rise")


@pytest.fixture(scope="module")
def held_delays(kit, tmp_path_factory):
    def simulate(row, folder):
        corner, hold = row
        states = [(0, 1, 1), (0, 0, 0), (0, 0, 1)]
        return sequence_delay(kit, folder, HELD_ARC[0], states, "S", corner, hold=hold * 1e-9)

    folders = [tmp_path_factory.mktemp("held") for _ in HELD]
    with ThreadPoolExecutor(min(len(HELD), len(os.sched_getaffinity(0)))) as pool:
        return dict(zip(HELD, pool.map(simulate, HELD, folders)))


@pytest.mark.parametrize("conditional", [True, False], ids=["conditional", "default"])
@pytest.mark.parametrize("row", HELD, ids=[f"{corner} held {hold} ns" for corner, hold in HELD])
def test_table_covers_the_hold(held_delays, row, conditional):
    table = table_value(row[0], 0.0966, 0.0234, HELD_ARC, conditional)
    delay = held_delays[row]
    assert table >= delay - max(2e-12, 0.05 * delay), f"table {table * 1e12:.1f} ps, after the hold {delay * 1e12:.1f} ps"


# The widest arc of the xor8 slice, CI to S falling under !A&!B after CI and A changed together from
# the DC point of (1,0,0), grows slower with the hold in (0,0,1) up to some tens of nanoseconds and
# only then falls back towards the DC point. The tables must cover it over that whole range.

LONG = [(corner, slew, hold) for corner, slew in (("tt", 0.0186), ("ss", 0.0966)) for hold in (1, 3, 10, 30, 60, 100)]
LONG_ARC = ("ov_fa_xor8_1", "S", "CI", "!A&!B", "fall")


@pytest.fixture(scope="module")
def long_delays(kit, tmp_path_factory):
    def simulate(row, folder):
        corner, slew, hold = row
        states = [(1, 0, 0), (0, 0, 1), (0, 0, 0)]
        return sequence_delay(kit, folder, LONG_ARC[0], states, "S", corner, slew * 1e-9, hold=hold * 1e-9)

    folders = [tmp_path_factory.mktemp("long") for _ in LONG]
    with ThreadPoolExecutor(min(len(LONG), len(os.sched_getaffinity(0)))) as pool:
        return dict(zip(LONG, pool.map(simulate, LONG, folders)))


@pytest.mark.parametrize("conditional", [True, False], ids=["conditional", "default"])
@pytest.mark.parametrize("row", LONG, ids=[f"{corner} {slew} ns held {hold} ns" for corner, slew, hold in LONG])
def test_table_covers_the_long_hold(long_delays, row, conditional):
    table = table_value(row[0], row[1], 0.0234, LONG_ARC, conditional)
    delay = long_delays[row]
    assert table >= delay - max(2e-12, 0.05 * delay), f"table {table * 1e12:.1f} ps, after the hold {delay * 1e12:.1f} ps"

# The points where signoff's arcs check times an arc from DC points alone and finds it faster than
# the table (the tool rows of signoff/pending): there the table must be the slowest delay after the
# way that ovchar's ways report names for that arc and slew.

DISPUTED = [
    ("tt", 0.0966, 0.18, ("ov_fa_xor8_1", "S", "A", "!B&!CI", "rise")),
    ("tt", 0.0186, 0.0234, ("ov_fa_xor8_1", "S", "CI", "!A&!B", "fall")),
    ("tt", 0.0186, 0.039, ("ov_fa_xor8_1", "S", "CI", "!A&!B", "rise")),
    ("tt", 0.0186, 0.0648, ("ov_fa_xor8_1", "CO", "B", "!A&CI", "rise")),
    ("ss", 0.174, 0.0648, ("ov_fa_xor8_1", "S", "A", "!B&!CI", "rise")),
    ("ss", 0.174, 0.0234, ("ov_fa_xor8_1", "S", "CI", "!A&!B", "rise")),
    ("ss", 0.0966, 0.3, ("ov_fa_xor8_1", "S", "CI", "A&B", "fall")),
    ("ss", 1.263, 0.039, ("ov_fa_xor8_1", "S", "CI", "!A&!B", "fall")),
    ("ss", 0.174, 0.18, ("ov_fa_xor8_1", "S", "CI", "!A&!B", "rise")),
    ("tt", 0.0966, 0.039, ("ov_fa_xnor8_1", "S", "B", "A&CI", "fall")),
    ("ss", 0.0966, 0.039, ("ov_fa_xnor8_1", "S", "CI", "!A&!B", "rise")),
]


def arc_step(arc):
    """The arc's input states before and after its edge, as (A, B, CI)."""
    _, output, related, when, edge = arc
    side = {term.lstrip("!"): int(not term.startswith("!")) for term in when.split("&")}
    function = sum_bit if output == "S" else carry_bit
    for level in (0, 1):
        before = tuple(level if pin == related else side[pin] for pin in PINS)
        after = tuple(1 - level if pin == related else side[pin] for pin in PINS)
        if function(after) == (edge == "rise") and function(before) != function(after):
            return before, after
    raise ValueError(f"{arc} never switches its output that way")


def reported_line(corner, slew, arc):
    """The ways report's line for the arc and slew."""
    before, after = arc_step(arc)
    key = (arc[0], arc[2], "".join(map(str, before)), "".join(map(str, after)), arc[1], f"{slew:g}")
    with open(REPO / "build" / "results" / f"ways_{corner}.csv") as handle:
        rows = [row for row in csv.DictReader(handle)
                if (row["cell"], row["input"], row["from"], row["to"], row["output"], row["slew_ns"]) == key]
    assert len(rows) == 1, f"{len(rows)} lines for {key} in the ways report; make lib writes it"
    return rows[0]


def reported_way(corner, slew, arc):
    """The input states of the way that the ways report names for the arc and slew, as (A, B, CI),
    and the hold of each state after the first."""
    before, after = arc_step(arc)
    line = reported_line(corner, slew, arc)
    words = line["slowest_way"].removeprefix("DC ").split(" > ")
    found = [re.fullmatch(r"([01]{3})(?: \(([0-9.e+-]+) ns\))?", word) for word in words]
    assert all(found), line
    states = [tuple(int(bit) for bit in match.group(1)) for match in found]
    holds = [float(match.group(2)) * 1e-9 for match in found[1:]]
    assert states[-1] == before and all(match.group(2) for match in found[1:]), line
    return states + [after], holds


@pytest.mark.parametrize("corner, slew, load, arc", DISPUTED,
                         ids=[f"{corner} {arc[0]} {arc[2]}-{arc[1]} {arc[3]} {arc[4]} {slew} ns {load} pF"
                              for corner, slew, load, arc in DISPUTED])
def test_table_is_the_reported_way(kit, tmp_path, corner, slew, load, arc):
    # The report's last hold is the shortest at 23.4 fF. A heavier load settles later, so the way
    # also runs with that state held up to 10 ns, and the table must be the slowest of these.
    way, holds = reported_way(corner, slew, arc)
    lasts = sorted({holds[-1]} | {hold for hold in (0.5e-9, 1e-9, 3e-9, 10e-9) if hold > holds[-1]}) if holds else [None]
    delays = []
    for last in lasts:
        folder = tmp_path / f"held{len(delays)}"
        folder.mkdir()
        delays.append(sequence_delay(kit, folder, arc[0], way, arc[1], corner, slew * 1e-9, load * 1e-12,
                                     holds[:-1] + [last] if holds else []))
    delay = max(delays)
    table = table_value(corner, slew, load, arc, True)
    assert abs(table - delay) <= max(2e-12, 0.05 * delay), f"table {table * 1e12:.1f} ps, the way {delay * 1e12:.1f} ps"


def test_reported_delay_is_its_way(kit, tmp_path):
    """The ways report's slowest delay against a whole-sequence run of the way that it names."""
    arc = ARCS["xnor8 A-CO fall B&!CI"]
    reported = float(reported_line("tt", 0.0966, arc)["slowest_ps"]) * 1e-12
    way, holds = reported_way("tt", 0.0966, arc)
    delay = sequence_delay(kit, tmp_path, arc[0], way, arc[1], hold=holds)
    assert reported == pytest.approx(delay, rel=0.01), (reported, delay)


def test_arc_step_follows_the_function():
    assert arc_step(("ov_fa_xor8_1", "S", "CI", "!A&!B", "rise")) == ((0, 0, 0), (0, 0, 1))
    assert arc_step(("ov_fa_xnor8_1", "CO", "A", "B&!CI", "fall")) == ((1, 1, 0), (0, 1, 0))
    with pytest.raises(ValueError):
        arc_step(("ov_fa_xor8_1", "CO", "A", "!B&!CI", "rise"))


# The mirror slice keeps the plain runs, although its stacks hold some charge too. This point lies
# past the limit (plan:liberty:mirror_history).

MIRROR = ("ov_fa_mirror_1", "S", "CI", "A&B", "fall")


@pytest.mark.xfail(strict=True, reason="plan:liberty:mirror_history")
def test_mirror_table_covers_its_slowest_way(kit, tmp_path):
    delay = sequence_delay(kit, tmp_path, MIRROR[0], [(0, 1, 0), (1, 1, 1), (1, 1, 0)], "S", "tt", 0.0186e-9, 1e-15)
    table = table_value("tt", 0.0186, 0.001, MIRROR, True)
    assert table >= delay - max(2e-12, 0.05 * delay), f"table {table * 1e12:.1f} ps, after the way {delay * 1e12:.1f} ps"
