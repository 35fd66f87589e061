import os
import re
import resource
import shutil
import signal
import subprocess
from collections import namedtuple
from concurrent.futures import ThreadPoolExecutor
from decimal import Decimal
from pathlib import Path

import pytest

from conftest import CASES, REPO, run

OVCHAR = REPO / "build" / "bin" / "ovchar"
TEMPLATE = REPO / "benches" / "truth.sp.in"
FAKE_CELLS = CASES / "truth_fake_cells.sp"

VDD = 1.2
HOLD_PS = 6000
RAMP_PS = 40
STEPS = 56
FIGURES = ("steps", "failed_steps", "core_s_low_max", "core_s_high_min", "core_co_low_max", "core_co_high_min")
OPTIONS = ("--cell", "--core-s", "--core-co", "--template", "--out")

FIGURE_LINE = re.compile(r"([a-z_]+) = (-?[0-9]+(?:\.[0-9]+)?(?:e[-+]?[0-9]+)?)")
STEP_LINE = re.compile(r"step ([0-9]+): ([01]{3}) -> ([01]{3}), S (\S+) V (ok|missed), CO (\S+) V (ok|missed)")
PWL_SOURCE = re.compile(r"v(a|b|ci) in_\1 0 pwl\((.*)\)")

Bench = namedtuple("Bench", "figures steps")
Step = namedtuple("Step", "before after s s_verdict co co_verdict")

# cell, core S net, core CO net
RUNS = {
    "ideal": ("truth_ideal_adder", "!sn", "!con"),
    "margins": ("truth_margins", "!sn", "!con"),
    "worst_last": ("truth_core_worst_last", "!sn", "!con"),
    "worst_first": ("truth_core_worst_first", "!sn", "!con"),
    "both_missed": ("truth_both_missed", "!sn", "!con"),
    "unknown_core": ("truth_ideal_adder", "!sx", "!con"),
}


# walk states
def bits(state):
    return (state >> 2) & 1, (state >> 1) & 1, state & 1


def label(state):
    return "".join(str(bit) for bit in bits(state))


def wanted(state):
    a, b, ci = bits(state)
    return a ^ b ^ ci, int(a + b + ci >= 2)


# generated deck text
def logical_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def compose_vectors(text):
    vectors = {}
    for line in logical_lines(text):
        words = line.split()
        if len(words) >= 3 and words[0] == "compose" and words[2] == "values":
            vectors[words[1]] = [int(word) for word in words[3:]]
    return vectors


def picoseconds(word):
    if word == "0":
        return 0
    if not word.endswith("n"):
        raise ValueError(f"time {word!r} not in ns")
    value = Decimal(word[:-1]) * 1000
    if value != value.to_integral_value():
        raise ValueError(f"time {word!r} is no whole ps")
    return int(value)


def pwl_sources(text):
    sources = {}
    for line in logical_lines(text):
        match = PWL_SOURCE.fullmatch(line.strip())
        if match:
            words = match.group(2).split()
            assert len(words) % 2 == 0, f"odd PWL list for {match.group(1)}"
            levels = [{"0": 0, "{vdd}": 1}[word] for word in words[1::2]]
            sources[match.group(1)] = list(zip(map(picoseconds, words[0::2]), levels))
    return sources


# ngspice output
def parse_bench(result):
    """Figures and step lines of a truth bench run. Refuses a run that failed, reported an error
    or lacks a figure or a step."""
    if result.returncode != 0:
        raise ValueError(f"ngspice exited with {result.returncode}")
    for line in (result.stdout + result.stderr).splitlines():
        if line.strip().lower().startswith("error"):
            raise ValueError(f"ngspice reported {line.strip()!r}")

    figures, steps = {}, {}
    for line in result.stdout.splitlines():
        line = line.strip()
        step = STEP_LINE.fullmatch(line)
        figure = FIGURE_LINE.fullmatch(line)
        if step:
            number = int(step.group(1))
            if number in steps:
                raise ValueError(f"step {number} printed twice")
            before, after, s, s_verdict, co, co_verdict = step.groups()[1:]
            steps[number] = Step(before, after, float(s), s_verdict, float(co), co_verdict)
        elif figure and figure.group(1) in FIGURES:
            if figure.group(1) in figures:
                raise ValueError(f"{figure.group(1)} printed twice")
            figures[figure.group(1)] = float(figure.group(2))

    missing = [name for name in FIGURES if name not in figures]
    if missing:
        raise ValueError(f"no figure for {', '.join(missing)}")
    if sorted(steps) != list(range(1, STEPS + 1)):
        raise ValueError(f"step lines {sorted(steps)} are not 1 to {STEPS}")
    return Bench(figures, steps)


# ovchar runs
def truth_command(ovchar, out, cell="truth_ideal_adder", core_s="!sn", core_co="!con", template=TEMPLATE):
    return [str(ovchar), "truth", "--cell", cell, "--core-s", core_s, "--core-co", core_co,
            "--template", str(template), "--out", str(out)]


def write_deck(ovchar, folder, cell, core_s, core_co, name="deck.sp"):
    out = folder / name
    result = run(truth_command(ovchar, out, cell, core_s, core_co))
    assert result.returncode == 0, result.stderr
    assert result.stderr == "" and result.stdout == ""
    assert not (folder / f".{name}.part").exists()
    return out


def check_refused(result, folder, left=()):
    assert result.returncode == 2, f"exit {result.returncode}: {result.stderr}"
    assert result.stdout == ""
    assert result.stderr.startswith("ovchar: "), result.stderr
    assert sorted(path.name for path in folder.iterdir()) == sorted(left)


@pytest.fixture(scope="session")
def ovchar():
    assert shutil.which("make"), "make not found"
    result = run(["make", "-s", "ovchar"], cwd=REPO)
    assert result.returncode == 0, f"make ovchar failed:\n{result.stdout}{result.stderr}"
    assert OVCHAR.is_file(), f"{OVCHAR} missing after make"
    return OVCHAR


@pytest.fixture(scope="session")
def walk(ovchar):
    result = run([str(ovchar), "walk"])
    assert result.returncode == 0, result.stderr
    assert result.stderr == ""
    return [int(line) for line in result.stdout.splitlines()]


@pytest.fixture(scope="session")
def kit():
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT is not set, and the truth bench needs the ihp-sg13g2 kit under it"
    kit = Path(root) / "ihp-sg13g2"
    for path in (kit / "libs.tech" / "ngspice" / ".spiceinit",
                 kit / "libs.tech" / "ngspice" / "models" / "cornerMOSlv.lib",
                 kit / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"):
        assert path.is_file(), f"{path} missing from the kit"
    assert shutil.which("ngspice"), "ngspice not found on PATH"
    return kit


@pytest.fixture(scope="session")
def bench_runs(ovchar, kit, tmp_path_factory):
    """Runs every case of RUNS in its own folder, all at once, and keeps each ngspice result."""
    folders = {}
    for name, (cell, core_s, core_co) in RUNS.items():
        folder = tmp_path_factory.mktemp(f"truth_{name}")
        shutil.copy(kit / "libs.tech" / "ngspice" / ".spiceinit", folder)
        with open(folder / ".spiceinit", "a") as init:
            init.write("set num_threads=1\n")
        deck = write_deck(ovchar, folder, cell, core_s, core_co).read_text().splitlines()
        header = [
            f"* truth bench of {cell}",
            f".lib {kit}/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt",
            ".temp 25",
            f".param vdd={VDD}",
            f".include {kit}/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice",
            f".include {FAKE_CELLS}",
        ]
        (folder / "run.sp").write_text("\n".join(header + deck[1:]) + "\n")
        folders[name] = folder

    # The shell's PDK names another kit, and the kit's .spiceinit finds the OSDI models through it.
    environment = dict(os.environ, PDK="ihp-sg13g2")

    def simulate(name):
        return run(["ngspice", "-b", "run.sp"], cwd=folders[name], env=environment)

    # one ngspice thread a run, and no more runs at once than this process has cores
    with ThreadPoolExecutor(min(len(RUNS), len(os.sched_getaffinity(0)))) as pool:
        return dict(zip(RUNS, pool.map(simulate, RUNS)))


# walk
def test_walk_steps_through_every_ordered_pair_once(walk):
    assert len(walk) == STEPS + 1
    assert walk[0] == 0 and walk[-1] == 0
    pairs = sorted(zip(walk, walk[1:]))
    assert pairs == [(u, v) for u in range(8) for v in range(8) if u != v]


# generated deck
@pytest.mark.parametrize("core_s, core_co", [("!sn", "!con"), ("sn", "con"), ("!sn", "con"), ("sn", "!con")])
def test_compose_vectors_follow_the_walk(ovchar, walk, tmp_path, core_s, core_co):
    text = write_deck(ovchar, tmp_path, "truth_ideal_adder", core_s, core_co).read_text()
    vectors = compose_vectors(text)
    names = ["at", "from_a", "from_b", "from_ci", "to_a", "to_b", "to_ci",
             "want_s", "want_co", "want_core_s", "want_core_co"]
    assert sorted(vectors) == sorted(names)
    for name in names:
        assert len(vectors[name]) == STEPS, name

    s_inverted = core_s.startswith("!")
    co_inverted = core_co.startswith("!")
    for k in range(STEPS):
        before, after = walk[k], walk[k + 1]
        assert (vectors["from_a"][k], vectors["from_b"][k], vectors["from_ci"][k]) == bits(before), k + 1
        assert (vectors["to_a"][k], vectors["to_b"][k], vectors["to_ci"][k]) == bits(after), k + 1
        s, co = wanted(after)
        assert (vectors["want_s"][k], vectors["want_co"][k]) == (s, co), k + 1
        assert vectors["want_core_s"][k] == s ^ s_inverted, k + 1
        assert vectors["want_core_co"][k] == co ^ co_inverted, k + 1

    # samples 6 ns after each edge on the linearized grid
    tran = re.search(r"^tran (\S+) (\S+)$", text, re.MULTILINE)
    assert tran, "no tran line"
    grid, stop = map(picoseconds, tran.groups())
    samples = [index * grid for index in vectors["at"]]
    assert samples == [(step + 1) * HOLD_PS for step in range(1, STEPS + 1)]
    assert stop > samples[-1]

    assert f"linearize v(s) v(co) v(xdut.{core_s.lstrip('!')}) v(xdut.{core_co.lstrip('!')}) v(vdd)" in text
    assert re.search(r"^xdut a b ci s co vdd 0 truth_ideal_adder$", text, re.MULTILINE)


def test_pwl_sources_follow_the_walk(ovchar, walk, tmp_path):
    text = write_deck(ovchar, tmp_path, "truth_ideal_adder", "!sn", "!con").read_text()
    sources = pwl_sources(text)
    assert sorted(sources) == ["a", "b", "ci"]

    first_edges = []
    for input_index, name in enumerate(("a", "b", "ci")):
        points = sources[name]
        times = [time for time, level in points]
        assert times == sorted(set(times)), f"{name}: times not increasing"
        assert points[0] == (0, bits(walk[0])[input_index]), name

        edges = []
        for (start, before), (end, after) in zip(points, points[1:]):
            if before != after:
                assert end - start == RAMP_PS, f"{name}: edge at {start} ps lasts {end - start} ps"
                assert start % HOLD_PS == 0, f"{name}: edge at {start} ps"
                edges.append((start // HOLD_PS, before, after))
        expected = [(k, bits(walk[k - 1])[input_index], bits(walk[k])[input_index])
                    for k in range(1, STEPS + 1)
                    if bits(walk[k - 1])[input_index] != bits(walk[k])[input_index]]
        assert edges == expected, name
        first_edges.append(edges[0][0] * HOLD_PS)

    assert min(first_edges) == HOLD_PS


def test_deck_lists_the_walk(ovchar, walk, tmp_path):
    text = write_deck(ovchar, tmp_path, "truth_ideal_adder", "!sn", "!con").read_text()
    listed = text.split("* Walk:", 1)[1].split("\n\n", 1)[0].replace("*", " ").split()
    assert listed == [label(state) for state in walk]


# ovchar refusals
GARBLED = {
    "unknown placeholder": lambda text: text + "* @BOGUS@\n",
    "unused value": lambda text: text.replace("Walk:@WALK@", "Walk:"),
    "unpaired @": lambda text: text + "* @\n",
    "lower-case name": lambda text: text.replace("@CELL@", "@Cell@", 1),
    "empty name": lambda text: text + "* @@\n",
}


@pytest.mark.parametrize("edit", GARBLED.values(), ids=GARBLED.keys())
def test_garbled_template_is_refused(ovchar, tmp_path, edit):
    original = TEMPLATE.read_text()
    garbled = edit(original)
    assert garbled != original
    template = tmp_path / "garbled.sp.in"
    template.write_text(garbled)
    out = tmp_path / "out"
    out.mkdir()
    check_refused(run(truth_command(ovchar, out / "deck.sp", template=template)), out)


@pytest.mark.parametrize("option, net", [
    ("--core-s", "!"), ("--core-s", "s n"), ("--core-s", "!!sn"), ("--core-s", "sn!"),
    ("--core-co", "!"), ("--core-co", "co n"),
])
def test_bad_core_net_is_refused(ovchar, tmp_path, option, net):
    nets = {"--core-s": "!sn", "--core-co": "!con", option: net}
    command = truth_command(ovchar, tmp_path / "deck.sp", core_s=nets["--core-s"], core_co=nets["--core-co"])
    check_refused(run(command, cwd=tmp_path), tmp_path)


@pytest.mark.parametrize("cell", ["a b", "ov_fa.x", "ov-fa"])
def test_bad_cell_name_is_refused(ovchar, tmp_path, cell):
    check_refused(run(truth_command(ovchar, tmp_path / "deck.sp", cell=cell), cwd=tmp_path), tmp_path)


def test_missing_template_is_refused(ovchar, tmp_path):
    out = tmp_path / "out"
    out.mkdir()
    command = truth_command(ovchar, out / "deck.sp", template=tmp_path / "absent.sp.in")
    check_refused(run(command), out)


@pytest.mark.parametrize("left_out", OPTIONS)
def test_missing_option_is_refused(ovchar, tmp_path, left_out):
    command = truth_command(ovchar, tmp_path / "deck.sp")
    at = command.index(left_out)
    del command[at:at + 2]
    check_refused(run(command, cwd=tmp_path), tmp_path)


@pytest.mark.parametrize("tail", [["--out"], ["--out", ""], ["--corner", "tt"], ["--cell", "truth_ideal_adder"]],
                         ids=["option without value", "empty value", "unknown option", "option given twice"])
def test_bad_option_is_refused(ovchar, tmp_path, tail):
    command = truth_command(ovchar, tmp_path / "deck.sp")
    check_refused(run(command[:-2] + tail, cwd=tmp_path), tmp_path)


def test_missing_out_folder_is_refused(ovchar, tmp_path):
    check_refused(run(truth_command(ovchar, tmp_path / "absent" / "deck.sp")), tmp_path)


def test_failed_rename_leaves_no_part(ovchar, tmp_path):
    (tmp_path / "deck.sp").mkdir()
    check_refused(run(truth_command(ovchar, tmp_path / "deck.sp")), tmp_path, left=["deck.sp"])


def test_blocked_part_writes_no_deck(ovchar, tmp_path):
    (tmp_path / ".deck.sp.part").mkdir()
    check_refused(run(truth_command(ovchar, tmp_path / "deck.sp")), tmp_path, left=[".deck.sp.part"])


def test_failed_write_leaves_no_part(ovchar, tmp_path):
    # A 4 kB file size limit makes the write fail part way, as a full disk would. SIGXFSZ is
    # ignored so that the write returns an error instead of killing ovchar.
    def small_files():
        signal.signal(signal.SIGXFSZ, signal.SIG_IGN)
        resource.setrlimit(resource.RLIMIT_FSIZE, (4096, 4096))

    check_refused(run(truth_command(ovchar, tmp_path / "deck.sp"), preexec_fn=small_files), tmp_path)


# deck measurements
def test_ideal_adder_passes_every_step(bench_runs, walk):
    bench = parse_bench(bench_runs["ideal"])
    assert bench.figures["steps"] == STEPS
    assert bench.figures["failed_steps"] == 0
    for number, step in bench.steps.items():
        s, co = wanted(walk[number])
        assert (step.before, step.after) == (label(walk[number - 1]), label(walk[number])), number
        assert (step.s_verdict, step.co_verdict) == ("ok", "ok"), number
        assert step.s == pytest.approx(s * VDD, abs=1e-3), number
        assert step.co == pytest.approx(co * VDD, abs=1e-3), number


def test_ideal_adder_core_levels(bench_runs):
    # the fake's sn is 0.02 V where S is 1 and 1.17 V where S is 0, con 0.04 V and 1.13 V
    figures = parse_bench(bench_runs["ideal"]).figures
    assert figures["core_s_low_max"] == pytest.approx(0.02, abs=1e-6)
    assert figures["core_s_high_min"] == pytest.approx(1.17, abs=1e-6)
    assert figures["core_co_low_max"] == pytest.approx(0.04, abs=1e-6)
    assert figures["core_co_high_min"] == pytest.approx(1.13, abs=1e-6)


# 0.9*vdd is 1.08 V and 0.1*vdd is 0.12 V
# step, output, wanted level, planted volts, verdict
MARGINS = {
    "S high 5 mV short": (1, "S", 1, 1.075, "missed"),
    "S low 5 mV over": (2, "S", 0, 0.125, "missed"),
    "S high 5 mV inside": (3, "S", 1, 1.085, "ok"),
    "S low 5 mV inside": (4, "S", 0, 0.115, "ok"),
    "CO high 5 mV short": (5, "CO", 1, 1.075, "missed"),
    "CO low 5 mV over": (6, "CO", 0, 0.125, "missed"),
    "CO low 5 mV inside": (8, "CO", 0, 0.115, "ok"),
    "CO high 5 mV inside": (9, "CO", 1, 1.085, "ok"),
}


@pytest.mark.parametrize("number, output, level, volts, verdict", MARGINS.values(), ids=MARGINS.keys())
def test_level_at_the_limit(bench_runs, walk, number, output, level, volts, verdict):
    s, co = wanted(walk[number])
    assert (s if output == "S" else co) == level, f"step {number} no longer wants {output} = {level}"

    step = parse_bench(bench_runs["margins"]).steps[number]
    assert (step.before, step.after) == (label(walk[number - 1]), label(walk[number]))
    if output == "S":
        assert step.s == pytest.approx(volts, abs=1e-6)
        assert (step.s_verdict, step.co_verdict) == (verdict, "ok")
    else:
        assert step.co == pytest.approx(volts, abs=1e-6)
        assert (step.s_verdict, step.co_verdict) == ("ok", verdict)


def test_levels_past_the_limit_count_one_step_each(bench_runs):
    bench = parse_bench(bench_runs["margins"])
    missed = {number for number, step in bench.steps.items() if "missed" in (step.s_verdict, step.co_verdict)}
    planted = {number for number, output, level, volts, verdict in MARGINS.values() if verdict == "missed"}
    assert missed == planted
    assert bench.figures["failed_steps"] == len(planted)


@pytest.mark.parametrize("name", ["worst_last", "worst_first"])
def test_core_levels_keep_the_worst_step(bench_runs, walk, name):
    # sn is planted low in steps 14 and 37 (0.05 V and 0.08 V) and con high in steps 10 and 46
    # (1.12 V and 1.09 V). The second fake swaps each pair.
    for number in (14, 37):
        assert wanted(walk[number])[0] == 1, f"step {number} no longer wants S = 1"
    for number in (10, 46):
        assert wanted(walk[number])[1] == 0, f"step {number} no longer wants CO = 0"

    figures = parse_bench(bench_runs[name]).figures
    assert figures["failed_steps"] == 0
    assert figures["core_s_low_max"] == pytest.approx(0.08, abs=1e-6)
    assert figures["core_co_high_min"] == pytest.approx(1.09, abs=1e-6)
    assert figures["core_s_high_min"] == pytest.approx(1.17, abs=1e-6)
    assert figures["core_co_low_max"] == pytest.approx(0.04, abs=1e-6)


def test_both_outputs_missed_count_once(bench_runs, walk):
    bench = parse_bench(bench_runs["both_missed"])
    assert walk[13] == 7, "step 13 no longer enters 111"
    assert bench.figures["failed_steps"] == 1
    step = bench.steps[13]
    assert (step.before, step.after) == ("000", "111")
    assert (step.s_verdict, step.co_verdict) == ("missed", "missed")
    others = [number for number, step in bench.steps.items() if number != 13
              and (step.s_verdict, step.co_verdict) != ("ok", "ok")]
    assert others == []


def test_unknown_core_node_voids_the_run(bench_runs):
    with pytest.raises(ValueError, match="xdut.sx"):
        parse_bench(bench_runs["unknown_core"])


# parser
def drop_line(prefix):
    def edit(result):
        lines = [line for line in result.stdout.splitlines() if not line.startswith(prefix)]
        return subprocess.CompletedProcess(result.args, result.returncode, "\n".join(lines), result.stderr)
    return edit


FAULTS = {
    "figure left out": drop_line("core_co_high_min = "),
    "step left out": drop_line("step 30:"),
    "ngspice error": lambda result: subprocess.CompletedProcess(
        result.args, result.returncode, result.stdout, "Error: no such vector v(xdut.sx)\n"),
    "exit code": lambda result: subprocess.CompletedProcess(result.args, 1, result.stdout, result.stderr),
}


@pytest.mark.parametrize("fault", FAULTS.values(), ids=FAULTS.keys())
def test_parser_refuses_a_faulty_run(bench_runs, fault):
    parse_bench(bench_runs["ideal"])
    with pytest.raises(ValueError):
        parse_bench(fault(bench_runs["ideal"]))
