BLTOL := $(abspath $(dir $(DESIGN_CONFIG))/..)

export DESIGN_NAME = bltol_block
export DESIGN_NICKNAME = bltol_block
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(BLTOL)/flow/bltol_block.v
export SDC_FILE = $(BLTOL)/flow/bltol_block.sdc

# BLTOL VIEWS
BLOCK_CELLS := grtap_1 grinv_2 rx3v_hv_1 rx3v_stk2_1 rx3v_stk3_1
export ADDITIONAL_LEFS = $(foreach cell,$(BLOCK_CELLS),$(BLTOL)/lef/$(cell).lef)
export ADDITIONAL_GDS = $(foreach cell,$(BLOCK_CELLS),$(BLTOL)/build/gds/$(cell).gds)
export ADDITIONAL_TYP_LIBS = $(BLTOL)/lib/bltol_tt.lib
export ADDITIONAL_SLOW_LIBS = $(BLTOL)/lib/bltol_ss.lib
export ADDITIONAL_LIBS = $(ADDITIONAL_TYP_LIBS)

# FLOORPLAN
# The core holds two TopMetal1 stripes (75.6 um pitch), so some cells lie under one.
export DIE_AREA = 0 0 180 180
export CORE_AREA = 25 25 155 155
export PLACE_DENSITY = 0.35
export MAKE_TRACKS = $(BLTOL)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(BLTOL)/flow/fastroute.tcl
export TAPCELL_TCL = $(BLTOL)/flow/tapcell.tcl
export POST_PDN_TCL = $(BLTOL)/flow/keep.tcl

# Decap cells break M1.b beside the rails, so only fill cells fill the rows.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export USE_FILL = 0

export OR_SEED = 1
export SKIP_REPORT_METRICS = 0
