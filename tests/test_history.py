"""Delays of the 8T slices after a given sequence of input states, against the committed Liberty.

The pass-transistor cores hold charge, so an arc's delay depends on how its starting state was
reached. Each run here starts at the DC point of the first state, enters every further state with
the Liberty's driver (a straight ramp of slew / 0.6) and holds it 10 ns, as ovchar does. The last
state change is the arc that is timed.
"""
import os
import shutil
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from compare_reader import crossings, read_raw
from conftest import REPO, run
from test_liberty_views import parse, values

EXTRACTED = REPO / "build" / "extracted"
CORNERS = {"tt": ("mos_tt", "res_typ", "cap_typ", 25, 1.2)}
PINS = ("A", "B", "CI")
HOLD = 10e-9
START = 0.1e-9
SLEW_NS, LOAD_PF = 0.0966, 0.0234
SLEW = SLEW_NS * 1e-9
LOAD = LOAD_PF * 1e-12


def kit_folder():
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT is not set"
    assert shutil.which("ngspice"), "ngspice not found on PATH"
    return Path(root) / "ihp-sg13g2"


def sum_bit(state):
    return state[0] ^ state[1] ^ state[2]


def carry_bit(state):
    return (state[0] & state[1]) | (state[2] & (state[0] ^ state[1]))


def sequence_delay(folder, cell, states, output, corner="tt", slew=SLEW, load=LOAD, hold=HOLD):
    """Delay of `output` on the last step of `states`, from the changing input's 50% point to the
    output's last 50% crossing in its new direction within 10 ns. Every earlier state is held `hold`."""
    kit = kit_folder()
    netlist = EXTRACTED / f"{cell}.spice"
    assert netlist.is_file(), f"{netlist} missing; make extract writes it"
    mos, res, cap, temperature, vdd = CORNERS[corner]
    ramp = slew / 0.6
    edges = [START + k * (ramp + hold) for k in range(len(states) - 1)]
    stop = edges[-1] + ramp + HOLD
    changed = [k for k in range(3) if states[-1][k] != states[-2][k]]
    assert len(changed) == 1, f"the last step of {states} changes {len(changed)} inputs"
    function = sum_bit if output == "S" else carry_bit
    new_level = function(states[-1])
    assert new_level != function(states[-2]), f"{output} does not switch on the last step of {states}"

    models = kit / "libs.tech" / "ngspice" / "models"
    deck = [
        f"* {cell}: {output} after {states}",
        f".lib {models}/cornerMOSlv.lib {mos}",
        f".lib {models}/cornerRES.lib {res}",
        f".lib {models}/cornerCAP.lib {cap}",
        f".temp {temperature}",
        f".include {netlist}",
        f"vdd vdd 0 {vdd}",
    ]
    for k, pin in enumerate(PINS):
        points = [(0.0, states[0][k])]
        for step, edge in enumerate(edges):
            if states[step + 1][k] != states[step][k]:
                points += [(edge, states[step][k]), (edge + ramp, states[step + 1][k])]
        deck.append(f"v{pin.lower()} {pin.lower()} 0 pwl(" + " ".join(f"{t:.6g} {level * vdd:g}" for t, level in points) + ")")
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
    (folder / "run.sp").write_text("\n".join(deck) + "\n")
    shutil.copy(kit / "libs.tech" / "ngspice" / ".spiceinit", folder)
    with open(folder / ".spiceinit", "a") as init:
        init.write("set num_threads=1\n")
    result = run(["ngspice", "-b", "run.sp"], cwd=folder, env=dict(os.environ, PDK="ihp-sg13g2"))
    assert result.returncode == 0, result.stdout[-2000:]
    waves = read_raw(folder / "out.raw")
    time, volts = waves["time"], waves[f"v({output.lower()})"]
    found = crossings(time, volts, vdd / 2, bool(new_level), edges[-1], stop)
    assert found, f"{output} never crosses 50% after {states}"
    return found[-1] - (edges[-1] + ramp / 2)


# The xor8 slice's S fall in (A, B, CI) = (0, 0, 1) from its DC point and after CI rose from (0, 0, 0)

def test_xor8_fall_is_slower_after_a_transition_than_from_dc(tmp_path):
    delays = {}
    for held in (0, 1, 10):
        folder = tmp_path / f"held{held}"
        folder.mkdir()
        states = [(0, 0, 1), (0, 0, 0)] if held == 0 else [(0, 0, 0), (0, 0, 1), (0, 0, 0)]
        delays[held] = sequence_delay(folder, "ov_fa_xor8_1", states, "S", slew=0.0186e-9, hold=held * 1e-9)
    assert 0.3e-9 < delays[0] < 0.6e-9, delays
    assert delays[1] > 1.4 * delays[0], delays
    assert delays[10] == pytest.approx(delays[1], rel=0.05), delays


# The committed tables against the slowest ways into two arcs' starting states at tt, 0.0966 ns and
# 23.4 fF: each conditional table and each default arc must lie at or above every way within 5% or 2 ps.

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
ROWS = [(arc, way) for arc in ARCS for way in WAYS[arc]]

# tables that lie below a way now, as the pending row plan:liberty:history lists them
BELOW = {
    ("xnor8 A-CO fall B&!CI", "DC (1,1,0)"): (True, False),
    ("xnor8 A-CO fall B&!CI", "(1,1,1), CI falls"): (True, False),
    ("xnor8 A-CO fall B&!CI", "(0,1,1), A rises, CI falls"): (True, False),
    ("xor8 CI-S rise !A&!B", "(0,1,1), B falls, CI falls"): (True,),
    ("xor8 CI-S rise !A&!B", "(0,1,1), CI falls, B falls"): (True, False),
}


def table_cases():
    cases = []
    for row in ROWS:
        for conditional in (True, False):
            marks = []
            if conditional in BELOW.get(row, ()):
                marks = [pytest.mark.xfail(strict=True, reason="plan:liberty:history")]
            name = f"{row[0]}: {row[1]}-{'conditional' if conditional else 'default'}"
            cases.append(pytest.param(row, conditional, marks=marks, id=name))
    return cases


@pytest.fixture(scope="module")
def way_delays(tmp_path_factory):
    def simulate(row, folder):
        arc, way = row
        cell, output = ARCS[arc][:2]
        return sequence_delay(folder, cell, WAYS[arc][way], output)

    folders = [tmp_path_factory.mktemp("way") for _ in ROWS]
    with ThreadPoolExecutor(min(len(ROWS), len(os.sched_getaffinity(0)))) as pool:
        return dict(zip(ROWS, pool.map(simulate, ROWS, folders)))


def table_value(cell_name, output, related, when, edge, conditional):
    library = parse((REPO / "lib" / "ovadder_tt.lib").read_text())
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
    return values(table)[slews.index(SLEW_NS)][loads.index(LOAD_PF)] * 1e-9


@pytest.mark.parametrize("row, conditional", table_cases())
def test_table_covers_the_way(way_delays, row, conditional):
    arc, way = row
    cell, output, related, when, edge = ARCS[arc]
    table = table_value(cell, output, related, when, edge, conditional)
    delay = way_delays[row]
    assert table >= delay - max(2e-12, 0.05 * delay), f"table {table * 1e12:.1f} ps, after the way {delay * 1e12:.1f} ps"
