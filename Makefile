# ovadder: cells, views and sign-off. Everything is built under build/.

CXX ?= g++
CXXFLAGS ?= -std=c++17 -O2 -Wall -Wextra -Werror
PYTHON ?= .venv/bin/python

SOURCES := $(wildcard src/*.cpp src/cells/*.cpp)
HEADERS := $(wildcard src/*.h src/*/*.h template/*.h)
OBJECTS := $(patsubst src/%.cpp,build/obj/%.o,$(SOURCES))
OVGEN := build/bin/ovgen

CHAR_SOURCES := $(wildcard char/*.cpp)
CHAR_HEADERS := $(wildcard char/*.h)
CHAR_OBJECTS := $(patsubst char/%.cpp,build/obj/char/%.o,$(CHAR_SOURCES)) build/obj/output.o
OVCHAR := build/bin/ovchar

# truth benches: each slice with the bare core nodes of S and CO (! for the complement)
TRUTH_CELLS := ov_fa_mirror_1 ov_fa_xor8_1 ov_fa_xnor8_1
TRUTH_CORE_ov_fa_mirror_1 := --core-s '!sn' --core-co '!con'
TRUTH_CORE_ov_fa_xor8_1 := --core-s sc --core-co cc
TRUTH_CORE_ov_fa_xnor8_1 := --core-s sc --core-co cc
TRUTH_DECKS := $(TRUTH_CELLS:%=build/benches/truth_%.sp)

# Liberty and Verilog: every drawn cell, at the corners of the limits file
LIB_CELLS := ov_inv_1 ov_buf_1 ov_tie_1 ov_fa_mirror_1 ov_fa_xor8_1 ov_fa_xnor8_1 ov_tap_1 ov_fill_1 ov_fill_2
# cells whose cores hold charge: each arc from the slowest way into its starting state
HISTORY_CELLS := ov_fa_xor8_1 ov_fa_xnor8_1
LOGIC_CELLS := ov_inv_1 ov_buf_1 ov_tie_1 ov_fa_mirror_1 ov_fa_xor8_1 ov_fa_xnor8_1
CORNERS := tt ss
LIBS := $(CORNERS:%=build/lib/ovadder_%.lib)
EXTRACTED := build/extracted/stamp
comma := ,
space := $(subst ,, )

# the kit's cells that the comparison bench drives its inputs with and builds its reference from
KIT_CELLS := sg13g2_buf_1 sg13g2_xor2_1 sg13g2_mux2_1
KIT_LEF := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef

# comparison bench: every design of benches/compare.designs at tt and ss in one pool
COMPARE_CSV := build/results/compare_tt.csv build/results/compare_ss.csv
COMPARE_INPUTS := benches/compare.designs benches/compare.sp.in benches/compare_op.sp.in benches/kit_fa_ref.cir \
    benches/keeper/fa_xnor8_keeper.cir cdl/ov_fa_xnor8_1.cdl build/results/widths.txt
COMPARE := $(OVCHAR) compare --limits signoff/ovadder.limits.toml --corners tt,ss --designs benches/compare.designs \
    --extracted build/extracted --lef build/lef --kit-lef $(KIT_LEF) --widths build/results/widths.txt \
    --benches benches --work build/compare --out build/results

# published cores, schematic only: the subcircuit travels inside the deck
PUBLISHED := fa_xor8 fa_xnor8
PUBLISHED_DECKS := $(PUBLISHED:%=build/benches/published/truth_%.sp)

.PHONY: all ovgen ovchar cells benches extract lib steps verilog compare reread block signoff test views clean

all: cells benches lib verilog compare block signoff

ovgen: $(OVGEN)

ovchar: $(OVCHAR)

build/obj/char/%.o: char/%.cpp $(CHAR_HEADERS) src/output.h
	@mkdir -p $(dir $@)
	$(CXX) $(CXXFLAGS) -c $< -o $@

build/obj/%.o: src/%.cpp $(HEADERS)
	@mkdir -p $(dir $@)
	$(CXX) $(CXXFLAGS) -c $< -o $@

$(OVGEN): $(OBJECTS)
	@mkdir -p $(dir $@)
	$(CXX) $(CXXFLAGS) $(OBJECTS) -o $@

$(OVCHAR): $(CHAR_OBJECTS)
	@mkdir -p $(dir $@)
	$(CXX) $(CXXFLAGS) -pthread $(CHAR_OBJECTS) -o $@

# GDS and LEF are rewritten only by a new ovgen, so what reads them is not rebuilt for nothing
CELLS := build/gds/stamp
cells: $(CELLS)

$(CELLS): $(OVGEN)
	$(OVGEN) --out build all
	touch $@

build/benches/truth_%.sp: benches/truth.sp.in $(OVCHAR) Makefile
	@mkdir -p $(dir $@)
	$(OVCHAR) truth --cell $* $(TRUTH_CORE_$*) --template $< --out $@

build/benches/published/truth_%.sp: benches/published/%.cir benches/truth.sp.in $(OVCHAR) Makefile
	@mkdir -p $(dir $@)
	$(OVCHAR) truth --cell pub_$* --core-s sc --core-co cc --template benches/truth.sp.in --netlist $< --out $@

benches: $(TRUTH_DECKS) $(PUBLISHED_DECKS)

# the netlists that signoff simulates, with their own out folder so a sign-off run keeps its reports
$(EXTRACTED): $(CELLS) $(LOGIC_CELLS:%=cdl/%.cdl)
	@mkdir -p $(dir $@)
	signoff extract --out build/signoff/extract signoff/ovadder.toml $(LOGIC_CELLS) $(KIT_CELLS)
	touch $@

extract: $(EXTRACTED)

# ovchar runs one ngspice a core, so the corners go one after the other
build/lib/ovadder_%.lib: $(EXTRACTED) $(OVCHAR) benches/arc.sp.in benches/leakage.sp.in benches/ways.sp.in \
    signoff/ovadder.limits.toml
	@mkdir -p $(dir $@) build/results
	$(OVCHAR) liberty --limits signoff/ovadder.limits.toml --corner $* \
	    --cells $(subst $(space),$(comma),$(LIB_CELLS)) --extracted build/extracted --lef build/lef \
	    --benches benches --work build/char --out $@ \
	    --history $(subst $(space),$(comma),$(HISTORY_CELLS)) --ways build/results/ways_$*.csv

build/lib/ovadder_ss.lib: | build/lib/ovadder_tt.lib

lib: $(LIBS)

# one row of the mirror slice (A with CI high) at several solver settings, against a 1 ps step
STEP_TRIALS := 1p/1e-3/7,5p/1e-3/7,10p/1e-3/7,20p/1e-3/7,100p/1e-3/7,100p/1e-4/0.1
steps: $(EXTRACTED) $(OVCHAR)
	for corner in $(CORNERS); do for slew in 0 6; do \
	    $(OVCHAR) steps --limits signoff/ovadder.limits.toml --corner $$corner --cell ov_fa_mirror_1 --input A \
	        --state 4 --slew $$slew --extracted build/extracted --benches benches --work build/steps/$$corner-$$slew \
	        --try $(STEP_TRIALS) || exit 1; done; done

verilog: build/lib/ovadder_tt.lib $(OVCHAR)
	@mkdir -p build/verilog
	$(OVCHAR) verilog --lib build/lib/ovadder_tt.lib --out build/verilog

build/results/widths.txt: $(OVGEN)
	@mkdir -p $(dir $@)
	$(OVGEN) --measure $(TRUTH_CELLS) > $@

$(COMPARE_CSV) &: $(EXTRACTED) $(OVCHAR) $(CELLS) $(COMPARE_INPUTS) signoff/ovadder.limits.toml
	$(COMPARE)

compare: $(COMPARE_CSV)

# the walks already run, read again by a new ovchar
reread: $(OVCHAR)
	$(COMPARE) --reuse

# routed block: every row cell through the kit's ORFS platform, in build/block/orfs
BLOCK_WORK := build/block/orfs
BLOCK_RESULTS := $(BLOCK_WORK)/results/ihp-sg13g2/block/base

build/block/ov_front.v: block/ov_front.v build/lib/ovadder_tt.lib
	@mkdir -p $(dir $@)
	TMPDIR=/tmp yosys -q -p "read_liberty -lib build/lib/ovadder_tt.lib; read_verilog $<; \
	    hierarchy -check -top ov_front; flatten; write_verilog -noattr $@"

# the flow runs whole each time, so no result of an earlier netlist or view is reused
build/block/6_final.gds: build/block/ov_front.v $(CELLS) $(LIBS) block/config.mk block/constraint.sdc block/tapcell.tcl \
    block/dont_touch.tcl
	rm -rf $(BLOCK_WORK)
	$(MAKE) -C $(FLOW_HOME) DESIGN_CONFIG=$(CURDIR)/block/config.mk WORK_HOME=$(CURDIR)/$(BLOCK_WORK) \
	    NUM_CORES=$$(nproc) finish
	cp $(BLOCK_RESULTS)/6_final.odb $(BLOCK_RESULTS)/6_final.gds build/block/

block: build/block/6_final.gds

signoff: cells benches lib verilog compare block
	signoff run signoff/ovadder.toml

test: $(OVGEN) $(OVCHAR) $(EXTRACTED) $(COMPARE_CSV) build/block/6_final.gds
	$(PYTHON) -m pytest -q tests

views: cells benches lib verilog
	mkdir -p lef lib verilog
	cp build/lef/*.lef lef/
	cp build/lib/*.lib lib/
	cp build/verilog/*.v verilog/
	cp $(TRUTH_DECKS) benches/
	cp $(PUBLISHED_DECKS) benches/published/

clean:
	rm -rf build
