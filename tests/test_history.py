"""The xor8 slice's S fall in (A, B, CI) = (0, 0, 1) depends on how that state was reached.

signoff's default-arc item for CI to S times this side state from its DC operating point only,
while ovchar's tables, like any array, reach it by a transition. The pending row of that item
rests on the gap measured here.
"""
import os
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

REPO = Path(__file__).resolve().parent.parent
NETLIST = REPO / "build" / "extracted" / "ov_fa_xor8_1.spice"
VDD = 1.2
RAMP = 0.0186e-9 / 0.6
LOAD = 23.4e-15


def read_raw(path):
    data = path.read_bytes()
    head, marker, body = data.partition(b"Binary:\n")
    assert marker, f"{path} has no binary section"
    lines = head.decode().splitlines()
    count = int(next(line for line in lines if line.startswith("No. Variables")).split(":")[1])
    points = int(next(line for line in lines if line.startswith("No. Points")).split(":")[1])
    start = lines.index("Variables:") + 1
    names = [lines[start + k].split()[1] for k in range(count)]
    assert len(body) == 8 * count * points, f"{path} is cut short"
    table = np.frombuffer(body, dtype=np.float64).reshape(points, count)
    return {name: table[:, k] for k, name in enumerate(names)}


def fall_delay(folder, kit, held_ns):
    """S fall delay after CI falls, from the DC point of (0,0,1) when held_ns is 0, else after
    CI rose from (0,0,0) and stayed high for held_ns."""
    if held_ns == 0:
        edge, ramp = 0.1e-9, f"0 {VDD} 0.1n {VDD} {0.1e-9 + RAMP} 0"
    else:
        edge = 0.1e-9 + RAMP + held_ns * 1e-9
        ramp = f"0 0 0.1n 0 {0.1e-9 + RAMP} {VDD} {edge} {VDD} {edge + RAMP} 0"
    models = kit / "libs.tech" / "ngspice" / "models"
    deck = [
        "* xor8 S fall after a history",
        f".lib {models}/cornerMOSlv.lib mos_tt",
        ".temp 25",
        f".include {NETLIST}",
        f"vdd vdd 0 {VDD}",
        "va a 0 0",
        "vb b 0 0",
        f"vci ci 0 pwl({ramp})",
        "xdut a b ci s co vdd 0 ov_fa_xor8_1",
        f"cs s 0 {LOAD}",
        f"cco co 0 {LOAD}",
        ".control",
        "save v(s)",
        f"tran 1p {edge + 3e-9} 0 10p",
        "write out.raw",
        ".endc",
        ".end",
    ]
    (folder / "run.sp").write_text("\n".join(deck) + "\n")
    shutil.copy(kit / "libs.tech" / "ngspice" / ".spiceinit", folder)
    with open(folder / ".spiceinit", "a") as init:
        init.write("set num_threads=1\n")
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True, timeout=300,
                            env=dict(os.environ, PDK="ihp-sg13g2"))
    assert result.returncode == 0, result.stdout[-2000:]
    waves = read_raw(folder / "out.raw")
    time, volts = waves["time"], waves["v(s)"]
    after = np.nonzero((time > edge) & (volts <= VDD / 2))[0]
    assert after.size, "S never falls"
    k = after[0]
    crossing = time[k - 1] + (volts[k - 1] - VDD / 2) * (time[k] - time[k - 1]) / (volts[k - 1] - volts[k])
    return crossing - (edge + RAMP / 2)


def test_xor8_fall_is_slower_after_a_transition_than_from_dc(tmp_path):
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT is not set"
    kit = Path(root) / "ihp-sg13g2"
    assert shutil.which("ngspice"), "ngspice not found on PATH"
    assert NETLIST.is_file(), f"{NETLIST} missing; make extract writes it"
    delays = {}
    for held in (0, 1, 10):
        folder = tmp_path / f"held{held}"
        folder.mkdir()
        delays[held] = fall_delay(folder, kit, held)
    assert 0.3e-9 < delays[0] < 0.6e-9, delays
    assert delays[1] > 1.4 * delays[0], delays
    assert delays[10] == pytest.approx(delays[1], rel=0.05), delays
