"""ovchar compare's tables against a second reader of the same raw files."""
import shutil

import numpy as np
import pytest

import compare_reader as reader
from compare_reader import STEP, Paths, ReadError

DESIGN_LIST = reader.read_designs(reader.DESIGNS)
FIGURES = reader.figure_names()
ENTRIES = [(corner, design.name, figure) for corner in reader.CORNERS for design in DESIGN_LIST for figure in FIGURES]


class Results:
    """Each design's figures and each corner's table, read once and kept for the module."""

    def __init__(self, walk):
        self.walk = walk
        self.designs = {design.name: design for design in DESIGN_LIST}
        self.figures, self.tables = {}, {}

    def of(self, corner, name):
        if (corner, name) not in self.figures:
            try:
                vdd = reader.corner_vdd(corner)
                self.figures[corner, name] = reader.read_design(self.designs[name], corner, self.walk, vdd)
            except Exception as error:
                self.figures[corner, name] = error
        found = self.figures[corner, name]
        if isinstance(found, Exception):
            pytest.fail(f"{corner} {name}: {type(found).__name__}: {found}")
        return found

    def table(self, corner):
        if corner not in self.tables:
            self.tables[corner] = reader.read_csv(Paths().results / f"compare_{corner}.csv")
        return self.tables[corner]


@pytest.fixture(scope="module")
def results():
    return Results(reader.read_walk())


# the product's tables

@pytest.mark.parametrize("corner, design, figure", ENTRIES, ids=["-".join(entry) for entry in ENTRIES])
def test_entry_is_reproduced(results, corner, design, figure):
    given = results.table(corner).get(design, {})
    made = results.of(corner, design)
    found = [m for m in reader.mismatches(corner, {design: given}, {design: made}) if m.figure == figure]
    assert not found, str(found[0])


@pytest.mark.parametrize("corner", reader.CORNERS)
@pytest.mark.parametrize("design", [design.name for design in DESIGN_LIST])
def test_table_holds_exactly_the_reader_figures(results, corner, design):
    made = list(results.of(corner, design))
    assert made == FIGURES, f"{corner} {design}: the reader makes {made}"
    given = results.table(corner).get(design, {})
    extra = [figure for figure in given if figure not in made]
    missing = [figure for figure in made if figure not in given]
    assert not extra and not missing, f"{corner} {design}: csv has extra {extra}, lacks {missing}"


@pytest.mark.parametrize("corner", reader.CORNERS)
def test_table_holds_exactly_the_listed_designs(results, corner):
    listed = [design.name for design in DESIGN_LIST]
    given = list(results.table(corner))
    extra = [name for name in given if name not in listed]
    missing = [name for name in listed if name not in given]
    assert not extra and not missing, f"{corner}: csv has designs {extra} not in {reader.DESIGNS} and lacks {missing}"


# comparison limits, on copies of the tt table

def altered_table(tmp_path, change):
    lines = (Paths().results / "compare_tt.csv").read_text().splitlines()
    path = tmp_path / "compare_tt.csv"
    path.write_text("\n".join(change(lines)) + "\n")
    return reader.read_csv(path)


def new_mismatches(results, table):
    """Mismatches that the copy adds, for the first design and for designs that aren't listed."""
    design = DESIGN_LIST[0].name
    made = {design: results.of("tt", design)}

    def kept(entries):
        return {name: rows for name, rows in entries.items() if name == design or name not in results.designs}

    before = set(reader.mismatches("tt", kept(results.table("tt")), made))
    return set(reader.mismatches("tt", kept(table), made)) - before


def replaced(design, figure, text):
    def change(lines):
        prefix = f"{design},{figure},"
        assert sum(line.startswith(prefix) for line in lines) == 1, prefix
        return [prefix + text if line.startswith(prefix) else line for line in lines]
    return change


@pytest.mark.parametrize("factor, fails", [(1.021, True), (0.979, True), (1.019, False), (0.981, False)])
def test_two_percent_limit(results, tmp_path, factor, fails):
    design, figure = DESIGN_LIST[0].name, "energy_mean_fj"
    value = results.of("tt", design)[figure]
    found = new_mismatches(results, altered_table(tmp_path, replaced(design, figure, f"{value * factor:.6g}")))
    assert {(m.design, m.figure) for m in found} == ({(design, figure)} if fails else set())


@pytest.mark.parametrize("text, value, agrees", [
    ("0", 0.0, True), ("0", 0.9e-12, True), ("0", -0.9e-12, True), ("0", 1.1e-12, False), ("0", -1.1e-12, False),
    ("1.1e-12", 0.0, False), ("0.9e-12", 0, True), ("none", "none", True), ("none", "n/a", False),
    ("001 110", "001 110", True), ("001 110", "001", False), ("none", 1.0, False), ("1", "none", False),
    ("1.5", 1.5, True), ("1.5x", 1.5, False), ("nan", float("nan"), False), ("inf", float("inf"), False),
])
def test_agreement_rule(text, value, agrees):
    assert reader.agrees(text, value) == agrees


def test_missing_figure_fails(results, tmp_path):
    design = DESIGN_LIST[0].name
    prefix = f"{design},devices,"
    found = new_mismatches(results, altered_table(tmp_path, lambda lines: [
        line for line in lines if not line.startswith(prefix)]))
    assert [(m.design, m.figure, m.csv) for m in found] == [(design, "devices", "(missing)")]


def test_extra_figure_fails(results, tmp_path):
    design = DESIGN_LIST[0].name
    found = new_mismatches(results, altered_table(tmp_path, lambda lines: lines + [f"{design},devices_spare,3"]))
    assert [(m.design, m.figure) for m in found] == [(design, "devices_spare")]


def test_extra_design_fails(results, tmp_path):
    found = new_mismatches(results, altered_table(tmp_path, lambda lines: lines + ["unlisted_design,devices,3"]))
    assert [(m.design, m.figure) for m in found] == [("unlisted_design", "devices")]


@pytest.mark.parametrize("garbled", ["19o.241", "1.2.3", "12 ps", "-"])
def test_garbled_number_fails(results, tmp_path, garbled):
    design, figure = DESIGN_LIST[0].name, "energy_max_fj"
    found = new_mismatches(results, altered_table(tmp_path, replaced(design, figure, garbled)))
    assert [(m.design, m.figure, m.csv) for m in found] == [(design, figure, garbled)]


@pytest.mark.parametrize("change, message", [
    (lambda lines: lines[1:], "header"),
    (lambda lines: lines[:1] + lines[2:], "header"),
    (lambda lines: lines + [lines[2]], "twice"),
    (lambda lines: lines + [lines[2] + ",1"], "design,figure,value"),
    (lambda lines: lines + [lines[2].rsplit(",", 1)[0] + ","], "design,figure,value"),
])
def test_malformed_table_fails(tmp_path, change, message):
    with pytest.raises(ReadError, match=message):
        altered_table(tmp_path, change)


# missing and damaged raw files

@pytest.fixture
def copied_runs(tmp_path):
    design = DESIGN_LIST[0]
    source = Paths().compare / "tt" / design.name
    shutil.copytree(source, tmp_path / "tt" / design.name)
    return design, tmp_path, tmp_path / "tt" / design.name


def read_copy(results, design, root):
    return reader.read_design(design, "tt", results.walk, reader.corner_vdd("tt"), Paths(compare=root))


def test_copied_runs_read_like_the_originals(results, copied_runs):
    design, root, _ = copied_runs
    assert read_copy(results, design, root) == results.of("tt", design.name)


@pytest.mark.parametrize("run", ["walk", "op"])
def test_missing_raw_file_fails(results, copied_runs, run):
    design, root, folder = copied_runs
    (folder / run / "out.raw").unlink()
    with pytest.raises(ReadError, match="missing"):
        read_copy(results, design, root)


@pytest.mark.parametrize("run", ["walk", "op"])
@pytest.mark.parametrize("keep", [0.5, 0.999, 0.01])
def test_raw_file_cut_short_fails(results, copied_runs, run, keep):
    design, root, folder = copied_runs
    path = folder / run / "out.raw"
    data = path.read_bytes()
    path.write_bytes(data[:int(len(data) * keep)])
    with pytest.raises(ReadError):
        read_copy(results, design, root)


def test_design_without_runs_fails(results, tmp_path):
    design = reader.Design("unrun_design", "ov_fa_mirror_1", "extracted", ["ov_fa_mirror_1"], "-", "-", "-")
    with pytest.raises(ReadError, match="missing"):
        reader.read_design(design, "tt", results.walk, 1.2, Paths(compare=tmp_path))


def test_core_node_missing_from_the_raw_file_fails(results, copied_runs):
    design, root, _ = copied_runs
    renamed = reader.Design(design.name, design.subcircuit, design.netlist, design.parts, "nowhere", "-", "-")
    with pytest.raises(ReadError, match="lacks"):
        read_copy(results, renamed, root)


def test_unknown_corner_fails():
    with pytest.raises(ReadError):
        reader.corner_vdd("nocorner")


@pytest.mark.parametrize("line", [
    "extra_design ov_fa_mirror_1 extracted ov_fa_mirror_1 !sn !con",
    "ov_fa_mirror_1 ov_fa_mirror_1 extracted ov_fa_mirror_1 !sn !con 28",
])
def test_garbled_designs_list_fails(tmp_path, line):
    path = tmp_path / "compare.designs"
    path.write_text(reader.DESIGNS.read_text() + line + "\n")
    with pytest.raises(ReadError):
        reader.read_designs(path)


# synthetic walks: CI toggles, so S changes in every step and CO holds 0

VDD = 1.2
PS = 1e-12
SPACING = 2 * PS
RAMP = 40 * PS
PIN_LAG = 30 * PS
DELAY = 100 * PS
CHARGE_WIDTH = 100 * PS
WALK = [0, 1, 0, 1, 0]
PAIR_WALK = [0, 3, 0, 3, 0]
POWER = (1e-6, 0.5e-6)
PULSE_ENERGY = (20e-15, 10e-15)


def trace(time, walk, bit, lag, delays=None):
    """One signal through the walk, its edge in step k centred at k STEP + lag + delays[k]."""
    times, levels = [0.0], [bit(walk[0]) * VDD]
    for step in range(1, len(walk)):
        old, new = bit(walk[step - 1]), bit(walk[step])
        if old != new:
            centre = step * STEP + lag + (delays or {}).get(step, 0.0)
            times += [centre - RAMP / 2, centre + RAMP / 2]
            levels += [old * VDD, new * VDD]
    return np.interp(time, times, levels)


def synthetic(walk=WALK, delays=None, skew=None, power=None, op_power=None):
    """Walk and operating-point waves of an ideal adder; power and op_power map a state to (P_vdd, P_vddi)."""
    time = np.arange(0.0, len(walk) * STEP + SPACING / 2, SPACING)
    waves = {"time": time}
    for pin, shift in reader.PINS.items():
        lag = RAMP / 2 + (skew or {}).get(pin, 0.0)
        waves[f"v(in_{pin})"] = trace(time, walk, lambda state: state >> shift & 1, lag)
        waves[f"v({pin})"] = trace(time, walk, lambda state: state >> shift & 1, lag + PIN_LAG)
    defaults = {step: DELAY for step in range(1, len(walk))}
    defaults.update(delays or {})
    for name, bit in reader.LOGIC.items():
        waves[f"v({name})"] = trace(time, walk, bit, RAMP / 2, defaults)
    waves["v(xdut.sc)"] = waves["v(s)"].copy()
    waves["v(xdut.cc)"] = waves["v(co)"].copy()
    waves["v(xdut.cn)"] = VDD - waves["v(co)"]

    def drawn(state):
        return (power or {}).get(state, POWER)

    state_now = np.array(walk)[np.minimum((time / STEP).astype(int), len(walk) - 1)]
    for index, supply in enumerate(("vdd", "vddi")):
        current = -np.array([drawn(state)[index] for state in state_now]) / VDD
        for step in range(1, len(walk)):
            burst = (time >= step * STEP + RAMP / 2) & (time < step * STEP + RAMP / 2 + CHARGE_WIDTH)
            current[burst] -= PULSE_ENERGY[index] / CHARGE_WIDTH / VDD
        waves[f"i({supply})"] = current

    op = {}
    for state in range(8):
        standing = (op_power or {}).get(state, drawn(state))
        op[f"i(vdd_{state})"] = np.array([-standing[0] / VDD])
        op[f"i(vddi_{state})"] = np.array([-standing[1] / VDD])
    return waves, op


def figures(waves, op, walk=WALK, core_s="sc", core_co="cc"):
    return reader.wave_figures(waves, op, walk, VDD, core_s, core_co)


def hold(waves, name, start, end, value):
    time = waves["time"]
    waves[name][(time >= start) & (time <= end)] = value


def pulse(waves, name, start, width, level=VDD, base=0.0):
    """A trapezoid from base to level and back, crossing halfway at start and at start + width."""
    time = waves["time"]
    knots = [start - 10 * PS, start + 10 * PS, start + width - 10 * PS, start + width + 10 * PS]
    span = (time >= knots[0]) & (time <= knots[-1])
    waves[name][span] = np.interp(time[span], knots, [base, level, level, base])


def window_end(step):
    return (step + 1) * STEP


def test_ideal_walk():
    found = figures(*synthetic())
    assert found["s_delay_in_both_min_ps"] == pytest.approx(100, abs=1e-3)
    assert found["s_delay_pin_both_max_ps"] == pytest.approx(70, abs=1e-3)
    assert found["s_delay_in_both_spread_ps"] == pytest.approx(0, abs=1e-3)
    assert found["co_delay_in_both_min_ps"] == "none"
    assert found["s_multi_both_max_ps"] == "none"
    assert found["failed_steps"] == 0
    assert found["s_glitch_steps"] == 0 and found["co_glitch_widest_ps"] == "none"
    assert found["energy_mean_fj"] == pytest.approx(30, rel=0.05)
    assert found["energy_vddi_max_fj"] == pytest.approx(10, rel=0.05)
    assert found["state_001_end_uw"] == pytest.approx(1.5, rel=1e-9)
    assert found["state_111_end_uw"] == "none"
    assert found["unsettled_states"] == "none"
    assert found["static_max_uw"] == pytest.approx(1.5, rel=1e-9)
    assert found["static_vddi_mean_uw"] == pytest.approx(0.5, rel=1e-9)


def test_crossing_on_the_cubic():
    time = np.arange(6.0) * PS
    y = (np.arange(6.0) - 1.0) ** 3
    root = 1.0 + 8.5 ** (1 / 3)
    assert reader.crossings(time, y, 8.5, True, 0, time[-1]) == [pytest.approx(root * PS, abs=1e-6 * PS)]
    assert reader.crossings(time, y, 8.5, True, 0, time[-1], cubic=False) == [pytest.approx((3 + 0.5 / 19) * PS)]
    assert reader.crossings(time, y, 8.5, False, 0, time[-1]) == []
    assert reader.crossings(time, y, 8.5, True, 0, 3 * PS) == []
    # no sample beyond the last pair, so the last pair is a straight line
    assert reader.crossings(time, y, 30, True, 0, time[-1]) == [pytest.approx((4 + 3 / 37) * PS)]


# worst, least and greatest picks, each in both orders

@pytest.mark.parametrize("rises, falls", [((100, 160), (120, 90)), ((160, 100), (90, 120))])
def test_delay_picks(rises, falls):
    delays = {1: rises[0] * PS, 3: rises[1] * PS, 2: falls[0] * PS, 4: falls[1] * PS}
    found = figures(*synthetic(delays=delays))
    expected = {
        "s_delay_in_rise_min_ps": 100, "s_delay_in_rise_max_ps": 160, "s_delay_in_rise_spread_ps": 60,
        "s_delay_in_fall_min_ps": 90, "s_delay_in_fall_max_ps": 120, "s_delay_in_fall_spread_ps": 30,
        "s_delay_in_both_min_ps": 90, "s_delay_in_both_max_ps": 160, "s_delay_in_both_spread_ps": 70,
        "s_delay_pin_rise_min_ps": 70, "s_delay_pin_rise_max_ps": 130, "s_delay_pin_rise_spread_ps": 60,
        "s_delay_pin_both_min_ps": 60, "s_delay_pin_both_max_ps": 130, "s_delay_pin_both_spread_ps": 70,
    }
    for figure, value in expected.items():
        assert found[figure] == pytest.approx(value, abs=1e-3), figure


@pytest.mark.parametrize("rises, falls", [((100, 160), (120, 90)), ((160, 100), (90, 120))])
def test_multi_input_delay_picks(rises, falls):
    delays = {1: rises[0] * PS, 3: rises[1] * PS, 2: falls[0] * PS, 4: falls[1] * PS}
    found = figures(*synthetic(PAIR_WALK, delays=delays), walk=PAIR_WALK)
    expected = {
        "co_multi_rise_max_ps": 160, "co_multi_rise_spread_ps": 60,
        "co_multi_fall_max_ps": 120, "co_multi_fall_spread_ps": 30,
        "co_multi_both_max_ps": 160, "co_multi_both_spread_ps": 70,
    }
    for figure, value in expected.items():
        assert found[figure] == pytest.approx(value, abs=1e-3), figure
    assert found["co_delay_in_both_max_ps"] == "none"
    assert found["s_multi_both_max_ps"] == "none"


@pytest.mark.parametrize("late", ["b", "ci"])
def test_latest_input_starts_the_delay(late):
    waves, op = synthetic(PAIR_WALK, skew={late: 10 * PS})
    found = figures(waves, op, walk=PAIR_WALK)
    assert found["co_multi_both_max_ps"] == pytest.approx(90, abs=1e-3)
    assert found["co_multi_both_spread_ps"] == pytest.approx(0, abs=1e-3)


@pytest.mark.parametrize("first, second", [(0.3, -0.5), (-0.5, 0.3), (0.5, -0.3), (-0.3, 0.5)])
def test_farthest_end_power_is_kept(first, second):
    waves, op = synthetic()
    for step, deviation in ((1, first), (3, second)):
        hold(waves, "i(vdd)", window_end(step) - 2e-9, window_end(step), -(POWER[0] + deviation * 1e-6) / VDD)
    found = figures(waves, op)
    farthest = first if abs(first) > abs(second) else second
    assert found["state_001_end_uw"] == pytest.approx(1.5 + farthest, rel=1e-9)
    assert found["state_000_end_uw"] == pytest.approx(1.5, rel=1e-9)
    assert found["unsettled_states"] == "001"


@pytest.mark.parametrize("extras", [(5, 12), (12, 5)])
@pytest.mark.parametrize("supply, share", [("i(vdd)", 0), ("i(vddi)", 1)])
def test_energy_picks(extras, supply, share):
    waves, op = synthetic()
    for step, extra in zip((1, 3), extras):
        burst = (waves["time"] >= step * STEP + 1e-9) & (waves["time"] < step * STEP + 1.1e-9)
        waves[supply][burst] -= extra * 1e-15 / 100e-12 / VDD
    found = figures(waves, op)
    assert found["energy_max_fj"] == pytest.approx(30 + 12, rel=1e-3)
    assert found["energy_mean_fj"] == pytest.approx(30 + 17 / 4, rel=1e-3)
    assert found["energy_vddi_max_fj"] == pytest.approx(10 + 12 * share, rel=1e-3)
    assert found["energy_vddi_mean_fj"] == pytest.approx(10 + 17 / 4 * share, rel=1e-3)


@pytest.mark.parametrize("first, second", [((3e-6, 0.7e-6), (2e-6, 0.9e-6)), ((2e-6, 0.9e-6), (3e-6, 0.7e-6))])
def test_static_picks(first, second):
    found = figures(*synthetic(op_power={2: first, 5: second}))
    assert found["static_max_uw"] == pytest.approx(3.7, rel=1e-9)
    assert found["static_vddi_max_uw"] == pytest.approx(0.9, rel=1e-9)
    assert found["static_mean_uw"] == pytest.approx((6 * 1.5 + 3.7 + 2.9) / 8, rel=1e-9)
    assert found["state_010_op_uw"] == pytest.approx(sum(first) * 1e6, rel=1e-9)


@pytest.mark.parametrize("highs, lows", [((1.10, 1.15), (0.05, 0.02)), ((1.15, 1.10), (0.02, 0.05))])
def test_core_level_picks(highs, lows):
    waves, op = synthetic()
    for step, level in zip((1, 3, 2, 4), highs + lows):
        hold(waves, "v(xdut.sc)", window_end(step) - 1e-9, window_end(step), level)
    found = figures(waves, op)
    assert found["core_s_high_min_v"] == pytest.approx(1.10, abs=1e-12)
    assert found["core_s_low_max_v"] == pytest.approx(0.05, abs=1e-12)
    assert found["core_co_low_max_v"] == 0
    assert found["core_co_high_min_v"] == "none"


def test_inverted_core_node():
    found = figures(*synthetic(), core_co="!cn")
    assert found["core_co_high_min_v"] == pytest.approx(VDD, abs=1e-12)
    assert found["core_co_low_max_v"] == "none"
    assert figures(*synthetic(), core_s="-", core_co="-")["core_s_low_max_v"] == "n/a"


@pytest.mark.parametrize("widths", [(80, 120), (120, 80)])
def test_widest_glitch_over_steps(widths):
    waves, op = synthetic()
    for step, width in zip((1, 3), widths):
        pulse(waves, "v(co)", step * STEP + 1e-9, width * PS)
    found = figures(waves, op)
    assert found["co_glitch_steps"] == 2
    assert found["co_glitch_widest_ps"] == pytest.approx(120, abs=1e-3)
    assert found["s_glitch_steps"] == 0


@pytest.mark.parametrize("widths", [(50, 90), (90, 50)])
def test_widest_glitch_inside_a_step(widths):
    waves, op = synthetic()
    pulse(waves, "v(co)", 2 * STEP + 1e-9, widths[0] * PS)
    pulse(waves, "v(co)", 2 * STEP + 2e-9, widths[1] * PS)
    found = figures(waves, op)
    assert found["co_glitch_steps"] == 1
    assert found["co_glitch_widest_ps"] == pytest.approx(90, abs=1e-3)


@pytest.mark.parametrize("early, steps", [(False, 0), (True, 1)])
def test_changing_output_glitches_past_one_crossing(early, steps):
    waves, op = synthetic(delays={1: 300 * PS})
    if early:
        pulse(waves, "v(s)", STEP + 60 * PS, 30 * PS)
    found = figures(waves, op)
    assert found["s_glitch_steps"] == steps
    assert found["s_glitch_widest_ps"] == (pytest.approx(30, abs=1e-3) if early else "none")
    assert found["s_delay_in_rise_max_ps"] == pytest.approx(300, abs=1e-3)


def test_unsettled_output_has_no_glitches():
    waves, op = synthetic()
    pulse(waves, "v(co)", STEP + 1e-9, 100 * PS)
    hold(waves, "v(co)", window_end(1) - 1e-9, window_end(1), 0.5 * VDD)
    found = figures(waves, op)
    assert found["failed_steps"] == 1
    assert found["co_glitch_steps"] == 0


def test_first_input_crossing_and_last_pin_crossing():
    waves, op = synthetic(delays={1: 300 * PS}, skew={"ci": 100 * PS})
    pulse(waves, "v(ci)", STEP + 40 * PS, 30 * PS)
    pulse(waves, "v(in_ci)", STEP + 1e-9, 30 * PS, level=0.0, base=VDD)
    found = figures(waves, op)
    assert found["s_delay_in_rise_max_ps"] == pytest.approx(200, abs=1e-3)
    assert found["s_delay_pin_rise_max_ps"] == pytest.approx(170, abs=1e-3)


# limits

@pytest.mark.parametrize("name, miss, failed", [
    ("v(s)", 0.099, 0), ("v(s)", 0.101, 1), ("v(co)", 0.099, 0), ("v(co)", 0.101, 1),
])
def test_settling_limit(name, miss, failed):
    waves, op = synthetic()
    wanted = reader.LOGIC[name[2:-1]](WALK[1])
    level = (wanted - miss) * VDD if wanted else miss * VDD
    hold(waves, name, window_end(1) - 1e-9, window_end(1), level)
    assert figures(waves, op)["failed_steps"] == failed


@pytest.mark.parametrize("start, counted", [(0.49, True), (0.51, False)])
def test_delay_needs_the_old_side_at_the_start(start, counted):
    waves, op = synthetic(delays={1: 100 * PS, 3: 160 * PS})
    hold(waves, "v(s)", 3 * STEP - 1e-9, 3 * STEP, start * VDD)
    found = figures(waves, op)
    assert found["s_delay_in_rise_max_ps"] == pytest.approx(160 if counted else 100, abs=1e-3)
    # from the new side, S crosses twice in step 3, one crossing past what a change may have
    assert found["s_glitch_steps"] == (0 if counted else 1)


@pytest.mark.parametrize("start, steps", [(0.49, 0), (0.51, 1)])
def test_holding_output_glitches_at_one_crossing(start, steps):
    waves, op = synthetic()
    hold(waves, "v(co)", 2 * STEP - 1e-9, 2 * STEP, start * VDD)
    assert figures(waves, op)["co_glitch_steps"] == steps


@pytest.mark.parametrize("standing, deviation, unsettled", [
    (10e-6, 0.49e-6, "none"), (10e-6, 0.51e-6, "001"), (10e-6, -0.51e-6, "001"),
    (1e-6, 0.099e-6, "none"), (1e-6, 0.101e-6, "001"), (1e-6, -0.101e-6, "001"),
])
def test_unsettled_state_limit(standing, deviation, unsettled):
    waves, op = synthetic(power={1: (standing - POWER[1], POWER[1])})
    hold(waves, "i(vdd)", window_end(3) - 2e-9, window_end(3), -(standing - POWER[1] + deviation) / VDD)
    assert figures(waves, op)["unsettled_states"] == unsettled


@pytest.mark.parametrize("share, margin, fails", [
    (0, -0.01e-15, True), (0, 0.01e-15, False), (1, -0.01e-15, True), (1, 0.01e-15, False),
])
def test_negative_energy_fails(share, margin, fails):
    base = figures(*synthetic())
    energy = (base["energy_max_fj"], base["energy_vddi_max_fj"])[share] * 1e-15
    standing = list(POWER)
    standing[share] += (energy - margin) / STEP
    waves, op = synthetic(op_power={1: tuple(standing)})
    if fails:
        with pytest.raises(ReadError, match="negative energy"):
            figures(waves, op)
    else:
        assert figures(waves, op)["energy_max_fj"] > 0


def test_walk_that_disagrees_with_the_ramps_fails():
    waves, op = synthetic()
    with pytest.raises(ReadError, match="in_ci"):
        figures(waves, op, walk=[0, 1, 0, 1, 1])


def test_waves_shorter_than_the_walk_fail():
    waves, op = synthetic()
    with pytest.raises(ReadError, match="short"):
        figures(waves, op, walk=WALK + [1])


# netlists and layout

def test_spice_numbers():
    assert reader.spice_number("0.74u") == pytest.approx(0.74e-6)
    assert reader.spice_number("88.8f") == pytest.approx(88.8e-15)
    assert reader.spice_number("2meg") == pytest.approx(2e6)
    assert reader.spice_number("1.3e-7") == pytest.approx(1.3e-7)
    for garbled in ("0.7x4u", "u", "1..2", "3q"):
        with pytest.raises(ReadError):
            reader.spice_number(garbled)


def test_mos_devices_count_multipliers(tmp_path):
    netlist = tmp_path / "cell.cdl"
    netlist.write_text("\n".join([
        ".SUBCKT cell A Y VDD VSS",
        "MN1 Y A VSS VSS sg13_lv_nmos w=0.50u l=0.13u m=2",
        "MP1 Y A VDD VDD sg13_hv_pmos w=1.0u",
        "+ l=0.45u",
        "XI1 Y A VDD VSS other_cell",
        "R1 A Y rsil w=1u l=2u",
        ".ENDS",
    ]) + "\n")
    count, area = reader.mos_devices(reader.joined_lines(netlist), netlist)
    assert count == 3
    assert area == pytest.approx(2 * 0.5 * 0.13 + 1.0 * 0.45)
    assert len(reader.subcircuit_lines(netlist, "cell")) == 4
    with pytest.raises(ReadError):
        reader.subcircuit_lines(netlist, "absent_cell")


def test_mos_without_length_fails(tmp_path):
    netlist = tmp_path / "cell.spice"
    netlist.write_text("X0 Y A VSS VSS sg13_lv_nmos w=0.5u\n")
    with pytest.raises(ReadError, match="without w or l"):
        reader.mos_devices(reader.joined_lines(netlist), netlist)


def test_widths_file_must_be_understood(tmp_path):
    path = tmp_path / "widths.txt"
    path.write_text("ov_fa_mirror_1 core_width_um = 9.09 device_width_um = 7.64\n")
    assert reader.read_widths(path) == {"ov_fa_mirror_1": (9.09, 7.64)}
    path.write_text("ov_fa_mirror_1 core_width_um = 9.09\n")
    with pytest.raises(ReadError):
        reader.read_widths(path)


def test_extracted_design_needs_its_widths_line(tmp_path):
    path = tmp_path / "widths.txt"
    path.write_text("ov_fa_xor8_1 core_width_um = 9.09 device_width_um = 7.88\n")
    design = next(design for design in reader.read_designs() if design.name == "ov_fa_mirror_1")
    with pytest.raises(ReadError, match="no line for ov_fa_mirror_1"):
        reader.layout_figures(design, Paths(widths=path))


def test_missing_lef_size_fails(tmp_path):
    lef = tmp_path / "lef"
    lef.mkdir()
    (lef / "ov_fa_mirror_1.lef").write_text("MACRO ov_fa_mirror_1\n  CLASS CORE ;\nEND ov_fa_mirror_1\n")
    with pytest.raises(ReadError, match="SIZE"):
        reader.lef_area("ov_fa_mirror_1", Paths(lef=lef))


def test_kit_lef_needs_pdk_root(monkeypatch, tmp_path):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(ReadError, match="PDK_ROOT"):
        reader.lef_area("sg13g2_xor2_1", Paths(lef=tmp_path))
