import re
from decimal import Decimal

import pytest

from conftest import CORE_OBJECTS, REPO, case_builder, run

SLICES = ("ov_fa_mirror_1", "ov_fa_xor8_1", "ov_fa_xnor8_1")
MEASURE_OBJECT = REPO / "build" / "obj" / "measure.o"
NUMBER = r"([0-9]+(?:\.[0-9]*[1-9])?)"
WIDTH_LINE = re.compile(rf"(\S+) core_width_um = {NUMBER} device_width_um = {NUMBER}")

# widths in nm of the cells in tests/cases/measure_cases.cpp, whose plain slice has its core from 2000 to 8000
EXPECTED = {
    "slice": 6000,
    "tap_out_1nm": 7500,
    "tap_left_of_edge": 8001,
    "vdd_short_right": 10079,
    "vss_short_left": 10079,
    "full_width_signal": 10080,
    "full_width_no_net": 10080,
    "vdd_full_width_metal2": 10080,
    "row": 500,
    "row_vss_short_right": 1439,
    "ci_at_edge": 6000,
    "ci_off_edge_1nm": 7999,
    "co_at_edge": 6000,
    "co_off_edge_1nm": 8079,
    "co_at_left_edge": 8000,
    "ci_at_edge_metal2": 8000,
    "row_ci_at_edge": 1000,
    "row_co_at_edge": 940,
    "ends_left_first": 6900,
    "ends_right_first": 6900,
    "ends_layers_swapped": 6900,
    "ends_layers_swapped_right_first": 6900,
    "instance": 6600,
    "nwell_and_pins": 6000,
    "empty_core": 0,
    "no_boundary": None,
    "zero_width_boundary": None,
    "device_one_strip": 6000,
    "device_ungated": 0,
    "device_overlap": 4000,
    "device_overlap_right_first": 4000,
    "device_gap": 2000,
    "device_inside": 5000,
    "device_gate_touching": 0,
    "device_gate_1nm_over": 2000,
}


def parse_widths(text):
    """The `CELL core_width_um = W device_width_um = D` lines of ovgen --measure, in order, as
    (W, D). Any other line is an error."""
    widths = {}
    for number, line in enumerate(text.splitlines(), 1):
        match = WIDTH_LINE.fullmatch(line)
        if not match:
            raise ValueError(f"measure line {number} not understood: {line!r}")
        name, core, device = match.groups()
        if name in widths:
            raise ValueError(f"measure line {number} repeats {name}")
        widths[name] = (Decimal(core), Decimal(device))
    if not widths:
        raise ValueError("no measure lines")
    return widths


def parse_cases(text):
    lines = text.splitlines()
    assert lines and lines[-1] == "done", "measure_cases stopped early"
    results = {}
    for line in lines[:-1]:
        fields = line.split()
        if fields[0] == "width" and len(fields) == 3:
            results[fields[1]] = int(fields[2])
        elif fields[0] == "error" and len(fields) == 2:
            results[fields[1]] = None
        else:
            raise ValueError(f"measure_cases line not understood: {line!r}")
    return results


@pytest.fixture(scope="module")
def cases(ovgen, tmp_path_factory):
    build = case_builder(tmp_path_factory.mktemp("measure"), [*CORE_OBJECTS, MEASURE_OBJECT],
                         ["-O2", f"-I{REPO / 'src'}", f"-I{REPO / 'template'}"])
    result = run([str(build("measure_cases"))])
    assert result.returncode == 0, result.stderr
    return parse_cases(result.stdout)


def measure_in(ovgen, folder, *arguments):
    return run([str(ovgen), "--measure", *arguments], cwd=folder)


# parsers

@pytest.mark.parametrize("text", ["", "ov_inv_1 core_width_um = 0.810 device_width_um = 0.81\n",
                                  "ov_inv_1 core_width_um = -1 device_width_um = 0\n",
                                  "ov_inv_1 core_width_um = 1 device_width_um = 1\n" * 2,
                                  "ov_inv_1 core_width_um = 1\n",
                                  "ov_inv_1 core_width = 1 device_width_um = 1\n"])
def test_parse_widths_refuses_garbled_text(text):
    with pytest.raises(ValueError):
        parse_widths(text)


def test_parse_cases_refuses_garbled_text():
    with pytest.raises(ValueError):
        parse_cases("width slice\ndone\n")
    with pytest.raises(AssertionError):
        parse_cases("width slice 6000\n")


# synthetic cells

def test_every_case_ran(cases):
    assert sorted(cases) == sorted(EXPECTED)


@pytest.mark.parametrize("name", sorted(EXPECTED))
def test_case_width(cases, name):
    assert cases[name] == EXPECTED[name]


# drawn cells

def test_slices_fit_the_pitch(ovgen, template, tmp_path):
    result = measure_in(ovgen, tmp_path, *SLICES)
    assert result.returncode == 0, result.stderr
    assert result.stderr == ""
    widths = parse_widths(result.stdout)
    assert list(widths) == list(SLICES)
    for name, (core, device) in widths.items():
        assert 0 < device <= core < template["bit_pitch_um"], name
    assert list(tmp_path.iterdir()) == []


def test_all_measures_every_cell(ovgen, cell_names, tmp_path):
    result = measure_in(ovgen, tmp_path, "all")
    assert result.returncode == 0, result.stderr
    assert list(parse_widths(result.stdout)) == cell_names
    assert list(tmp_path.iterdir()) == []


@pytest.mark.parametrize("arguments", [
    ["ov_nokit_1"],
    ["ov_inv_1", "ov_nokit_1"],
    [],
    ["--out", "out", "all"],
], ids=["unknown cell", "unknown after known", "no cell", "with out"])
def test_bad_measure_writes_nothing(ovgen, tmp_path, arguments):
    result = measure_in(ovgen, tmp_path, *arguments)
    assert result.returncode == 2
    assert result.stdout == ""
    lines = result.stderr.splitlines()
    assert len(lines) == 1 and lines[0].startswith("ovgen:"), result.stderr
    assert list(tmp_path.iterdir()) == []


def test_help_gives_the_definition(ovgen):
    result = run([str(ovgen), "--help"])
    assert result.returncode == 0, result.stderr
    for word in ("--measure", "core_width_um", "tap_width", "VDD", "CI", "CO"):
        assert word in result.stdout, word
