"""The ways into a state, the classes of the states they leave, the slowest pick and a cell's own nets."""
import csv
import re
import shutil
import struct

import pytest

from conftest import CASES, liberty_command, run
from test_ovchar import GARBLES, check_refused, halve, read_tables


def ask(driver, *args, stdin=None):
    result = run([str(driver("history_cases")), *map(str, args)], input=stdin)
    assert result.returncode == 0, result.stderr
    return result.stdout.splitlines()


# input states print with A first: "110" is A = 1, B = 1, CI = 0, which is state 3
def test_seventeen_ways_into_a_state(driver):
    found = ask(driver, "ways", 3, 3)
    assert len(found) == len(set(found)) == 17
    assert found[0] == "DC 110"
    steps = [way.split(" > ") for way in found[1:]]
    assert sorted(way[0] for way in steps if len(way) == 2) == ["000", "001", "010", "011", "100", "101", "111"]
    for way in steps:
        assert way[-1] == "110"
        if len(way) == 3:
            for before, after in zip(way, way[1:]):
                assert sum(x != y for x, y in zip(before, after)) == 1, way
    assert sum(len(way) == 3 for way in steps) == 9


@pytest.mark.parametrize("target, way", [
    (3, "010 > 110"),
    (3, "111 > 110"),
    (3, "011 > 111 > 110"),
    (0, "011 > 001 > 000"),
    (0, "011 > 010 > 000"),
])
def test_ways_of_the_issue_are_among_them(driver, target, way):
    assert way in ask(driver, "ways", target, 3)


@pytest.mark.parametrize("states, holds, text", [
    ("3", "", "DC 110"),
    ("0,3", "0.4213e-9", "000 > 110 (0.421 ns)"),
    ("6,7,3", "10e-9,0.5e-9", "011 > 111 (10 ns) > 110 (0.5 ns)"),
    ("6,7,3", "", "011 > 111 > 110"),
])
def test_a_way_reads_with_its_holds(driver, states, holds, text):
    assert ask(driver, "describe", 3, states, *([holds] if holds else [])) == [text]


@pytest.mark.parametrize("gap, same", [(0.9e-3, "1"), (1.1e-3, "0"), (-1.1e-3, "0")])
def test_states_are_one_within_the_tolerance(driver, gap, same):
    assert ask(driver, "same", 1e-3, "h=0.5,cc=1.1", f"h=0.5,cc={1.1 + gap}") == [same]


def test_states_with_other_nets_are_refused(driver):
    assert ask(driver, "same", 1e-3, "h=0.5,cc=1.1", "h=0.5,sc=1.1")[0].startswith("refused: ")


@pytest.mark.parametrize("order, kept", [
    (("cc=1.100", "cc=1.1005", "cc=1.2"), ["0", "2"]),
    (("cc=1.1005", "cc=1.100", "cc=1.2"), ["0", "2"]),
    (("cc=1.2", "cc=1.100", "cc=1.1005"), ["0", "1"]),
])
def test_distinct_keeps_the_first_of_each_class(driver, order, kept):
    assert ask(driver, "distinct", 1e-3, *order) == kept


@pytest.mark.parametrize("slower, kept", [(1.176, ["fast", "slow"]), (1.177, ["slow"])], ids=["inside", "outside"])
@pytest.mark.parametrize("order", [1, -1], ids=["slowest last", "slowest first"])
def test_near_takes_the_ways_within_the_margin(driver, slower, kept, order):
    # 1.0 is within 0.15 of 1.176 (0.9996 and up) and not of 1.177 (1.00045 and up)
    ways = ["fast=S:1.0", f"slow=S:{slower}"][::order]
    assert ask(driver, "near", 0.15, *ways) == kept


def test_near_judges_each_output_on_its_own(driver):
    # fast is far behind on S but the slowest on CO
    assert ask(driver, "near", 0.15, "fast=S:1.0,CO:3.0", "slow=S:2.0,CO:2.0") == ["fast", "slow"]
    assert ask(driver, "near", 0.15, "fast=S:1.0", "slow=S:2.0,CO:2.0") == ["slow"]


def test_near_of_negative_delays(driver):
    # -0.1 is the slowest and 0.15 of it is 0.015
    assert ask(driver, "near", 0.15, "a=S:-0.114", "b=S:-0.116", "c=S:-0.1") == ["a", "c"]


@pytest.mark.parametrize("delays, index", [((1, 3), "1"), ((3, 1), "0"), ((2, 2), "0"), ((1, 2, 2), "1")])
def test_slowest_takes_the_largest_and_the_first_of_a_tie(driver, delays, index):
    assert ask(driver, "slowest", *delays) == [index]


def test_slowest_of_nothing_is_refused(driver):
    assert ask(driver, "slowest")[0].startswith("refused: ")


NETLIST = """* a cell, extracted
.subckt cell A B Y
+ VDD VSS
X0 Y h VDD VDD sg13_lv_pmos w=0.3u l=0.13u
X1 h A B VSS sg13_lv_nmos w=0.3u
+ l=0.13u
Cw0 h cc 1f
Cw1 A 0 1f
.ends cell
"""


def test_nets_of_the_cell_without_its_ports(driver):
    assert ask(driver, "nets", "cell", stdin=NETLIST) == ["cc", "h"]


def test_a_cell_of_ports_alone_has_no_nets(driver):
    assert ask(driver, "nets", "ov_inv_1", stdin=(CASES / "ov_inv_1.spice").read_text()) == []


@pytest.mark.parametrize("netlist", [
    NETLIST.replace("Cw0 h cc 1f", "Q0 h cc b npn"),
    NETLIST.replace("X0 Y h VDD VDD sg13_lv_pmos", "X0 sg13_lv_pmos"),
    NETLIST.replace(".ends cell\n", ""),
    NETLIST.replace(".subckt cell", ".subckt other"),
    "",
])
def test_garbled_netlist_is_refused(driver, netlist):
    assert ask(driver, "nets", "cell", stdin=netlist)[0].startswith("refused: ")


# The whole history path on the test inverter, which holds no charge: its tables must agree with
# the plain runs', and every broken run of it must stop ovchar.

def history_command(inverter, work, out, reuse):
    command = liberty_command(inverter.extracted, inverter.lef, work, out / "ovadder_tt.lib", reuse=reuse)
    return command + ["--history", "ov_inv_1", "--ways", str(out / "ways_tt.csv")]


@pytest.fixture(scope="module")
def history(inverter, tmp_path_factory):
    root = tmp_path_factory.mktemp("history")
    work, out = root / "work", root / "out"
    out.mkdir()
    result = run(history_command(inverter, work, out, reuse=False))
    assert result.returncode == 0, result.stderr
    return work, out


def test_history_tables_of_a_cell_without_charge_match_the_plain_runs(inverter, history):
    plain = read_tables(inverter.lib.read_text())
    found = read_tables((history[1] / "ovadder_tt.lib").read_text())
    assert found.keys() == plain.keys()
    for kind, (slews, loads, rows) in plain.items():
        assert found[kind][:2] == (slews, loads)
        for row, other in zip(rows, found[kind][2]):
            for value, again in zip(row, other):
                assert again == pytest.approx(value, rel=0.01, abs=0.5e-3), kind


def test_ways_report_names_one_state_for_each_edge_and_slew(history):
    with open(history[1] / "ways_tt.csv") as handle:
        rows = list(csv.DictReader(handle))
    assert len(rows) == 2 * 7
    assert {(row["from"], row["to"]) for row in rows} == {("0", "1"), ("1", "0")}
    assert all(row["classes"] == "1" and row["slowest_way"] == f"DC {row['from']}" for row in rows)


def copy_history(history, tmp_path):
    work, out = tmp_path / "work", tmp_path / "out"
    shutil.copytree(history[0], work)
    out.mkdir()
    return work, out


def test_history_reuse_gives_the_same_liberty(inverter, history, tmp_path):
    work, out = copy_history(history, tmp_path)
    result = run(history_command(inverter, work, out, reuse=True))
    assert result.returncode == 0, result.stderr
    assert (out / "ovadder_tt.lib").read_bytes() == (history[1] / "ovadder_tt.lib").read_bytes()


HISTORY_RAW = ["tt/ov_inv_1/ways_s0/first_0/out.raw", "tt/ov_inv_1/ways_s6/tables_0/out.raw"]


@pytest.mark.parametrize("garble", ["missing", "cut", "text", "vector renamed"])
@pytest.mark.parametrize("name", HISTORY_RAW)
def test_broken_history_run_is_refused(inverter, history, tmp_path, name, garble):
    work, out = copy_history(history, tmp_path)
    broken = work / name
    assert broken.is_file()
    GARBLES[garble](broken)
    line = check_refused(run(history_command(inverter, work, out, reuse=True)), out)
    assert str(broken) in line


def set_last_point(path, vector, value):
    """Puts `value` at the last point of one vector of a binary raw file."""
    data = bytearray(path.read_bytes())
    marker = data.index(b"Binary:\n") + len(b"Binary:\n")
    head = data[:marker].decode()
    count = int(re.search(r"No\. Variables: *([0-9]+)", head).group(1))
    points = int(re.search(r"No\. Points: *([0-9]+)", head).group(1))
    names = re.findall(r"^\t([0-9]+)\t(\S+)\t", head, re.MULTILINE)
    index = [int(number) for number, name in names if name == vector]
    assert len(index) == 1, f"{vector} is in {path} {len(index)} times"
    start = marker + 8 * (count * (points - 1) + index[0])
    data[start:start + 8] = struct.pack("<d", value)
    path.write_bytes(bytes(data))


def test_history_way_that_does_not_settle_is_refused(inverter, history, tmp_path):
    # the first copy enters A = 0, where Y must end high
    work, out = copy_history(history, tmp_path)
    broken = work / HISTORY_RAW[0]
    set_last_point(broken, "v(y_0)", 0.6)
    line = check_refused(run(history_command(inverter, work, out, reuse=True)), out)
    assert str(broken) in line and "Y does not settle from DC 1 to 0" in line, line


def test_history_run_that_stops_short_is_refused(inverter, history, tmp_path):
    work, out = copy_history(history, tmp_path)
    broken = work / HISTORY_RAW[1]
    halve(broken)
    line = check_refused(run(history_command(inverter, work, out, reuse=True)), out)
    assert str(broken) in line and "stops at" in line, line


@pytest.mark.parametrize("extra, message", [
    (["--history", "ov_inv_1"], "--history and --ways go together"),
    (["--ways", "ways.csv"], "--history and --ways go together"),
    (["--history", "ov_buf_1", "--ways", "ways.csv"], "history cell ov_buf_1 is not among the cells"),
])
def test_history_options_are_checked(inverter, tmp_path, extra, message):
    out = tmp_path / "out"
    out.mkdir()
    command = liberty_command(inverter.extracted, inverter.lef, tmp_path / "work", out / "ovadder_tt.lib", reuse=False)
    line = check_refused(run(command + extra), out)
    assert message in line, line
