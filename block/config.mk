export DESIGN_NAME = ov_front
export DESIGN_NICKNAME = block
export PLATFORM = ihp-sg13g2

OVADDER := $(abspath $(dir $(DESIGN_CONFIG))..)
BLOCK_CELLS := ov_tap_1 ov_fill_1 ov_fill_2 ov_inv_1 ov_buf_1 ov_tie_1

# structural netlist from yosys, so synthesis only copies it
export SYNTH_NETLIST_FILES = $(OVADDER)/build/block/ov_front.v
export SDC_FILE = $(OVADDER)/block/constraint.sdc

# our views, as built
export ADDITIONAL_LEFS = $(OVADDER)/build/lef/ovSite.lef $(BLOCK_CELLS:%=$(OVADDER)/build/lef/%.lef)
export ADDITIONAL_GDS = $(BLOCK_CELLS:%=$(OVADDER)/build/gds/%.gds)
export ADDITIONAL_TYP_LIBS = $(OVADDER)/build/lib/ovadder_tt.lib
export ADDITIONAL_SLOW_LIBS = $(OVADDER)/build/lib/ovadder_ss.lib
export DONT_USE_CELLS += sg13g2_*

# The platform assigns these with a plain =, after this file is read.
override export PLACE_SITE = ovSite
override export TIEHI_CELL_AND_PORT = ov_tie_1 HI
override export TIELO_CELL_AND_PORT = ov_tie_1 LO
override export MIN_BUF_CELL_AND_PORTS = ov_buf_1 A X
override export ABC_DRIVER_CELL = ov_buf_1

# row cells
export FILL_CELLS = ov_fill_1 ov_fill_2
export TAPCELL_TCL = $(OVADDER)/block/tapcell.tcl
export POST_PDN_TCL = $(OVADDER)/block/dont_touch.tcl

# floorplan, 160 sites by 20 rows
export DIE_AREA = 0 0 114.24 113.4
export CORE_AREA = 18.72 18.9 95.52 94.5
export PLACE_DENSITY = 0.5
