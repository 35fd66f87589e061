# Architecture notes

Every cell of ovadder is drawn by `ovgen` on one template whose numbers live in `template/slice.h`. `ovgen --template` prints them, and the tests read them from there. This note records how the template was laid out against the kit's rules and what the first runs measured.

## Template

| Quantity | Value |
|---|---|
| Row height | 3.78 um, nine Metal1 tracks of 0.42 um |
| Site `ovSite` | 0.48 um by 3.78 um |
| Bit pitch | 10.08 um, 21 tracks of 0.48 um and 24 of 0.42 um |
| Rails | Metal1, 0.44 um wide, centred on y = 0 (VSS) and y = 3.78 um (VDD) |
| NWell | y = 1.82 um to 4.09 um, and 0.24 um past the sides of a row cell |
| pSD over the PMOS | y = 1.82 um to 3.60 um, the cell's full width, none in the tap column |
| pSD over the substrate tie | y = -0.18 um to 0.35 um, the tap column's full width |
| Carry pins | Metal1 track 4, y = 1.68 um |
| Operand pins | A at 2.52 um, B at 5.04 um, S at 8.40 um from the slice origin |

The device bands follow from these edges and the kit's rules. NMOS Activ lies between y = 0.65 um (pSD.j from the substrate tie's pSD) and 1.51 um (NW.d). PMOS Activ lies between 2.13 um (NW.c) and 3.30 um (pSD.i). The drive-1 inverter's PMOS of 1.12 um therefore fits in one finger with 50 nm to spare.

Row cells have no taps. `ov_tap_1` is two sites wide and carries a ptap1 across the VSS rail and an ntap1 under the VDD rail. Each tie keeps its single row of contacts on the inner side of the rail's centre line. Rows are flipped and share rails, and the tap of the neighbouring row may stand at another x. Contacts centred on the shared rail then overlap and merge into a contact bar, which the abutment check reported as CntB.a1 and CntB.b2 before the contacts were moved. The ntap1 diffusion ends 0.24 um below the NWell's top edge (NW.e), which is why the well tie sits lower than in the kit's cells.

The NWell of a row cell reaches 0.24 um past both sides because `ov_fill_1` alone would otherwise be 0.48 um wide, under NW.a. The pSD under the substrate tie runs to both sides of the tap column so that two abutted taps share one piece (pSD.b), while the PMOS band stops at the column so that the well tie's N+ stays clear of it (pSD.d1).

## Adder slices

An adder slice is one bit pitch wide, a CLASS BLOCK with the tap column at its left edge, and keeps every shape between its side edges so that slices abut. Its NWell therefore ends flush with the left edge, and the well tie of its tap column starts NW.e (0.24 um) from that edge instead of 0.105 um as in `ov_tap_1`, which relies on its NWell overhang. The PMOS pSD band runs from the tap column to the right edge.

Away from the tap column, the NMOS of a slice may start 0.48 um above the VSS rail's centre line. The nearest pSD there is the substrate tie of a flipped row beyond the rail, which reaches 0.18 um into the slice, and pSD.j asks 0.30 um more. The row cells keep their band from 0.65 um, because a tap cell may stand beside them. The input tracks between the device rows are 0.365 um apart so that a router's Via1 landing (0.29 um by 0.21 um) fits on any of them with M1.b to its neighbours, and the A and B pins are such landings centred on their Metal2 tracks. Internal Metal2 keeps M2.b from the router's wire on the A, B and S tracks. `doc/mirror_slice.md` describes the first slice drawn this way.

The 8T slices have more nets that cross each other in the middle of the cell than the mirror, and they need Metal2 in places where the router's wire to an operand pin would run. A pin there is reached from one edge only: its landing sits low or high in the cell, and no Metal2 of another net lies within 0.41 um of its line between the landing and that edge. In `ov_fa_xor8_1` B is reached from the bottom edge, and in `ov_fa_xnor8_1` A and B are. Each slice's note lists its pins with the edge, and the routed block must reach them from there. The mirror slice keeps both lines clear over the whole height.

## Sign-off figures that the template cannot meet

signoff takes a cell's `height_um` from the bounding box of its GDS. The rails are centred on the cell's edges and the NWell runs 0.31 um past the top, as the template requires and as the kit's own cells are drawn, so every cell measures 4.31 um against the 3.78 um of the height rows. These rows stay in `signoff/pending` with a reason that starts with 'tool:'. In their place, `tests/test_template.py` checks that the LEF SIZE and the prBoundary of every cell are 3.78 um high. The area figure that signoff reports for a row cell (5.4432 um2 for `ov_inv_1`) is taken from the placement size. For an adder slice it is taken from the bounding box, 43.44 um2 against the 38.10 um2 of its LEF SIZE, which still meets the area rows.

## Liberty time step

A table row of a slice is one transient of seven copies, and a slice needs 84 of them a corner, so the solver's step sets most of the Liberty budget. We timed one row on the extracted mirror slice (A rising then falling with B = 0 and CI = 1, seven loads, S and CO both switching) at the quickest and slowest slew of the grid, at tt and ss, against a run with a 1 ps largest step. `make steps` runs it through `ovchar steps`, which prints each setting's CPU time and its worst difference from the 1 ps run over the 28 delays and 28 slews of the row.

| Largest step, reltol, trtol | CPU a run | Worst delay difference | Worst slew difference |
|---|---|---|---|
| 1 ps, 1e-3, 7 (reference) | 39 s to 56 s | | |
| 5 ps, 1e-3, 7 | 7.9 s to 11.6 s | 0.14 ps (0.10%) | 0.17 ps (0.73%) |
| 10 ps, 1e-3, 7 | 4.5 s to 6.2 s | 0.59 ps (0.49%) | 0.82 ps (3.48%) |
| 20 ps, 1e-3, 7 | 2.6 s to 3.6 s | 1.70 ps (1.24%) | 3.39 ps (14.32%) |
| 100 ps, 1e-3, 7 | 1.1 s to 1.4 s | 14.68 ps (9.19%) | 66.87 ps (175%) |
| 100 ps, 1e-4, 0.1 (chosen) | 2.5 s to 2.9 s | 0.71 ps (0.12%) | 0.46 ps (0.54%) |

Each difference is the worst over the four runs (tt and ss, 18.6 ps and 2507 ps), in ps and in percent each on its own,, from `make steps` at commit 3601415, four studies at once on 8 cores. The small loads' slews of about 25 ps set the limit: a fixed step needs 5 ps to keep them well inside 2 ps, and costs three to four times as much as the chosen setting. With tighter local tolerances the solver takes fine steps on the edges by itself and long ones over the settled 10 ns holds, so the chosen setting keeps every delay within 0.71 ps and every slew within 0.46 ps at under 3 s a run. The plan's review had found 3.4 s to 6.8 s a run on the schematic with a 10 ps step.

The three drawn slices and `ov_inv_1` need 263 runs a corner (252 for the slices, 7 for the inverter and a DC run for each cell's leakage). `make lib` took 399 s and 391 s of CPU for tt and ss (51 s and 54 s on 8 cores) at commit 3601415, 13.2 CPU-minutes of the 40 that the plan gives Liberty, and 14.2 CPU-minutes in the CI run of fc32b42. `ov_buf_1` and `ov_tie_1` add 9 runs a corner, 272 in all. On the machine of the Budgets table below the same runs cost twice as much, 1694 s to 2080 s of CPU for both corners or 3.1 s to 3.8 s a run. At that cost all six slices would take about 55 to 67 CPU-minutes, over the 40 of the budget, so the Liberty runs must get cheaper before the remaining three slices land (pending row `plan:budget:liberty`).

Since commit 9a78dc3 the two 8T slices are timed from the slowest way into each state (`doc/liberty.md`). Their 168 runs a corner became 14 studies of four rounds, 330 or 331 decks of at most 14 copies. `make lib` at that commit took 1806 s and 1455 s of CPU for tt and ss on 8 cores, and the Liberty step of CI took 3742 and 3452 CPU-seconds at commits a9233bd and fcb55df, 57.5 to 62.4 CPU-minutes against the 40 of the budget (pending row `plan:budget:liberty`). A history study of the mirror slice alone at tt took 1678 CPU-seconds, so the mirror keeps the plain runs. Since commit 4e552a2 every way is also timed at five holds of its last state, which takes the studies to five rounds and 655 or 656 decks a corner, and 659 or 660 since the pin-capacitance copies of commit 3078244. In two runs of `make lib` that wrote the same Liberty as that commit, tt took 2640 s and 2912 s of CPU and ss 2370 s and 2888 s on 8 cores, against 1709 s and 1562 s at commit 3a2e52d on the same machine.

## Budgets

CI must end within 60 minutes on a machine that may have only 2 cores, and machines of one kind differ in speed by up to 2.4 times. The plan therefore budgets CI in CPU-minutes, 100 in all, and `.ci/run` prints each step's wall time and CPU time (user and system time of every process the step ran) and the total against that budget.

| Step | Plan, CPU-minutes | 8 cores, wall | 8 cores, CPU | 2 cores, wall | 2 cores, CPU |
|---|---|---|---|---|---|
| Set-up (apt, venv) | 2, with the build | 19 s | 19 s | 19 s | 19 s |
| Build of all cells and bench decks | | 20 s | 121 s | 62 s | 122 s |
| signoff extract of the logic cells and three kit cells | 2 | 3 s | 9 s | 5 s | 8 s |
| Liberty, two corners | 40 | 761 s | 5885 s | 2621 s | 5207 s |
| Routed block | 6 | 65 s | 83 s | 67 s | 77 s |
| Comparison bench | 10, with the arrays | 28 s | 161 s | 69 s | 132 s |
| Tests | 5 | 266 s | 920 s | 342 s | 565 s |
| signoff run with its two faults | 35 | 119 s | 576 s | 255 s | 476 s |
| Total | 100 | 1281 s | 7774 s (129.6 min) | 3440 s | 6606 s (110.1 min) |

The 8-core columns come from `.ci/run` on a clean clone of main at commit b126820, and the 2-core columns from one at commit 4e552a2 restricted with `taskset -c 0,1`, which `nproc`, `ovchar` and the flow's thread count honour. Both ran on 2026-12-20 with an empty HOME on the same machine, the 2-core run while other work used the remaining six cores. The later commit adds `tests/test_chain.py`, more runs to `tests/test_history.py` and 24 copies a corner for the 8T slices' pin capacitance, so its test step is the larger one. That machine is the slower kind: before the 8T slices' history study its Liberty step took 1694 to 2080 CPU-seconds where the run of fc32b42 took 851 s for 263 of the 272 runs, and a step's CPU time varies by a tenth or more from run to run and with the number of cores. The Liberty step is now three quarters of CI. CI takes 110.1 to 129.6 CPU-minutes against the 100 that the plan allows (pending row `plan:budget:ci`), and 57.3 of the 60 minutes on 2 cores. The test step of commit b126820 would add about 3 minutes there, which leaves almost no margin.

The comparison bench is 12 walks of 342 ns and 12 DC runs, for six designs at two corners. A walk of the extracted xnor8 slice takes 8 s of CPU with the Liberty runs' solver settings (8504 points), and the whole step 141 to 172 CPU-seconds, a quarter of the 10 CPU-minutes that the plan gives it together with the arrays. The sign-off step now also runs the `swapped_edges` fault, which re-reads those walks with a rebuilt `ovchar` and the numpy reader in 34 s, and adds no walk.

The Liberty covers `ov_inv_1`, `ov_buf_1`, `ov_tie_1`, the three drawn slices and the three physical cells. The routed block is `make block` with its yosys netlist and the whole flow, which runs mostly on one core. The test step includes `tests/test_ovchar.py`, which characterises a small inverter of its own, `tests/test_history.py`, which runs 87 input sequences on the extracted slices, `tests/test_chain.py`, which runs 12 carry chains in ngspice and OpenSTA, `tests/test_ways.py`, which takes a small inverter through the history rounds, `tests/test_8t_cells.py` and `tests/test_keeper.py`, which run 17 truth benches on schematics, `tests/test_compare_crosscheck.py`, which runs two small designs through `ovchar compare`, and `tests/test_block.py`, which reads the routed block and builds small databases in OpenROAD. Most of it is the truth benches of `tests/test_8t_cells.py` and `tests/test_keeper.py`, the whole-sequence runs of `tests/test_history.py` and the chains. It took 9.4 CPU-minutes before the chains and the sweeps of holds and 15.3 after, against the 5 planned (pending row `plan:budget:tests`). The sign-off step covers `signoff/ovadder.toml` alone, now with the routed check. Later issues must measure again as each step is added.
