"""A second reader of the comparison walks, in numpy, to check the figures of ovchar compare."""
import os
import re
import subprocess
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np


REPO = Path(__file__).resolve().parent.parent
DESIGNS = REPO / "benches" / "compare.designs"
LIMITS = REPO / "signoff" / "ovadder.limits.toml"
OVCHAR = REPO / "build" / "bin" / "ovchar"
CORNERS = ("tt", "ss")

STEP = 6e-9
TAIL = 2e-9
WALK_LENGTH = 57
TOLERANCE = 0.02
ZERO = 1e-12

OUTPUTS = ("s", "co")
PINS = {"a": 2, "b": 1, "ci": 0}
NUMBER = re.compile(r"[+-]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][+-]?[0-9]+)?")
WIDTH_LINE = re.compile(r"(\S+) core_width_um = (\S+) device_width_um = (\S+)")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
MOS_MODEL = re.compile(r"sg13_(lv|hv)_\S+")


class ReadError(Exception):
    pass


@dataclass
class Design:
    name: str
    subcircuit: str
    netlist: str
    parts: list
    core_s: str
    core_co: str
    published: str


@dataclass
class Paths:
    compare: Path = REPO / "build" / "compare"
    lef: Path = REPO / "build" / "lef"
    extracted: Path = REPO / "build" / "extracted"
    widths: Path = REPO / "build" / "results" / "widths.txt"
    results: Path = REPO / "build" / "results"
    repo: Path = REPO
    kit_lef: Path = None

    def kit(self):
        if self.kit_lef is not None:
            return self.kit_lef
        root = os.environ.get("PDK_ROOT")
        if not root:
            raise ReadError("PDK_ROOT is not set, so the kit's LEF can't be found")
        return Path(root) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "lef" / "sg13g2_stdcell.lef"


def label(state):
    return format(state, "03b")


def bits(state):
    return (state >> 2) & 1, (state >> 1) & 1, state & 1


def sum_bit(state):
    a, b, ci = bits(state)
    return a ^ b ^ ci


def carry_bit(state):
    a, b, ci = bits(state)
    return (a & b) | (ci & (a ^ b))


LOGIC = {"s": sum_bit, "co": carry_bit}


# inputs

def read_designs(path=DESIGNS):
    designs = []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        columns = line.split()
        if len(columns) != 7:
            raise ReadError(f"{path}:{number}: expected 7 columns, got {len(columns)}")
        name, subcircuit, netlist, parts, core_s, core_co, published = columns
        designs.append(Design(name, subcircuit, netlist, [] if parts == "-" else parts.split(","),
                              core_s, core_co, published))
    names = [design.name for design in designs]
    if not designs or len(set(names)) != len(names):
        raise ReadError(f"{path}: no designs, or a repeated name: {names}")
    return designs


def corner_vdd(corner, path=LIMITS):
    with open(path, "rb") as handle:
        limits = tomllib.load(handle)
    found = [entry["vdd"] for entry in limits.get("corner", []) if entry.get("name") == corner]
    if len(found) != 1:
        raise ReadError(f"{path} has {len(found)} corners named {corner}")
    return float(found[0])


def read_walk(binary=OVCHAR):
    if not Path(binary).is_file():
        raise ReadError(f"{binary} missing; make ovchar builds it")
    result = subprocess.run([str(binary), "walk"], capture_output=True, text=True, timeout=60)
    if result.returncode != 0:
        raise ReadError(f"ovchar walk failed: {result.stderr}")
    try:
        walk = [int(word) for word in result.stdout.split()]
    except ValueError as error:
        raise ReadError(f"ovchar walk gave a line that is not a state: {error}") from error
    pairs = {(walk[k - 1], walk[k]) for k in range(1, len(walk))}
    every_pair = {(old, new) for old in range(8) for new in range(8) if old != new}
    if len(walk) != WALK_LENGTH or walk[0] != 0 or walk[-1] != 0 or pairs != every_pair:
        raise ReadError(f"ovchar walk is not the 57-state walk over every ordered pair: {walk}")
    return walk


def read_raw(path):
    """Vectors of an ngspice binary raw file with one real plot, by lower-case name."""
    data = Path(path).read_bytes()
    if not data.startswith(b"Title:"):
        raise ValueError(f"{path}: not an ngspice raw file")
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise ValueError(f"{path}: no binary section")
    names, header, listing = [], {}, False
    for line in data[:marker].decode().splitlines():
        if listing:
            words = line.split()
            if len(words) < 3 or words[0] != str(len(names)):
                raise ValueError(f"{path}: variable line not understood: {line!r}")
            names.append(words[1].lower())
            continue
        key, colon, value = line.partition(":")
        if not colon:
            raise ValueError(f"{path}: header line not understood: {line!r}")
        header[key] = value.strip()
        listing = key == "Variables"
    if header.get("Flags") != "real":
        raise ValueError(f"{path}: only real plots are read")
    count, points = int(header.get("No. Variables", "0")), int(header.get("No. Points", "0"))
    if count < 1 or points < 1 or len(names) != count or len(set(names)) != count:
        raise ValueError(f"{path}: {len(names)} variables listed for {count}, {points} points")
    body = data[marker + len(b"Binary:\n"):]
    if len(body) != 8 * count * points:
        raise ValueError(f"{path}: {len(body)} bytes of data for {count} x {points} values")
    values = np.frombuffer(body, dtype="<f8").reshape(points, count)
    if not np.all(np.isfinite(values)):
        raise ValueError(f"{path}: a value that is not finite")
    plot = {name: values[:, column].copy() for column, name in enumerate(names)}
    if "time" in plot and np.any(np.diff(plot["time"]) <= 0):
        raise ValueError(f"{path}: time does not increase")
    return plot


def load_raw(path, names):
    path = Path(path)
    if not path.is_file():
        raise ReadError(f"{path} missing")
    try:
        waves = read_raw(path)
    except (AssertionError, ValueError, IndexError, StopIteration) as error:
        raise ReadError(f"{path} can't be read: {error}") from error
    absent = [name for name in names if name not in waves]
    if absent:
        raise ReadError(f"{path} lacks {', '.join(absent)}")
    return waves


def core_column(node):
    return f"v(xdut.{node.lstrip('!').lower()})"


def walk_columns(design):
    names = ["time", "v(in_a)", "v(in_b)", "v(in_ci)", "v(a)", "v(b)", "v(ci)", "v(s)", "v(co)", "i(vdd)", "i(vddi)"]
    names += [core_column(node) for node in (design.core_s, design.core_co) if node != "-"]
    return names


def op_columns():
    return [f"i({supply}_{state})" for supply in ("vdd", "vddi") for state in range(8)]


# waveform arithmetic

def value_at(time, y, t):
    return float(np.interp(t, time, y))


def integral(time, y, start, end):
    first = np.searchsorted(time, start, side="right")
    last = np.searchsorted(time, end, side="left")
    ts = np.concatenate(([start], time[first:last], [end]))
    ys = np.concatenate(([value_at(time, y, start)], y[first:last], [value_at(time, y, end)]))
    return float(np.sum(0.5 * (ys[1:] + ys[:-1]) * np.diff(ts)))


def brackets(time, y, level, rising, start, end):
    """Indices j whose pair (j, j+1) can hold a crossing inside [start, end]."""
    first = max(int(np.searchsorted(time, start, side="right")) - 1, 0)
    last = min(int(np.searchsorted(time, end, side="left")), len(time) - 1)
    j = np.arange(first, last)
    low, high = y[j], y[j + 1]
    if rising is None:
        mask = ((low < level) & (high >= level)) | ((low > level) & (high <= level))
    elif rising:
        mask = (low < level) & (high >= level)
    else:
        mask = (low > level) & (high <= level)
    return j[mask]


def straight(time, y, j, level):
    return time[j] + (level - y[j]) * (time[j + 1] - time[j]) / (y[j + 1] - y[j])


def lagrange(time, y, j, level):
    """Where the cubic through samples j-1 .. j+2 meets level, between samples j and j+1."""
    offsets = [float(t) for t in time[j - 1:j + 3] - time[j]]
    values = [float(v) - level for v in y[j - 1:j + 3]]
    weights = []
    for i in range(4):
        denominator = 1.0
        for k in range(4):
            if k != i:
                denominator *= offsets[i] - offsets[k]
        weights.append(values[i] / denominator)

    def cubic(x):
        d0, d1, d2, d3 = (x - offset for offset in offsets)
        return weights[0] * d1 * d2 * d3 + weights[1] * d0 * d2 * d3 + weights[2] * d0 * d1 * d3 + weights[3] * d0 * d1 * d2

    # bisection to 1e-19 s, far below the 2 % the figures are compared to
    low, high = 0.0, offsets[2]
    sign = 1.0 if values[1] > 0 else -1.0
    for _ in range(100):
        if high - low <= 1e-19:
            break
        middle = 0.5 * (low + high)
        if sign * cubic(middle) > 0:
            low = middle
        else:
            high = middle
    return float(time[j]) + 0.5 * (low + high)


def crossings(time, y, level, rising, start, end, cubic=True):
    found = []
    for j in brackets(time, y, level, rising, start, end):
        if cubic and 1 <= j <= len(time) - 3:
            t = lagrange(time, y, j, level)
        else:
            t = straight(time, y, j, level)
        if start <= t <= end:
            found.append(t)
    return found


# one walk

@dataclass
class Output:
    settled: bool
    delay_in: float = None
    delay_pin: float = None
    glitch_times: list = None


@dataclass
class Step:
    number: int
    old: int
    new: int
    changed: list
    outputs: dict
    energy: float
    energy_vddi: float
    end_power: float
    core: dict


def read_step(waves, walk, step, vdd, op, cores):
    time = waves["time"]
    half = 0.5 * vdd
    start, end = step * STEP, (step + 1) * STEP
    old, new = walk[step - 1], walk[step]
    changed = [pin for pin, shift in PINS.items() if (old ^ new) >> shift & 1]
    if not changed:
        raise ReadError(f"step {step} changes no input ({label(old)} to {label(new)})")

    input_times, pin_times = [], []
    for pin in changed:
        rising = bool(new >> PINS[pin] & 1)
        ramp = crossings(time, waves[f"v(in_{pin})"], half, rising, start, end)
        edge = crossings(time, waves[f"v({pin})"], half, rising, start, end)
        if not ramp or not edge:
            raise ReadError(f"step {step}: in_{pin} or {pin} does not cross {half} V inside the window")
        input_times.append(ramp[0])
        pin_times.append(edge[-1])
    input_time, pin_time = max(input_times), max(pin_times)

    outputs = {}
    for name in OUTPUTS:
        y = waves[f"v({name})"]
        was, becomes = LOGIC[name](old), LOGIC[name](new)
        if abs(value_at(time, y, end) - becomes * vdd) > 0.1 * vdd:
            outputs[name] = Output(settled=False)
            continue
        output = Output(settled=True, glitch_times=crossings(time, y, half, None, start, end, cubic=False))
        beginning = value_at(time, y, start)
        if was != becomes and (beginning < half if becomes else beginning > half):
            last = crossings(time, y, half, bool(becomes), start, end)
            if not last:
                raise ReadError(f"step {step}: {name} settles but never crosses {half} V inside the window")
            output.delay_in = last[-1] - input_time
            output.delay_pin = last[-1] - pin_time
        outputs[name] = output

    total = -vdd * (waves["i(vdd)"] + waves["i(vddi)"])
    buffers = -vdd * waves["i(vddi)"]
    energy = integral(time, total, start, end) - op["total"][new] * STEP
    energy_vddi = integral(time, buffers, start, end) - op["vddi"][new] * STEP
    if energy < 0 or energy_vddi < 0:
        raise ReadError(f"step {step} ({label(old)} to {label(new)}) has a negative energy: "
                        f"{energy * 1e15:.6g} fJ, of which VDDI {energy_vddi * 1e15:.6g} fJ")
    end_power = integral(time, total, end - TAIL, end) / TAIL

    core = {name: value_at(time, waves[core_column(node)], end) for name, node in cores.items()}
    return Step(step, old, new, changed, outputs, energy, energy_vddi, end_power, core)


def check_inputs(waves, walk, vdd):
    """The ramps must hold the walk's states, else the walk and the raw file disagree."""
    time = waves["time"]
    length = len(walk) * STEP
    if time[-1] < length * (1 - 1e-9) or np.any(np.diff(time) < 0):
        raise ReadError(f"the walk's time runs to {time[-1]:.6g} s, short of {length:.6g} s, or backwards")
    for step, state in enumerate(walk):
        for pin, shift in PINS.items():
            level = value_at(time, waves[f"v(in_{pin})"], (step + 1) * STEP)
            if abs(level - (state >> shift & 1) * vdd) > 0.01 * vdd:
                raise ReadError(f"in_{pin} is {level:.4g} V at the end of state {step}, not {label(state)}")


def read_op(waves, vdd):
    vdd_share = np.array([-vdd * float(waves[f"i(vdd_{state})"][0]) for state in range(8)])
    vddi_share = np.array([-vdd * float(waves[f"i(vddi_{state})"][0]) for state in range(8)])
    return {"vdd": vdd_share, "vddi": vddi_share, "total": vdd_share + vddi_share}


def spread_figures(prefix, values, picks):
    figures = {}
    for pick in picks:
        if not values:
            figures[f"{prefix}_{pick}_ps"] = "none"
        elif pick == "min":
            figures[f"{prefix}_{pick}_ps"] = min(values) * 1e12
        elif pick == "max":
            figures[f"{prefix}_{pick}_ps"] = max(values) * 1e12
        else:
            figures[f"{prefix}_{pick}_ps"] = (max(values) - min(values)) * 1e12
    return figures


def delay_figures(steps):
    figures = {}
    for name in OUTPUTS:
        pools = {(kind, way): [] for kind in ("in", "pin", "multi") for way in ("rise", "fall")}
        for step in steps:
            output = step.outputs[name]
            if output.delay_in is None:
                continue
            way = "rise" if LOGIC[name](step.new) else "fall"
            if len(step.changed) == 1:
                pools["in", way].append(output.delay_in)
                pools["pin", way].append(output.delay_pin)
            else:
                pools["multi", way].append(output.delay_in)
        for kind in ("in", "pin"):
            for way in ("rise", "fall", "both"):
                values = pools[kind, "rise"] + pools[kind, "fall"] if way == "both" else pools[kind, way]
                figures.update(spread_figures(f"{name}_delay_{kind}_{way}", values, ("min", "max", "spread")))
        for way in ("rise", "fall", "both"):
            values = pools["multi", "rise"] + pools["multi", "fall"] if way == "both" else pools["multi", way]
            figures.update(spread_figures(f"{name}_multi_{way}", values, ("max", "spread")))
    return figures


def glitch_figures(steps):
    figures = {"failed_steps": sum(1 for step in steps if not all(o.settled for o in step.outputs.values()))}
    for name in OUTPUTS:
        count, widest = 0, None
        for step in steps:
            output = step.outputs[name]
            if not output.settled:
                continue
            allowed = 1 if LOGIC[name](step.old) != LOGIC[name](step.new) else 0
            times = output.glitch_times
            if len(times) <= allowed:
                continue
            count += 1
            for first, second in zip(times[0::2], times[1::2]):
                width = second - first
                widest = width if widest is None else max(widest, width)
        figures[f"{name}_glitch_steps"] = count
        figures[f"{name}_glitch_widest_ps"] = "none" if widest is None else widest * 1e12
    return figures


def power_figures(steps, op):
    figures = {
        "energy_mean_fj": float(np.mean([step.energy for step in steps])) * 1e15,
        "energy_max_fj": max(step.energy for step in steps) * 1e15,
        "energy_vddi_mean_fj": float(np.mean([step.energy_vddi for step in steps])) * 1e15,
        "energy_vddi_max_fj": max(step.energy_vddi for step in steps) * 1e15,
    }
    unsettled = []
    for state in range(8):
        standing = op["total"][state]
        figures[f"state_{label(state)}_op_uw"] = standing * 1e6
        ends = [step.end_power for step in steps if step.new == state]
        if not ends:
            figures[f"state_{label(state)}_end_uw"] = "none"
            continue
        farthest = ends[int(np.argmax([abs(end - standing) for end in ends]))]
        figures[f"state_{label(state)}_end_uw"] = farthest * 1e6
        if abs(farthest - standing) > max(0.05 * abs(standing), 0.1e-6):
            unsettled.append(label(state))
    figures["unsettled_states"] = " ".join(unsettled) if unsettled else "none"
    figures["static_max_uw"] = float(np.max(op["total"])) * 1e6
    figures["static_mean_uw"] = float(np.mean(op["total"])) * 1e6
    figures["static_vddi_max_uw"] = float(np.max(op["vddi"])) * 1e6
    figures["static_vddi_mean_uw"] = float(np.mean(op["vddi"])) * 1e6
    return figures


def core_figures(steps, cores):
    figures = {}
    for name in OUTPUTS:
        node = cores.get(name)
        if node is None:
            figures[f"core_{name}_low_max_v"] = "n/a"
            figures[f"core_{name}_high_min_v"] = "n/a"
            continue
        inverted = node.startswith("!")
        low, high = [], []
        for step in steps:
            wanted = LOGIC[name](step.new) ^ inverted
            (high if wanted else low).append(step.core[name])
        figures[f"core_{name}_low_max_v"] = max(low) if low else "none"
        figures[f"core_{name}_high_min_v"] = min(high) if high else "none"
    return figures


def wave_figures(walk_waves, op_waves, walk, vdd, core_s="-", core_co="-"):
    """Every figure of one design that comes from its walk and operating points."""
    cores = {name: node for name, node in (("s", core_s), ("co", core_co)) if node != "-"}
    check_inputs(walk_waves, walk, vdd)
    op = read_op(op_waves, vdd)
    steps = [read_step(walk_waves, walk, step, vdd, op, cores) for step in range(1, len(walk))]
    figures = {}
    figures.update(delay_figures(steps))
    figures.update(glitch_figures(steps))
    figures.update(power_figures(steps, op))
    figures.update(core_figures(steps, cores))
    return figures


def figure_names():
    names = []
    for name in OUTPUTS:
        for kind in ("in", "pin"):
            for way in ("rise", "fall", "both"):
                names += [f"{name}_delay_{kind}_{way}_{pick}_ps" for pick in ("min", "max", "spread")]
        for way in ("rise", "fall", "both"):
            names += [f"{name}_multi_{way}_{pick}_ps" for pick in ("max", "spread")]
    names.append("failed_steps")
    for name in OUTPUTS:
        names += [f"{name}_glitch_steps", f"{name}_glitch_widest_ps"]
    names += ["energy_mean_fj", "energy_max_fj", "energy_vddi_mean_fj", "energy_vddi_max_fj"]
    for state in range(8):
        names += [f"state_{label(state)}_op_uw", f"state_{label(state)}_end_uw"]
    names += ["unsettled_states", "static_max_uw", "static_mean_uw", "static_vddi_max_uw", "static_vddi_mean_uw"]
    for name in OUTPUTS:
        names += [f"core_{name}_low_max_v", f"core_{name}_high_min_v"]
    names += ["area_um2", "devices", "added_devices", "gate_area_um2", "core_width_um", "device_width_um"]
    return names


# layout

def spice_number(text):
    match = re.fullmatch(r"([+-]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[+-]?[0-9]+)?)([a-z]*)", text.lower())
    if not match:
        raise ReadError(f"not a SPICE number: {text}")
    number, suffix = match.groups()
    if not suffix:
        return float(number)
    for unit in ("meg", *SCALE):
        if suffix.startswith(unit):
            return float(number) * SCALE[unit]
    raise ReadError(f"unknown scale in {text}")


def joined_lines(path):
    lines = []
    for line in Path(path).read_text().splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def mos_devices(lines, where):
    """Devices and gate area in um2 of the MOSFET lines, as (count, area)."""
    count, area = 0, 0.0
    for line in lines:
        words = line.split()
        if not words or words[0][0] not in "mMxX":
            continue
        nodes = [word for word in words if "=" not in word]
        if len(nodes) < 6 or not MOS_MODEL.fullmatch(nodes[-1].lower()):
            continue
        values = dict(word.lower().split("=", 1) for word in words if "=" in word)
        if "w" not in values or "l" not in values:
            raise ReadError(f"{where}: MOSFET without w or l: {line}")
        multiple = spice_number(values.get("m", "1"))
        count += multiple
        area += spice_number(values["w"]) * spice_number(values["l"]) * multiple * 1e12
    return count, area


def subcircuit_lines(path, name):
    if not Path(path).is_file():
        raise ReadError(f"{path} missing")
    inside, body = False, []
    for line in joined_lines(path):
        words = line.lower().split()
        if words[:1] == [".subckt"] and len(words) > 1 and words[1] == name.lower():
            inside = True
        elif inside and words[:1] == [".ends"]:
            return body
        elif inside:
            body.append(line)
    raise ReadError(f"{path} has no complete .subckt {name}")


def lef_area(part, paths):
    own = paths.lef / f"{part}.lef"
    path = own if own.is_file() else paths.kit()
    if not path.is_file():
        raise ReadError(f"no LEF for {part}: {own} and {path} missing")
    inside = False
    for line in path.read_text().splitlines():
        words = line.split()
        if words[:2] == ["MACRO", part]:
            inside = True
        elif inside and words[:2] == ["END", part]:
            break
        elif inside and words[:1] == ["SIZE"]:
            if len(words) < 4 or words[2] != "BY":
                raise ReadError(f"{path}: SIZE of {part} not understood: {line}")
            return float(words[1]) * float(words[3])
    raise ReadError(f"{path} has no SIZE for MACRO {part}")


def read_widths(path):
    widths = {}
    for line in Path(path).read_text().splitlines():
        match = WIDTH_LINE.fullmatch(line.strip())
        if not match:
            raise ReadError(f"{path}: line not understood: {line}")
        widths[match.group(1)] = (float(match.group(2)), float(match.group(3)))
    return widths


def layout_figures(design, paths):
    figures = {}
    if design.parts:
        figures["area_um2"] = sum(lef_area(part, paths) for part in design.parts)
        count, area = 0, 0.0
        for part in design.parts:
            path = paths.extracted / f"{part}.spice"
            devices, gates = mos_devices(subcircuit_lines(path, part), path)
            count, area = count + devices, area + gates
    else:
        figures["area_um2"] = "n/a"
        path = paths.repo / design.netlist
        if not path.is_file():
            raise ReadError(f"{path} missing")
        count, area = mos_devices(joined_lines(path), path)
    if count == 0:
        raise ReadError(f"{design.name}: no MOSFETs found")
    figures["devices"] = int(count) if count == int(count) else count
    figures["added_devices"] = "n/a" if design.published == "-" else count - int(design.published)
    figures["gate_area_um2"] = area
    if design.netlist == "extracted":
        widths = read_widths(paths.widths)
        if design.subcircuit not in widths:
            raise ReadError(f"{paths.widths} has no line for {design.subcircuit}")
        figures["core_width_um"], figures["device_width_um"] = widths[design.subcircuit]
    else:
        figures["core_width_um"] = figures["device_width_um"] = "n/a"
    return figures


def read_design(design, corner, walk, vdd, paths=Paths()):
    folder = paths.compare / corner / design.name
    walk_waves = load_raw(folder / "walk" / "out.raw", walk_columns(design))
    op_waves = load_raw(folder / "op" / "out.raw", op_columns())
    figures = wave_figures(walk_waves, op_waves, walk, vdd, design.core_s, design.core_co)
    figures.update(layout_figures(design, paths))
    return figures


# the product's table

def read_csv(path):
    path = Path(path)
    if not path.is_file():
        raise ReadError(f"{path} missing")
    lines = path.read_text().splitlines()
    if len(lines) < 2 or not lines[0].startswith("#") or lines[1] != "design,figure,value":
        raise ReadError(f"{path}: no comment line and design,figure,value header")
    table = {}
    for number, line in enumerate(lines[2:], 3):
        columns = line.split(",")
        if len(columns) != 3 or not all(columns):
            raise ReadError(f"{path}:{number}: not design,figure,value: {line!r}")
        design, figure, value = columns
        if figure in table.setdefault(design, {}):
            raise ReadError(f"{path}:{number}: {design} {figure} given twice")
        table[design][figure] = value
    return table


def agrees(text, value):
    if isinstance(value, str):
        return text == value
    if not NUMBER.fullmatch(text):
        return False
    number = float(text)
    if number == 0 or value == 0:
        return abs(number - value) <= ZERO
    return abs(value - number) <= TOLERANCE * abs(number)


def shown(value):
    return value if isinstance(value, str) else f"{value:.6g}"


@dataclass(frozen=True)
class Mismatch:
    corner: str
    design: str
    figure: str
    csv: str
    reader: str

    def __str__(self):
        return f"{self.corner} {self.design} {self.figure}: csv {self.csv}, reader {self.reader}"


def mismatches(corner, table, results):
    """Every entry of table (design, figure, text) that results (design, figure, value) does not reproduce."""
    found = []
    for design in sorted(set(table) | set(results)):
        given, made = table.get(design, {}), results.get(design, {})
        for figure in list(made) + [name for name in given if name not in made]:
            if figure not in given:
                found.append(Mismatch(corner, design, figure, "(missing)", shown(made[figure])))
            elif figure not in made:
                found.append(Mismatch(corner, design, figure, given[figure], "(not a figure of the reader)"))
            elif not agrees(given[figure], made[figure]):
                found.append(Mismatch(corner, design, figure, given[figure], shown(made[figure])))
    return found


def main(arguments):
    designs_path = Path(arguments[1]) if len(arguments) > 1 else DESIGNS
    walk = read_walk()
    found = []
    for corner in CORNERS:
        vdd = corner_vdd(corner)
        results = {design.name: read_design(design, corner, walk, vdd) for design in read_designs(designs_path)}
        found += mismatches(corner, read_csv(Paths().results / f"compare_{corner}.csv"), results)
    for mismatch in found:
        print(mismatch)
    return 1 if found else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
