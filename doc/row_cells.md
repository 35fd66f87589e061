# Buffer and tie row cells

`ov_buf_1` and `ov_tie_1` are CLASS CORE row cells on `ovSite`, drawn by `ovgen` (`src/cells/buf.cpp`, `src/cells/tie.cpp`) with the frame of `ov_inv_1`. Like the inverter they carry no taps, so `ov_tap_1` must stand within 40 um in the same row. Each is 4 sites (1.92 um) wide.

Both cells place two devices in each row that share the middle source diffusion. The two devices of a row differ in width, so each is drawn as its own strip and the strips overlap at the shared source. The narrower strip holds the source contacts and the wider one ends bare 0.23 um past its gate (Act.c), which keeps the step in the Activ 0.15 um from the narrower gate (Gat.d). NMOS sit on the bottom of the NMOS band and PMOS on the top of the PMOS band. Activ keeps half of Act.b and signal Metal1 half of M1.b from both side edges, so any two row cells abut.

## ov_buf_1

A drive-1 buffer, X = A. The first stage drives the internal net `an`, which drives the output stage.

| Device | Type | W (um) | L (um) | Role |
|---|---|---|---|---|
| MN0 | sg13_lv_nmos | 0.55 | 0.13 | first stage pull-down, gate A |
| MP0 | sg13_lv_pmos | 0.84 | 0.13 | first stage pull-up, gate A |
| MN1 | sg13_lv_nmos | 0.74 | 0.13 | output pull-down, gate `an` |
| MP1 | sg13_lv_pmos | 1.12 | 0.13 | output pull-up, gate `an` |

Both rows read `an` drain, gate A, rail, gate `an`, X drain from left to right. The Metal1 of `an` forms a loop from the first stage's drains, around the A pad, to a poly contact left of gate `an` that keeps M1.b from the X bar. The A pad sits inside that loop because a pad beside the first stage's drain column, with M1.b to it, would make the cell at least 2.03 um wide, five sites.

| Pin | Metal1 box (um) | Shape |
|---|---|---|
| A | 0.30, 1.575 to 0.70, 1.875 | pad over a poly contact on gate A |
| X | 1.39, 0.72 to 1.62, 3.21 | 0.23 um bar over both output drains |
| VDD, VSS | rails | |

## ov_tie_1

A tie cell with a tie-high output HI and a tie-low output LO. No pin touches a rail or a gate. The diode-connected MN0 holds `nlo` near VSS, which keeps MP1 on, and the diode-connected MP0 holds `nhi` near VDD, which keeps MN1 on.

| Device | Type | W (um) | L (um) | Role |
|---|---|---|---|---|
| MN0 | sg13_lv_nmos | 0.30 | 0.13 | diode, drain and gate `nlo` |
| MP0 | sg13_lv_pmos | 0.30 | 0.13 | diode, drain and gate `nhi` |
| MP1 | sg13_lv_pmos | 1.12 | 0.13 | HI pull-up, gate `nlo` |
| MN1 | sg13_lv_nmos | 0.74 | 0.13 | LO pull-down, gate `nhi` |

The NMOS row reads `nlo` drain, gate `nlo`, VSS, gate `nhi`, LO drain, and the PMOS row HI drain, gate `nlo`, VDD, gate `nhi`, `nhi` drain. The left poly line is therefore `nlo` in both rows and the right one `nhi`, with no crossing. Each diode's drain reaches a poly contact on its own line at y = 1.68 um. The diodes are 0.30 um wide, the narrowest device that takes a contact.

| Pin | Metal1 box (um) | Shape |
|---|---|---|
| HI | 0.37, 2.27 to 0.60, 3.21 | 0.23 um bar over the MP1 drain |
| LO | 1.39, 0.72 to 1.62, 1.32 | 0.23 um bar over the MN1 drain |
| VDD, VSS | rails | |

## Sign-off

`signoff run signoff/ovadder.toml --only drc,lvs,pex,lef,original,abutment` at commit 6e4ca27 passed every item of both cells.

| Check | ov_buf_1 | ov_tie_1 |
|---|---|---|
| drc | no violation | no violation |
| lvs | 4 devices and 4 ports match, W and L as in the CDL | 4 devices and 4 ports match, W and L as in the CDL |
| pex | 1.593 fF of wiring | 1.154 fF of wiring |
| lef | size 1.92 by 3.78 um, 4 pins, all metal under a PIN or OBS | size 1.92 by 3.78 um, 4 pins, all metal under a PIN or OBS |
| original | differs from all 168 kit cells | differs from all 168 kit cells |
| abutment | no violation on the 78 junctions of the row array | no violation on the 78 junctions of the row array |

The height rows of both cells stay in `signoff/pending` as 'tool:' rows, because signoff reads the GDS bounding box (4.31 um), as for `ov_inv_1`. The logic, liberty and arcs checks wait for the cells' Verilog and Liberty.
