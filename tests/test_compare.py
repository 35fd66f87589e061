"""ovchar compare on synthetic walks: raw files written here with known delays, pulses, charges
and levels, read back by `ovchar compare --reuse`."""
import os

import numpy as np
import pytest

from conftest import REPO, run

OVCHAR = REPO / "build" / "bin" / "ovchar"
VDD = 1.2
HOLD = 6e-9
GRID = 10e-12
PS = 1e-12
NAMES = ["time", "v(in_a)", "v(in_b)", "v(in_ci)", "v(a)", "v(b)", "v(ci)", "v(s)", "v(co)", "i(vdd)", "i(vddi)",
         "v(xdut.ns)", "v(xdut.nc)"]
DESIGN = """\
* a stand-in with four devices for the counts
.subckt fake A B CI S CO VDD VSS
XM1 S A VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=2
XM2 S A VDD VDD sg13_lv_pmos w=0.5u l=0.2u ng=1 m=1
XM3 CO B VSS VSS sg13_lv_nmos w=300n l=130n
.ends fake
"""


def bit(state, k):
    return (state >> (2 - k)) & 1


def s_of(state):
    return bit(state, 0) ^ bit(state, 1) ^ bit(state, 2)


def co_of(state):
    a, b, c = bit(state, 0), bit(state, 1), bit(state, 2)
    return (a & b) | (c & (a ^ b))


def walk_states():
    result = run([str(OVCHAR), "walk"])
    assert result.returncode == 0, result.stderr
    return [int(line) for line in result.stdout.split()]


def raw_bytes(names, table, title="synthetic"):
    head = [f"Title: {title}", "Date: none", "Plotname: synthetic", "Flags: real",
            f"No. Variables: {len(names)}", f"No. Points: {table.shape[0]}", "Variables:"]
    head += [f"\t{k}\t{name}\t{'time' if k == 0 else 'voltage'}" for k, name in enumerate(names)]
    return ("\n".join(head) + "\nBinary:\n").encode() + np.ascontiguousarray(table, dtype="<f8").tobytes()


class Walk:
    """A walk whose every figure is set here. Delays, pulse edges and charges sit on the 10 ps grid,
    so both readers place them exactly."""

    def __init__(self):
        self.states = walk_states()
        self.steps = len(self.states) - 1
        self.delay = lambda k, output, rising: 200 * PS  # buffer input's 50% to the output's 50%
        self.pin_lag = 50 * PS
        self.level = {}     # (k, output): the level held over step k's window, in place of the rail
        self.pulses = {}    # (k, output): [(first crossing, second crossing)] after the window's start
        self.charge = lambda k: 20e-15  # drawn from VDD in step k; VDDI draws a quarter of it
        self.extra = {}     # k: power added over the last 2 ns of step k's window, W
        self.op = [1e-9] * 8
        self.op_vddi = [0.5e-9] * 8
        self.core = lambda k, node: None  # level of a core node at step k's end, None for the rail

    def tables(self):
        states = self.states
        count = len(states)
        time = np.arange(0, count * HOLD / GRID + 0.5).astype(int) * GRID
        cols = {name: np.zeros_like(time) for name in NAMES}
        cols["time"] = time
        window = np.minimum((time / HOLD + 1e-9).astype(int), count - 1)

        def ramp(values, start, old, new, width):
            inside = (time >= start) & (time <= start + width)
            values[inside] = old + (new - old) * (time[inside] - start) / width
            values[time > start + width] = new

        # inputs: 40 ps ramps at the buffers' inputs, the pins pin_lag later
        for k, name in enumerate("a b ci".split()):
            source, pin = cols[f"v(in_{name})"], cols[f"v({name})"]
            source[:] = bit(states[0], k) * VDD
            pin[:] = bit(states[0], k) * VDD
            for step in range(1, count):
                old, new = bit(states[step - 1], k) * VDD, bit(states[step], k) * VDD
                if old != new:
                    ramp(source, step * HOLD, old, new, 40 * PS)
                    ramp(pin, step * HOLD + self.pin_lag, old, new, 40 * PS)

        # outputs: 60 ps ramps centred on their 50% time, then the held level
        for output, function in (("s", s_of), ("co", co_of)):
            values = cols[f"v({output})"]
            values[:] = function(states[0]) * VDD
            held = function(states[0]) * VDD
            for step in range(1, count):
                start = step * HOLD
                new = function(states[step]) * VDD
                level = self.level.get((step, output), new)
                if function(states[step - 1]) * VDD != new:
                    middle = start + 20 * PS + self.delay(step, output, new > 0)
                    ramp(values, middle - 30 * PS, held, level, 60 * PS)
                else:
                    values[(time > start)] = level
                for first, second in self.pulses.get((step, output), []):
                    other = VDD - new
                    ramp(values, start + first - 30 * PS, level, other, 60 * PS)
                    ramp(values, start + second - 30 * PS, other, level, 60 * PS)
                held = level

        # supplies: the new state's standing current, a triangle of charge after each edge, and extras
        for step in range(count):
            inside = window == step
            cols["i(vdd)"][inside] = -self.op[states[step]] / VDD
            cols["i(vddi)"][inside] = -self.op_vddi[states[step]] / VDD
        for step in range(1, count):
            start = step * HOLD
            for name, share in (("i(vdd)", 1.0), ("i(vddi)", 0.25)):
                peak = share * self.charge(step) / (100 * PS)
                offset = time - start - 100 * PS
                triangle = (offset > 0) & (offset < 200 * PS)
                cols[name][triangle] -= peak * (1 - np.abs(offset[triangle] - 100 * PS) / (100 * PS))
            if step in self.extra:
                end = start + HOLD
                tail = (time > end - 2e-9 - GRID / 2) & (time < end + GRID / 2)
                cols["i(vdd)"][tail] -= self.extra[step] / VDD

        # core nodes follow their outputs, ns inverted, unless a level is set at a step's end
        cols["v(xdut.ns)"] = VDD - cols["v(s)"]
        cols["v(xdut.nc)"] = cols["v(co)"].copy()
        for step in range(1, count):
            for node in ("ns", "nc"):
                level = self.core(step, node)
                if level is not None:
                    late = (time > step * HOLD + 3e-9) & (time < (step + 1) * HOLD + GRID / 2)
                    cols[f"v(xdut.{node})"][late] = level
        return np.column_stack([cols[name] for name in NAMES])

    def write(self, folder):
        walk = folder / "work" / "tt" / "fake" / "walk"
        op = folder / "work" / "tt" / "fake" / "op"
        walk.mkdir(parents=True)
        op.mkdir(parents=True)
        (walk / "out.raw").write_bytes(raw_bytes(NAMES, self.tables()))
        names = ["v(dummy)"]
        values = [0.0]
        for state in range(8):
            names += [f"i(vdd_{state})", f"i(vddi_{state})"]
            values += [-self.op[state] / VDD, -self.op_vddi[state] / VDD]
        (op / "out.raw").write_bytes(raw_bytes(names, np.array([values])))


def compare(folder, designs=None, widths=None):
    (folder / "fake.cir").write_text(DESIGN)
    (folder / "designs").write_text(designs or f"fake fake {folder / 'fake.cir'} - !ns nc 3\n")
    (folder / "widths.txt").write_text(widths or "ov_fa_mirror_1 core_width_um = 9.09 device_width_um = 7.64\n")
    out = folder / "out"
    result = run([str(OVCHAR), "compare", "--limits", str(REPO / "signoff" / "ovadder.limits.toml"),
                  "--corners", "tt", "--designs", str(folder / "designs"),
                  "--extracted", str(REPO / "build" / "extracted"), "--lef", str(REPO / "build" / "lef"),
                  "--kit-lef", str(folder / "none.lef"), "--widths", str(folder / "widths.txt"),
                  "--benches", str(REPO / "benches"), "--work", str(folder / "work"), "--out", str(out),
                  "--reuse"])
    return result, out / "compare_tt.csv"


def figures(result, csv):
    assert result.returncode == 0, result.stderr
    lines = csv.read_text().splitlines()
    assert lines[0].startswith("# compare_tt.csv: written by ovchar compare")
    assert lines[1] == "design,figure,value"
    table = {}
    for line in lines[2:]:
        design, name, value = line.split(",")
        assert design == "fake"
        try:
            table[name] = value if name == "unsettled_states" else float(value)
        except ValueError:
            table[name] = value
    return table


def measured(walk, folder):
    walk.write(folder)
    return figures(*compare(folder))


def single_steps(walk, output, rising):
    function = s_of if output == "s" else co_of
    found = []
    for k in range(1, walk.steps + 1):
        old, new = walk.states[k - 1], walk.states[k]
        changed = sum(bit(old, i) != bit(new, i) for i in range(3))
        if changed == 1 and function(old) != function(new) and function(new) == rising:
            found.append(k)
    return found


@pytest.fixture(scope="module", autouse=True)
def built():
    for path in (OVCHAR, REPO / "build" / "extracted" / "sg13g2_buf_1.spice"):
        assert path.is_file(), f"{path} missing; run make compare"


# edges and the picks of min and max

@pytest.mark.parametrize("order", ["rising", "falling"])
def test_delays_by_edge_in_both_orders(tmp_path, order):
    walk = Walk()
    sign = 1 if order == "rising" else -1

    def delay(k, output, rising):
        base = {("s", True): 300, ("s", False): 500, ("co", True): 700, ("co", False): 900}[(output, rising)]
        return (base + sign * 2 * k) * PS

    walk.delay = delay
    table = measured(walk, tmp_path)
    for output in ("s", "co"):
        for rising, edge in ((True, "rise"), (False, "fall")):
            delays = [delay(k, output, rising) / PS for k in single_steps(walk, output, rising)]
            assert table[f"{output}_delay_in_{edge}_min_ps"] == pytest.approx(min(delays), abs=1e-3)
            assert table[f"{output}_delay_in_{edge}_max_ps"] == pytest.approx(max(delays), abs=1e-3)
            assert table[f"{output}_delay_pin_{edge}_max_ps"] == pytest.approx(max(delays) - 50, abs=1e-3)
        both = [delay(k, output, r) / PS for r in (True, False) for k in single_steps(walk, output, r)]
        assert table[f"{output}_delay_in_both_spread_ps"] == pytest.approx(max(both) - min(both), abs=1e-3)


# a step fails just past 10% of VDD from its rail

@pytest.mark.parametrize("off, failed", [(0.1 * VDD - 1e-3, 0), (0.1 * VDD + 1e-3, 1)])
def test_settling_limit(tmp_path, off, failed):
    walk = Walk()
    k = single_steps(walk, "s", True)[0]
    walk.level[(k, "s")] = VDD - off
    table = measured(walk, tmp_path)
    assert table["failed_steps"] == failed


# glitches: a holding output with two pulses, the wider one first or last

@pytest.mark.parametrize("pulses", [[(300 * PS, 450 * PS), (1000 * PS, 1100 * PS)],
                                    [(300 * PS, 400 * PS), (1000 * PS, 1150 * PS)]])
def test_widest_glitch(tmp_path, pulses):
    walk = Walk()
    k = next(k for k in range(1, walk.steps + 1) if co_of(walk.states[k - 1]) == co_of(walk.states[k]))
    walk.pulses[(k, "co")] = pulses
    table = measured(walk, tmp_path)
    assert table["co_glitch_steps"] == 1
    assert table["co_glitch_widest_ps"] == pytest.approx(150, abs=1e-3)
    assert table["s_glitch_steps"] == 0
    assert table["s_glitch_widest_ps"] == "none"


# energy: VDD and VDDI charges less the standing power, largest first or last

@pytest.mark.parametrize("rising", [True, False])
def test_energy(tmp_path, rising):
    walk = Walk()
    walk.charge = lambda k: (10 + (k if rising else 57 - k)) * 1e-15
    table = measured(walk, tmp_path)
    charges = np.array([walk.charge(k) for k in range(1, walk.steps + 1)])
    assert table["energy_mean_fj"] == pytest.approx(1.25 * VDD * charges.mean() * 1e15, rel=1e-4)
    assert table["energy_max_fj"] == pytest.approx(1.25 * VDD * charges.max() * 1e15, rel=1e-4)
    assert table["energy_vddi_max_fj"] == pytest.approx(0.25 * VDD * charges.max() * 1e15, rel=1e-4)


def test_negative_energy_is_an_error(tmp_path):
    walk = Walk()
    walk.write(tmp_path)
    # the operating point of state 0 now draws more than the walk does in that state
    op = tmp_path / "work" / "tt" / "fake" / "op" / "out.raw"
    walk.op[0] = 1e-9 + 20e-15 * 1.25 / HOLD * 2
    names = ["v(dummy)"]
    values = [0.0]
    for state in range(8):
        names += [f"i(vdd_{state})", f"i(vddi_{state})"]
        values += [-walk.op[state] / VDD, -walk.op_vddi[state] / VDD]
    op.write_bytes(raw_bytes(names, np.array([values])))
    result, csv = compare(tmp_path)
    assert result.returncode == 2
    assert "negative energy" in result.stderr
    assert not csv.exists()


# the end of a hold against the operating point, just inside and just past 0.1 uW

@pytest.mark.parametrize("extra, unsettled", [(0.09e-6, "none"), (0.11e-6, "010")])
def test_unsettled_limit(tmp_path, extra, unsettled):
    walk = Walk()
    k = walk.states.index(2)
    walk.extra[k] = extra
    table = measured(walk, tmp_path)
    assert table["unsettled_states"] == unsettled
    assert table["state_010_end_uw"] == pytest.approx((walk.op[2] + walk.op_vddi[2] + extra) * 1e6, rel=1e-3)


@pytest.mark.parametrize("first", [0.3e-6, 0.2e-6])
def test_farthest_entry_of_a_state(tmp_path, first):
    walk = Walk()
    entries = [k for k in range(1, walk.steps + 1) if walk.states[k] == 5]
    walk.extra[entries[0]] = first
    walk.extra[entries[-1]] = 0.5e-6 - first
    table = measured(walk, tmp_path)
    assert table["state_101_end_uw"] == pytest.approx((walk.op[5] + walk.op_vddi[5] + 0.3e-6) * 1e6, rel=1e-3)
    assert table["unsettled_states"] == "101"


# static power

def test_static_power(tmp_path):
    walk = Walk()
    walk.op = [1e-9 * (state + 1) for state in range(8)]
    walk.op_vddi = [2e-9 * (8 - state) for state in range(8)]
    table = measured(walk, tmp_path)
    total = [walk.op[s] + walk.op_vddi[s] for s in range(8)]
    assert table["static_max_uw"] == pytest.approx(max(total) * 1e6, rel=1e-6)
    assert table["static_mean_uw"] == pytest.approx(np.mean(total) * 1e6, rel=1e-6)
    assert table["static_vddi_max_uw"] == pytest.approx(16e-3, rel=1e-6)


# core levels: the highest low and lowest high, worst first or last

@pytest.mark.parametrize("ascending", [True, False])
def test_core_levels(tmp_path, ascending):
    walk = Walk()

    def core(k, node):
        wanted = s_of(walk.states[k]) ^ 1 if node == "ns" else co_of(walk.states[k])
        offset = (k if ascending else 57 - k) * 1e-3
        return VDD - 0.2 - offset if wanted else 0.1 + offset

    walk.core = core
    table = measured(walk, tmp_path)
    for node, figure in (("ns", "core_s"), ("nc", "core_co")):
        lows = [core(k, node) for k in range(1, walk.steps + 1) if core(k, node) < VDD / 2]
        highs = [core(k, node) for k in range(1, walk.steps + 1) if core(k, node) > VDD / 2]
        assert table[f"{figure}_low_max_v"] == pytest.approx(max(lows), abs=1e-9)
        assert table[f"{figure}_high_min_v"] == pytest.approx(min(highs), abs=1e-9)


# what the netlist gives

def test_devices_and_gate_area(tmp_path):
    table = measured(Walk(), tmp_path)
    assert table["devices"] == 4
    assert table["added_devices"] == 1
    assert table["gate_area_um2"] == pytest.approx(2 * 0.13 + 0.1 + 0.039, rel=1e-6)
    assert table["area_um2"] == "n/a"
    assert table["core_width_um"] == "n/a"


# inputs that must be refused

@pytest.mark.parametrize("designs", [
    "fake fake FILE - !ns nc\n",
    "fake fake FILE - !ns - 3\n",
    "fake fake FILE - !ns nc 0\n",
    "fake fake FILE - !ns nc three\n",
    "fake fake FILE - !ns nc 3\nfake fake FILE - !ns nc 3\n",
    "fake fake extracted - !ns nc 3\n",
    "# nothing\n",
], ids=["six fields", "one core node", "no device", "garbled count", "twice", "extracted without part", "empty"])
def test_garbled_designs_are_refused(tmp_path, designs):
    Walk().write(tmp_path)
    result, csv = compare(tmp_path, designs=designs.replace("FILE", str(tmp_path / "fake.cir")))
    assert result.returncode == 2
    assert result.stderr.startswith("ovchar: ") and "designs" in result.stderr
    assert not csv.exists()


@pytest.mark.parametrize("widths", ["ov_fa_mirror_1 core_width_um = 9.09\n",
                                    "ov_fa_mirror_1 core_width_um = 9.09 device_width_um = 7.64 more\n",
                                    "ov_fa_mirror_1 core_width_um = wide device_width_um = 7.64\n", "\n"])
def test_garbled_widths_are_refused(tmp_path, widths):
    Walk().write(tmp_path)
    result, csv = compare(tmp_path, widths=widths)
    assert result.returncode == 2
    assert "widths.txt" in result.stderr
    assert not csv.exists()


@pytest.mark.parametrize("damage", ["missing", "cut"])
def test_broken_walk_is_refused(tmp_path, damage):
    walk = Walk()
    walk.write(tmp_path)
    raw = tmp_path / "work" / "tt" / "fake" / "walk" / "out.raw"
    if damage == "missing":
        raw.unlink()
    else:
        data = raw.read_bytes()
        raw.write_bytes(data[:len(data) - 8 * len(NAMES) * 1000])
    result, csv = compare(tmp_path)
    assert result.returncode == 2
    assert str(raw) in result.stderr
    assert not csv.exists()


def test_walk_that_stops_short_is_refused(tmp_path):
    walk = Walk()
    walk.write(tmp_path)
    raw = tmp_path / "work" / "tt" / "fake" / "walk" / "out.raw"
    table = walk.tables()
    raw.write_bytes(raw_bytes(NAMES, table[: len(table) // 2]))
    result, csv = compare(tmp_path)
    assert result.returncode == 2
    assert "stops at" in result.stderr
    assert not csv.exists()


def test_design_without_adder_ports_is_refused(tmp_path):
    Walk().write(tmp_path)
    (tmp_path / "other.cir").write_text(DESIGN.replace("A B CI S CO VDD VSS", "A B CI CO S VDD VSS"))
    result, csv = compare(tmp_path, designs=f"fake fake {tmp_path / 'other.cir'} - !ns nc 3\n")
    assert result.returncode == 2
    assert "ports A B CI S CO VDD VSS" in result.stderr
    assert os.path.exists(tmp_path / "other.cir") and not csv.exists()
