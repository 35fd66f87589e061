import os
import re
import shutil
import subprocess
from collections import namedtuple
from decimal import Decimal
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
OVGEN = REPO / "build" / "bin" / "ovgen"
CORE_OBJECTS = [REPO / "build" / "obj" / name for name in ("geom.o", "gds.o", "boolean.o", "devices.o")]

TEMPLATE_LINE = re.compile(r"([a-z][a-z0-9_]*) = (-?[0-9]+(?:\.[0-9]+)?)")


def run(command, **options):
    return subprocess.run(command, capture_output=True, text=True, timeout=120, **options)


def parse_template(text):
    """The `name = value` lines of ovgen --template. Any other line is an error."""
    values = {}
    for number, line in enumerate(text.splitlines(), 1):
        match = TEMPLATE_LINE.fullmatch(line)
        if not match:
            raise ValueError(f"template line {number} not understood: {line!r}")
        name, value = match.groups()
        if name in values:
            raise ValueError(f"template line {number} repeats {name}")
        values[name] = Decimal(value)
    if not values:
        raise ValueError("empty template")
    return values


@pytest.fixture(scope="session")
def ovgen():
    assert shutil.which("make"), "make not found"
    result = run(["make", "-s", "-j8", "ovgen"], cwd=REPO)
    assert result.returncode == 0, f"make ovgen failed:\n{result.stdout}{result.stderr}"
    assert OVGEN.is_file(), f"{OVGEN} missing after make"
    return OVGEN


@pytest.fixture(scope="session")
def generated(ovgen, tmp_path_factory):
    out = tmp_path_factory.mktemp("generated")
    result = run([str(ovgen), "--out", str(out), "all"])
    assert result.returncode == 0, result.stderr
    assert result.stderr == ""
    return out


@pytest.fixture(scope="session")
def cell_names(ovgen):
    result = run([str(ovgen), "--list"])
    assert result.returncode == 0, result.stderr
    names = result.stdout.split()
    assert names, "ovgen --list gave no cells"
    assert len(names) == len(set(names)), f"repeated cell names: {names}"
    return names


@pytest.fixture(scope="session")
def template_parser():
    return parse_template


@pytest.fixture(scope="session")
def template(ovgen):
    result = run([str(ovgen), "--template"])
    assert result.returncode == 0, result.stderr
    return parse_template(result.stdout)


def case_builder(folder, objects, flags):
    """Compiles tests/cases/NAME.cpp with the given objects into folder, once each."""
    assert shutil.which("g++"), "g++ not found"
    for path in objects:
        assert path.is_file(), f"{path} missing after make"
    built = {}

    def build(name):
        if name not in built:
            source = CASES / f"{name}.cpp"
            assert source.is_file(), f"{source} missing"
            binary = folder / name
            command = ["g++", "-std=c++17", "-Wall", "-Wextra", *flags, str(source), *map(str, objects), "-o", str(binary)]
            result = run(command)
            assert result.returncode == 0, f"{name} did not compile:\n{result.stderr}"
            built[name] = binary
        return built[name]

    return build


@pytest.fixture(scope="session")
def compile_case(ovgen, tmp_path_factory):
    """Builds tests/cases/NAME.cpp against the geometry core, once per session."""
    return case_builder(tmp_path_factory.mktemp("cases"), CORE_OBJECTS,
                        ["-O2", f"-I{REPO / 'src'}", f"-I{REPO / 'template'}"])


@pytest.fixture(scope="session")
def run_case(compile_case, tmp_path_factory):
    """Runs a case that writes FILE.gds and ends its output with 'done'; gives its lines and the file."""
    def execute(name):
        binary = compile_case(name)
        path = tmp_path_factory.mktemp(name) / f"{name}.gds"
        result = run([str(binary), str(path)])
        assert result.returncode == 0, result.stderr
        lines = result.stdout.splitlines()
        assert lines and lines[-1] == "done", f"{name} stopped early"
        assert path.is_file(), f"{name} wrote no {path.name}"
        return lines[:-1], path

    return execute


# ovchar, its objects and one real Liberty run, shared by the tests of ovchar
OVCHAR = REPO / "build" / "bin" / "ovchar"
LIMITS = REPO / "signoff" / "ovadder.limits.toml"
BENCHES = REPO / "benches"
CHAR_OBJECTS = [REPO / "build" / "obj" / "char" / f"{name}.o"
                for name in ("characterise", "corners", "deck", "fill", "history", "liberty", "logic", "pool", "raw",
                             "verilog", "wave")]
CHAR_OBJECTS.append(REPO / "build" / "obj" / "output.o")

Inverter = namedtuple("Inverter", "extracted lef work lib")


@pytest.fixture(scope="session")
def ovchar():
    assert shutil.which("make"), "make not found"
    result = subprocess.run(["make", "-s", "ovchar", "ovgen"], cwd=REPO, capture_output=True, text=True, timeout=900)
    assert result.returncode == 0, f"make failed:\n{result.stdout}{result.stderr}"
    assert OVCHAR.is_file(), f"{OVCHAR} missing after make"
    for path in CHAR_OBJECTS:
        assert path.is_file(), f"{path} missing after make"
    return OVCHAR


@pytest.fixture(scope="session")
def driver(ovchar, tmp_path_factory):
    """Builds tests/cases/NAME.cpp against ovchar's objects, once a session."""
    return case_builder(tmp_path_factory.mktemp("drivers"), CHAR_OBJECTS,
                        ["-O1", "-Werror", "-pthread", f"-I{REPO / 'char'}"])


@pytest.fixture(scope="session")
def kit():
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT is not set, and ovchar needs the ihp-sg13g2 kit under it"
    kit = Path(root) / "ihp-sg13g2"
    for path in (kit / "libs.tech" / "ngspice" / "models" / "cornerMOSlv.lib",
                 kit / "libs.tech" / "ngspice" / "osdi" / "psp103.osdi"):
        assert path.is_file(), f"{path} missing from the kit"
    assert shutil.which("ngspice"), "ngspice not found on PATH"
    return kit


def liberty_command(extracted, lef, work, out, limits=LIMITS, corner="tt", cells="ov_inv_1", reuse=True):
    command = [str(OVCHAR), "liberty", "--limits", str(limits), "--corner", corner, "--cells", cells,
               "--extracted", str(extracted), "--lef", str(lef), "--benches", str(BENCHES),
               "--work", str(work), "--out", str(out), "--jobs", "2"]
    return command + ["--reuse"] if reuse else command


@pytest.fixture(scope="session")
def inverter(ovchar, kit, tmp_path_factory):
    """One real ovchar liberty run on tests/cases/ov_inv_1.spice: 7 slews and the leakage."""
    root = tmp_path_factory.mktemp("inverter")
    extracted, lef, work, out = (root / name for name in ("extracted", "lef", "work", "out"))
    for folder in (extracted, lef, work, out):
        folder.mkdir()
    shutil.copy(CASES / "ov_inv_1.spice", extracted)
    shutil.copy(CASES / "ov_inv_1.lef", lef)

    lib = out / "ovadder_tt.lib"
    result = run(liberty_command(extracted, lef, work, lib, reuse=False))
    assert result.returncode == 0, result.stderr
    assert result.stderr == ""
    assert re.fullmatch(r"ovchar: tt: 8 runs and 0 decks of the history cells on 2 workers, \S+ s CPU, \S+ s wall\n",
                        result.stdout), result.stdout
    assert lib.is_file()
    return Inverter(extracted, lef, work, lib)
