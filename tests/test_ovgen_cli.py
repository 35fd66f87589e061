import pytest

from conftest import run


def files_under(folder):
    return sorted(str(path.relative_to(folder)) for path in folder.rglob("*") if not path.is_dir())


def check_failure(result):
    assert result.returncode != 0
    lines = result.stderr.splitlines()
    assert len(lines) == 1, result.stderr
    assert lines[0].startswith("ovgen:"), result.stderr
    assert result.stdout == ""


def ovgen_in(ovgen, folder, *arguments):
    """Runs ovgen from inside folder, so that a default output would land there too."""
    return run([str(ovgen), *arguments], cwd=folder)


@pytest.mark.parametrize("arguments", [
    ["--out", "out", "ov_nokit_1"],
    ["--out", "out", "ov_inv_1", "ov_nokit_1"],
    ["--out", "out", "--bogus", "all"],
    ["--out", "out", "-x", "all"],
    ["all", "--out"],
    ["--out"],
    ["--out", "out"],
    [],
], ids=["unknown cell", "unknown after known", "bad option", "bad short option",
        "out without folder", "out alone", "no cell", "nothing"])
def test_bad_command_writes_nothing(ovgen, tmp_path, arguments):
    check_failure(ovgen_in(ovgen, tmp_path, *arguments))
    assert list(tmp_path.iterdir()) == []


def test_empty_out_folder_is_refused(ovgen, tmp_path):
    check_failure(ovgen_in(ovgen, tmp_path, "--out", "", "all"))
    assert list(tmp_path.iterdir()) == []


def test_output_under_a_file(ovgen, tmp_path):
    blocker = tmp_path / "plain"
    blocker.write_text("not a folder\n")
    check_failure(ovgen_in(ovgen, tmp_path, "--out", str(blocker / "out"), "all"))
    assert files_under(tmp_path) == ["plain"]
    assert blocker.read_text() == "not a folder\n"


@pytest.mark.parametrize("blocked", ["gds", "lef"])
def test_view_folder_is_a_file(ovgen, tmp_path, blocked):
    out = tmp_path / "out"
    out.mkdir()
    (out / blocked).write_text("")
    check_failure(ovgen_in(ovgen, tmp_path, "--out", str(out), "all"))
    assert files_under(tmp_path) == [f"out/{blocked}"]


@pytest.mark.parametrize("blocked", ["lef/.ov_inv_1.lef.part", "gds/.ov_inv_1.gds.part"])
def test_failed_write_leaves_no_parts(ovgen, tmp_path, blocked):
    out = tmp_path / "out"
    (out / blocked).mkdir(parents=True)
    check_failure(ovgen_in(ovgen, tmp_path, "--out", str(out), "all"))
    assert files_under(tmp_path) == []


def test_unreplaceable_target_writes_nothing(ovgen, tmp_path):
    out = tmp_path / "out"
    (out / "gds" / "ov_inv_1.gds").mkdir(parents=True)
    check_failure(ovgen_in(ovgen, tmp_path, "--out", str(out), "all"))
    assert files_under(tmp_path) == []


def test_check_failure_catches_extra_lines():
    class Result:
        returncode = 2
        stdout = ""
        stderr = "ovgen: one\nand another\n"
    with pytest.raises(AssertionError):
        check_failure(Result)
    Result.stderr = "one\n"
    with pytest.raises(AssertionError):
        check_failure(Result)
    Result.stderr = "ovgen: one\n"
    Result.returncode = 0
    with pytest.raises(AssertionError):
        check_failure(Result)


def test_all_writes_every_view(ovgen, generated, cell_names):
    expected = sorted([f"gds/{name}.gds" for name in cell_names]
                      + [f"lef/{name}.lef" for name in cell_names] + ["lef/ovSite.lef"])
    assert files_under(generated) == expected


def test_build_is_reproducible(ovgen, generated, tmp_path):
    first = tmp_path / "first"
    second = tmp_path / "second"
    for out in (first, second):
        result = ovgen_in(ovgen, tmp_path, "--out", str(out), "all")
        assert result.returncode == 0, result.stderr
        assert result.stderr == ""
    names = files_under(first)
    assert names == files_under(second) == files_under(generated)
    for name in names:
        data = (first / name).read_bytes()
        assert data, name
        assert data == (second / name).read_bytes(), name
        assert data == (generated / name).read_bytes(), name


def test_second_run_over_first_is_identical(ovgen, tmp_path):
    out = tmp_path / "out"
    assert ovgen_in(ovgen, tmp_path, "--out", str(out), "all").returncode == 0
    before = {name: (out / name).read_bytes() for name in files_under(out)}
    assert ovgen_in(ovgen, tmp_path, "--out", str(out), "all").returncode == 0
    assert {name: (out / name).read_bytes() for name in files_under(out)} == before
    assert not [name for name in before if name.split("/")[-1].startswith(".")]
