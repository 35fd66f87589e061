# Liberty and Verilog

`ovchar liberty` characterises every drawn cell on the netlist that `signoff extract` writes, and `make views` commits the result as `lib/ovadder_tt.lib` and `lib/ovadder_ss.lib`. `ovchar verilog` writes `verilog/CELL.v` from the tt Liberty. The corners are the ones of the locked limits file.

| Corner | Process | VDD | Temperature | Passive models |
|---|---|---|---|---|
| tt | tt | 1.20 V | 25 C | res typ, cap typ |
| ss | ss | 1.08 V | 125 C | res wcs, cap wcs |

The library is characterised at 25 C and 125 C only. The ss corner does not bound the delays of the two 8T slices, which are slower cold and fail steps of the truth walk at ss, 1.08 V and -40 C. No cold corner is run by `make`, and cold corners come with the next release.

## Conventions

The library follows the kit's own Liberty, so a flow can mix our cells with `sg13g2_stdcell` without rescaling anything.

| Item | Value |
|---|---|
| Units | 1 ns, 1 pF, 1 V, 1 uA, 1 pW; internal energy in pJ |
| Delay thresholds | 50% of the input to 50% of the output |
| Slew thresholds | 20% to 80%, no derating |
| Driver | a straight ramp from rail to rail in slew / 0.6 |
| Input slew index | 0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074 ns |
| Load index | 0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3 pF |
| Largest load and slew | 0.3 pF on every output, 2.5074 ns on every input |

Every cell has the full 7 by 7 grid. The plan allowed the slices fewer slew points, but all seven fit the Liberty budget (`doc/architecture_notes.md`).

## Arcs

An adder slice has one conditional arc for each input and each state of the other two inputs in which the output follows it: four to S and two to CO for each of A, B and CI, 18 in all. Each is unate and carries its `when` and `sdf_cond`, so the pattern dependence that a datapath team is choosing on is in the library. A default arc without `when` follows the conditional ones for each pair of pins. At each table point it holds the slowest side state, with that state's own transition. It is non-unate for S and positive unate for CO. The default internal energy is the mean of the side states. The tables hold the side inputs at ideal levels, while the 8T slices pass static current through their A and B pins, so behind a drive-1 operand driver the xnor8's falling carry is slower than its tables.

`tests/test_chain.py` times an 8-bit ripple chain of each extracted slice in ngspice, every bit in propagate, with the kit's `sg13g2_buf_1` driving CI of bit 0 and every operand and 4 fF on each S and the last CO. OpenSTA times the same chain on the committed Liberty, with the operands set by case analysis. From `make lib` at commit 3078244, OpenSTA's rising arrival at the last CO lies 0.3% to 0.9% below the chain for `ov_fa_xor8_1` and 1.7% to 3.8% below for `ov_fa_mirror_1`, at tt and ss in both propagate patterns. For `ov_fa_xnor8_1` it lies 43% to 65% above, past the 10% of the Liberty-sum check (pending row `plan:crosscheck:arrays`).

Leakage is given for each of the eight input states, from one DC operating point of all eight copies, as the power that all sources deliver (inputs included). `cell_leakage_power` is their mean. The xnor8 slice's always-on pull-up shows here as microwatts in the states where it fights the core.

Taps and fill are physical-only cells with their area, `dont_use` and no pins. `ov_tie_1` has the outputs HI and LO with the functions 1 and 0 and no arcs, and its one input state gives `cell_leakage_power` alone. Its Verilog assigns `1'b1` and `1'b0`.

## Runs

One transient serves one row of a table. Seven copies of the cell, one for each load on both S and CO, share the input ramp through a 0 V ammeter each and have their own VDD and VSS sources. The input rises, stays high for 10 ns, falls and stays low for 10 ns, with the side inputs held. S and CO are read in the same run, so a slice needs 12 runs a slew, 84 a corner. The two 8T slices are run differently, because their delays depend on how a state was reached (next section).

From the raw file `ovchar` reads, for each copy and each input edge:

| Figure | Definition |
|---|---|
| Delay | from the input's 50% point to the last 50% crossing of the output in its own direction before the next input edge |
| Slew | the last 20% (or 80%) crossing before that point to the first 80% (or 20%) crossing after it |
| Internal energy | the mean of the charge that VDD delivers and the charge that VSS takes back, beyond their standing currents, times VDD, less half C V2 for each output that switches; shared evenly between the outputs that switch |
| Pin capacitance | the input's charge over the swing at the lightest load and quickest slew, with the cell settled before the edge; the mean over side states, with their least and greatest as the range |

An output that is not at its old level when the input moves, never crosses 50% before the next input edge, or ends more than 10% from its new rail is an error, and `ovchar` then writes no Liberty. So is a raw file that is missing, short or garbled.

Two details of the reading matter. The solver's points lie tens of picoseconds apart on a fast edge, so each threshold crossing is refined on the cubic through the four nearest points, not on a straight line between two. The standing current is the mean over the last quarter of each 10 ns window (2 ns), never the last sample, because the trapezoidal rule leaves a current that changes sign at every step after a fast edge. On the 1 fF copy of `ov_inv_1` that current was 0.5 uA, and taking the last sample for the standing current had made the first row of internal energy 7.3 fJ in place of 1.5 fJ.

The solver runs with reltol 1e-4, trtol 0.1 and a 100 ps largest step, chosen against the arcs tolerance of 5% or 2 ps in `doc/architecture_notes.md`.

## History in the pass-transistor slices

In `ov_fa_xor8_1` and `ov_fa_xnor8_1` some core nodes are held only by charge, or by a pass device that stops a threshold short of the rail, so an arc's delay depends on how its starting state was reached and on how long it has been held. When `ov_fa_xnor8_1` enters (A,B,CI) = (1,1,0) by A rising from (0,1,0), the mux NMOS leaves the carry node CC about a threshold below VDD. Entered from (1,1,1), the mux PMOS has already charged CC to the rail, and A falling must then pull it down from there. `tests/test_history.py` runs such ways as whole sequences at tt, 0.0966 ns and 23.4 fF: CO falls in 323 ps after A rose from (0,1,0), in 695 ps from the DC point of (1,1,0) and in 730 ps after (0,1,1), (1,1,1), (1,1,0). In `ov_fa_xor8_1` at (0,0,0) the first XOR pulls H down only through its PMOS devices, so H stops about a threshold above ground and then leaks down for microseconds. While H is higher, the rising CI reaches SC more weakly and S rises later. After B and CI fell together from (0,1,1), CI to S rising takes 458 ps when (0,0,0) was held 1 ns and 403 ps when it was held 10 ns, at the same point. Other arcs grow slower with the hold and peak only after some tens of nanoseconds.

An array enters a state by whatever its operands did before and holds it for any time, so each conditional arc of the two 8T slices is timed from the slowest of seventeen ways into its starting state, each at several holds:

| Way into a state | Ways |
|---|---|
| its DC point | 1 |
| one step from the DC point of each other state, with every changing input ramping at once | 7 |
| two single-input steps from the DC point of any state, back to the same state included | 9 |

The DC point stands for the longest hold. Every other way leaves its last state at five holds: as soon as the state has been entered, and 1, 3, 10 and 30 ns after the end of the way's last ramp. A state counts as entered once the inputs are on their rails and both outputs are within 10% of theirs. Where the last step switches neither output, we also wait until no net of the cell moves faster than 10% of VDD per ns, because an edge that arrives while the core is still switching is a glitch and not an arc. The middle state of a two-step way is left as soon as it has been entered, and the one-step way from the DC point of the middle state stands for its longest hold. Every edge has the table's own driver and slew.

`ovchar liberty --history` runs the ways in five rounds at each slew:

1. The one-step ways into every state, each held 30 ns.
2. The second steps of the two-step ways, from the states that the first round left.
3. One copy at 23.4 fF from each DC point and from each distinct state left at the shortest or the 10 ns hold, for each input, wherever the steps of the first two rounds have not already timed that edge.
4. The same from the 1, 3 and 30 ns holds of every way that came within 15% of the slowest delay of an output edge in round 3, because the delay can peak between two holds.
5. For each output edge, the row of the slowest state at the other six loads. The state's own run at 23.4 fF fills that column.

The voltages of every net of the cell at a hold make up the state that the way leaves, and two states within 2 mV at every net count as one. The outputs of such a state are put on their rails. At the shortest hold an output may still be up to 10% short of its rail, and with a heavier load it would be further off at the same hold, so the rail is the slower start within the band. In rounds 2 to 5 every copy that does not start at a DC point starts from such a state, set with `.ic` lines, and ramps its input 10 ps into the run. The holds in the ways report include those 10 ps, so the shortest hold lies 10 ps after the moment of entry. Where S and CO pick different states for one input edge, both rows are run and each output takes the slower at each load, with its own transition. The energy of that edge is then the larger of the two. The input charge, and so the pin capacitance, comes from one more copy at the quickest slew and lightest load that starts at the DC point of the state before the edge. A static timer loads each net with the top of the next input's range, and the charge drawn after the slowest ways would overstate that load in an ordinary carry chain. Each round is split into decks of at most 14 copies, because larger decks spend most of their time in ngspice's set-up and in the operating point of the `.ic` lines. The two slices need 659 or 660 decks a corner.

The other loads of a row take the state that is slowest at 23.4 fF, since the load sits behind the output inverter and does not reach the core. The rows of `tests/test_history.py` at 2.5074 ns and 0.3 pF bear this out for the two arcs that they time. A heavier load settles later, so its slowest hold can be longer than the state's. With the outputs on their rails the table still covers it, as for the xor8 B to CO rise under !A&CI at 18.6 ps and 64.8 fF, where the way is slowest held 0.5 ns (393.7 ps) and the table gives 395.7 ps. Ways of three or more steps, holds between the five, middle holds other than the shortest and earlier edges of another slew than the arc's own are not covered. For the widest arc of `ov_fa_xor8_1`, `tests/test_history.py` runs holds from 1 ns to 100 ns, where the delay peaks between 30 ns and 60 ns, and finds the tables above every one of them.

`make lib` writes the way and holds of each output edge and slew to `build/results/ways_tt.csv` and `ways_ss.csv`, with the number of distinct states, how many of them were timed for that edge, and the fastest and slowest delay over those at 23.4 fF. At 0.0966 ns and tt, 12 of the 36 output edges of `ov_fa_xor8_1` and 14 of `ov_fa_xnor8_1` have a slowest way more than 5% above their fastest. The widest, from `make lib` at commit 4e552a2:

| Slice | Corner | Arc | Fastest | Slowest | Slowest way |
|---|---|---|---|---|---|
| `ov_fa_xor8_1` | tt | CI to S falling, !A&!B | 220 ps | 786 ps | from (1,0,0) straight into (0,0,1), held 10 ns |
| `ov_fa_xnor8_1` | tt | A to CO falling, B&!CI | 206 ps | 735 ps | (0,1,1), (1,1,1) held 0.54 ns, (1,1,0) held 0.17 ns |
| `ov_fa_xor8_1` | ss | CI to S falling, !A&!B | 353 ps | 1409 ps | from (1,0,0) straight into (0,0,1), held 30 ns |
| `ov_fa_xnor8_1` | ss | A to CO falling, B&!CI | 310 ps | 1317 ps | (0,1,1), (1,1,1) held 1.15 ns, (1,1,0) held 0.29 ns |

`tests/test_history.py` holds the committed tables to whole-sequence runs of the ways. The conditional table and the default arc of the xnor8 A to CO fall under B&!CI and of the xor8 CI to S rise under !A&!B must lie at or above every way that it runs within 5% or 2 ps, with each state held 10 ns, at tt and ss at 0.0966 ns and 23.4 fF and at tt at 2.5074 ns and 0.3 pF. So must the xor8 CI to S rise after B and CI fell together from (0,1,1) with (0,0,0) held 1, 3 and 10 ns, at tt and ss and 0.0966 ns, and the xor8 CI to S fall after (1,0,0) with (0,0,1) held 1 to 100 ns, at tt and 0.0186 ns and at ss and 0.0966 ns, all at 23.4 fF. At the points where signoff disagrees, the table must lie within 5% or 2 ps of the way that the ways report names, held as the report gives and longer up to 10 ns, and it lies within 0.6% of the slowest of these.

signoff's arcs check times a default arc's side states from their DC points alone, and some conditional items too. Where the slowest way is more than 5% slower than the DC point, its item fails, and it stays in `signoff/pending` as a fault of the tool with signoff's own figure. `tests/test_liberty_views.py` holds every default arc to the slowest conditional arc at every table point.

The mirror slice, the inverter and the buffer keep the plain runs. The mirror's stacks hold some charge as well, and at one point its table lies more than 5% below a two-step way (pending row `plan:liberty:mirror_history`).

## Pattern dependence in the tables

The spread of the conditional arcs is what the datapath team asked about. The table gives the least and greatest delay over all conditional arcs and both output edges, at 0.0966 ns and 0.0234 pF, read from `lib/` as `make lib` wrote it at commit 4e552a2. The 8T slices' figures are those of the slowest way and hold into each state.

| Slice | Corner | S delay | CO delay |
|---|---|---|---|
| `ov_fa_mirror_1` | tt | 195 to 311 ps | 195 to 233 ps |
| `ov_fa_xor8_1` | tt | 209 to 832 ps | 178 to 673 ps |
| `ov_fa_xnor8_1` | tt | 199 to 714 ps | 205 to 1267 ps |
| `ov_fa_mirror_1` | ss | 297 to 483 ps | 293 to 353 ps |
| `ov_fa_xor8_1` | ss | 312 to 1543 ps | 266 to 1248 ps |
| `ov_fa_xnor8_1` | ss | 295 to 1346 ps | 302 to 2345 ps |

The mirror slice's carry varies by 37 ps at tt, while both 8T slices vary by a factor of three or more. The comparison bench, which walks all 56 ordered pairs of states, will give the full figures.

## Verilog

Each module declares the inputs, then the outputs, assigns the Liberty function, and has a specify block with one path for each timing group. Conditional arcs become `if` paths and the default arc an `ifnone` path. The delays are the tt tables at an input slew of 0.0966 ns and a load of 0.0234 pF, as the first comment of each file says.

## `ov_inv_1` beside `sg13g2_inv_1`

Both inverters are three sites (5.44 um2) with the kit's drive-1 output devices (Wn 0.74 um, Wp 1.12 um). The kit's figures are from its own Liberty of the same corner (`sg13g2_stdcell_typ_1p20V_25C.lib` and `sg13g2_stdcell_slow_1p08V_125C.lib`). Ours are from `lib/` as `make lib` wrote it at commit 3601415. Delays and slews are in ps.

| Corner | Point (slew, load) | Figure | `ov_inv_1` | `sg13g2_inv_1` |
|---|---|---|---|---|
| tt | 18.6 ps, 1 fF | rise delay, rise slew | 19.1, 11.6 | 20.6, 12.6 |
| tt | 18.6 ps, 1 fF | fall delay, fall slew | 17.7, 8.8 | 19.9, 10.4 |
| tt | 329.4 ps, 64.8 fF | rise delay, rise slew | 331.2, 277.4 | 363.3, 310.4 |
| tt | 329.4 ps, 64.8 fF | fall delay, fall slew | 300.5, 213.1 | 337.2, 257.6 |
| tt | 2507 ps, 300 fF | rise delay, rise slew | 1924, 1445 | 2055, 1668 |
| tt | 2507 ps, 300 fF | fall delay, fall slew | 1791, 1172 | 1924, 1430 |
| tt | | leakage, mean of states | 58.0 pW | 63.0 pW |
| tt | | input capacitance | 3.11 fF | 2.87 fF |
| ss | 18.6 ps, 1 fF | rise delay, rise slew | 26.2, 17.8 | 28.2, 17.9 |
| ss | 18.6 ps, 1 fF | fall delay, fall slew | 24.3, 14.2 | 27.6, 14.9 |
| ss | 329.4 ps, 64.8 fF | rise delay, rise slew | 444.7, 412.2 | 488.5, 435.3 |
| ss | 329.4 ps, 64.8 fF | fall delay, fall slew | 405.0, 329.6 | 460.3, 367.8 |
| ss | 2507 ps, 300 fF | rise delay, rise slew | 2461, 1955 | 2697, 2211 |
| ss | 2507 ps, 300 fF | fall delay, fall slew | 2296, 1601 | 2582, 1949 |
| ss | | leakage, mean of states | 303 pW | 307 pW |
| ss | | input capacitance | 2.91 fF | 2.70 fF |

Our inverter is 5% to 12% faster in delay and up to 18% faster in slew, and its input is 8% heavier. We have not traced the difference. The kit's tables come from its own characterisation, whose netlist and driver waveform its Liberty does not state, while signoff's arcs check holds ours within 5% or 2 ps of fresh ngspice runs on our extracted netlist.

## `ov_buf_1` beside `sg13g2_buf_1`

Both buffers are four sites (7.26 um2) with a first stage of Wn 0.55 um and Wp 0.84 um and the kit's drive-1 output stage. The kit's figures are from the same two Liberty files as above. Ours are from `lib/` as `make lib` wrote it at commit 4b90bbf. Delays and slews are in ps.

| Corner | Point (slew, load) | Figure | `ov_buf_1` | `sg13g2_buf_1` |
|---|---|---|---|---|
| tt | 18.6 ps, 1 fF | rise delay, rise slew | 45.8, 15.0 | 49.7, 14.8 |
| tt | 18.6 ps, 1 fF | fall delay, fall slew | 49.6, 14.6 | 52.7, 14.3 |
| tt | 329.4 ps, 64.8 fF | rise delay, rise slew | 314.4, 269.2 | 317.8, 271.8 |
| tt | 329.4 ps, 64.8 fF | fall delay, fall slew | 282.0, 203.1 | 287.2, 205.6 |
| tt | 2507 ps, 300 fF | rise delay, rise slew | 1179, 1213 | 1179, 1225 |
| tt | 2507 ps, 300 fF | fall delay, fall slew | 974, 906 | 985, 919 |
| tt | | leakage, mean of states | 101 pW | 110 pW |
| tt | | input capacitance | 2.71 fF | 2.26 fF |
| ss | 18.6 ps, 1 fF | rise delay, rise slew | 70.6, 23.9 | 74.4, 23.3 |
| ss | 18.6 ps, 1 fF | fall delay, fall slew | 75.2, 23.5 | 78.2, 22.8 |
| ss | 329.4 ps, 64.8 fF | rise delay, rise slew | 466.4, 415.7 | 475.8, 418.5 |
| ss | 329.4 ps, 64.8 fF | fall delay, fall slew | 429.5, 334.5 | 439.0, 337.5 |
| ss | 2507 ps, 300 fF | rise delay, rise slew | 1790, 1872 | 1784, 1885 |
| ss | 2507 ps, 300 fF | fall delay, fall slew | 1551, 1498 | 1552, 1511 |
| ss | | leakage, mean of states | 526 pW | 532 pW |
| ss | | input capacitance | 2.63 fF | 2.12 fF |

The buffers agree within 8% in delay and 5% in slew at every point, and ours is quicker with a light load by 3 ps to 4 ps. Its input is 20% to 24% heavier (0.45 fF to 0.51 fF). The extracted netlist has 0.26 fF between A and `an`, whose Metal1 loop runs round the A pad (`doc/row_cells.md`), and `an` swings against A, so that coupling counts about twice in the input's charge. That would account for most of the difference, but no run has separated it.
