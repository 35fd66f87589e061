"""The 8T library cells on their schematics. Every device that a cell adds to its published core is
needed: the truth bench passes with it and fails without it, at tt and at ss. And every bare core
node settles at least 0.1 x VDD on the right side of the switching point of the inverter that
restores it, at the bench's sampling instants."""
import os
import re
import shutil
from concurrent.futures import ThreadPoolExecutor

import pytest

from conftest import REPO, run
from test_truth_bench import OVCHAR, TEMPLATE, kit, ovchar  # noqa: F401 (fixtures)

CELLS = ("ov_fa_xor8_1", "ov_fa_xnor8_1")
CORNERS = {"tt": ("mos_tt", 25, 1.2), "ss": ("mos_ss", 125, 1.08)}
ADDED_ROW = re.compile(r"\*\s+(M[NP]\d+)\s+\S+\s+added:")
DEVICE_LINE = re.compile(r"X?(M[NP]\d+) ")
FIGURE = re.compile(r"^failed_steps = ([0-9.]+)$", re.M)
MISSED = re.compile(r"^step \d+: [01]{3} -> [01]{3}, .* missed$", re.M)
STEP = re.compile(r"^step (\d+): ([01]{3}) -> ([01]{3}), ", re.M)
PROBE = re.compile(r"^node (\w+) (\d+) (-?[0-9.]+(?:[eE][-+]?[0-9]+)?)$", re.M)
SWITCHING = re.compile(r"^switching = (-?[0-9.]+(?:[eE][-+]?[0-9]+)?)$", re.M)

# bare core nodes, the level each must take in a state (A, B, CI), and the inverter that restores it
CORE_NODES = {
    "ov_fa_xor8_1": {
        "h": (lambda a, b, c: a ^ b, ("MN4", "MP6")),
        "sc": (lambda a, b, c: a ^ b ^ c, ("MN6", "MP8")),
        "cc": (lambda a, b, c: (a & b) | (c & (a ^ b)), ("MN7", "MP9")),
    },
    "ov_fa_xnor8_1": {
        "sc": (lambda a, b, c: a ^ b ^ c, ("MN6", "MP5")),
        "cc": (lambda a, b, c: (a & b) | (c & (a ^ b)), ("MN7", "MP6")),
    },
}
MARGIN = 0.1
BENCH_FIGURES = {"sc": ("core_s_low_max", "core_s_high_min"), "cc": ("core_co_low_max", "core_co_high_min")}
BENCH_FIGURE = re.compile(r"^(core_\w+) = (-?[0-9.]+(?:[eE][-+]?[0-9]+)?)$", re.M)


def added_devices(cdl_text):
    """Devices that the CDL's device table marks as added."""
    return [match.group(1) for match in ADDED_ROW.finditer(cdl_text)]


def schematic(cdl_text, cell, without=None):
    """The CDL's subcircuit as ngspice reads it, with one device left out. The kit's MOSFETs are
    subcircuits, so each M line becomes an X line. A bench subcircuit, already of X lines, passes
    through unchanged, and a device is named without its X."""
    body = cdl_text[cdl_text.index(".SUBCKT"):cdl_text.index(".ENDS")].splitlines()
    lines = [f".subckt {cell} A B CI S CO VDD VSS"]
    found = without is None
    for line in body[1:]:
        match = DEVICE_LINE.match(line)
        if not match:
            continue
        if match.group(1) == without:
            found = True
            continue
        lines.append(line if line.startswith("X") else "X" + line)
    assert found, f"{without} is not a device of the CDL"
    return "\n".join(lines + [f".ends {cell}"]) + "\n"


def cases():
    out = []
    for cell in CELLS:
        text = (REPO / "cdl" / f"{cell}.cdl").read_text()
        for without in [None] + added_devices(text):
            for corner in CORNERS:
                out.append((cell, without, corner))
    return out


def truth_run(kit, folder, name, netlist, corner, probes=None):
    """ngspice result of the truth bench on the subcircuit NAME of a netlist, in its own folder, with
    a level line for each probed node at every step."""
    (folder / "cell.cir").write_text(netlist)
    result = run([str(OVCHAR), "truth", "--cell", name, "--core-s", "sc", "--core-co", "cc",
                  "--template", str(TEMPLATE), "--netlist", str(folder / "cell.cir"),
                  "--out", str(folder / "deck.sp")])
    assert result.returncode == 0, result.stderr

    shutil.copy(kit / "libs.tech" / "ngspice" / ".spiceinit", folder)
    with open(folder / ".spiceinit", "a") as init:
        init.write("set num_threads=1\n")
    library, temperature, vdd = CORNERS[corner]
    header = [
        f"* truth bench of {name} at {corner}",
        f".lib {kit}/libs.tech/ngspice/models/cornerMOSlv.lib {library}",
        f".temp {temperature}",
        f".param vdd={vdd}",
        f".include {kit}/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice",
    ]
    deck = (folder / "deck.sp").read_text()
    if probes:
        deck = with_probes(deck, probes)
    (folder / "run.sp").write_text("\n".join(header + deck.splitlines()[1:]) + "\n")
    environment = dict(os.environ, PDK="ihp-sg13g2")
    return run(["ngspice", "-b", "run.sp"], cwd=folder, env=environment)


@pytest.fixture(scope="module")
def truth_runs(ovchar, kit, tmp_path_factory):
    def simulate(case, folder):
        cell, without, corner = case
        name = f"{cell}_without_{without}" if without else cell
        text = (REPO / "cdl" / f"{cell}.cdl").read_text()
        probes = CORE_NODES[cell] if without is None else None
        return truth_run(kit, folder, name, schematic(text, name, without), corner, probes)

    # folders first: tmp_path_factory is not safe across threads
    all_cases = cases()
    folders = [tmp_path_factory.mktemp("_".join(str(part) for part in case)) for case in all_cases]
    with ThreadPoolExecutor(min(len(all_cases), len(os.sched_getaffinity(0)))) as pool:
        return dict(zip(all_cases, pool.map(simulate, all_cases, folders)))


def with_probes(deck, nodes):
    """The deck with a line per step and node that gives the node's level at the sampling instant."""
    vectors = " ".join(f"v(xdut.{node})" for node in nodes)
    assert deck.count("v(vdd)\n") == 1 and deck.count("  let k = k + 1\n") == 1, "deck not as expected"
    deck = deck.replace("v(vdd)\n", f"v(vdd) {vectors}\n")
    lines = "".join(f'  let level_{node} = v(xdut.{node})[i]\n  echo "node {node} $&n $&level_{node}"\n'
                    for node in nodes)
    return deck.replace("  let k = k + 1\n", lines + "  let k = k + 1\n")


def worst_levels(stdout, node, wanted):
    """Highest low and lowest high of a node over the steps, each step read at its sampling instant."""
    entered = {int(number): tuple(int(bit) for bit in after) for number, _, after in STEP.findall(stdout)}
    levels = {int(number): float(value) for name, number, value in PROBE.findall(stdout) if name == node}
    assert entered and sorted(levels) == sorted(entered), f"{node}: probe lines do not match the steps"
    lows = [level for number, level in levels.items() if wanted(*entered[number]) == 0]
    highs = [level for number, level in levels.items() if wanted(*entered[number]) == 1]
    assert lows and highs, f"{node}: no step enters both levels"
    return max(lows), min(highs)


def margin(low, high, switching, vdd):
    """Distance of the worse level from the switching point, as a fraction of VDD."""
    return min(switching - low, high - switching) / vdd


def clear(low, high, switching, vdd):
    return margin(low, high, switching, vdd) >= MARGIN - 1e-9


def device_size(cdl_text, name):
    match = re.search(rf"^{name} \S+ \S+ \S+ \S+ (\S+) w=(\S+) l=(\S+)", cdl_text, re.M)
    assert match, f"{name} not in the CDL"
    return match.groups()


def switching_point(kit, folder, title, corner, nmos, pmos):
    """Input level at which an inverter's output equals its input, from a DC sweep. Each device is
    given as (model, w, l), as device_size reads it."""
    (nmodel, nw, nl), (pmodel, pw, pl) = nmos, pmos
    shutil.copy(kit / "libs.tech" / "ngspice" / ".spiceinit", folder)
    with open(folder / ".spiceinit", "a") as init:
        init.write("set num_threads=1\n")
    library, temperature, vdd = CORNERS[corner]
    (folder / "run.sp").write_text("\n".join([
        f"* switching point of {title} at {corner}",
        f".lib {kit}/libs.tech/ngspice/models/cornerMOSlv.lib {library}",
        f".temp {temperature}",
        f"vdd vdd 0 {vdd}",
        "vin in 0 0",
        f"xn out in 0 0 {nmodel} w={nw} l={nl} ng=1 m=1",
        f"xp out in vdd vdd {pmodel} w={pw} l={pl} ng=1 m=1",
        ".control",
        f"dc vin 0 {vdd} 0.0005",
        "let difference = v(out) - v(in)",
        "meas dc crossing when difference=0",
        'echo "switching = $&crossing"',
        ".endc",
        ".end",
    ]) + "\n")
    result = run(["ngspice", "-b", "run.sp"], cwd=folder, env=dict(os.environ, PDK="ihp-sg13g2"))
    found = SWITCHING.findall(result.stdout)
    assert result.returncode == 0 and len(found) == 1, f"{title} {corner}: {result.stdout[-1000:]}"
    return float(found[0])


@pytest.fixture(scope="module")
def switching_points(kit, tmp_path_factory):
    """Input level at which each restoring inverter's output equals its input, from a DC sweep."""
    jobs = []
    for cell, nodes in CORE_NODES.items():
        text = (REPO / "cdl" / f"{cell}.cdl").read_text()
        for node, (_, (nmos, pmos)) in nodes.items():
            for corner in CORNERS:
                jobs.append((cell, node, corner, device_size(text, nmos), device_size(text, pmos)))

    def sweep(job, folder):
        cell, node, corner, nmos, pmos = job
        return switching_point(kit, folder, f"{cell} {node}", corner, nmos, pmos)

    folders = [tmp_path_factory.mktemp("switching_" + "_".join(job[:3])) for job in jobs]
    with ThreadPoolExecutor(min(len(jobs), len(os.sched_getaffinity(0)))) as pool:
        return dict(zip([job[:3] for job in jobs], pool.map(sweep, jobs, folders)))


def failed_steps(result):
    assert result.returncode == 0, result.stderr[-2000:]
    figures = FIGURE.findall(result.stdout)
    assert len(figures) == 1, f"no single failed_steps line:\n{result.stdout[-2000:]}"
    count = int(float(figures[0]))
    assert count == len(MISSED.findall(result.stdout)), "failed_steps disagrees with the step lines"
    return count


def test_each_cell_marks_its_added_devices():
    for cell in CELLS:
        devices = added_devices((REPO / "cdl" / f"{cell}.cdl").read_text())
        assert devices, f"{cell}: no added device in the CDL's table"


def test_table_without_added_rows_is_noticed():
    assert added_devices("* MN1 A first XOR\n* MP1 A inverter PMOS\n") == []


def test_missing_device_is_refused():
    with pytest.raises(AssertionError):
        schematic(".SUBCKT x A\nMN1 a b c d sg13_lv_nmos w=1u l=1u\n.ENDS\n", "x", without="MN9")


@pytest.mark.parametrize("without", ["MP1", "MN1"])
def test_bench_subcircuit_keeps_its_x_lines(without):
    text = (".SUBCKT x A B\n"
            "XMP1 a b c d sg13_lv_pmos w=1u l=1u\n"
            "XMN1 a b c d sg13_lv_nmos w=2u l=1u\n"
            "* XMN2 in a comment\n"
            ".ENDS x\n")
    kept = {"MP1": "XMN1 a b c d sg13_lv_nmos w=2u l=1u", "MN1": "XMP1 a b c d sg13_lv_pmos w=1u l=1u"}
    assert schematic(text, "y", without=without).splitlines() == [
        ".subckt y A B CI S CO VDD VSS", kept[without], ".ends y"]


def test_missing_bench_device_is_refused():
    with pytest.raises(AssertionError):
        schematic(".SUBCKT x A\nXMN1 a b c d sg13_lv_nmos w=1u l=1u\n.ENDS x\n", "x", without="XMN1")


@pytest.mark.parametrize("case", [case for case in cases() if case[1] is None], ids=lambda c: f"{c[0]}-{c[2]}")
def test_cell_passes_every_step(truth_runs, case):
    assert failed_steps(truth_runs[case]) == 0


@pytest.mark.parametrize("case", [case for case in cases() if case[1] is not None],
                         ids=lambda c: f"{c[0]}-without-{c[1]}-{c[2]}")
def test_cell_fails_without_an_added_device(truth_runs, case):
    result = truth_runs[case]
    count = failed_steps(result)
    steps = [line.split(":")[0].split()[1] + " " + line.split(",")[0].split(": ")[1] for line in MISSED.findall(result.stdout)]
    print(f"{case[0]} without {case[1]} at {case[2]}: {count} failed: {'; '.join(steps)}")
    assert count > 0


@pytest.mark.parametrize("case", [(cell, node, corner) for cell in CELLS for node in CORE_NODES[cell] for corner in CORNERS],
                         ids=lambda c: "-".join(c))
def test_core_node_settles_clear_of_its_switching_point(truth_runs, switching_points, case):
    cell, node, corner = case
    check_core_node(f"{cell} {node} {corner}", truth_runs[(cell, None, corner)], node, CORE_NODES[cell][node][0],
                    switching_points[case], CORNERS[corner][2])


def check_core_node(title, result, node, wanted, switching, vdd):
    """A bare node's worst levels in a truth run keep 0.1 x VDD from its inverter's switching point."""
    assert result.returncode == 0, result.stderr[-2000:]
    low, high = worst_levels(result.stdout, node, wanted)

    # the bench reads the same two nodes on its own, so both readings must agree
    if node in BENCH_FIGURES:
        figures = dict(BENCH_FIGURE.findall(result.stdout))
        names = BENCH_FIGURES[node]
        assert float(figures[names[0]]) == pytest.approx(low, abs=1e-5)
        assert float(figures[names[1]]) == pytest.approx(high, abs=1e-5)
    print(f"{title}: low {low:.4f} V, high {high:.4f} V, switching {switching:.4f} V, "
          f"margin {margin(low, high, switching, vdd):.3f} VDD")
    assert clear(low, high, switching, vdd)


@pytest.mark.parametrize("low, high, expected", [(0.48, 0.72, True), (0.481, 0.75, False), (0.45, 0.719, False)])
def test_margin_takes_the_worse_side(low, high, expected):
    # switching point 0.6 V at 1.2 V: each level must keep 0.12 V from it
    assert clear(low, high, 0.6, 1.2) == expected


@pytest.mark.parametrize("order", ["ascending", "descending"])
def test_worst_levels_keep_the_worst_step(order):
    levels = [0.10, 0.30, 0.20] if order == "ascending" else [0.20, 0.30, 0.10]
    highs = [1.0, 0.8, 0.9] if order == "ascending" else [0.9, 0.8, 1.0]
    lines = []
    for number, (low, high) in enumerate(zip(levels, highs), 1):
        lines.append(f"step {2 * number - 1}: 111 -> 000, S 0 V ok, CO 0 V ok")
        lines.append(f"node x {2 * number - 1} {low}")
        lines.append(f"step {2 * number}: 000 -> 111, S 1 V ok, CO 1 V ok")
        lines.append(f"node x {2 * number} {high}")
    assert worst_levels("\n".join(lines) + "\n", "x", lambda a, b, c: a) == (0.30, 0.8)


def test_missing_probe_line_is_refused():
    stdout = "step 1: 000 -> 111, S 1 V ok, CO 1 V ok\nstep 2: 111 -> 000, S 0 V ok, CO 0 V ok\nnode x 1 0.9\n"
    with pytest.raises(AssertionError):
        worst_levels(stdout, "x", lambda a, b, c: a)
