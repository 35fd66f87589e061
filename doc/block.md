# Routed block

`ov_front` is built from ovadder row cells alone and is placed and routed by OpenROAD-flow-scripts on the kit's `ihp-sg13g2` platform, with every kit cell marked dont_use. signoff's `routed` check judges it on every sign-off run, so each row cell is proven in a real block and not only alone. `block/README.md` describes the netlist and the flow settings, and `make block` builds it into `build/block/`.

The figures below come from `make block` at commit 111aa25 on 8 cores, read with `openroad -no_init -exit block/report.tcl` (BLOCK_ODB set to `build/block/6_final.odb`). The sign-off results come from `signoff run signoff/ovadder.toml --only routed -v` on the same build.

## Size and cells

| Quantity | Value |
|---|---|
| Die | 114.24 um by 113.40 um |
| Core | 76.80 um by 75.60 um, 20 rows of 160 sites |
| Core area | 5806.08 um2 |
| Cells other than fill | 1041.47 um2, 17.9% of the core |
| Instances | 1533 |

| Master | Instances | Area (um2) |
|---|---|---|
| `ov_buf_1` | 64 | 464.49 |
| `ov_inv_1` | 52 | 283.05 |
| `ov_tie_1` | 4 | 29.03 |
| `ov_tap_1` | 73 | 264.90 |
| `ov_fill_1` | 54 | 97.98 |
| `ov_fill_2` | 1286 | 4666.64 |

The netlist holds 48 buffers, 52 inverters and 4 tie cells. The flow adds the rest of the buffers: the timing-driven placement removes the 8 pin buffers of the inverter lanes, and port buffering then puts `ov_buf_1` on those 8 inputs and on all 16 outputs (RSZ-0026 to RSZ-0028 in the placement log). The floorplan's `repair_tie_fanout` puts a new `ov_tie_1` beside each load in place of the netlist's (RSZ-0042). The resizer found no setup or hold violation after placement, CTS and global routing, and CTS found no clock net (CTS-0083), because the block has no register. Detailed routing ended with 0 violations after three iterations (17, 1 and 0).

## Taps

`ov_tap_1` is placed by `tapcell -distance 20` and as the end cap of every row. The table gives the tap columns of the rows as placed, measured between tap centres.

| Rows | Taps a row | Largest gap | Row end to nearest tap |
|---|---|---|---|
| 0 and 19 | 5 | 19.20 um | 0.48 um |
| 2, 4, ..., 18 | 4 | 39.36 um | 0.48 um |
| 1, 3, ..., 17 | 3 | 39.36 um | 0.48 um |

Every point of a row is therefore within 19.68 um of a tap centre in its own row, inside the 20 um of rule LU.b. `tests/test_block.py` holds every row of the built block to a gap of at most 40 um and to at most 20 um from each row end, and checks that no kit cell is placed.

The kit's DRC deck does not judge this. In an exploration run without the end caps, the first tap of every other row stood 39.84 um from the row's start and signoff's DRC of the block still passed, so the end caps come from the tap rule and the test, not from DRC.

## Sign-off

| Item | Result |
|---|---|
| Row cells used as now drawn | `ov_buf_1`, `ov_fill_1`, `ov_fill_2`, `ov_inv_1`, `ov_tap_1`, `ov_tie_1` |
| LVS of the GDS | 376 devices match |
| DRC, the kit's KLayout deck | no violation |

signoff notes that the block's timing, antennas and density are not checked by the routed check. The flow's own antenna check found 0 net and 0 pin violations.

## Run time

`make block` took 70 s of wall time and 89 s of CPU time (user and system) on 8 cores at commit 111aa25, with the machine otherwise idle. The CI step table in `doc/architecture_notes.md` gives the step on 8 and 2 cores.
