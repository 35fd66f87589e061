"""The routed block as placed: ovadder cells only, and ov_tap_1 close enough in every row for LU.b."""
import os
import re
import shutil
from decimal import Decimal
from pathlib import Path

import pytest

from conftest import REPO, parse_template, run

ODB = REPO / "build" / "block" / "6_final.odb"
REPORT = REPO / "block" / "report.tcl"
TAPS = REPO / "block" / "taps.tcl"

ROW_LINE = re.compile(r"row (\S+) y (\d+\.\d+): (?:(\d+) taps, largest gap (\d+\.\d+), row end to tap (\d+\.\d+)|no tap)")
MASTER_LINE = re.compile(r"master (\S+) +(\d+) +(\d+\.\d+) um2")


def read_report(text):
    """Rows as (name, taps, largest gap, row end to tap) in um, and instance counts by master.
    A row or master line that does not parse, or a report without either, is an error."""
    rows, masters = [], {}
    for line in text.splitlines():
        if line.startswith("row "):
            match = ROW_LINE.fullmatch(line)
            if not match:
                raise ValueError(f"row line not understood: {line!r}")
            name, _, count, gap, end = match.groups()
            rows.append((name, int(count or 0), Decimal(gap) if gap else None, Decimal(end) if end else None))
        elif line.startswith("master "):
            match = MASTER_LINE.fullmatch(line)
            if not match:
                raise ValueError(f"master line not understood: {line!r}")
            masters[match.group(1)] = int(match.group(2))
    if not rows or not masters:
        raise ValueError("the report has no row or no master lines")
    return rows, masters


def tap_faults(rows, spacing):
    """Rows whose taps leave a point further than half the spacing from a tap centre."""
    faults = []
    for name, count, gap, end in rows:
        if count == 0:
            faults.append(f"{name}: no tap")
            continue
        if gap > spacing:
            faults.append(f"{name}: taps {gap} um apart")
        if end > spacing / 2:
            faults.append(f"{name}: a row end {end} um from its nearest tap")
    return faults


@pytest.fixture(scope="module")
def spacing(ovgen):
    result = run([str(ovgen), "--template"])
    assert result.returncode == 0, result.stderr
    return parse_template(result.stdout)["tap_spacing_max_um"]


@pytest.fixture(scope="module")
def openroad():
    found = shutil.which("openroad")
    assert found, "openroad not found on PATH"
    return found


@pytest.fixture(scope="module")
def placed(openroad):
    assert ODB.is_file(), f"{ODB} missing; make block writes it"
    result = run([openroad, "-no_init", "-exit", str(REPORT)], env={**os.environ, "BLOCK_ODB": str(ODB)})
    assert result.returncode == 0, result.stdout + result.stderr
    return read_report(result.stdout)


# the routed block
# signoff's routed check judges that every row cell is used; this holds the kit's cells out
def test_block_places_only_ovadder_cells(placed):
    masters = placed[1]
    assert all(name.startswith("ov_") for name in masters), masters


def test_block_is_twenty_rows_high(placed):
    assert len(placed[0]) >= 20


def test_block_taps_are_close_enough_in_every_row(placed, spacing):
    assert tap_faults(placed[0], spacing) == []


def test_report_of_a_missing_database_fails(openroad, tmp_path):
    result = run([openroad, "-no_init", "-exit", str(REPORT)], env={**os.environ, "BLOCK_ODB": str(tmp_path / "none.odb")})
    assert result.returncode != 0
    with pytest.raises(ValueError):
        read_report(result.stdout)


# the limits, on report lines
def row_line(gap, end, name="ROW_3"):
    return f"row {name} y 30.24: 3 taps, largest gap {gap}, row end to tap {end}\nmaster ov_tap_1 3 10.89 um2\n"


@pytest.mark.parametrize("gap, end, faults", [
    ("40.00", "0.48", 0), ("40.01", "0.48", 1), ("39.36", "20.00", 0), ("39.36", "20.01", 1), ("40.01", "20.01", 2),
])
def test_limits_just_past_each(gap, end, faults, spacing):
    assert spacing == Decimal("40")
    assert len(tap_faults(read_report(row_line(gap, end))[0], spacing)) == faults


@pytest.mark.parametrize("order", [(0, 1), (1, 0)], ids=["wide gap last", "wide gap first"])
def test_every_row_is_judged(order, spacing):
    lines = [row_line("19.20", "0.48", "ROW_0"), row_line("40.50", "0.48", "ROW_1")]
    rows = read_report("".join(lines[k] for k in order))[0]
    assert tap_faults(rows, spacing) == ["ROW_1: taps 40.50 um apart"]


def test_row_without_a_tap_is_a_fault(spacing):
    rows = read_report("row ROW_7 y 45.36: no tap\nmaster ov_inv_1 2 10.89 um2\n")[0]
    assert tap_faults(rows, spacing) == ["ROW_7: no tap"]


@pytest.mark.parametrize("text", [
    "",
    "master ov_tap_1 3 10.89 um2\n",
    row_line("39.36", "0.48").replace("largest gap", "gap"),
    row_line("39.36", "0.48").replace("3 taps", "three taps"),
    row_line("39.36", "0.48") + "master ov_inv_1 many 1.0 um2\n",
], ids=["empty", "no rows", "renamed field", "word for a number", "garbled master"])
def test_garbled_report_is_refused(text):
    with pytest.raises(ValueError):
        read_report(text)


# tap_spacing on databases made here
SYNTHETIC = """read_lef {tech}
read_lef {site}
read_lef {tap}
set db [ord::get_db]
set chip [odb::dbChip_create $db [$db getTech]]
set block [odb::dbBlock_create $chip synthetic]
set site NULL
foreach lib [$db getLibs] {{
    set found [$lib findSite ovSite]
    if {{$found ne "NULL"}} {{ set site $found }}
}}
set master [$db findMaster ov_tap_1]
{rows}
source {taps}
foreach row [tap_spacing $block ov_tap_1] {{ puts "spacing $row" }}
"""


def spacing_of(openroad, tmp_path, rows):
    """tap_spacing on rows of 125 sites at y = 0, 3780, ...; each row a list of tap x in nm."""
    lines = []
    for index, taps in enumerate(rows):
        y = index * 3780
        lines.append(f"odb::dbRow_create $block ROW_{index} $site 0 {y} R0 HORIZONTAL 125 480")
        for number, x in enumerate(taps):
            lines.append(f"set inst [odb::dbInst_create $block $master tap_{index}_{number}]")
            lines.append(f"$inst setLocation {x} {y}")
            lines.append("$inst setPlacementStatus PLACED")
    platform = Path(os.environ.get("FLOW_HOME", "/nonexistent")) / "platforms" / "ihp-sg13g2" / "lef" / "sg13g2_tech.lef"
    assert platform.is_file(), f"{platform} missing; FLOW_HOME must name the flow"
    script = tmp_path / "synthetic.tcl"
    script.write_text(SYNTHETIC.format(tech=platform, site=REPO / "lef" / "ovSite.lef", tap=REPO / "lef" / "ov_tap_1.lef",
                                       rows="\n".join(lines), taps=TAPS))
    result = run([openroad, "-no_init", "-exit", str(script)])
    assert result.returncode == 0, result.stdout + result.stderr
    found = [line.split()[1:] for line in result.stdout.splitlines() if line.startswith("spacing ")]
    assert len(found) == len(rows), result.stdout
    return found


@pytest.mark.parametrize("taps", [[0, 19200, 58560], [58560, 0, 19200]], ids=["in order", "out of order"])
def test_tap_spacing_takes_the_widest_gap_of_a_row(openroad, tmp_path, taps):
    # centres at 0.48, 19.68 and 59.04 um of a 60 um row
    assert spacing_of(openroad, tmp_path, [taps]) == [["ROW_0", "0", "3", "39360", "960"]]


@pytest.mark.parametrize("taps, end", [([5000, 40000], "19520"), ([17000, 50000], "17480")],
                         ids=["right end further", "left end further"])
def test_tap_spacing_takes_the_further_row_end(openroad, tmp_path, taps, end):
    assert spacing_of(openroad, tmp_path, [taps])[0][4] == end


def test_tap_spacing_keeps_rows_apart_and_names_an_empty_one(openroad, tmp_path):
    found = spacing_of(openroad, tmp_path, [[0, 40000], [], [20000]])
    assert found[0] == ["ROW_0", "0", "2", "40000", "19520"]
    assert found[1] == ["ROW_1", "3780", "0", "{}", "{}"]
    assert found[2] == ["ROW_2", "7560", "1", "0", "39520"]
