# Liberty and Verilog

`ovchar liberty` characterises every drawn cell on the netlist that `signoff extract` writes, and `make views` commits the result as `lib/ovadder_tt.lib` and `lib/ovadder_ss.lib`. `ovchar verilog` writes `verilog/CELL.v` from the tt Liberty. The corners are the ones of the locked limits file.

| Corner | Process | VDD | Temperature | Passive models |
|---|---|---|---|---|
| tt | tt | 1.20 V | 25 C | res typ, cap typ |
| ss | ss | 1.08 V | 125 C | res wcs, cap wcs |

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

An adder slice has one conditional arc for each input and each state of the other two inputs in which the output follows it: four to S and two to CO for each of A, B and CI, 18 in all. Each is unate and carries its `when` and `sdf_cond`, so the pattern dependence that a datapath team is choosing on is in the library. A default arc without `when` follows the conditional ones for each pair of pins. At each table point it holds the slowest side state, with that state's own transition. It is non-unate for S and positive unate for CO. The default internal energy is the mean of the side states.

Leakage is given for each of the eight input states, from one DC operating point of all eight copies, as the power that all sources deliver (inputs included). `cell_leakage_power` is their mean. The xnor8 slice's always-on pull-up shows here as microwatts in the states where it fights the core.

Taps and fill are physical-only cells with their area, `dont_use` and no pins. `ov_tie_1` has the outputs HI and LO with the functions 1 and 0 and no arcs, and its one input state gives `cell_leakage_power` alone. Its Verilog assigns `1'b1` and `1'b0`.

## Runs

One transient serves one row of a table. Seven copies of the cell, one for each load on both S and CO, share the input ramp through a 0 V ammeter each and have their own VDD and VSS sources. The input rises, stays high for 10 ns, falls and stays low for 10 ns, with the side inputs held. S and CO are read in the same run, so a slice needs 12 runs a slew, 84 a corner.

From the raw file `ovchar` reads, for each copy and each input edge:

| Figure | Definition |
|---|---|
| Delay | from the input's 50% point to the last 50% crossing of the output in its own direction before the next input edge |
| Slew | the last 20% (or 80%) crossing before that point to the first 80% (or 20%) crossing after it |
| Internal energy | the mean of the charge that VDD delivers and the charge that VSS takes back, beyond their standing currents, times VDD, less half C V2 for each output that switches; shared evenly between the outputs that switch |
| Pin capacitance | the input's charge over the swing at the lightest load and quickest slew; the mean over side states, with their least and greatest as the range |

An output that is not at its old level when the input moves, never crosses 50% before the next input edge, or ends more than 10% from its new rail is an error, and `ovchar` then writes no Liberty. So is a raw file that is missing, short or garbled.

Two details of the reading matter. The solver's points lie tens of picoseconds apart on a fast edge, so each threshold crossing is refined on the cubic through the four nearest points, not on a straight line between two. The standing current is the mean over the last quarter of each 10 ns window (2 ns), never the last sample, because the trapezoidal rule leaves a current that changes sign at every step after a fast edge. On the 1 fF copy of `ov_inv_1` that current was 0.5 uA, and taking the last sample for the standing current had made the first row of internal energy 7.3 fJ in place of 1.5 fJ.

The solver runs with reltol 1e-4, trtol 0.1 and a 100 ps largest step, chosen against the arcs tolerance of 5% or 2 ps in `doc/architecture_notes.md`.

## History in the pass-transistor slices

In `ov_fa_xor8_1` and `ov_fa_xnor8_1` some core nodes are held only by charge in some states, so a delay depends on the way the state was reached. `ovchar` reaches the state of each input's rising edge from its DC operating point and the state of its falling edge by that rise. In `ov_fa_xor8_1`, when CI falls with A = B = 0 at tt, 18.6 ps and 23.4 fF, S falls in 464 ps from the DC point of (0,0,1), and in 729 ps to 733 ps when (0,0,1) was entered from (0,0,0) 1 ns to 30 ns before. `tests/test_history.py` runs the DC point, 1 ns and 10 ns in CI. The 3 ns, 6 ns and 30 ns figures come from an exploration run with the same deck outside the repository. An array always enters a state by a transition, so the tables keep the slower figure.

signoff's arcs check tries several ways into a state before it fails a conditional arc, and every conditional arc passes. For a default arc it times each side state only from its DC operating point and tries other ways only for the state furthest outside. Five default-arc items of the two 8T slices therefore fail, and they stay in `signoff/pending` as a fault of the tool. `tests/test_liberty_views.py` stands in for them. It holds every default arc to the slowest conditional arc at every table point.

## Pattern dependence in the tables

The spread of the conditional arcs is what the datapath team asked about. The table gives the least and greatest delay over all conditional arcs and both output edges, at 0.0966 ns and 0.0234 pF, read from `lib/` as `make lib` wrote it at commit 3601415.

| Slice | Corner | S delay | CO delay |
|---|---|---|---|
| `ov_fa_mirror_1` | tt | 195 to 311 ps | 195 to 233 ps |
| `ov_fa_xor8_1` | tt | 203 to 832 ps | 177 to 673 ps |
| `ov_fa_xnor8_1` | tt | 174 to 714 ps | 204 to 1260 ps |
| `ov_fa_mirror_1` | ss | 297 to 483 ps | 293 to 353 ps |
| `ov_fa_xor8_1` | ss | 302 to 1543 ps | 265 to 1247 ps |
| `ov_fa_xnor8_1` | ss | 257 to 1346 ps | 302 to 2337 ps |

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
