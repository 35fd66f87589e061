# Comparison of the adder slices

The comparison bench answers the datapath team's question: which bit cell gives sum and carry delays that do not depend on the input pattern, and at what energy, static power and area. It runs each design on the truth bench's walk, an Euler circuit through all 56 ordered pairs of the 8 input states with 6 ns in each state. A, B and CI come from 40 ps ramps through the kit's `sg13g2_buf_1`, extracted, on their own supply VDDI, so a design that loads its driver differently in each side state pays for it in its own delay. S and CO each drive 4 fF. `ovchar compare` writes the decks from `benches/compare.sp.in` and `benches/compare_op.sp.in`, runs them in its worker pool with one ngspice thread a run, and writes `build/results/compare_tt.csv` and `compare_ss.csv`. `make compare` builds both, and CI runs it before the tests.

| Design | Netlist | What it is |
|---|---|---|
| `ov_fa_mirror_1` | extracted | 28-transistor mirror adder |
| `ov_fa_xor8_1` | extracted | proposed 8T XOR adder with 4 added devices |
| `ov_fa_xnor8_1` | extracted | proposed 8T XNOR adder with an always-on pull-up of H |
| `kit_reference` | `benches/kit_fa_ref.cir` with the extracted kit cells | two `sg13g2_xor2_1` and one `sg13g2_mux2_1`: S = xor(xor(A, B), CI), CO = mux(A0 = A, A1 = CI, S = A ^ B) |
| `xnor8_pullup_sch` | `cdl/ov_fa_xnor8_1.cdl` | schematic of `ov_fa_xnor8_1` as drawn |
| `xnor8_keeper_sch` | `benches/keeper/fa_xnor8_keeper.cir` | the same schematic with a keeper on H in place of the pull-up |

The designs, their core nodes and the device counts of their published circuits are listed in `benches/compare.designs`. The two schematics have no layout and are not ranked; they are there for the static-power question of the last section.

## Figures

Every delay is timed from the 50% point of the ramp at the buffer's input to the output's last 50% crossing in the step. The same delay from the slice's own input pin is kept as a second figure (`_pin_` in the CSV).

| Figure | Meaning |
|---|---|
| S and CO delay min, max, spread | over the 24 single-input steps in which that output switches, for the output rising, falling and both; spread = max - min |
| failed steps | steps, of all 56, in which S or CO does not end its 6 ns within 10% of its new rail; such an output is not timed |
| multi-input delay | S and CO delay max and spread over the 32 steps in which two or three inputs change, from the last input edge |
| glitch steps, widest pulse | steps in which S or CO crosses 50% more often than its change needs, and the widest extra pulse |
| energy per transition | supply energy from VDD and VDDI over the whole 6 ns after the edge, less the new state's operating-point power over the same time; mean and max over the 56 steps, with the VDDI share apart |
| unsettled states | states whose supply power over the last 2 ns of some hold differs from their operating-point power by more than 5% or 0.1 uW, whichever is larger |
| static power | VDD plus VDDI power at the DC operating point of each of the 8 states, on the walk's own circuit with its buffers; max and mean |
| core levels | highest low and lowest high of the bare S and CO nodes 6 ns after each step, worst over all steps |
| area, devices, gate area | LEF area, device count (with the devices added to the published circuit) and the sum of W x L, from the extracted netlist |
| core width, device width | from `ovgen --measure`: the span of the slice's devices and wiring, and the length along x that its transistors' Activ covers |

The operating points include the input buffers because a pass-transistor slice draws its static current through them. With ideal inputs the subtracted power of `ov_fa_xor8_1` in (1,0,0) would be larger than what the walk draws there, and its energy would come out negative. A negative energy stops `ovchar compare` with an error. The 0.1 uW floor of the settling test lies above the trapezoidal rule's residue in the supply current at the end of a hold, which is up to 0.065 uW on the mirror and the kit reference, where nothing is still moving.

## Results

From `make compare` on commit 8d95400 (24 runs, 161 CPU-seconds). The CSV files hold every figure, each edge of every delay included.

### tt, 1.20 V, 25 C

| Figure | mirror | xor8 | xnor8 | kit reference |
|---|---|---|---|---|
| S delay min / max (ps) | 190 / 315 | 172 / 814 | 159 / 679 | 128 / 320 |
| S delay spread (ps) | 125 | 642 | 520 | 192 |
| CO delay min / max (ps) | 183 / 228 | 185 / 714 | 179 / 1176 | 163 / 340 |
| CO delay spread (ps) | 45 | 529 | 997 | 177 |
| CO spread rising / falling (ps) | 26 / 25 | 210 / 529 | 997 / 483 | 145 / 151 |
| S and CO spread from the pin (ps) | 120, 39 | 637, 539 | 518, 994 | 194, 181 |
| multi-input S max / spread (ps) | 310 / 130 | 708 / 526 | 533 / 373 | 175 / 49 |
| multi-input CO max / spread (ps) | 227 / 82 | 409 / 247 | 745 / 585 | 343 / 187 |
| failed steps | 0 | 0 | 0 | 0 |
| glitch steps S, CO (widest, ps) | 0, 0 | 2 (288), 4 (430) | 3 (374), 0 | 11 (152), 7 (227) |
| energy mean / max (fJ) | 37.3 / 67.4 | 38.9 / 84.7 | 35.1 / 68.1 | 46.0 / 82.9 |
| of it from VDDI, mean (fJ) | 21.6 | 24.3 | 17.2 | 18.2 |
| unsettled states | none | 000 001 110 | 001 110 111 | none |
| static power max / mean (uW) | 0.00072 / 0.00070 | 75.6 / 21.1 | 58.2 / 19.8 | 0.00086 / 0.00084 |
| of it from VDDI, mean (uW) | 0.00037 | 21.0 | 0.00031 | 0.00035 |
| core S highest low / lowest high (V) | 0.00007 / 1.200 | 0.378 / 0.819 | 0.134 / 0.828 | no bare core |
| core CO highest low / lowest high (V) | 0.00003 / 1.200 | 0.001 / 1.200 | 0.466 / 0.801 | no bare core |
| area (um2) | 38.10 | 38.10 | 38.10 | 47.17 |
| devices (added) | 28 (0) | 20 (4) | 17 (1) | 32 |
| gate area (um2) | 2.98 | 2.13 | 1.73 | 3.58 |
| core width / device width (um) | 9.09 / 7.64 | 9.09 / 7.88 | 9.09 / 7.55 | |

### ss, 1.08 V, 125 C

| Figure | mirror | xor8 | xnor8 | kit reference |
|---|---|---|---|---|
| S delay min / max (ps) | 306 / 502 | 278 / 1508 | 253 / 1267 | 201 / 506 |
| S delay spread (ps) | 196 | 1230 | 1014 | 305 |
| CO delay min / max (ps) | 291 / 358 | 297 / 1313 | 291 / 2105 | 258 / 540 |
| CO delay spread (ps) | 67 | 1015 | 1815 | 282 |
| CO spread rising / falling (ps) | 41 / 39 | 393 / 1015 | 1815 / 922 | 232 / 241 |
| S and CO spread from the pin (ps) | 190, 58 | 1222, 1031 | 1011, 1811 | 307, 288 |
| multi-input S max / spread (ps) | 492 / 200 | 1299 / 1009 | 1024 / 770 | 277 / 79 |
| multi-input CO max / spread (ps) | 357 / 130 | 725 / 468 | 1348 / 1097 | 543 / 297 |
| failed steps | 0 | 0 | 0 | 0 |
| glitch steps S, CO (widest, ps) | 0, 0 | 2 (492), 4 (825) | 3 (618), 0 | 10 (241), 7 (362) |
| energy mean / max (fJ) | 29.9 / 54.1 | 30.7 / 67.9 | 27.3 / 49.3 | 37.0 / 66.9 |
| of it from VDDI, mean (fJ) | 17.3 | 19.5 | 14.0 | 14.6 |
| unsettled states | none | 000 001 110 | 001 110 111 | none |
| static power max / mean (uW) | 0.0036 / 0.0034 | 35.1 / 9.66 | 28.9 / 9.86 | 0.0049 / 0.0043 |
| of it from VDDI, mean (uW) | 0.0016 | 9.65 | 0.0017 | 0.0016 |
| core S highest low / lowest high (V) | 0.00014 / 1.080 | 0.345 / 0.801 | 0.116 / 0.734 | no bare core |
| core CO highest low / lowest high (V) | 0.00006 / 1.080 | 0.001 / 1.080 | 0.427 / 0.699 | no bare core |

Area, devices, gate area and the widths do not depend on the corner.

Only the mirror slice keeps its delays close to independent of the pattern. Its CO spread of 45 ps at tt (67 ps at ss) is a quarter of the kit reference's, and its worst CO delay is the lowest of the four. The 8T slices are slower by a factor of 3 to 5 in their worst case, and their spreads are several hundred picoseconds because the pass devices carry their inputs' drive into the outputs. In `ov_fa_xnor8_1` the CO rising edge is the slow one (1176 ps at tt), in `ov_fa_xor8_1` the falling one (714 ps). The kit reference has the most glitches. Its second XOR and its mux take A ^ B from the first XOR, one gate delay after the inputs themselves, and the 8T slices have a few. Every design passes all 56 steps at both corners, as the truth benches in sign-off already show for the drawn slices.

The 8T slices spend about the same energy per transition as the mirror, 35 fJ to 39 fJ at tt. The VDDI share, which is the input buffers' own energy together with what a slice draws through them, is 39% to 63% of each design's total. Their static power is what sets them apart: about 20 uW a slice at tt against under 1 nW for the mirror and the kit reference. `ov_fa_xor8_1` draws all of it from the input drivers, because its ratioed XOR gates fight through the pass devices into A, B and CI. `ov_fa_xnor8_1` draws it from VDD. Both keep drawing current at the end of the 6 ns hold in three states, where a degraded level settles slowly.

The core width is 9.09 um for every slice, because the template fixes both ends: the CI step inside the tap column on the left and the shared output stage on the right. The device widths differ by at most 0.33 um, so none of the slices leaves room for a narrower pitch.

## Ranking

`ovchar compare` prints this ranking in every CI run, least first. It gates nothing.

| Rank by | tt | ss |
|---|---|---|
| CO delay spread | mirror 45, kit 177, xor8 529, xnor8 997 ps | mirror 67, kit 282, xor8 1015, xnor8 1815 ps |
| CO delay max | mirror 228, kit 340, xor8 714, xnor8 1176 ps | mirror 358, kit 540, xor8 1313, xnor8 2105 ps |
| energy per transition, mean | xnor8 35.1, mirror 37.3, xor8 38.9, kit 46.0 fJ | xnor8 27.3, mirror 29.9, xor8 30.7, kit 37.0 fJ |
| gate area | xnor8 1.73, xor8 2.13, mirror 2.98, kit 3.58 um2 | same |

The 8T XOR/XNOR adders paper (Table I) lists the two proposed adders and older 11T to 8T adders at 180 nm and 1.8 V, not the mirror adder or a standard-cell reference. For its two proposed adders it gives a carry delay of 70 ps for the XOR adder and 90 ps for the XNOR adder, a sum delay of 150 ps and 36 ps, a power of 3.69 x 10^-4 W and 8.36 x 10^-4 W, and the same area of 2.016 um2. Our ranking of those two agrees on both delays: the XOR slice has the faster carry (714 ps against 1176 ps worst case at tt) and the XNOR slice the faster sum (679 ps against 814 ps). It differs on power. In the table the XOR adder takes less than half the XNOR adder's power, while here the XNOR slice spends the least energy per transition of all four designs and about the same static power as the XOR slice (19.8 uW against 21.1 uW at tt). The area tie holds for the cell area, because every slice has the same pitch, but the XNOR slice has the smaller gate area because its mux is one NMOS and one PMOS while the XOR slice's became two transmission gates. Our delays are worst cases over the walk's steps with real drivers, and the paper's are single figures, so only the order can be compared. Neither proposed adder comes near the mirror adder on delay spread, which is the datapath team's first figure.

## Static power of ov_fa_xnor8_1 in an array

An 8-bit array of `ov_fa_xnor8_1` idles at about 8 x 19.8 uW = 159 uW at tt and 79 uW at ss, and at up to 8 x 58.2 uW = 466 uW when every bit sits in (0,1,1). An array of mirror slices idles at about 6 nW. The pull-up MP4 is always on and fights the first XNOR's pull-down wherever H is low.

The keeper that `doc/xnor8_slice.md` describes, an inverter from H to HB and a PMOS gated by HB in place of MP4, is in `benches/keeper/fa_xnor8_keeper.cir`. Its three added devices are 0.15 um wide and, but for the inverter's PMOS (L 0.5 um), of minimum length. The sizes hardly move the static power, because the keeper and its inverter carry only leakage once a state has settled. `tests/test_keeper.py` runs the truth bench on it at tt and ss: it passes all 56 steps with every bare node at least 0.1 x VDD from its switching point, and it fails 2 steps at tt without the keeper PMOS. Both schematics through the same bench give:

| Figure | pull-up (as drawn), tt | keeper, tt | pull-up, ss | keeper, ss |
|---|---|---|---|---|
| static power mean / max (uW) | 19.8 / 58.2 | 10.6 / 41.0 | 9.86 / 28.9 | 5.27 / 20.4 |
| 8-bit array, mean (uW) | 159 | 85 | 79 | 42 |
| CO delay max / spread (ps) | 737 / 579 | 662 / 504 | 1274 / 1021 | 1321 / 1070 |
| energy per transition, mean (fJ) | 30.5 | 33.3 | 23.6 | 26.0 |
| devices, gate area (um2) | 17, 1.73 | 19, 1.66 | | |

The keeper would halve the static power, 0.53 times the pull-up's at both corners, and the largest single state falls from 58 uW to 41 uW, because the ratioed 3T XNOR gates still fight in (0,1,0), (0,1,1) and (1,0,1). Its CO delay is no worse at tt and 4% worse at ss. The review rule for the library cells (least static power among the fixes that pass, then the fewest devices) therefore prefers the keeper. Redrawing the slice is left to a later issue, and `ov_fa_xnor8_1` keeps the pull-up until then (pending row `plan:review:U1`).

## Cross-checks

| Check | Test | Result |
|---|---|---|
| every entry of both CSV files from a second reader in numpy, within 2% | `tests/test_compare_reader.py` | all entries of the six designs at both corners; the largest difference is the rounding of the CSV |
| energy against C x VDD^2, a buffer charging 2 pF, within 10% | `tests/test_compare_crosscheck.py` | 2943 fJ against 2886 fJ, +2.0% |
| energy where a pass device charges a node from an input, VDDI share against C x V x VDD, within 10% | `tests/test_compare_crosscheck.py` | 464 fJ against 438 fJ for a transmission gate onto 300 fF, +6.1% |
| static power of `ov_fa_mirror_1` against a hand sum of its off devices' currents from single-device operating points, within a factor of 1.5 | `tests/test_compare_crosscheck.py` | missed in 5 of 8 states: 231 pW to 387 pW against 156 pW to 201 pW, up to 2.44 times in (0,0,0); kept as an expected failure, pending row `plan:crosscheck:static_power` |
| the carry node's highest low of `ov_fa_xnor8_1` against one step from the predecessor's DC point, within 10 mV | `tests/test_compare_crosscheck.py` | 0.465946 V from step 32, (1,0,1) to (0,1,0), in both |
| delays of `ov_fa_mirror_1` from the pin against its own Liberty tables at each step's side state, the pin's slew and 4 fF, within 15% | `tests/test_compare_liberty.py` | the walk is 2.6% to 11.3% slower at both corners, 6% in the median; worst CO rising with B, 138 ps against 124 ps at tt |
| the measurement on synthetic walks with known delays, pulses, charges and levels | `tests/test_compare.py` | passes |

The hand sum of the mirror's static power leaves out the gate current of the devices that are on. In a side run at (0,0,0) with ideal inputs, 144 pA of the slice's 317 pA left through its input pins. Nearly half of the mirror's static current is therefore gate current, which a sum of off currents does not count, so the check's factor of 1.5 does not hold. The remaining 173 pA to VSS is 1.33 times the hand sum for that state.

The Liberty runs drive the switching input with a straight ramp and hold the others at ideal levels. The walk's pins come from the kit's buffer, whose edge is not a straight ramp, and no run has separated that from other causes of the mirror's few percent. The pass-transistor slices are not held to their tables, because there the difference is the driver loading that the bench is built to show, and the tables hold the slowest way into each state while the walk enters each state by its own. At tt their S delays from the pin lie from 62% below to 70% above the tables (xor8) and from 23% below to 48% above (xnor8). These figures come from the pairs of `tests/test_compare_liberty.py` on the 8T slices against `lib/` at commit 4e552a2, with the pins' 17 ps slew read as the table's 18.6 ps.

The fault `swapped_edges` (`tests/faults/swapped_edges.patch`) files every rising-output delay under fall and every falling one under rise in `compare::measure`. Its `[[fault]]` entry in `signoff/ovadder.toml` remakes `ovchar`, reads the walks already run with `make reread`, and runs the numpy reader, which then fails on every edge figure.

## Runs

| Figures | Run |
|---|---|
| both tables, the ranking and the schematics' static power | `make compare` on commit 8d95400, 12 walks and 12 operating-point runs at tt and ss, 161 CPU-seconds and 27 s on 8 cores; the CI runs at 03ab199 and c455bd6 wrote the same CSV files, byte for byte, in 172 and 141 CPU-seconds |
| cross-check figures | `tests/test_compare_crosscheck.py` on commit 8d95400 |
| keeper sizes | a sweep of the three added devices from 0.15 um to 0.3 um wide and 0.13 um to 1 um long (the inverter's PMOS up to 2 um), DC operating points at tt, outside the repository; the mean moved by less than 0.3 nW |
| gate current at (0,0,0) | a side run of the mirror slice with ideal inputs at tt, outside the repository |
