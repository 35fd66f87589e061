# Routed block

`ov_front` is a small datapath front end built only from ovadder row cells, placed and routed by OpenROAD-flow-scripts on the kit's `ihp-sg13g2` platform. It exists so that signoff's `routed` check can judge every row cell as drawn, in a block that has been through the platform's own floorplan, resizer, CTS, routing and GDS merge. `make block` runs it into `build/block/`, and `doc/block.md` reports the result.

The netlist (`ov_front.v`) has 16 input lanes and 4 constant outputs. Every input is buffered by `ov_buf_1` and passes a chain of 2, 4, 6 or 8 cells to its output pin. Even lanes are inverter chains, and odd lanes are `ov_buf_1` chains closed by an `ov_inv_1`. Each constant comes from its own `ov_tie_1` through an inverter. yosys flattens the source against the Liberty into `build/block/ov_front.v`, which the flow takes as its synthesised netlist.

## Settings

The design is added to the platform the same way a user's design would be. The platform file (`$FLOW_HOME/platforms/ihp-sg13g2/config.mk`) is read after `config.mk` and assigns some variables with a plain `=`, so those need `override` here.

| Setting | Value | Reason |
|---|---|---|
| `PLACE_SITE` | `ovSite` (override) | the platform sets `CoreSite`, which would drop a plain assignment |
| `TIEHI_CELL_AND_PORT`, `TIELO_CELL_AND_PORT` | `ov_tie_1 HI`, `ov_tie_1 LO` (override) | the platform names the kit's tie cells, and the floorplan's `repair_tie_fanout` reads them |
| `MIN_BUF_CELL_AND_PORTS`, `ABC_DRIVER_CELL` | `ov_buf_1` (override) | the platform names kit buffers; only synthesis from RTL reads them, which this netlist skips |
| `ADDITIONAL_LEFS` | `ovSite.lef` first, then each row cell | the site must be defined before the cells that use it |
| `ADDITIONAL_GDS` | the row cells | merged into `6_final.gds` |
| `ADDITIONAL_TYP_LIBS`, `ADDITIONAL_SLOW_LIBS` | `ovadder_tt.lib`, `ovadder_ss.lib` | the platform builds its library lists from these and ignores `ADDITIONAL_LIBS` |
| `DONT_USE_CELLS` | `+= sg13g2_*` | only ovadder cells may be placed, also by the resizer and CTS |
| `FILL_CELLS` | `ov_fill_1 ov_fill_2` | |
| `TAPCELL_TCL` | `tapcell.tcl` | the platform's script only cuts rows |
| `POST_PDN_TCL` | `dont_touch.tcl` | keeps the buffer chains, see below |
| `SYNTH_NETLIST_FILES` | `build/block/ov_front.v` | the netlist is structural already |
| `DIE_AREA`, `CORE_AREA` | die of 114.24 um by 113.40 um, core of 160 sites by 20 rows from (18.72, 18.90) um | the platform's core ring takes 16.5 um outside the core, and 20 rows (75.6 um) hold one TopMetal1 and one TopMetal2 strap a net at the platform's 75.6 um pitch |

`LATCH_MAP_FILE`, `CLKGATE_MAP_FILE`, `KLAYOUT_TECH_FILE`, `FILL_CONFIG`, `RCX_RULES` and `GDS_ALLOW_EMPTY` are also plain assignments in the platform. They are left as they are, because the kit's technology files serve our cells and the two map files are read only by synthesis. ovadder has no latch or clock gate for them.

`ov_tap_1` is placed by `tapcell -distance 20` in a checkerboard and also as the end cap of every row. Without the end caps the first tap of every other row is 39.84 um from the row's start, and LU.b needs every device within 20 um of a tie. With them, taps of one row are at most 39.36 um apart, centre to centre.

The flow's timing-driven global placement starts with `remove_buffers`, which would take out every `ov_buf_1` chain. `dont_touch.tcl` marks the chain buffers `dont_touch` after the power grid is built, not in the SDC, because `global_connect` leaves the supply pins of a `dont_touch` instance unconnected and the block then fails LVS. The pin buffers of the inverter lanes are removed and put back by the flow's `buffer_ports`, which also buffers every lane's output with `ov_buf_1`. The constant outputs are not buffered.

The block has no register, so CTS finds no clock net (`CTS-0083`) and builds no tree. It still runs with `ov_buf_1` as its buffer, and so do the resizer's repairs after placement, CTS and global routing. The platform's `make lvs` is not used, because signoff extracts and compares the GDS itself.
