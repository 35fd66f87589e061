import re
import shutil
import subprocess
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
