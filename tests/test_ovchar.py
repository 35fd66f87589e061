import json
import re
import shutil
from decimal import Decimal
from pathlib import Path

import pytest

from conftest import BENCHES, LIMITS, OVCHAR, liberty_command, run

VDD = 1.2
NOTICE = re.compile(r"\b(warning|error)", re.IGNORECASE)


def check_refused(result, out_folder):
    """ovchar failed with one line and left its out folder empty."""
    assert result.returncode != 0, result.stdout
    lines = result.stderr.splitlines()
    assert len(lines) == 1, result.stderr
    assert lines[0].startswith("ovchar: "), result.stderr
    assert list(out_folder.iterdir()) == []
    return lines[0]


# Liberty groups as liberty_sample prints them
def groups(group, kind):
    return [child for child in group["groups"] if child["kind"] == kind]


def only(group, kind, name=None):
    found = [child for child in groups(group, kind) if name is None or child["args"][:1] == [name]]
    assert len(found) == 1, f"{len(found)} {kind} groups named {name} in {group['kind']}"
    return found[0]


def complex_attribute(group, name):
    found = [args for key, args in group["complex"] if key == name]
    assert len(found) == 1, f"{len(found)} {name} in {group['kind']}"
    return found[0]


def decimals(text):
    return [Decimal(item) for item in text.split(",")]


# Liberty writer
TIME_BASES = {"cell_rise": Decimal("0"), "rise_transition": Decimal("0.01"),
              "cell_fall": Decimal("0.02"), "fall_transition": Decimal("0.03")}
TIMING_STATES = [("B", "(B == 1'b1)", "negative_unate", Decimal("0.15")),
                 ("!B", "(B == 1'b0)", "positive_unate", Decimal("0.25")),
                 (None, None, "non_unate", Decimal("0.35"))]
POWER_STATES = [("B", Decimal("0.002")), ("!B", Decimal("0.004"))]
LEAKAGE_STATES = [("!A&!B", Decimal("12.5")), ("A&!B", Decimal("20")), ("!A&B", Decimal("30")),
                  ("A&B", Decimal("57.5"))]


def check_table(table, template, base):
    assert table["args"] == [template]
    assert complex_attribute(table, "index_1") == ["0.01, 0.1"]
    assert complex_attribute(table, "index_2") == ["0.001, 0.01, 0.05"]
    rows = [decimals(row) for row in complex_attribute(table, "values")]
    assert rows == [[base + Decimal("0.02") * row + Decimal("0.005") * column for column in range(3)]
                    for row in range(2)], table["kind"]


@pytest.fixture(scope="session")
def sample(driver, tmp_path_factory):
    path = tmp_path_factory.mktemp("sample") / "sample.lib"
    result = run([str(driver("liberty_sample")), "write", str(path)])
    assert result.returncode == 0, result.stderr
    return path, json.loads(result.stdout)


def test_sample_library_units(sample):
    path, library = sample
    assert (library["kind"], library["args"]) == ("library", ["sample"])
    units = library["attributes"]
    assert units["time_unit"] == "1ns"
    assert units["leakage_power_unit"] == "1pW"
    assert units["voltage_unit"] == "1V"
    assert units["current_unit"] == "1uA"
    assert complex_attribute(library, "capacitive_load_unit") == ["1", "pf"]
    assert (units["nom_voltage"], units["nom_temperature"]) == ("1.2", "25")
    for kind, template in (("lu_table_template", "delay_2x3"), ("power_lut_template", "energy_2x3")):
        group = only(library, kind, template)
        assert complex_attribute(group, "index_1") == ["0.01, 0.1"]
        assert complex_attribute(group, "index_2") == ["0.001, 0.01, 0.05"]
    assert path.read_text().startswith("/* sample library of the ovchar tests */\n")


def test_sample_library_tables(sample):
    path, library = sample
    cell = only(library, "cell", "ov_sample_1")
    output = only(cell, "pin", "Y")
    assert output["attributes"]["direction"] == "output"
    assert output["attributes"]["function"] == "A^B"

    timings = groups(output, "timing")
    assert len(timings) == len(TIMING_STATES)
    for timing, (when, sdf_cond, sense, base) in zip(timings, TIMING_STATES):
        attributes = timing["attributes"]
        assert attributes["related_pin"] == "A"
        assert attributes["timing_type"] == "combinational"
        assert attributes["timing_sense"] == sense
        assert attributes.get("when") == when
        assert attributes.get("sdf_cond") == sdf_cond
        assert sorted(table["kind"] for table in timing["groups"]) == sorted(TIME_BASES)
        for kind, offset in TIME_BASES.items():
            check_table(only(timing, kind), "delay_2x3", base + offset)

    powers = groups(output, "internal_power")
    assert len(powers) == len(POWER_STATES)
    for power, (when, base) in zip(powers, POWER_STATES):
        assert power["attributes"]["related_pin"] == "A"
        assert power["attributes"]["when"] == when
        check_table(only(power, "rise_power"), "energy_2x3", base)
        check_table(only(power, "fall_power"), "energy_2x3", base + Decimal("0.001"))

    # 1.5e-10 s is 0.15 ns, digit for digit
    assert '"0.15, 0.155, 0.16", \\\n' in path.read_text()


def test_sample_library_cell(sample):
    library = sample[1]
    cell = only(library, "cell", "ov_sample_1")
    assert cell["attributes"]["area"] == "7.56"

    states = [(group["attributes"]["when"], Decimal(group["attributes"]["value"]))
              for group in groups(cell, "leakage_power")]
    assert states == LEAKAGE_STATES
    mean = sum(value for _, value in states) / len(states)
    assert Decimal(cell["attributes"]["cell_leakage_power"]) == mean

    # pF: rise, fall, their mean, and ranges of 0.9 to 1.1 times each
    for name, rise, fall, mean in (("A", "0.0011", "0.0013", "0.0012"), ("B", "0.0009", "0.00095", "0.000925")):
        pin = only(cell, "pin", name)
        attributes = pin["attributes"]
        assert attributes["direction"] == "input"
        assert (attributes["rise_capacitance"], attributes["fall_capacitance"]) == (rise, fall)
        assert Decimal(attributes["capacitance"]) == Decimal(mean)
        for edge, value in (("rise", rise), ("fall", fall)):
            low, high = complex_attribute(pin, f"{edge}_capacitance_range")
            assert (Decimal(low), Decimal(high)) == (Decimal(value) * Decimal("0.9"), Decimal(value) * Decimal("1.1"))


def read_in_opensta(lib, folder, cells):
    assert shutil.which("sta"), "sta (OpenSTA) not found on PATH"
    script = folder / "read.tcl"
    script.write_text(f"read_liberty {lib}\nputs \"cells [llength [get_lib_cells */*]]\"\n")
    result = run(["sta", "-no_init", "-exit", str(script)], cwd=folder)
    output = result.stdout + result.stderr
    assert result.returncode == 0, output
    assert not NOTICE.search(output), output
    assert f"cells {cells}\n" in result.stdout


def read_in_yosys(lib, folder, cells):
    assert shutil.which("yosys"), "yosys not found on PATH"
    result = run(["yosys", "-p", f"read_liberty -lib {lib}"], cwd=folder)
    output = result.stdout + result.stderr
    assert result.returncode == 0, output
    assert not NOTICE.search(output), output
    assert f"Imported {cells} cell types from liberty file." in result.stdout


def test_sample_tie_cell_has_constant_outputs_and_one_leakage(sample):
    cell = only(sample[1], "cell", "ov_sample_tie")
    assert Decimal(cell["attributes"]["cell_leakage_power"]) == Decimal("40")
    assert groups(cell, "leakage_power") == []
    for name, function in (("HI", "1"), ("LO", "0")):
        pin = only(cell, "pin", name)
        assert pin["attributes"]["direction"] == "output"
        assert pin["attributes"]["function"] == function
        assert groups(pin, "timing") == [] and groups(pin, "internal_power") == []


def test_sample_library_reads_in_opensta(sample, tmp_path):
    read_in_opensta(sample[0], tmp_path, 2)


def test_sample_library_reads_in_yosys(sample, tmp_path):
    read_in_yosys(sample[0], tmp_path, 2)


def test_verilog_of_a_tie_cell_assigns_constants(sample, tmp_path):
    result = run([str(OVCHAR), "verilog", "--lib", str(sample[0]), "--out", str(tmp_path)])
    assert result.returncode == 0, result.stderr
    text = (tmp_path / "ov_sample_tie.v").read_text()
    assert "module ov_sample_tie (HI, LO);\n" in text
    assert re.search(r"^\s*assign HI = 1'b1;$", text, re.MULTILINE)
    assert re.search(r"^\s*assign LO = 1'b0;$", text, re.MULTILINE)
    assert "specify" not in text and "Path delays" not in text
    assert "Path delays" in (tmp_path / "ov_sample_1.v").read_text()
    compiled = run(["iverilog", "-o", str(tmp_path / "check.vvp"), str(tmp_path / "ov_sample_tie.v")])
    assert compiled.returncode == 0, compiled.stderr


@pytest.mark.parametrize("fault", ["not-a-number", "infinite", "short-row", "missing-row"])
def test_faulty_table_is_not_written(driver, fault):
    result = run([str(driver("liberty_sample")), fault])
    assert result.returncode == 0, result.stderr
    assert result.stdout.startswith("refused: cell_fall table "), result.stdout


# slowest side state
TIMING_TABLES = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")


def deck(states):
    """Side states for slowest_cases. A table is its rows, or a dict of values, slews and loads."""
    lines = []
    for state in states:
        lines.append("state")
        for kind in TIMING_TABLES:
            table = state[kind] if isinstance(state[kind], dict) else {"values": state[kind]}
            slews = ",".join(map(repr, table.get("slews", (0.1, 0.2))))
            loads = ",".join(map(repr, table.get("loads", (1, 2))))
            values = "/".join(",".join(map(repr, row)) for row in table["values"])
            lines.append(f"{kind} slews={slews} loads={loads} values={values}")
    return "\n".join(lines) + "\n"


def slowest(driver, states):
    result = run([str(driver("slowest_cases"))], input=deck(states))
    assert result.returncode == 0, result.stderr
    if result.stdout.startswith("refused: "):
        return result.stdout.strip()
    found = {}
    for line in result.stdout.splitlines():
        kind, values = line.split()
        found[kind] = [[float(item) for item in row.split(",")] for row in values.split("/")]
    return found


FAST_RISE = {"cell_rise": [[1, 4], [5, 2]], "rise_transition": [[10, 40], [50, 20]],
             "cell_fall": [[7, 1], [1, 7]], "fall_transition": [[70, 10], [11, 71]]}
EVEN = {"cell_rise": [[3, 3], [3, 3]], "rise_transition": [[30, 31], [32, 33]],
        "cell_fall": [[2, 2], [8, 2]], "fall_transition": [[20, 21], [80, 22]]}
CORNER = {"cell_rise": [[2, 2], [2, 9]], "rise_transition": [[90, 91], [92, 99]],
          "cell_fall": [[1, 1], [1, 1]], "fall_transition": [[60, 61], [62, 63]]}


@pytest.mark.parametrize("order", [(0, 1), (1, 0)], ids=["as given", "reversed"])
def test_slowest_takes_each_points_largest_delay_with_its_transition(driver, order):
    states = [(FAST_RISE, EVEN)[k] for k in order]
    assert slowest(driver, states) == {
        "cell_rise": [[3, 4], [5, 3]], "rise_transition": [[30, 40], [50, 33]],
        "cell_fall": [[7, 2], [8, 7]], "fall_transition": [[70, 21], [80, 71]],
    }


def test_slowest_compares_with_the_largest_so_far(driver):
    # at the first point EVEN beats both, and CORNER beats only FAST_RISE
    assert slowest(driver, [FAST_RISE, EVEN, CORNER]) == {
        "cell_rise": [[3, 4], [5, 9]], "rise_transition": [[30, 40], [50, 99]],
        "cell_fall": [[7, 2], [8, 7]], "fall_transition": [[70, 21], [80, 71]],
    }


def test_slowest_ties_go_to_the_first(driver):
    def state(transition):
        return {"cell_rise": [[2, 2], [2, 2]], "rise_transition": [[transition] * 2] * 2,
                "cell_fall": [[3, 3], [3, 3]], "fall_transition": [[transition + 1] * 2] * 2}

    first = slowest(driver, [state(10), state(50)])
    assert (first["rise_transition"], first["fall_transition"]) == ([[10, 10], [10, 10]], [[11, 11], [11, 11]])
    first = slowest(driver, [state(50), state(10)])
    assert (first["rise_transition"], first["fall_transition"]) == ([[50, 50], [50, 50]], [[51, 51], [51, 51]])


def reshaped(kind, **table):
    return dict(EVEN, **{kind: dict({"values": EVEN[kind]}, **table)})


@pytest.mark.parametrize("states", [
    [],
    [FAST_RISE, reshaped("cell_rise", loads=(1, 3))],
    [FAST_RISE, reshaped("cell_fall", slews=(0.1, 0.2, 0.4), values=[[2, 2], [8, 2], [9, 9]])],
    [FAST_RISE, reshaped("fall_transition", loads=(1, 2, 3), values=[[20, 21, 22], [80, 22, 23]])],
    [reshaped("rise_transition", slews=(0.1, 0.3)), FAST_RISE],
    [FAST_RISE, reshaped("cell_fall", values=[[2], [8]])],
], ids=["no states", "other loads", "more slews", "transition with more loads", "transition with other slews",
        "short rows"])
def test_slowest_refuses_tables_of_other_shapes(driver, states):
    found = slowest(driver, states)
    assert isinstance(found, str) and found.startswith("refused: "), found


# waveforms
# an input edge at 1 ns with its 50% at 1.05 ns; the next edge starts between two 5 ps samples
FROM, MID, TO = 1e-9, 1.05e-9, 10.9987e-9
STEP = 5e-12


def waveform(corners, stop=12e-9):
    """The piecewise-linear curve through `corners`, sampled every 5 ps and at each corner."""
    times = sorted({k * STEP for k in range(int(round(stop / STEP)) + 1)} | {time for time, _ in corners})
    values = []
    for time in times:
        if time <= corners[0][0]:
            values.append(corners[0][1])
        elif time >= corners[-1][0]:
            values.append(corners[-1][1])
        else:
            for (t0, y0), (t1, y1) in zip(corners, corners[1:]):
                if t0 <= time <= t1:
                    values.append(y0 + (y1 - y0) * (time - t0) / (t1 - t0))
                    break
    return times, values


def ramp(start, end, begin=1.2e-9, length=0.3e-9, before=()):
    return waveform([(0.0, start), *before, (begin, start), (begin + length, end)])


def edge(driver, way, curve, start=FROM, mid=MID, stop=TO):
    times, values = curve
    text = (f"edge {way} {VDD!r} {start!r} {mid!r} {stop!r}\n"
            f"time {' '.join(map(repr, times))}\nvalue {' '.join(map(repr, values))}\n")
    result = run([str(driver("wave_cases"))], input=text)
    assert result.returncode == 0, result.stderr
    if result.stdout.startswith("refused: "):
        return result.stdout.strip()
    words = result.stdout.split()
    assert words[0::2] == ["delay", "slew"], result.stdout
    return float(words[1]), float(words[3])


@pytest.mark.parametrize("way, start, end", [("rise", 0.0, VDD), ("fall", VDD, 0.0)])
def test_edge_on_a_straight_ramp(driver, way, start, end):
    # a 0.3 ns ramp from 1.2 ns: 50% at 1.35 ns, 20% to 80% in 0.18 ns
    delay, slew = edge(driver, way, ramp(start, end))
    assert delay == pytest.approx(1.35e-9 - MID, rel=1e-9, abs=0)
    assert slew == pytest.approx(0.6 * 0.3e-9, rel=1e-9, abs=0)


@pytest.mark.parametrize("way, start, end", [("rise", 0.0, 0.45 * VDD), ("fall", VDD, 0.55 * VDD)])
def test_edge_that_never_crosses_half_is_refused(driver, way, start, end):
    assert "never crosses 50%" in edge(driver, way, ramp(start, end))


@pytest.mark.parametrize("way, start, end", [("rise", 0.0, VDD), ("fall", VDD, 0.0)])
@pytest.mark.parametrize("begin, length", [(TO - 0.2e-9, 1e-9), (TO + 0.8e-12 - 50e-12, 100e-12)],
                         ids=["ramp across to", "half just past to"])
def test_edge_of_the_next_window_is_refused(driver, way, start, end, begin, length):
    # The ramp crosses 50% 0.3 ns after `to`, or 0.8 ps after it, between the samples on either side.
    assert "never crosses 50%" in edge(driver, way, ramp(start, end, begin=begin, length=length))


@pytest.mark.parametrize("way, start, end, refused", [
    ("rise", 0.0, 0.89 * VDD, True),
    ("rise", 0.0, 0.91 * VDD, False),
    ("fall", VDD, 0.11 * VDD, True),
    ("fall", VDD, 0.09 * VDD, False),
    ("rise", 0.0, 1.15 * VDD, True),
    ("fall", VDD, -0.15 * VDD, True),
], ids=["rise to 0.89", "rise to 0.91", "fall to 0.11", "fall to 0.09", "rise to 1.15", "fall to -0.15"])
def test_edge_must_settle_within_a_tenth_of_its_rail(driver, way, start, end, refused):
    found = edge(driver, way, ramp(start, end))
    if refused:
        assert isinstance(found, str) and "has not settled" in found, found
    else:
        assert not isinstance(found, str), found


@pytest.mark.parametrize("way, rail, bump, refused", [
    ("rise", 0.0, 0.51 * VDD, True),
    ("rise", 0.0, 0.49 * VDD, False),
    ("fall", VDD, 0.49 * VDD, True),
    ("fall", VDD, 0.51 * VDD, False),
], ids=["rise from 0.51", "rise from 0.49", "fall from 0.49", "fall from 0.51"])
def test_edge_must_start_on_its_old_side_of_half(driver, way, rail, bump, refused):
    # The output reaches the start level only at `from`, as a coupling bump, and is back on its
    # rail well before the ramp. A plain ramp from 0.49*vdd would have no 20% crossing to read.
    curve = ramp(rail, VDD - rail, before=[(FROM - 50e-12, rail), (FROM, bump), (FROM + 50e-12, rail)])
    found = edge(driver, way, curve)
    if refused:
        assert isinstance(found, str) and f"should {way} but starts at" in found, found
    else:
        assert found == pytest.approx((1.35e-9 - MID, 0.18e-9), rel=1e-9, abs=0)


def excess(driver, curve, start, stop):
    times, values = curve
    text = (f"excess {start!r} {stop!r}\ntime {' '.join(map(repr, times))}\n"
            f"value {' '.join(map(repr, values))}\n")
    result = run([str(driver("wave_cases"))], input=text)
    assert result.returncode == 0, result.stderr
    words = result.stdout.split()
    assert len(words) == 2 and words[0] == "excess", result.stdout
    return float(words[1])


# a window of exactly 10 ns on the 5 ps grid; its standing current is the mean over its last 2 ns
EXCESS_FROM, EXCESS_TO = 200 * STEP, 2200 * STEP


@pytest.mark.parametrize("standing", [2e-6, -3e-6])
def test_excess_of_a_constant_current_is_zero(driver, standing):
    curve = waveform([(0.0, standing), (12e-9, standing)])
    assert abs(excess(driver, curve, EXCESS_FROM, EXCESS_TO)) < 1e-24


@pytest.mark.parametrize("standing", [2e-6, -3e-6])
def test_excess_of_a_pulse_is_its_charge(driver, standing):
    # a 1 mA triangle 2 ps wide carries 1 fC
    curve = waveform([(0.0, standing), (3e-9 - 1e-12, standing), (3e-9, standing + 1e-3),
                      (3e-9 + 1e-12, standing), (12e-9, standing)])
    assert excess(driver, curve, EXCESS_FROM, EXCESS_TO) == pytest.approx(1e-15, rel=1e-9, abs=0)


def test_excess_ignores_a_ripple_that_changes_sign_every_step(driver):
    # A standing current read from the last sample alone would be 0.5 uA off, 5 fC over the window.
    # The ripple's first step is not balanced, which leaves 1.25e-18 C.
    times, values = waveform([(0.0, -4e-6), (3e-9 - 1e-12, -4e-6), (3e-9, 1e-3), (3e-9 + 1e-12, -4e-6),
                              (12e-9, -4e-6)])
    values = [value + (0.5e-6 if round(time / STEP) % 2 else -0.5e-6) if time > 4e-9 else value
              for time, value in zip(times, values)]
    assert excess(driver, (times, values), EXCESS_FROM, EXCESS_TO) == pytest.approx(
        0.5 * (1e-3 + 4e-6) * 2e-12, rel=1e-2, abs=0)


def reading(driver, head, curve):
    """The one figure that wave_cases prints for `head`, its first input line, or its refusal."""
    times, values = curve
    text = f"{head}\ntime {' '.join(map(repr, times))}\nvalue {' '.join(map(repr, values))}\n"
    result = run([str(driver("wave_cases"))], input=text)
    assert result.returncode == 0, result.stderr
    if result.stdout.startswith("refused: "):
        return result.stdout.strip()
    words = result.stdout.split()
    assert len(words) == 2 and words[0] == head.split()[0], result.stdout
    return float(words[1])


def settled(driver, curve, final, band, start):
    return reading(driver, f"settled {final!r} {band!r} {start!r}", curve)


@pytest.mark.parametrize("final, start, end", [(VDD, 0.0, VDD), (0.0, VDD, 0.0)], ids=["rise", "fall"])
def test_settled_where_a_ramp_enters_the_band(driver, final, start, end):
    # a 1 ns ramp from 1.2 ns reaches 10% of its rail 0.9 ns in
    found = settled(driver, ramp(start, end, length=1e-9), final, 0.1 * VDD, 0.0)
    assert found == pytest.approx(2.1e-9, rel=1e-9, abs=0)


@pytest.mark.parametrize("end, refused", [(0.89 * VDD, True), (0.91 * VDD, False)], ids=["0.89", "0.91"])
def test_settled_needs_the_band_at_the_end(driver, end, refused):
    found = settled(driver, ramp(0.0, end), VDD, 0.1 * VDD, 0.0)
    assert isinstance(found, str) == refused, found
    if refused:
        assert "outside" in found


@pytest.mark.parametrize("bump, leaves", [(0.89 * VDD, True), (0.91 * VDD, False)], ids=["out to 0.89", "in at 0.91"])
def test_settled_takes_the_last_entry(driver, bump, leaves):
    # the output reaches its rail at 1.5 ns, then dips to `bump` at 5 ns and is back 50 ps later
    curve = waveform([(0.0, 0.0), (1.2e-9, 0.0), (1.5e-9, VDD), (4.95e-9, VDD), (5e-9, bump), (5.05e-9, VDD)])
    found = settled(driver, curve, VDD, 0.1 * VDD, 0.0)
    if leaves:
        assert found == pytest.approx(5e-9 + 50e-12 * 0.01 / 0.11, rel=1e-9, abs=0)
    else:
        assert found == pytest.approx(1.47e-9, rel=1e-9, abs=0)


def test_settled_from_a_later_start(driver):
    # inside the band from 1.47 ns: a start after that is its own answer, one before it is not
    curve = ramp(0.0, VDD)
    assert settled(driver, curve, VDD, 0.1 * VDD, 3e-9) == 3e-9
    assert settled(driver, curve, VDD, 0.1 * VDD, 1.3e-9) == pytest.approx(1.47e-9, rel=1e-9, abs=0)


def test_settled_on_one_point_is_refused(driver):
    assert "no waveform" in settled(driver, ([0.0], [VDD]), VDD, 0.1 * VDD, 0.0)


def test_settled_after_the_end_is_refused(driver):
    assert "nothing to read" in settled(driver, ramp(0.0, VDD), VDD, 0.1 * VDD, 13e-9)


def still(driver, curve, rate, start):
    return reading(driver, f"still {rate!r} {start!r}", curve)


@pytest.mark.parametrize("drift, moving", [(0.119, False), (0.121, True)], ids=["0.119 V/ns", "0.121 V/ns"])
def test_still_where_the_last_fast_step_ends(driver, drift, moving):
    # a 0.3 ns ramp from 1.2 ns, then a drift of `drift` V/ns from 2 ns to 4 ns, judged at 0.12 V/ns
    curve = waveform([(0.0, 0.0), (1.2e-9, 0.0), (1.5e-9, 0.6), (2e-9, 0.6), (4e-9, 0.6 + 2 * drift)])
    found = still(driver, curve, 0.12e9, 0.0)
    assert found == pytest.approx(4e-9 if moving else 1.5e-9, rel=1e-9, abs=0)


def test_still_from_a_later_start(driver):
    curve = waveform([(0.0, 0.0), (1.2e-9, 0.0), (1.5e-9, 0.6)])
    assert still(driver, curve, 0.12e9, 3e-9) == 3e-9
    assert still(driver, curve, 0.12e9, 1.3e-9) == pytest.approx(1.5e-9, rel=1e-9, abs=0)


@pytest.mark.parametrize("direction", [1, -1], ids=["rising", "falling"])
def test_still_takes_either_direction(driver, direction):
    curve = waveform([(0.0, 0.6), (1.2e-9, 0.6), (1.5e-9, 0.6 + direction * 0.5)])
    assert still(driver, curve, 0.12e9, 0.0) == pytest.approx(1.5e-9, rel=1e-9, abs=0)


def test_still_on_one_point_is_refused(driver):
    assert "no waveform" in still(driver, ([0.0], [0.6]), 0.12e9, 0.0)


# the inverter run and its raw files
def test_inverter_liberty(inverter, driver, tmp_path):
    result = run([str(driver("liberty_sample")), "read", str(inverter.lib)])
    assert result.returncode == 0, result.stderr
    library = json.loads(result.stdout)
    assert library["args"] == ["ovadder_tt"]
    cell = only(library, "cell", "ov_inv_1")
    assert Decimal(cell["attributes"]["area"]) == Decimal("1.44") * Decimal("3.78")

    states = [(group["attributes"]["when"], float(group["attributes"]["value"]))
              for group in groups(cell, "leakage_power")]
    assert [when for when, _ in states] == ["!A", "A"]
    assert all(value > 0 for _, value in states)
    assert float(cell["attributes"]["cell_leakage_power"]) == pytest.approx(
        sum(value for _, value in states) / 2, rel=1e-5)

    timing = only(only(cell, "pin", "Y"), "timing")
    assert timing["attributes"]["timing_sense"] == "negative_unate"
    assert "when" not in timing["attributes"]
    for kind in TIMING_TABLES:
        rows = [[float(item) for item in row.split(",")] for row in complex_attribute(only(timing, kind), "values")]
        assert len(rows) == 7 and all(len(row) == 7 for row in rows), kind
        for row in rows:
            assert 0 < row[0] and all(a < b for a, b in zip(row, row[1:])), f"{kind} does not grow with load"

    read_in_opensta(inverter.lib, tmp_path, 1)
    read_in_yosys(inverter.lib, tmp_path, 1)


def copy_work(inverter, tmp_path):
    work = tmp_path / "work"
    shutil.copytree(inverter.work, work)
    out = tmp_path / "out"
    out.mkdir()
    return work, out


def test_reuse_gives_the_same_liberty(inverter, tmp_path):
    work, out = copy_work(inverter, tmp_path)
    result = run(liberty_command(inverter.extracted, inverter.lef, work, out / "again.lib"))
    assert result.returncode == 0, result.stderr
    assert (out / "again.lib").read_bytes() == inverter.lib.read_bytes()


def recount(path):
    data = path.read_bytes()
    match = re.search(rb"No\. Points: *([0-9]+)", data)
    assert match, f"{path} has no 'No. Points' line"
    digits = match.group(1)
    other = b"9" * len(digits) if digits != b"9" * len(digits) else b"8" * len(digits)
    path.write_bytes(data[:match.start(1)] + other + data[match.end(1):])


GARBLES = {
    "missing": lambda path: path.unlink(),
    "empty": lambda path: path.write_bytes(b""),
    "cut": lambda path: path.write_bytes(path.read_bytes()[:-5]),
    "padded": lambda path: path.write_bytes(path.read_bytes() + bytes(8)),
    "points": recount,
    "text": lambda path: path.write_text("* not a raw file\n.end\n"),
    "vector renamed": lambda path: path.write_bytes(path.read_bytes().replace(b"i(vdd_0)", b"i(vdx_0)", 1)),
}
RAW_FILES = {"arc": Path("tt/ov_inv_1/A_s3/out.raw"), "leakage": Path("tt/ov_inv_1/leakage/out.raw")}


@pytest.mark.parametrize("garble", GARBLES)
@pytest.mark.parametrize("run_name", RAW_FILES)
def test_broken_raw_file_is_refused(inverter, tmp_path, run_name, garble):
    work, out = copy_work(inverter, tmp_path)
    broken = work / RAW_FILES[run_name]
    assert broken.is_file()
    GARBLES[garble](broken)

    result = run(liberty_command(inverter.extracted, inverter.lef, work, out / "ovadder_tt.lib"))
    line = check_refused(result, out)
    assert str(broken) in line


def halve(path):
    """A whole raw file of a run that ended half way."""
    data = path.read_bytes()
    head, marker, body = data.partition(b"Binary:\n")
    count = int(re.search(rb"No\. Variables: *([0-9]+)", head).group(1))
    points = int(re.search(rb"No\. Points: *([0-9]+)", head).group(1))
    kept = points // 2
    head = re.sub(rb"No\. Points: *[0-9]+", b"No. Points: " + str(kept).encode(), head)
    path.write_bytes(head + marker + body[:8 * count * kept])


def test_run_that_stops_short_is_refused(inverter, tmp_path):
    work, out = copy_work(inverter, tmp_path)
    broken = work / RAW_FILES["arc"]
    halve(broken)
    result = run(liberty_command(inverter.extracted, inverter.lef, work, out / "ovadder_tt.lib"))
    line = check_refused(result, out)
    assert str(broken) in line and "stops at" in line, line


@pytest.mark.parametrize("run_name, garble", [("arc", "missing"), ("leakage", "cut")])
def test_broken_raw_file_is_an_ordinary_error(inverter, tmp_path, run_name, garble):
    work, out = copy_work(inverter, tmp_path)
    GARBLES[garble](work / RAW_FILES[run_name])
    result = run(liberty_command(inverter.extracted, inverter.lef, work, out / "ovadder_tt.lib"))
    assert result.returncode == 2, result.stderr
    assert "internal error" not in result.stderr


# limits, corners, cells and functions
CORNER_TEXT = """# corners of the ovchar tests
[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 25

[[spec]]
name = "unused"
"""

BAD_LIMITS = {
    "missing key": (CORNER_TEXT.replace("vdd = 1.2\n", ""), "has no vdd"),
    "key twice": (CORNER_TEXT.replace("temp = 25\n", "temp = 25\ntemp = 125\n"), "temp given twice"),
    "garbled number": (CORNER_TEXT.replace("vdd = 1.2", "vdd = 1.2.0"), "vdd is no number"),
    "unknown res": (CORNER_TEXT.replace("temp = 25\n", 'temp = 25\nres = "typical"\n'), "typ, bcs or wcs"),
    "no corner": (CORNER_TEXT.replace("[[corner]]", "[corner]"), "no [[corner]]"),
    "two of one name": (CORNER_TEXT.replace("[[spec]]", '[[corner]]\nname = "tt"\nprocess = "ss"\nvdd = 1.08\ntemp = 125\n\n[[spec]]'),
                        "two corners named tt"),
}


@pytest.mark.parametrize("text", [CORNER_TEXT, CORNER_TEXT.replace('name = "tt"', 'name = "tt"  # typical # corner')],
                         ids=["plain", "comment after a string"])
def test_good_limits_file_is_read(inverter, tmp_path, text):
    limits = tmp_path / "limits.toml"
    limits.write_text(text)
    out = tmp_path / "out"
    out.mkdir()
    result = run(liberty_command(inverter.extracted, inverter.lef, inverter.work, out / "ovadder_tt.lib", limits))
    assert result.returncode == 0, result.stderr
    # the header comment names the limits file, and everything after it must match
    written, first = (out / "ovadder_tt.lib").read_text(), inverter.lib.read_text()
    assert str(limits) in written.split("library (")[0]
    assert written.split("library (", 1)[1] == first.split("library (", 1)[1]


@pytest.mark.parametrize("name", BAD_LIMITS)
def test_bad_limits_file_is_refused(inverter, tmp_path, name):
    text, message = BAD_LIMITS[name]
    assert text != CORNER_TEXT
    limits = tmp_path / "limits.toml"
    limits.write_text(text)
    out = tmp_path / "out"
    out.mkdir()
    result = run(liberty_command(inverter.extracted, inverter.lef, inverter.work, out / "ovadder_tt.lib", limits))
    assert result.returncode == 2
    line = check_refused(result, out)
    assert str(limits) in line and message in line, line


@pytest.mark.parametrize("option, value, message", [
    ("corner", "nocorner", "no corner nocorner in"),
    ("cells", "ov_nokit_1", "no cell ov_nokit_1"),
    ("cells", "ov_inv_1,ov_nokit_1", "no cell ov_nokit_1"),
])
def test_unknown_corner_or_cell_is_refused(inverter, tmp_path, option, value, message):
    out = tmp_path / "out"
    out.mkdir()
    result = run(liberty_command(inverter.extracted, inverter.lef, inverter.work, out / "ovadder_tt.lib",
                                 **{option: value}))
    assert result.returncode == 2
    assert message in check_refused(result, out)


def evaluate(driver, function, **inputs):
    result = run([str(driver("logic_cases")), function, *(f"{name}={value}" for name, value in inputs.items())])
    assert result.returncode == 0, result.stderr
    return result.stdout.strip()


@pytest.mark.parametrize("function, inputs, value", [
    ("(A^B)^CI", {"A": 1, "B": 1, "CI": 1}, "1"),
    ("(A&B)|(CI&(A^B))", {"A": 1, "B": 0, "CI": 1}, "1"),
    ("A|B&C", {"A": 1, "B": 0, "C": 0}, "1"),
    ("A^B&C", {"A": 1, "B": 1, "C": 0}, "1"),
    ("A^B|C", {"A": 1, "B": 1, "C": 1}, "1"),
    ("A|B^C", {"A": 1, "B": 1, "C": 1}, "1"),
    ("!A&B", {"A": 0, "B": 1}, "1"),
    ("!(A&B)", {"A": 1, "B": 1}, "0"),
])
def test_function_is_evaluated(driver, function, inputs, value):
    assert evaluate(driver, function, **inputs) == value


@pytest.mark.parametrize("function", ["A&", "(A|B", "A B", "A$B", "!", "A&&B", "", "A|C"])
def test_garbled_function_is_refused(driver, function):
    assert evaluate(driver, function, A=1, B=0).startswith("refused: function ")


# Verilog from the inverter's Liberty
TABLE = re.compile(r'(\w+) \(delay_7x7\) \{\s*index_1 \("([^"]*)"\);\s*index_2 \("([^"]*)"\);'
                   r'\s*values \( \\((?:\s*"[^"]*",? \\)+)\s*\);')


def read_tables(text):
    """Each delay table of ovchar's layout by kind: slews, loads and rows, in ns and pF."""
    found = {}
    for kind, slews, loads, rows in TABLE.findall(text):
        assert kind not in found, f"{kind} twice"
        found[kind] = ([float(item) for item in slews.split(",")], [float(item) for item in loads.split(",")],
                       [[float(item) for item in row.split(",")] for row in re.findall(r'"([^"]*)"', rows)])
    return found


def bilinear(table, slew, load):
    slews, loads, rows = table

    def locate(index, x):
        assert index[0] <= x <= index[-1]
        at = max(k for k in range(len(index) - 1) if index[k] <= x)
        return at, (x - index[at]) / (index[at + 1] - index[at])

    row, down = locate(slews, slew)
    column, across = locate(loads, load)
    low = rows[row][column] * (1 - across) + rows[row][column + 1] * across
    high = rows[row + 1][column] * (1 - across) + rows[row + 1][column + 1] * across
    return low * (1 - down) + high * down


@pytest.mark.parametrize("slew, load", [(None, None), (0.0966, 0.0234), (0.25, 0.05), (2.5074, 0.3)],
                         ids=["default", "grid point", "between points", "last point"])
def test_verilog_delays_are_the_tables(inverter, tmp_path, slew, load):
    tables = read_tables(inverter.lib.read_text())
    assert {"cell_rise", "cell_fall"} <= set(tables)
    command = [str(OVCHAR), "verilog", "--lib", str(inverter.lib), "--out", str(tmp_path)]
    if slew is not None:
        command += ["--slew", repr(slew), "--load", repr(load)]
    result = run(command)
    assert result.returncode == 0, result.stderr
    assert sorted(path.name for path in tmp_path.iterdir()) == ["ov_inv_1.v"]
    text = (tmp_path / "ov_inv_1.v").read_text()

    assert "module ov_inv_1 (A, Y);\n" in text
    assert re.search(r"^\s*input A;$", text, re.MULTILINE)
    assert re.search(r"^\s*output Y;$", text, re.MULTILINE)
    assert re.search(r"^\s*assign Y = ~A;$", text, re.MULTILINE)
    paths = re.findall(r"\(A => Y\) = \((\S+), (\S+)\);", text)
    assert len(paths) == 1, text

    slew, load = (0.0966, 0.0234) if slew is None else (slew, load)
    rise, fall = (float(value) for value in paths[0])
    assert rise == pytest.approx(bilinear(tables["cell_rise"], slew, load), abs=0.51e-4)
    assert fall == pytest.approx(bilinear(tables["cell_fall"], slew, load), abs=0.51e-4)
    assert rise != pytest.approx(fall, abs=1e-4)

    assert shutil.which("iverilog"), "iverilog not found on PATH"
    compiled = run(["iverilog", "-o", str(tmp_path / "check.vvp"), str(tmp_path / "ov_inv_1.v")])
    assert compiled.returncode == 0, compiled.stderr


@pytest.mark.parametrize("option, value", [("--slew", "3"), ("--slew", "0.01"), ("--load", "0.5")])
def test_verilog_point_outside_the_table_is_refused(inverter, tmp_path, option, value):
    result = run([str(OVCHAR), "verilog", "--lib", str(inverter.lib), "--out", str(tmp_path), option, value])
    assert result.returncode == 2
    line = check_refused(result, tmp_path)
    assert "outside the table's index" in line


# the step study
STEP_LINE = re.compile(r"ov_inv_1 tt slew 0\.0186 ns, max step (\S+), reltol (\S+), trtol (\S+): \S+ s CPU; worst against "
                       r"the first: delay (\S+) ps \(\S+%\), slew (\S+) ps \(\S+%\)")


def steps_command(inverter, work, trials):
    return [str(OVCHAR), "steps", "--limits", str(LIMITS), "--corner", "tt", "--cell", "ov_inv_1", "--input", "A",
            "--state", "0", "--slew", "0", "--extracted", str(inverter.extracted), "--benches", str(BENCHES),
            "--work", str(work), "--try", trials]


def test_step_study_compares_each_setting_with_the_first(inverter, tmp_path):
    result = run(steps_command(inverter, tmp_path, "2p/1e-3/7,100p/1e-3/7"))
    assert result.returncode == 0, result.stderr
    found = [STEP_LINE.fullmatch(line) for line in result.stdout.splitlines()]
    assert len(found) == 2 and all(found), result.stdout
    assert found[0].groups() == ("2p", "1e-3", "7", "0.00", "0.00")
    assert found[1].group(1) == "100p"
    assert float(found[1].group(5)) > 1, "a 100 ps step should move the 1 fF copy's slew by picoseconds"


@pytest.mark.parametrize("trials", ["10p/1e-3", "10p/x/7", "10p/1e-3/7,"])
def test_step_study_refuses_a_garbled_setting(inverter, tmp_path, trials):
    result = run(steps_command(inverter, tmp_path, trials))
    assert result.returncode == 2
    assert len(result.stderr.splitlines()) == 1 and result.stderr.startswith("ovchar: "), result.stderr
