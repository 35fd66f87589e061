"""An 8-bit ripple chain of extracted slices in ngspice against OpenSTA's sum of their Liberty arcs.

Every bit propagates, with (A,B) = (1,0) or (0,1), so CI of bit 0 ripples to the last CO. The kit's
sg13g2_buf_1 drives CI of bit 0, from a 40 ps ramp, and every A and B input, and each S and the last
CO carry 4 fF. OpenSTA has the same buffers and loads, with the operands set by case analysis so
that each bit takes its conditional CI to CO arc.
"""
import os
import re
import shutil
from concurrent.futures import ThreadPoolExecutor

import pytest

from compare_reader import crossings
from conftest import REPO, run
from test_history import CORNERS, EXTRACTED, corner_lines, simulate

BITS = 8
LOAD = 4e-15
RAMP = 40e-12
RISE = 21e-9  # CI rises at 1 ns and 21 ns and falls at 11 ns; the second rise is timed
STOP = 31e-9
KIT_LIBERTY = {"tt": "sg13g2_stdcell_typ_1p20V_25C.lib", "ss": "sg13g2_stdcell_slow_1p08V_125C.lib"}
ARRIVAL = re.compile(r"^\s*([0-9.]+)\s+data arrival time", re.MULTILINE)


def chain_delay(kit, folder, cell, corner, a, b):
    """From CI's 50% to the last CO's 50%, CI rising after 10 ns low."""
    vdd = CORNERS[corner][4]
    ramp = f"pwl(0 0 1n 0 {1e-9 + RAMP:.6g} {vdd} 11n {vdd} {11e-9 + RAMP:.6g} 0 {RISE:.6g} 0 {RISE + RAMP:.6g} {vdd})"
    deck = [
        f"* {cell}: {BITS}-bit carry chain, A = {a}, B = {b}",
        *corner_lines(kit, corner),
        f".include {EXTRACTED / (cell + '.spice')}",
        f".include {EXTRACTED / 'sg13g2_buf_1.spice'}",
        f"vdd vdd 0 {vdd}",
        f"vci ci 0 {ramp}",
        f"va a 0 {a * vdd}",
        f"vb b 0 {b * vdd}",
        "xbci c0 ci vdd 0 sg13g2_buf_1",
    ]
    for bit in range(BITS):
        deck += [
            f"xba{bit} a{bit} a vdd 0 sg13g2_buf_1",
            f"xbb{bit} b{bit} b vdd 0 sg13g2_buf_1",
            f"xfa{bit} a{bit} b{bit} c{bit} s{bit} c{bit + 1} vdd 0 {cell}",
            f"cs{bit} s{bit} 0 {LOAD}",
        ]
    deck += [
        f"cco c{BITS} 0 {LOAD}",
        ".control",
        f"save v(ci) v(c{BITS})",
        f"tran 1p {STOP:.6g} 0 10p",
        "write out.raw",
        ".endc",
        ".end",
    ]
    waves = simulate(kit, folder, deck)
    time = waves["time"]
    start = crossings(time, waves["v(ci)"], vdd / 2, True, RISE, STOP)
    end = crossings(time, waves[f"v(c{BITS})"], vdd / 2, True, RISE, STOP)
    assert start and end, "CI or the last CO never rises after the second CI rise"
    return end[0] - start[0]


def chain_netlist(cell):
    lines = ["module chain (ci, a, b, s, co);",
             "  input ci;", f"  input [{BITS - 1}:0] a, b;", f"  output [{BITS - 1}:0] s;", "  output co;",
             f"  wire [{BITS}:0] c;", f"  wire [{BITS - 1}:0] an, bn;",
             "  sg13g2_buf_1 bci (.A(ci), .X(c[0]));"]
    for bit in range(BITS):
        lines += [f"  sg13g2_buf_1 ba{bit} (.A(a[{bit}]), .X(an[{bit}]));",
                  f"  sg13g2_buf_1 bb{bit} (.A(b[{bit}]), .X(bn[{bit}]));",
                  f"  {cell} fa{bit} (.A(an[{bit}]), .B(bn[{bit}]), .CI(c[{bit}]), .S(s[{bit}]), .CO(c[{bit + 1}]));"]
    lines += [f"  assign co = c[{BITS}];", "endmodule"]
    return "\n".join(lines) + "\n"


def opensta_delay(kit, folder, cell, corner, a, b):
    """OpenSTA's arrival at CO, rising, from CI with a 40 ps ramp (24 ps from 20% to 80%)."""
    assert shutil.which("sta"), "sta (OpenSTA) not found on PATH"
    (folder / "chain.v").write_text(chain_netlist(cell))
    script = [
        f"read_liberty {kit / 'libs.ref' / 'sg13g2_stdcell' / 'lib' / KIT_LIBERTY[corner]}",
        f"read_liberty {REPO / 'lib' / f'ovadder_{corner}.lib'}",
        "read_verilog chain.v",
        "link_design chain",
        "create_clock -name virtual -period 100",
        "set_input_delay 0 -clock virtual [get_ports ci]",
        "set_output_delay 0 -clock virtual [get_ports co]",
        f"set_input_transition {0.6 * RAMP * 1e9:.6g} [all_inputs]",
        f"set_load {LOAD * 1e12:.6g} [all_outputs]",
        f"set_case_analysis {a} [get_ports a*]",
        f"set_case_analysis {b} [get_ports b*]",
        "report_checks -rise_from [get_ports ci] -rise_to [get_ports co] -digits 4",
    ]
    (folder / "chain.tcl").write_text("\n".join(script) + "\n")
    result = run(["sta", "-no_init", "-exit", "chain.tcl"], cwd=folder)
    output = result.stdout + result.stderr
    assert result.returncode == 0, output
    found = ARRIVAL.findall(output)
    assert len(found) == 1, output
    return float(found[0]) * 1e-9


CHAINS = [(cell, corner, a, b) for cell in ("ov_fa_mirror_1", "ov_fa_xor8_1", "ov_fa_xnor8_1")
          for corner in ("tt", "ss") for a, b in ((1, 0), (0, 1))]



def chain_marks(cell, corner, a, b):
    if cell == "ov_fa_xnor8_1":
        return [pytest.mark.xfail(strict=True, reason="plan:crosscheck:arrays")]
    return []


@pytest.fixture(scope="module")
def chains(kit, tmp_path_factory):
    def both(row, folder):
        cell, corner, a, b = row
        (folder / "spice").mkdir()
        (folder / "sta").mkdir()
        return chain_delay(kit, folder / "spice", *row), opensta_delay(kit, folder / "sta", *row)

    folders = [tmp_path_factory.mktemp("chain") for _ in CHAINS]
    with ThreadPoolExecutor(min(len(CHAINS), len(os.sched_getaffinity(0)))) as pool:
        return dict(zip(CHAINS, pool.map(both, CHAINS, folders)))


@pytest.mark.parametrize("row", [pytest.param(row, marks=chain_marks(*row)) for row in CHAINS],
                         ids=[f"{cell} {corner} A={a * 'FF' or '00'} B={b * 'FF' or '00'}"
                              for cell, corner, a, b in CHAINS])
def test_opensta_sum_matches_the_chain(chains, row):
    spice, sta = chains[row]
    assert abs(sta - spice) <= 0.1 * spice, f"OpenSTA {sta * 1e12:.0f} ps, chain {spice * 1e12:.0f} ps"
