"""The keeper variant of ov_fa_xnor8_1 on its schematic, against the truth bench at tt and ss."""
import re
from concurrent.futures import ThreadPoolExecutor

import pytest

from conftest import REPO
from test_8t_cells import (CORE_NODES, CORNERS, check_core_node, device_size, failed_steps, schematic,
                           switching_point, truth_run)
from test_published_decks import PORTS, device_table, parse_subcircuit
from test_truth_bench import kit, ovchar  # noqa: F401 (fixtures)

NETLIST = REPO / "benches" / "keeper" / "fa_xnor8_keeper.cir"
CELL = "sch_fa_xnor8_keeper"
DRAWN = "ov_fa_xnor8_1"
REPLACED = "MP4"
KEEPER = "MP9"
NODES = CORE_NODES[DRAWN]

# name, drain, gate, source, body, model
KEEPER_DEVICES = {
    ("XMP9", "H", "HB", "VDD", "VDD", "sg13_lv_pmos"),
    ("XMN10", "HB", "H", "VSS", "VSS", "sg13_lv_nmos"),
    ("XMP10", "HB", "H", "VDD", "VDD", "sg13_lv_pmos"),
}


def new_devices(cdl_text, bench_text, replaced):
    """Device lines of a bench subcircuit that the CDL lacks. Every CDL device but the replaced one
    must be in the bench unchanged."""
    kept = schematic(cdl_text, "kept", without=replaced).splitlines()[1:-1]
    lines = schematic(bench_text, "bench").splitlines()[1:-1]
    missing = [line for line in kept if line not in lines]
    assert not missing, f"changed or left out: {missing}"
    return [line for line in lines if line not in kept]


@pytest.fixture(scope="module")
def runs(ovchar, kit, tmp_path_factory):
    text = NETLIST.read_text()
    without = f"{CELL}_without_{KEEPER}"
    jobs = {}
    for corner in CORNERS:
        jobs[("keeper", corner)] = (truth_run, CELL, text, corner, NODES)
    jobs[("without", "tt")] = (truth_run, without, schematic(text, without, KEEPER), "tt")
    for corner in CORNERS:
        for node, (_, (nmos, pmos)) in NODES.items():
            jobs[(node, corner)] = (switching_point, f"{CELL} {node}", corner,
                                    device_size(text, "X" + nmos), device_size(text, "X" + pmos))

    # folders first: tmp_path_factory is not safe across threads
    folders = {key: tmp_path_factory.mktemp("keeper_" + "_".join(key)) for key in jobs}

    # two ngspice runs at a time, each on one thread
    def work(key):
        function, *arguments = jobs[key]
        return function(kit, folders[key], *arguments)

    with ThreadPoolExecutor(2) as pool:
        return dict(zip(jobs, pool.map(work, jobs)))


# netlist
def test_netlist_is_one_subcircuit_of_kit_devices():
    text = NETLIST.read_text()
    name, ports, devices = parse_subcircuit(text)
    assert name == CELL
    assert ports == PORTS
    assert len(devices) == 19
    assert device_table(text) == {device[0]: (device[2], device[1], device[3]) for device in devices}


def test_keeper_replaces_mp4_alone():
    cdl = (REPO / "cdl" / f"{DRAWN}.cdl").read_text()
    added = new_devices(cdl, NETLIST.read_text(), REPLACED)
    assert {tuple(line.split()[:6]) for line in added} == KEEPER_DEVICES
    assert len(added) == len(KEEPER_DEVICES)


CDL_SAMPLE = ".SUBCKT c A\nMN1 a b c d n w=1u l=1u\nMP4 a e f g p w=1u l=1u\n.ENDS\n"
BENCH_SAMPLES = {
    "kept device resized": ".SUBCKT k A\nXMN1 a b c d n w=2u l=1u\nXMP9 a h f g p w=1u l=1u\n.ENDS k\n",
    "kept device left out": ".SUBCKT k A\nXMP9 a h f g p w=1u l=1u\n.ENDS k\n",
    "no subcircuit": "XMN1 a b c d n w=1u l=1u\n",
}


def test_new_devices_are_the_bench_lines_beyond_the_cdl():
    bench = ".SUBCKT k A\nXMP9 a h f g p w=1u l=1u\nXMN1 a b c d n w=1u l=1u\n.ENDS k\n"
    assert new_devices(CDL_SAMPLE, bench, "MP4") == ["XMP9 a h f g p w=1u l=1u"]


@pytest.mark.parametrize("bench", BENCH_SAMPLES.values(), ids=BENCH_SAMPLES.keys())
def test_bench_that_changes_the_cdl_is_refused(bench):
    with pytest.raises((AssertionError, ValueError)):
        new_devices(CDL_SAMPLE, bench, "MP4")


def test_replaced_device_left_in_counts_as_new():
    bench = ".SUBCKT k A\nXMN1 a b c d n w=1u l=1u\nXMP4 a e f g p w=1u l=1u\n.ENDS k\n"
    assert new_devices(CDL_SAMPLE, bench, "MP4") == ["XMP4 a e f g p w=1u l=1u"]


# truth bench
@pytest.mark.parametrize("corner", CORNERS)
def test_keeper_passes_every_step(runs, corner):
    assert failed_steps(runs[("keeper", corner)]) == 0


# one corner is enough to show that the keeper is needed
@pytest.mark.parametrize("corner", ["tt"])
def test_keeper_pmos_is_needed(runs, corner):
    result = runs[("without", corner)]
    count = failed_steps(result)
    missed = re.findall(r"^step (\d+): ([01]{3} -> [01]{3}), .* missed$", result.stdout, re.M)
    print(f"without X{KEEPER} at {corner}: {count} failed: {'; '.join(' '.join(step) for step in missed)}")
    assert count > 0


@pytest.mark.parametrize("node", NODES)
@pytest.mark.parametrize("corner", CORNERS)
def test_core_node_settles_clear_of_its_switching_point(runs, node, corner):
    check_core_node(f"{CELL} {node} {corner}", runs[("keeper", corner)], node, NODES[node][0],
                    runs[(node, corner)], CORNERS[corner][2])
