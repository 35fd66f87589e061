"""Committed Liberty and Verilog views, read as a user's tools would see them."""
import re
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parent.parent
CORNERS = ("tt", "ss")
SLICES = ("ov_fa_mirror_1", "ov_fa_xor8_1", "ov_fa_xnor8_1")
PHYSICAL = ("ov_tap_1", "ov_fill_1", "ov_fill_2")
GATES = ("ov_inv_1", "ov_buf_1")
TOKEN = re.compile(r'\s*(?:(/\*.*?\*/)|("[^"]*")|([{}();:,])|([^\s{}();:,"]+))', re.S)


class Group:
    def __init__(self, kind, args):
        self.kind, self.args, self.attributes, self.complex, self.groups = kind, args, {}, {}, []

    def all(self, kind):
        return [group for group in self.groups if group.kind == kind]


def tokens(text):
    text = text.replace("\\\n", " ")
    at = 0
    while at < len(text):
        match = TOKEN.match(text, at)
        if not match or match.end() == at:
            if text[at:].strip():
                raise ValueError(f"Liberty text not understood at {text[at:at + 40]!r}")
            return
        at = match.end()
        comment, quoted, mark, word = match.groups()
        if comment:
            continue
        if quoted is not None:
            yield "word", quoted[1:-1]
        elif mark:
            yield "mark", mark
        elif word:
            yield "word", word


def parse(text):
    """The library group. Raises for anything it can't read."""
    stream = list(tokens(text))
    at = 0

    def take(kind, value=None):
        nonlocal at
        if at >= len(stream) or stream[at][0] != kind or (value is not None and stream[at][1] != value):
            raise ValueError(f"expected {value or kind} at token {at}: {stream[at:at + 3]}")
        at += 1
        return stream[at - 1][1]

    def arguments():
        args = []
        take("mark", "(")
        while stream[at] != ("mark", ")"):
            args.append(take("word"))
            if stream[at] == ("mark", ","):
                take("mark", ",")
        take("mark", ")")
        return args

    def body(group):
        take("mark", "{")
        while stream[at] != ("mark", "}"):
            name = take("word")
            if stream[at] == ("mark", ":"):
                take("mark", ":")
                group.attributes[name] = take("word")
                take("mark", ";")
            else:
                args = arguments()
                if stream[at] == ("mark", "{"):
                    child = Group(name, args)
                    body(child)
                    group.groups.append(child)
                else:
                    take("mark", ";")
                    group.complex.setdefault(name, []).append(args)
        take("mark", "}")

    kind = take("word")
    top = Group(kind, arguments())
    body(top)
    if at != len(stream):
        raise ValueError("text after the library group")
    return top


def values(table):
    rows = [[float(x) for x in row.split(",")] for row in table.complex["values"][0]]
    assert len(rows) == len(table.complex["index_1"][0][0].split(","))
    return rows


@pytest.fixture(scope="module", params=CORNERS)
def library(request):
    path = REPO / "lib" / f"ovadder_{request.param}.lib"
    assert path.is_file(), f"{path} missing; make views writes it"
    return parse(path.read_text())


def cell(library, name):
    found = [group for group in library.all("cell") if group.args == [name]]
    assert len(found) == 1, f"{name} is in the library {len(found)} times"
    return found[0]


def test_parser_refuses_a_cut_file():
    text = (REPO / "lib" / "ovadder_tt.lib").read_text()
    with pytest.raises((ValueError, IndexError)):
        parse(text[: len(text) // 2])


def test_units_are_the_kits(library):
    attributes = library.attributes
    assert attributes["time_unit"] == "1ns"
    assert attributes["leakage_power_unit"] == "1pW"
    assert attributes["voltage_unit"] == "1V"
    assert library.complex["capacitive_load_unit"] == [["1", "pf"]]
    for name in ("input_threshold_pct_rise", "output_threshold_pct_fall"):
        assert attributes[name] == "50"
    assert attributes["slew_lower_threshold_pct_rise"] == "20"
    assert attributes["slew_upper_threshold_pct_fall"] == "80"


@pytest.mark.parametrize("name", SLICES)
def test_slice_has_every_side_state(library, name):
    found = cell(library, name)
    for output, states in (("S", 4), ("CO", 2)):
        pin = [group for group in found.all("pin") if group.args == [output]][0]
        for related in ("A", "B", "CI"):
            timings = [timing for timing in pin.all("timing") if timing.attributes["related_pin"] == related]
            conditional = [timing for timing in timings if "when" in timing.attributes]
            default = [timing for timing in timings if "when" not in timing.attributes]
            assert len(conditional) == states and len(default) == 1
            assert all(timing.attributes["timing_sense"] != "non_unate" for timing in conditional)
            whens = {timing.attributes["when"] for timing in conditional}
            assert len(whens) == states
            assert not any(related in re.findall(r"\w+", when) for when in whens)


@pytest.mark.parametrize("name", SLICES + GATES)
def test_default_arc_holds_the_slowest_side_state(library, name):
    """Stands in for signoff's default-arc items that are pending as a tool fault: the default arc must be
    the slowest conditional arc at every table point, with that arc's own transition."""
    for pin in cell(library, name).all("pin"):
        timings = pin.all("timing")
        for related in {timing.attributes["related_pin"] for timing in timings}:
            twins = [timing for timing in timings if timing.attributes["related_pin"] == related]
            conditional = [timing for timing in twins if "when" in timing.attributes]
            default = [timing for timing in twins if "when" not in timing.attributes]
            assert len(default) == 1
            if not conditional:
                continue
            for edge in ("rise", "fall"):
                delays = [values(timing.all(f"cell_{edge}")[0]) for timing in conditional]
                slews = [values(timing.all(f"{edge}_transition")[0]) for timing in conditional]
                held = values(default[0].all(f"cell_{edge}")[0])
                held_slew = values(default[0].all(f"{edge}_transition")[0])
                for row in range(len(held)):
                    for column in range(len(held[row])):
                        column_delays = [delay[row][column] for delay in delays]
                        slowest = column_delays.index(max(column_delays))
                        assert held[row][column] == column_delays[slowest], (name, related, edge, row, column)
                        assert held_slew[row][column] == slews[slowest][row][column], (name, related, edge, row, column)


@pytest.mark.parametrize("name", PHYSICAL)
def test_physical_cells_have_no_pins(library, name):
    found = cell(library, name)
    assert not found.all("pin")
    assert float(found.attributes["area"]) > 0


@pytest.mark.parametrize("name", SLICES + GATES + ("ov_tie_1",))
def test_verilog_follows_the_liberty(name):
    found = cell(parse((REPO / "lib" / "ovadder_tt.lib").read_text()), name)
    text = (REPO / "verilog" / f"{name}.v").read_text()
    assert text.splitlines()[0].startswith(f"// {name}, generated by ovchar verilog")
    for pin in found.all("pin"):
        port = pin.args[0]
        direction = pin.attributes["direction"]
        assert re.search(rf"^\s*{direction} {port};", text, re.M), f"{port} is not an {direction}"
        if direction == "output":
            function = pin.attributes["function"].replace("!", "~")
            function = {"1": "1'b1", "0": "1'b0"}.get(function, function)
            assert f"assign {port} = {function};" in text
