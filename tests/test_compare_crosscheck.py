# Hand cross-checks of the figures of ovchar compare at tt.
import math
import os
import re
import shutil
import struct
import tomllib
from collections import namedtuple
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
import pytest

from compare_reader import ReadError, read_csv, read_raw
from conftest import CASES, REPO, run

OVCHAR = REPO / "build" / "bin" / "ovchar"
EXTRACTED = REPO / "build" / "extracted"
BUILD_CSV = REPO / "build" / "results" / "compare_tt.csv"
BUILD_RUNS = REPO / "build" / "compare" / "tt"
WIDTHS = REPO / "build" / "results" / "widths.txt"
LIMITS = REPO / "signoff" / "ovadder.limits.toml"
BENCHES = REPO / "benches"
DESIGNS = CASES / "compare" / "crosscheck.designs"
LOAD_NETLIST = CASES / "compare" / "load_buffer.cir"
PASS_NETLIST = CASES / "compare" / "pass_gate.cir"

CORNER = "tt"
HOLD = 6e-9
RAMP = 40e-12
PINS = ["A", "B", "CI", "S", "CO", "VDD", "VSS"]
MOS_KINDS = {"sg13_lv_nmos": "n", "sg13_lv_pmos": "p"}

# tolerances
ENERGY_SHARE = 0.10
LEAK_FACTOR = 1.5
SETTLED_SHARE = 0.005

# CC still falls by about 8 mV/ns when it is read, so 10 mV is roughly 1 ns of that drift.
# The walk's history would have to move the level by more than that to count.
LEVEL_VOLTS = 0.010

Device = namedtuple("Device", "name drain gate source body model parameters")


class Mismatch(AssertionError):
    """A cross-check that ran and missed its tolerance."""


# numbers and tolerances
SCALES = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}
SPICE_NUMBER = re.compile(r"([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)([a-z]*)")


def spice_number(text):
    match = SPICE_NUMBER.fullmatch(text.strip().lower())
    if not match or match.group(2) not in SCALES:
        raise ValueError(f"{text!r} is no SPICE number")
    return float(match.group(1)) * SCALES[match.group(2)]


def within(measured, expected, share):
    if not (expected > 0 and math.isfinite(measured)):
        raise ValueError(f"no comparison of {measured} with {expected}")
    return abs(measured - expected) <= share * expected


def within_factor(measured, expected, factor):
    if not (measured > 0 and expected > 0 and math.isfinite(measured) and math.isfinite(expected)):
        raise ValueError(f"no ratio of {measured} and {expected}")
    return 1 / factor <= measured / expected <= factor


def within_volts(measured, expected, volts):
    if not (math.isfinite(measured) and math.isfinite(expected)):
        raise ValueError(f"no comparison of {measured} V with {expected} V")
    return abs(measured - expected) <= volts


def highest(points):
    """The (step, level) with the highest level, the first of equals."""
    if not points:
        raise ValueError("no levels to pick from")
    return max(points, key=lambda point: point[1])


# walk states, A B CI from the top bit down
def bit(state, pin):
    return (state >> (2 - pin)) & 1


def sum_bit(state):
    return bit(state, 0) ^ bit(state, 1) ^ bit(state, 2)


def carry_bit(state):
    return int(bit(state, 0) + bit(state, 1) + bit(state, 2) >= 2)


def label(state):
    return "".join(str(bit(state, pin)) for pin in range(3))


def parse_walk(text):
    states = [int(word) for word in text.split()]
    steps = list(zip(states, states[1:]))
    every_pair = {(a, b) for a in range(8) for b in range(8) if a != b}
    if len(steps) != len(every_pair) or set(steps) != every_pair:
        raise ValueError("the walk does not take every ordered pair of states exactly once")
    return states


def rising_edges(states, pin):
    return sum(1 for a, b in zip(states, states[1:]) if not bit(a, pin) and bit(b, pin))


def unsettled_steps(time, volts, states, target, vdd, share):
    """Steps whose node lies further than share x VDD from target(state) x VDD at the end of the hold."""
    late = []
    for step in range(1, len(states)):
        level = float(np.interp((step + 1) * HOLD, time, volts))
        if abs(level - target(states[step]) * vdd) > share * vdd:
            late.append((step, level))
    return late


def core_lows(time, volts, states, output, inverted):
    """(step, level) of the bare core node 6 ns after every step that should leave it low."""
    wanted = sum_bit if output == "s" else carry_bit
    return [(step, float(np.interp((step + 1) * HOLD, time, volts)))
            for step in range(1, len(states)) if not wanted(states[step]) ^ inverted]


# files
def vector(plot, name):
    if name not in plot:
        raise ValueError(f"no vector {name} in the raw file")
    return plot[name]


def figure(table, design, name):
    """A number of a table that compare_reader.read_csv gives."""
    text = table.get(design, {}).get(name)
    if text is None:
        raise ValueError(f"no figure {name} for {design}")
    value = float(text) if re.fullmatch(r"-?[0-9.]+(e[-+]?[0-9]+)?", text) else None
    if value is None or not math.isfinite(value):
        raise ValueError(f"{design} {name} is {text!r}, not a number")
    return value


def design_row(text, name):
    """The fields of one design of a designs file."""
    rows = [line.split() for line in text.splitlines() if line.split() and not line.startswith("#")]
    found = [fields for fields in rows if fields[0] == name]
    if len(found) != 1 or len(found[0]) != 7:
        raise ValueError(f"no single 7-field design {name}")
    return found[0]


def corner(path, name):
    with open(path, "rb") as file:
        tables = tomllib.load(file).get("corner", [])
    found = [table for table in tables if table.get("name") == name]
    if len(found) != 1:
        raise ValueError(f"{path}: no single corner {name}")
    table = found[0]
    if not all(key in table for key in ("process", "vdd", "temp")) or not table["vdd"] > 0:
        raise ValueError(f"{path}: corner {name} lacks a process, vdd or temp")
    return {"name": name, "process": table["process"], "vdd": float(table["vdd"]),
            "temp": float(table["temp"]), "res": table.get("res", "typ"), "cap": table.get("cap", "typ")}


# netlists
def logical_lines(text):
    """Netlist lines with + continuations joined, comments and blank lines dropped."""
    lines = []
    for line in text.splitlines():
        line = line.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise ValueError("a netlist starts with a continuation")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def subcircuit(text, name):
    """Ports and body lines of one .subckt."""
    ports, body, inside = None, [], False
    for line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1] == name:
            if ports is not None:
                raise ValueError(f"two subcircuits {name}")
            ports, inside = words[2:], True
        elif keyword == ".ends" and inside:
            inside = False
        elif inside:
            body.append(line)
    if ports is None or inside:
        raise ValueError(f"no whole subcircuit {name}")
    return ports, body


def capacitance(lines, name):
    found = [line.split() for line in lines if line.split()[0].lower() == name.lower()]
    if len(found) != 1 or len(found[0]) != 4:
        raise ValueError(f"no single two-terminal capacitor {name}")
    return spice_number(found[0][3])


def devices(text, name):
    ports, body = subcircuit(text, name)
    if ports != PINS:
        raise ValueError(f"{name} has the ports {ports}, not {PINS}")
    found = []
    for line in body:
        words = line.split()
        if words[0][0] in "Cc":
            continue
        if words[0][0] not in "Xx" or len(words) < 6 or words[5] not in MOS_KINDS:
            raise ValueError(f"{name}: not a kit MOSFET: {line!r}")
        found.append(Device(words[0], *words[1:6], tuple(words[6:])))
    if not found:
        raise ValueError(f"{name} has no MOSFET")
    return found


def switch_levels(devices, driven):
    """Level of every node (1, 0, or None when no conducting path reaches a driven node) for the
    driven nodes' levels. Refuses a conducting path between two different driven levels."""
    nodes = {node for device in devices for node in (device.drain, device.gate, device.source)}
    levels = dict(driven)
    for _ in range(len(nodes) + 1):
        parent = {node: node for node in nodes | driven.keys()}

        def root(node):
            while parent[node] != node:
                node = parent[node]
            return node

        for device in devices:
            gate = levels.get(device.gate)
            if gate is not None and gate == (MOS_KINDS[device.model] == "n"):
                parent[root(device.drain)] = root(device.source)
        reached = {}
        for node, level in driven.items():
            if reached.setdefault(root(node), level) != level:
                raise ValueError(f"{node} conducts to a node held at the other level")
        settled = {node: reached.get(root(node)) for node in nodes}
        settled.update(driven)
        if settled == levels:
            return levels
        levels = settled
    raise ValueError("the node levels do not settle")


def blocking(devices, levels):
    """(device, terminal at 1) of every device that is off with its channel ends at opposite levels.
    Devices in a stack of off devices see part of VDD only and are left out."""
    found = []
    for device in devices:
        gate = levels.get(device.gate)
        if gate is None:
            raise ValueError(f"{device.name} has a floating gate")
        drain, source = levels.get(device.drain), levels.get(device.source)
        off = gate == (MOS_KINDS[device.model] == "p")
        if off and drain is not None and source is not None and drain != source:
            found.append((device, "drain" if drain else "source"))
    return found


# ngspice
def spiceinit(kit):
    models = sorted((kit / "libs.tech" / "ngspice" / "osdi").glob("*.osdi"))
    if not models:
        raise ValueError(f"no compiled models in {kit}")
    return "".join(f"osdi '{model}'\n" for model in models) + "set num_threads=1\nset ng_nomodcheck\n"


def model_lines(kit, settings):
    folder = kit / "libs.tech" / "ngspice" / "models"
    return (f".lib {folder}/cornerMOSlv.lib mos_{settings['process']}\n"
            f".lib {folder}/cornerRES.lib res_{settings['res']}\n"
            f".lib {folder}/cornerCAP.lib cap_{settings['cap']}\n")


def simulate(folder, deck, kit):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit(kit))
    (folder / "run.sp").write_text(deck)
    result = run(["ngspice", "-b", "run.sp", "-o", "run.log"], cwd=folder, env=dict(os.environ, PDK="ihp-sg13g2"))
    log = (folder / "run.log").read_text() if (folder / "run.log").is_file() else ""
    errors = [line.strip() for line in (result.stdout + result.stderr + log).splitlines()
              if line.strip().lower().startswith("error")]
    if result.returncode != 0 or errors:
        raise ValueError(f"ngspice in {folder} exited with {result.returncode}: {errors[:3]}")
    return read_raw(folder / "out.raw")


PLACEHOLDER = re.compile(r"@([A-Z_]+)@")


def fill(template, values):
    keys = set(PLACEHOLDER.findall(template))
    if keys != set(values):
        raise ValueError(f"template keys {sorted(keys)} are not the values given {sorted(values)}")
    return PLACEHOLDER.sub(lambda match: values[match.group(1)], template)


def walk_settings(deck):
    """Solver settings of a walk deck written by ovchar compare."""
    options = [re.fullmatch(r"\.options reltol=(\S+) trtol=(\S+)", line) for line in logical_lines(deck)]
    trans = [re.fullmatch(r"tran 1p \S+ 0 (\S+)", line) for line in logical_lines(deck)]
    options, trans = [match for match in options if match], [match for match in trans if match]
    if len(options) != 1 or len(trans) != 1:
        raise ValueError("the walk deck has no single .options and tran line")
    return {"RELTOL": options[0].group(1), "TRTOL": options[0].group(2), "MAX_STEP": trans[0].group(1)}


def nanoseconds(seconds):
    return f"{seconds * 1e9:.6g}n"


# runs
def compare_designs(folder, kit, designs=DESIGNS):
    """ovchar compare at tt on a designs file; its figures and its run folders."""
    out = folder / "out"
    out.mkdir(parents=True)
    kit_lef = kit / "libs.ref" / "sg13g2_stdcell" / "lef" / "sg13g2_stdcell.lef"
    command = [str(OVCHAR), "compare", "--limits", str(LIMITS), "--corners", CORNER, "--designs", str(designs),
               "--extracted", str(EXTRACTED), "--lef", str(REPO / "build" / "lef"), "--kit-lef", str(kit_lef),
               "--widths", str(WIDTHS), "--benches", str(BENCHES), "--work", str(folder / "work"),
               "--out", str(out), "--jobs", "2"]
    result = run(command, cwd=REPO)
    if result.returncode != 0:
        raise ValueError(f"ovchar compare exited with {result.returncode}: {result.stderr.strip()}")
    return read_csv(out / f"compare_{CORNER}.csv"), folder / "work" / CORNER


def leakage_deck(singles, kit, settings):
    """Every (device, terminal at 1) alone: that terminal and a PMOS body on its own VDD source,
    the other terminal and an NMOS body at 0, the gate at its source's level."""
    vdd = f"{settings['vdd']:g}"
    lines = [f"* single devices off at VDD {vdd}, {settings['name']}", model_lines(kit, settings).strip(),
             f".temp {settings['temp']:g}", f"vdd vdd 0 {vdd}"]
    for number, (device, high) in enumerate(singles):
        node = f"high{number}"
        drain, source = (node, "0") if high == "drain" else ("0", node)
        gate, body = ("0", "0") if MOS_KINDS[device.model] == "n" else ("vdd", node)
        lines.append(f"vhigh{number} {node} 0 {vdd}")
        lines.append(f"x{number} {drain} {gate} {source} {body} {device.model} {' '.join(device.parameters)}")
    saves = " ".join(f"i(vhigh{number})" for number in range(len(singles)))
    return "\n".join(lines + [".control", f"save {saves}", "op", "write out.raw", ".endc", ".end"]) + "\n"


def mirror_leakage(folder, kit, settings, cell="ov_fa_mirror_1"):
    """Per state, the blocking devices of the slice and VDD x the sum of their single-device
    off currents."""
    parts = devices((EXTRACTED / f"{cell}.spice").read_text(), cell)
    per_state = {}
    for state in range(8):
        driven = {"VDD": 1, "VSS": 0, "A": bit(state, 0), "B": bit(state, 1), "CI": bit(state, 2)}
        levels = switch_levels(parts, driven)
        if (levels.get("S"), levels.get("CO")) != (sum_bit(state), carry_bit(state)):
            raise ValueError(f"{cell} at {label(state)} gives S {levels.get('S')} CO {levels.get('CO')}")
        per_state[state] = blocking(parts, levels)
        if not per_state[state]:
            raise ValueError(f"{cell} at {label(state)} has no blocking device")

    singles = sorted({(device, high) for found in per_state.values() for device, high in found})
    plot = simulate(folder, leakage_deck(singles, kit, settings), kit)
    currents = {}
    for number, single in enumerate(singles):
        current = -float(vector(plot, f"i(vhigh{number})")[0])
        if not current > 0:
            raise ValueError(f"{single[0].name} draws {current} A off")
        currents[single] = current
    hand = {state: settings["vdd"] * sum(currents[single] for single in found) for state, found in per_state.items()}
    return hand, per_state


def operating_powers(plot, vdd):
    """VDD and VDDI power of each state of an operating point file of ovchar compare."""
    supply = {state: -vdd * float(vector(plot, f"i(vdd_{state})")[0]) for state in range(8)}
    inputs = {state: -vdd * float(vector(plot, f"i(vddi_{state})")[0]) for state in range(8)}
    return supply, inputs


def single_step(folder, kit, settings, states, design="ov_fa_xnor8_1"):
    """The walk step that sets the design's highest CO core low, run alone from the predecessor's
    operating point: the step, the walk's level and the single-step level."""
    row = design_row((BENCHES / "compare.designs").read_text(), design)
    if row[2] != "extracted" or row[5] == "-":
        raise ValueError(f"{design} is no extracted design with a CO core node")
    node, inverted = row[5].lstrip("!"), int(row[5].startswith("!"))
    walk_run = BUILD_RUNS / design / "walk"
    walk = read_raw(walk_run / "out.raw")
    volts = vector(walk, f"v(xdut.{node})")
    step, level = highest(core_lows(vector(walk, "time"), volts, states, "co", inverted))
    before, after = states[step - 1], states[step]

    vdd = settings["vdd"]
    sources = {}
    for pin, key in enumerate(("PWL_A", "PWL_B", "PWL_CI")):
        old, new = bit(before, pin) * vdd, bit(after, pin) * vdd
        sources[key] = f"\n+ 0 {old:g} {nanoseconds(HOLD)} {old:g} {nanoseconds(HOLD + RAMP)} {new:g}"
    values = {
        "TITLE": f"{design} single step {label(before)} -> {label(after)} from its operating point, {CORNER}",
        "WALK": f"\n* {label(before)} {label(after)}",
        "MODELS": model_lines(kit, settings),
        "TEMP": f"{settings['temp']:g}",
        "INCLUDES": "".join(f".include {EXTRACTED / name}.spice\n" for name in ("sg13g2_buf_1", design)),
        "VDD": f"{vdd:g}",
        "CELL": row[1],
        "SAVE": f"v(a) v(b) v(ci) v(xdut.{node})",
        "STOP": nanoseconds(2 * HOLD),
        **sources,
        **walk_settings((walk_run / "run.sp").read_text()),
    }
    plot = simulate(folder, fill((BENCHES / "compare.sp.in").read_text(), values), kit)
    time = vector(plot, "time")
    if time[-1] < 2 * HOLD * (1 - 1e-9):
        raise ValueError(f"the single step stops at {time[-1]} s")

    # pass-transistor inputs load the buffers, so a pin sits some tens of mV off its rail
    for pin, name in enumerate(("a", "b", "ci")):
        if abs(float(np.interp(2 * HOLD, time, vector(plot, f"v({name})"))) - bit(after, pin) * vdd) > 0.1 * vdd:
            raise ValueError(f"pin {name} never reaches {label(after)}")
    alone = float(np.interp(2 * HOLD, time, vector(plot, f"v(xdut.{node})")))
    return step, level, alone


# fixtures
@pytest.fixture(scope="session")
def kit():
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT is not set"
    kit = Path(root) / "ihp-sg13g2"
    assert (kit / "libs.tech" / "ngspice" / "models" / "cornerMOSlv.lib").is_file(), f"no ihp-sg13g2 models in {root}"
    assert shutil.which("ngspice"), "ngspice not found on PATH"
    return kit


@pytest.fixture(scope="session")
def tt():
    return corner(LIMITS, CORNER)


@pytest.fixture(scope="session")
def walk_states():
    assert OVCHAR.is_file(), f"{OVCHAR} missing, build it with make ovchar"
    result = run([str(OVCHAR), "walk"])
    assert result.returncode == 0 and result.stderr == "", result.stderr
    return parse_walk(result.stdout)


@pytest.fixture(scope="session")
def bench_load():
    """The capacitor that the walk deck hangs on S."""
    return capacitance(logical_lines((BENCHES / "compare.sp.in").read_text()), "cs")


@pytest.fixture(scope="session")
def launched(kit, tt, walk_states, tmp_path_factory):
    """The three simulation jobs, started together: at most four ngspice runs at once."""
    with ThreadPoolExecutor(3) as pool:
        yield {
            "compare": pool.submit(compare_designs, tmp_path_factory.mktemp("compare"), kit),
            "mirror": pool.submit(mirror_leakage, tmp_path_factory.mktemp("mirror"), kit, tt),
            "step": pool.submit(single_step, tmp_path_factory.mktemp("step"), kit, tt, walk_states),
        }


# tolerances and picks
@pytest.mark.parametrize("measured, inside", [(110.0 * (1 - 1e-6), True), (110.0 * (1 + 1e-6), False),
                                              (90.0 * (1 + 1e-6), True), (90.0 * (1 - 1e-6), False)])
def test_within_at_its_limit(measured, inside):
    assert within(measured, 100.0, 0.10) is inside


@pytest.mark.parametrize("measured, expected", [(0.0, 0.0), (1.0, 0.0), (math.nan, 1.0), (1.0, -1.0)])
def test_within_refuses_a_zero_or_unknown_figure(measured, expected):
    with pytest.raises(ValueError):
        within(measured, expected, 0.10)


@pytest.mark.parametrize("ratio, inside", [(1.5 * (1 - 1e-6), True), (1.5 * (1 + 1e-6), False),
                                           (1 / 1.5 * (1 + 1e-6), True), (1 / 1.5 * (1 - 1e-6), False)])
def test_within_factor_at_its_limit(ratio, inside):
    assert within_factor(ratio * 2e-10, 2e-10, 1.5) is inside


@pytest.mark.parametrize("measured, expected", [(0.0, 1e-10), (1e-10, 0.0), (-1e-10, 1e-10)])
def test_within_factor_refuses_a_zero(measured, expected):
    with pytest.raises(ValueError):
        within_factor(measured, expected, 1.5)


@pytest.mark.parametrize("points, wanted", [([(28, 0.45), (32, 0.47)], (32, 0.47)),
                                            ([(28, 0.47), (32, 0.45)], (28, 0.47)),
                                            ([(28, 0.47), (32, 0.47)], (28, 0.47))])
def test_highest_takes_the_highest_in_either_order(points, wanted):
    assert highest(points) == wanted


def test_highest_refuses_no_levels():
    with pytest.raises(ValueError):
        highest([])


@pytest.mark.parametrize("offset, inside", [(LEVEL_VOLTS * (1 - 1e-6), True), (LEVEL_VOLTS * (1 + 1e-6), False),
                                            (-LEVEL_VOLTS * (1 - 1e-6), True), (-LEVEL_VOLTS * (1 + 1e-6), False)])
def test_within_volts_at_its_limit(offset, inside):
    assert within_volts(0.4659 + offset, 0.4659, LEVEL_VOLTS) is inside


def test_within_volts_refuses_an_unknown_level():
    with pytest.raises(ValueError):
        within_volts(math.nan, 0.4659, LEVEL_VOLTS)


# walk
def test_walk_has_sixteen_rising_edges_of_each_input(walk_states):
    assert len(walk_states) == 57
    assert [rising_edges(walk_states, pin) for pin in range(3)] == [16, 16, 16]


@pytest.mark.parametrize("text", ["0 1 0", "0 1 x", "", "0 1 0 2 0 3 0 4 0 5 0 6 0 7 0 1"])
def test_garbled_walk_is_refused(text):
    with pytest.raises(ValueError):
        parse_walk(text)


def test_unsettled_steps_finds_a_node_just_past_its_share():
    states = [0, 4, 0]
    time = np.array([0.0, 6e-9, 12e-9, 18e-9])
    share = SETTLED_SHARE * 1.2
    settled = np.array([0.0, 0.0, 1.2 - share * (1 - 1e-6), share * (1 - 1e-6)])
    late = np.array([0.0, 0.0, 1.2 - share * (1 + 1e-6), share * (1 - 1e-6)])
    assert unsettled_steps(time, settled, states, lambda state: bit(state, 0), 1.2, SETTLED_SHARE) == []
    assert [step for step, _ in unsettled_steps(time, late, states, lambda state: bit(state, 0), 1.2,
                                                SETTLED_SHARE)] == [1]


def test_core_lows_take_the_steps_that_leave_the_node_low():
    states = [0, 6, 2, 3]
    time = np.arange(5) * HOLD
    volts = np.array([0.0, 0.0, 0.9, 0.3, 1.1])
    assert core_lows(time, volts, states, "co", 0) == [(2, 0.3)]
    assert core_lows(time, volts, states, "co", 1) == [(1, 0.9), (3, 1.1)]


# reading files
def make_raw(names, rows, flags="real", points=None, tail=b""):
    header = ["Title: * case", "Date: today", "Plotname: Transient Analysis", f"Flags: {flags}",
              f"No. Variables: {len(names)}", f"No. Points: {len(rows) if points is None else points}", "Variables:"]
    header += [f"\t{number}\t{name}\tvoltage" for number, name in enumerate(names)]
    body = b"".join(struct.pack(f"<{len(row)}d", *row) for row in rows)
    return ("\n".join(header) + "\nBinary:\n").encode() + body + tail


def test_raw_file_is_read(tmp_path):
    path = tmp_path / "out.raw"
    path.write_bytes(make_raw(["time", "v(S)"], [(0.0, 0.1), (1e-9, 0.2)]))
    plot = read_raw(path)
    assert list(plot) == ["time", "v(s)"] and plot["v(s)"].tolist() == [0.1, 0.2]


@pytest.mark.parametrize("content", [
    make_raw(["time", "v(s)"], [(0.0, 0.1), (1e-9, 0.2)], tail=b"\0"),
    make_raw(["time", "v(s)"], [(0.0, 0.1), (1e-9, 0.2)], points=3),
    make_raw(["time", "v(s)"], [(0.0, 0.1), (1e-9, 0.2)], flags="complex"),
    make_raw(["time", "v(s)"], [(0.0, 0.1), (0.0, 0.2)]),
    make_raw(["time", "v(s)"], [(0.0, 0.1), (1e-9, math.inf)]),
    make_raw(["time", "v(s)"], [(0.0, 0.1), (1e-9, 0.2)]).replace(b"Binary:", b"Values:"),
    b"",
])
def test_garbled_raw_file_is_refused(tmp_path, content):
    path = tmp_path / "out.raw"
    path.write_bytes(content)
    with pytest.raises(ValueError):
        read_raw(path)


def test_missing_raw_file_and_vector_are_refused(tmp_path):
    with pytest.raises(FileNotFoundError):
        read_raw(tmp_path / "absent.raw")
    with pytest.raises(ValueError):
        vector({"time": np.zeros(2)}, "v(s)")


FIGURES = "# compare_tt.csv\ndesign,figure,value\nx,energy_max_fj,12.5\nx,core_s_low_max_v,n/a\n"


def test_figures_are_read(tmp_path):
    path = tmp_path / "compare_tt.csv"
    path.write_text(FIGURES)
    assert figure(read_csv(path), "x", "energy_max_fj") == 12.5


@pytest.mark.parametrize("design, name", [("x", "core_s_low_max_v"), ("x", "energy_mean_fj"), ("y", "energy_max_fj")])
def test_missing_or_worded_figure_is_refused(tmp_path, design, name):
    path = tmp_path / "compare_tt.csv"
    path.write_text(FIGURES)
    with pytest.raises(ValueError):
        figure(read_csv(path), design, name)


@pytest.mark.parametrize("text", [FIGURES + "x,energy_max_fj,13\n", FIGURES + "x,static\n",
                                  FIGURES.replace("design,figure,value\n", ""), "# nothing\n"])
def test_garbled_figures_are_refused(tmp_path, text):
    path = tmp_path / "compare_tt.csv"
    path.write_text(text)
    with pytest.raises(ReadError):
        read_csv(path)


@pytest.mark.parametrize("text", ["2p", "1.5e-13", "86.39999f", "0.13u"])
def test_spice_numbers_are_read(text):
    assert spice_number(text) > 0


@pytest.mark.parametrize("text", ["2pf", "x", "", "1..2p", "4 f"])
def test_garbled_spice_number_is_refused(text):
    with pytest.raises(ValueError):
        spice_number(text)


def test_case_capacitors_are_read(bench_load):
    assert capacitance(subcircuit(LOAD_NETLIST.read_text(), "load_buffer")[1], "cload") == pytest.approx(2e-12)
    assert capacitance(subcircuit(PASS_NETLIST.read_text(), "pass_gate")[1], "cnode") == pytest.approx(300e-15)
    assert bench_load == pytest.approx(4e-15)


@pytest.mark.parametrize("line", ["cload S VSS", "cload S VSS 2pf", "cload S VSS 2p\ncload S VSS 1p", ""])
def test_garbled_capacitor_is_refused(line):
    text = f".subckt load_buffer A B CI S CO VDD VSS\n{line}\nxn1 an A VSS VSS sg13_lv_nmos w=1u l=0.13u\n.ends\n"
    with pytest.raises(ValueError):
        capacitance(subcircuit(text, "load_buffer")[1], "cload")


@pytest.mark.parametrize("text", ["", ".subckt other A\n.ends\n", ".subckt load_buffer A\nc1 A 0 1p\n",
                                  ".subckt load_buffer A\n.ends\n.subckt load_buffer A\n.ends\n"])
def test_missing_subcircuit_is_refused(text):
    with pytest.raises(ValueError):
        subcircuit(text, "load_buffer")


def test_corner_is_read():
    settings = corner(LIMITS, CORNER)
    assert settings["process"] == "tt" and settings["vdd"] > 0 and settings["res"] == "typ"


@pytest.mark.parametrize("text", ['[[corner]]\nname = "ss"\nprocess = "ss"\nvdd = 1.08\ntemp = 125\n',
                                  '[[corner]]\nname = "tt"\nprocess = "tt"\ntemp = 25\n',
                                  '[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 0\ntemp = 25\n',
                                  '[[corner]\nname = "tt"\n'])
def test_missing_or_garbled_corner_is_refused(tmp_path, text):
    path = tmp_path / "limits.toml"
    path.write_text(text)
    with pytest.raises((ValueError, tomllib.TOMLDecodeError)):
        corner(path, "tt")


def test_design_row_is_found_once():
    assert design_row((BENCHES / "compare.designs").read_text(), "ov_fa_xnor8_1")[4:6] == ["sc", "cc"]
    with pytest.raises(ValueError):
        design_row("a b c\n", "a")
    with pytest.raises(ValueError):
        design_row("a b c d e f g\na b c d e f g\n", "a")


def test_template_fill_refuses_unknown_or_missing_keys():
    assert fill("x @A@ y", {"A": "1"}) == "x 1 y"
    with pytest.raises(ValueError):
        fill("x @A@ @B@", {"A": "1"})
    with pytest.raises(ValueError):
        fill("x @A@", {"A": "1", "B": "2"})


def test_walk_settings_need_the_options_and_tran_lines():
    deck = ".options reltol=0.0001 trtol=0.1\n.control\ntran 1p 342n 0 100p\n.endc\n"
    assert walk_settings(deck) == {"RELTOL": "0.0001", "TRTOL": "0.1", "MAX_STEP": "100p"}
    with pytest.raises(ValueError):
        walk_settings(deck.replace("trtol", "abstol"))
    with pytest.raises(ValueError):
        walk_settings(deck.replace("tran 1p 342n 0 100p", "tran 1p 342n"))


# switch levels
def mos(name, drain, gate, source, kind):
    return Device(name, drain, gate, source, "VSS" if kind == "n" else "VDD", f"sg13_lv_{kind}mos", ("w=1u", "l=0.13u"))


NAND = [mos("p1", "y", "a", "VDD", "p"), mos("p2", "y", "b", "VDD", "p"),
        mos("n1", "y", "a", "mid", "n"), mos("n2", "mid", "b", "VSS", "n")]


@pytest.mark.parametrize("a, b, wanted", [(0, 0, set()), (1, 0, {("n2", "drain")}), (0, 1, {("n1", "drain")}),
                                          (1, 1, {("p1", "source"), ("p2", "source")})])
def test_blocking_devices_leave_out_stacks(a, b, wanted):
    levels = switch_levels(NAND, {"VDD": 1, "VSS": 0, "a": a, "b": b})
    assert levels["y"] == 1 - (a & b)
    assert {(device.name, high) for device, high in blocking(NAND, levels)} == wanted


def test_switch_levels_follow_a_chain_of_gates():
    chain = [mos("p1", "x", "a", "VDD", "p"), mos("n1", "x", "a", "VSS", "n"),
             mos("p2", "y", "x", "VDD", "p"), mos("n2", "y", "x", "VSS", "n")]
    levels = switch_levels(chain, {"VDD": 1, "VSS": 0, "a": 1})
    assert (levels["x"], levels["y"]) == (0, 1)


def test_switch_levels_refuse_a_short_and_a_floating_gate():
    short = [mos("p1", "y", "a", "VDD", "p"), mos("n1", "y", "b", "VSS", "n")]
    with pytest.raises(ValueError):
        switch_levels(short, {"VDD": 1, "VSS": 0, "a": 0, "b": 1})
    floating = [mos("n1", "y", "g", "VSS", "n"), mos("p1", "y", "a", "VDD", "p")]
    levels = switch_levels(floating, {"VDD": 1, "VSS": 0, "a": 0})
    with pytest.raises(ValueError):
        blocking(floating, levels)


@pytest.mark.parametrize("edit", [lambda text: text.replace("sg13_lv_nmos", "sg13_hv_nmos", 1),
                                  lambda text: text.replace(".subckt ov_fa_mirror_1 A B CI S CO VDD VSS",
                                                            ".subckt ov_fa_mirror_1 A B CI CO S VDD VSS"),
                                  lambda text: text.replace(".ends", "*")])
def test_garbled_slice_netlist_is_refused(edit):
    with pytest.raises(ValueError):
        devices(edit((EXTRACTED / "ov_fa_mirror_1.spice").read_text()), "ov_fa_mirror_1")


# runs that must fail
def test_ngspice_error_fails_the_run(kit, tmp_path):
    with pytest.raises(ValueError):
        simulate(tmp_path, "* broken\nx1 a 0 nosuch\nv1 a 0 1\n.control\nop\nwrite out.raw\n.endc\n.end\n", kit)


def test_ovchar_compare_error_fails_the_run(kit, tmp_path):
    designs = tmp_path / "broken.designs"
    designs.write_text("absent absent tests/cases/compare/absent.cir - - - -\n")
    with pytest.raises(ValueError):
        compare_designs(tmp_path / "run", kit, designs)


# 1: a large load charged from VDD
def test_load_energy_matches_cv2(launched, tt, walk_states, bench_load):
    figures, work = launched["compare"].result()
    vdd = tt["vdd"]
    load = capacitance(subcircuit(LOAD_NETLIST.read_text(), "load_buffer")[1], "cload") + bench_load
    hand = load * vdd**2

    walk = read_raw(work / "load_buffer" / "walk" / "out.raw")
    late = unsettled_steps(vector(walk, "time"), vector(walk, "v(s)"), walk_states,
                           lambda state: bit(state, 0), vdd, SETTLED_SHARE)
    assert not late, f"S has not settled at the end of steps {late}"

    # the load is charged once for every rising A, and the rest of the walk adds to the error
    largest = figure(figures, "load_buffer", "energy_max_fj") * 1e-15
    per_edge = figure(figures, "load_buffer", "energy_mean_fj") * 1e-15 * (len(walk_states) - 1) \
        / rising_edges(walk_states, 0)
    for name, measured in (("energy_max_fj", largest), ("energy_mean_fj per rising A", per_edge)):
        assert within(measured, hand, ENERGY_SHARE), \
            f"{name} {measured * 1e15:.1f} fJ against C VDD^2 {hand * 1e15:.1f} fJ"


# 2: a node charged through a transmission gate from VDDI
def test_pass_gate_vddi_energy_matches_c_vnode_vdd(launched, tt, walk_states, bench_load):
    figures, work = launched["compare"].result()
    vdd = tt["vdd"]
    node = capacitance(subcircuit(PASS_NETLIST.read_text(), "pass_gate")[1], "cnode") + bench_load

    # a transmission gate passes the full swing once the node has settled
    walk = read_raw(work / "pass_gate" / "walk" / "out.raw")
    late = unsettled_steps(vector(walk, "time"), vector(walk, "v(s)"), walk_states,
                           lambda state: bit(state, 0), vdd, SETTLED_SHARE)
    assert not late, f"the node has not reached its full swing at the end of steps {late}"
    hand = node * vdd * vdd

    measured = figure(figures, "pass_gate", "energy_vddi_max_fj") * 1e-15
    assert within(measured, hand, ENERGY_SHARE), \
        f"energy_vddi_max_fj {measured * 1e15:.1f} fJ against C V_node VDD {hand * 1e15:.1f} fJ"


# 3: mirror slice static power against the off currents of its blocking devices
@pytest.fixture(scope="session")
def mirror_static(launched, tt):
    hand, per_state = launched["mirror"].result()
    supply, inputs = operating_powers(read_raw(BUILD_RUNS / "ov_fa_mirror_1" / "op" / "out.raw"), tt["vdd"])
    return hand, per_state, supply, inputs


def test_mirror_operating_points_match_the_csv(mirror_static):
    _, per_state, supply, inputs = mirror_static
    table = read_csv(BUILD_CSV)
    supply_mean = (figure(table, "ov_fa_mirror_1", "static_mean_uw")
                   - figure(table, "ov_fa_mirror_1", "static_vddi_mean_uw")) * 1e-6
    assert np.mean(list(supply.values())) == pytest.approx(supply_mean, rel=1e-4)
    assert np.mean(list(inputs.values())) == pytest.approx(
        figure(table, "ov_fa_mirror_1", "static_vddi_mean_uw") * 1e-6, rel=1e-4)
    assert all(len(found) >= 4 for found in per_state.values())


@pytest.mark.xfail(strict=True, raises=Mismatch, reason=(
    "the off currents of the blocking devices sum to 156-201 pW a state, the VDD power of the "
    "operating points is 231-387 pW; the ratio runs from 1.27 (111) to 2.44 (000) and passes 1.5 "
    "at 000, 001, 010, 011 and 100, because gate tunnelling of the conducting devices also draws "
    "from VDD and the off-device sum leaves it out"))
def test_mirror_static_power_within_factor_of_off_currents(mirror_static):
    hand, _, supply, _ = mirror_static
    missed = [f"{label(state)}: {hand[state] * 1e12:.0f} pW by hand, {supply[state] * 1e12:.0f} pW "
              f"operating point ({supply[state] / hand[state]:.2f}x)"
              for state in range(8) if not within_factor(supply[state], hand[state], LEAK_FACTOR)]
    if missed:
        raise Mismatch("VDD static power off by more than 1.5x: " + "; ".join(missed))


# 4: xnor8 carry core low against one step from its predecessor's operating point
def test_xnor8_carry_low_matches_a_single_step(launched):
    step, level, alone = launched["step"].result()
    reported = figure(read_csv(BUILD_CSV), "ov_fa_xnor8_1", "core_co_low_max_v")

    # the CSV keeps 6 digits
    assert level == pytest.approx(reported, rel=1e-5), f"the walk's step {step} gives {level} V"
    assert within_volts(alone, reported, LEVEL_VOLTS), \
        f"step {step} alone leaves CC at {alone:.4f} V, the walk at {reported:.4f} V"
