# ovadder

ovadder is a library of full-adder bit slices for the IHP SG13G2 process. Six adder topologies from three papers are drawn as pitch-matched datapath slices on one template, signed off with the kit's DRC and LVS, characterised after extraction and compared with each other and with the kit's own cells. It is meant for a datapath team that chooses the adder bit cell of an arithmetic array in which sum and carry delays must not depend on the input pattern.

The layout is drawn by our own C++17 generator, `ovgen`, from the numbers in `template/slice.h`. `doc/architecture_notes.md` describes how the template meets the kit's rules and gives the measured CI budgets, and `doc/design_review.rst` keeps the design review with the test or run that covers each case.

## Getting started

On a fresh machine of the project's kind, as root, from the repository's root:

```
.ci/setup && make         # builds every cell, its Liberty and Verilog, the comparison and the routed block into build/, and runs sign-off
.ci/setup && make test    # builds ovgen and ovchar, extracts the cells, runs the comparison, builds the routed block and runs the tests
```

`.ci/setup` installs the compiler, the Boost headers and Python's venv from Debian, and pytest, gdstk, numpy and klayout from PyPI into `.venv` (`requirements.txt`). CI runs `.ci/run`, which does both and prints each step's time. `make test` first extracts the drawn cells and the kit's buffer, XOR and mux cells with `signoff extract`, because some tests simulate those netlists. It also runs the comparison bench, whose raw files the cross-checks read again, and builds the routed block, whose taps a test measures. The block needs the Liberty, so on a fresh machine `make test` also runs `make lib`.

`make lib` characterises every drawn cell with `ovchar` at the tt and ss corners of the limits file, and prints the CPU and wall time of each corner. It runs one ngspice a core. Each arc of the two 8T slices is timed from the slowest of seventeen ways into its starting state, each with the state held from the moment it is entered up to 30 ns, because their cores hold charge and leak. `make lib` writes the way and hold of each arc to `build/results/ways_tt.csv` and `ways_ss.csv`. It takes 83 to 98 CPU-minutes on the slower machine of the project's kind. The library is characterised at 25 C and 125 C only. The ss corner does not bound the delays of `ov_fa_xor8_1` and `ov_fa_xnor8_1`, which are slower cold and fail steps of the truth walk at ss, 1.08 V and -40 C, and cold corners come with the next release. `doc/liberty.md` describes the library.

`make compare` runs the comparison bench: every drawn slice, a kit reference of two `sg13g2_xor2_1` and one `sg13g2_mux2_1`, and two schematics of the xnor8 slice, on the 56-pair walk with the kit's buffers driving the inputs, at tt and ss. It writes `build/results/compare_tt.csv` and `compare_ss.csv`, prints the CPU time of its 24 runs and a ranking that gates nothing, and takes about 3 CPU-minutes. `doc/comparison.md` gives the tables and the ranking. `make reread` reads the walks already run again with a new `ovchar`.

`make block` places and routes `ov_front`, a small block of every row cell in `block/`, with OpenROAD-flow-scripts on the kit's ihp-sg13g2 platform, and leaves `build/block/6_final.odb` and `6_final.gds`. It takes about 1.5 CPU-minutes. `block/README.md` lists the flow settings that a design needs to use ovadder's row cells, and `doc/block.md` reports the block.

## Sign-off

The project needs the `signoff` command on PATH, together with the tools that it drives (KLayout, Magic, Netgen and ngspice) and the ihp-sg13g2 kit under `$PDK_ROOT`. The routed block needs OpenROAD, Yosys and OpenROAD-flow-scripts under `$FLOW_HOME`. `make` ends with `signoff run signoff/ovadder.toml`. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending` with its reason, and that list also holds every cell, bench and fault of the plan not built yet. No release is made while it holds a row.

The limits in `signoff/ovadder.limits.toml` and `signoff/arrays.limits.toml` are the specification and are locked.

## Cells

| Cell | Kind | Sites | Content | State |
|---|---|---|---|---|
| `ov_tap_1` | row cell | 2 | substrate tie to VSS, well tie to VDD | drawn |
| `ov_fill_1`, `ov_fill_2` | row cell | 1, 2 | rails, NWell and pSD, no devices | drawn |
| `ov_inv_1` | row cell | 3 | inverter, Wn 0.74 um, Wp 1.12 um | drawn |
| `ov_buf_1` | row cell | 4 | buffer, first stage Wn 0.55 um, Wp 0.84 um, output as `ov_inv_1` | drawn, `doc/row_cells.md` |
| `ov_tie_1` | row cell | 4 | tie-high HI and tie-low LO, each through a device gated by a diode-connected node | drawn, `doc/row_cells.md` |
| `ov_fa_mirror_1` | adder slice | 21 | 28-transistor mirror adder | drawn, `doc/mirror_slice.md` |
| `ov_fa_xor8_1` | adder slice | 21 | proposed 8T XOR adder, mux completed to transmission gates (20 devices) | drawn, `doc/xor8_slice.md` |
| `ov_fa_xnor8_1` | adder slice | 21 | proposed 8T XNOR adder with a weak pull-up on the first XNOR (17 devices) | drawn, `doc/xnor8_slice.md` |
| `ov_fa_xor10_1` and two more | adder slice | 21 | the remaining three full-adder topologies | to come |

Row cells are CLASS CORE on the site `ovSite` (0.48 um by 3.78 um) and carry no taps of their own, so `ov_tap_1` must be placed at most 40 um apart in every row. Adder slices are CLASS BLOCK, one bit pitch of 10.08 um wide with their own tap column, and abut edge to edge with CO on the next slice's CI.

## Repository

| Path | Content |
|---|---|
| `template/slice.h` | template numbers |
| `src/` | `ovgen`: geometry core, GDSII and LEF writers, devices, one file per cell, and the core and device widths of `ovgen --measure` |
| `char/` | `ovchar`: bench decks from their templates, Liberty from ngspice runs, Verilog from Liberty, the comparison bench |
| `benches/` | deck templates, and the decks that `ovchar` writes from them |
| `benches/compare.designs` | the designs of the comparison bench, with `kit_fa_ref.cir` (the kit reference) and `keeper/` (the xnor8 slice with a keeper, schematic only) |
| `benches/published/` | the published 8T cores as schematic-only subcircuits and their truth benches, `doc/published_8t.md` |
| `cdl/` | schematics, written by hand |
| `lef/`, `lib/`, `verilog/` | committed LEF, Liberty (tt and ss) and Verilog views, refreshed by `make views` |
| `block/` | the routed block: flow configuration, netlist source, constraints, tap and report scripts |
| `signoff/` | sign-off configuration, locked limits, pending list |
| `tests/` | pytest tests, with our own inputs in `tests/cases/` |
| `doc/` | architecture notes, design review, one note for each adder slice, the buffer and tie cells, the library's Liberty, the comparison of the slices, the routed block |

Everything that `make` writes goes to `build/`, and `make views` copies the LEF, Liberty and Verilog views and the generated decks into the committed folders, where signoff's `[[rebuilt]]` entries compare them with the fresh build. GDS files and extracted netlists are never committed.
