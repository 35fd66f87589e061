# ov_fa_mirror_1

`ov_fa_mirror_1` is the 28-transistor mirror adder: a 24-transistor core that gives the inverted carry CON and the inverted sum SN, and two drive-1 inverters that restore CO and S. It is the reference slice that the pass-transistor topologies are measured against. The schematic is `cdl/ov_fa_mirror_1.cdl` and the layout is drawn by `src/cells/fa_mirror.cpp`.

## Ports

| Port | Direction | Layer and place |
|---|---|---|
| A | input | Metal1, a Via1 landing on the A track under the Metal2 track at x = 2.52 um |
| B | input | Metal1, a Via1 landing on the B track under the Metal2 track at x = 5.04 um |
| CI | input | Metal1 at the left edge, y = 1.68 um |
| S | output | Metal1 drain pads and the Metal2 that joins them, on the track at x = 8.40 um |
| CO | output | Metal1 at the right edge, y = 1.68 um |
| VDD, VSS | supply | Metal1 rails, 0.44 um wide, on the top and bottom edges |

## Devices

| Stage | Devices | NMOS W | PMOS W |
|---|---|---|---|
| carry core | 5 NMOS, 5 PMOS | 0.64 um | 0.96 um |
| sum core | 7 NMOS, 7 PMOS | 0.64 um | 0.96 um |
| output inverters | 2 NMOS, 2 PMOS | 0.74 um | 1.12 um |

All 28 devices are single-finger `sg13_lv_nmos` and `sg13_lv_pmos` with L = 0.13 um, so the total gate width is 22.92 um and the gate area 2.98 um2. The core devices keep the kit's PMOS to NMOS ratio of 1.5. The output inverters are the kit's x1 stage.

## Layout

The slice is 10.08 um by 3.78 um (38.10 um2 by its LEF SIZE and prBoundary). From left to right it holds the tap column (0.96 um), the carry core, the sum core and the two output inverters, as three diffusion strips that share their rails:

```
carry   X -B- VSS -A- X -CI- CON -B- N1 -A- VSS
sum     SN -CI- N3 -B- N2 -A- VSS -CI- Z -B- VSS -A- Z -CON- SN
output  S -SN- VSS -CON- CO
```

The PMOS strips are the mirror of these, with Y, P1, P3, P2 and W in place of X, N1, N3, N2 and Z. The sum strip is an Euler circuit of its network that starts and ends at SN, which puts the CON gate at its right end where no input track has to pass it.

Every core diffusion has a single contact at its bottom or top edge. The rail contacts sit at the edge next to their rail, and the others at the edge that faces the middle of the cell. This leaves one Metal1 level free inside each device row: in the NMOS row it carries the X link and the SN link from one end of the sum strip to the other, in the PMOS row the Y link and CON from the carry strip to the sum core's CON gate. CI, A and B run on three tracks between the rows, 0.365 um apart, so that a router's Via1 landing fits on the A and B tracks with M1.b to the neighbouring tracks. CI arrives on the carry track and steps down to its own track in the tap column.

Metal2 is used only where Metal1 cannot cross: the CON and SN drains are joined from row to row, Z and W hop over the rail strap between their diffusions, and the S drains are joined on the S track itself. None of it comes within M2.b of the router's wire on the A or B track. The S pin therefore has Metal2 on its own track, besides its Metal1 pads.

The NMOS start 0.48 um above the VSS rail's centre line instead of the 0.65 um of the row cells. Away from the tap column, the nearest pSD is the substrate tie of a flipped row below, which reaches 0.18 um past the rail, and pSD.j asks 0.30 um from it. The well tie of the slice's own tap column starts 0.24 um from the left edge (NW.e), because the slice's NWell ends at that edge.

Two slices abutted edge to edge were checked once with the kit's three KLayout decks (the front-end, back-end and maximal decks that signoff runs), with no error. `tests/test_abutment.py` tiles two slices and checks that CO of the left one and CI of the right one merge into one Metal1 shape that touches no other metal. The arrays and their sign-off come in a later issue.

## Truth bench

The bench is `benches/truth_ov_fa_mirror_1.sp`, written by `ovchar truth` from `benches/truth.sp.in` and run by signoff as `truth_mirror`. A, B and CI are driven through the kit's `sg13g2_buf_1` on their own supply and walk an Euler circuit through all 56 ordered pairs of different input states, 6 ns per state, with 4 fF on S and CO. A step fails when S or CO is not within 10% of its new rail 6 ns after the edge. The core levels are those of SN and CON at the same instants, worst over every step that enters a state with that level.

| Netlist | Corner | Failed steps | SN highest low | SN lowest high | CON highest low | CON lowest high |
|---|---|---|---|---|---|---|
| schematic | tt, 1.20 V | 0 of 56 | 0.097 mV | 1.19987 V | 0.044 mV | 1.19994 V |
| schematic | ss, 1.08 V | 0 of 56 | 0.194 mV | 1.0798 V | 0.086 mV | 1.0799 V |
| extracted | tt, 1.20 V | 0 of 56 | 0.070 mV | 1.19990 V | 0.031 mV | 1.19995 V |
| extracted | ss, 1.08 V | 0 of 56 | 0.139 mV | 1.07981 V | 0.062 mV | 1.07991 V |

The schematic rows come from `signoff sim signoff/ovadder.toml truth_mirror --schematic` at commit 3a9cafa, and the extracted rows from the sign-off step of `.ci/run` on a clean clone at commit 08563d3, which draws the same slice, both on 2026-12-19. The extracted netlist is the one that `signoff extract` writes, with 11.16 fF of wiring capacitance. The static mirror core restores both rails in every state, as expected, so the slice passes with margin at both corners.

## Sign-off state

drc, lvs, pex, lef and original pass, as do the pitch row (10.08 um) and the area row. signoff reports the area as 43.44 um2 because it takes the bounding box, which includes the half rail below the cell and the NWell above it. The height row reads 4.31 um for the same reason and stays in `signoff/pending` as a fault of the tool, like the row cells' height rows. The logic item waits for the Verilog model that `ovchar` will write from the Liberty view.
