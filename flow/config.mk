# Stock OpenROAD flow for the DWA pointer logic on sg13g2_stdcell

export DESIGN_NAME = dwa
export DESIGN_NICKNAME = dwa
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(JUNROT_ROOT)/rtl/dwa.sv
export SDC_FILE = $(JUNROT_ROOT)/flow/dwa.sdc

# timed and repaired at both corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_HOME)/$(PLATFORM)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_HOME)/$(PLATFORM)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# The core keeps the platform's 17.5 um margin for the supply ring. The logic takes about
# 2,200 um2, but the platform's TopMetal2 straps need a core over 53 um wide.
export DIE_AREA = 0 0 140 140
export CORE_AREA = 17.5 17.5 122.5 122.5
export PLACE_DENSITY = 0.5

# Liberty's fanout limit of 8 binds the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# tracks on the cells' grid
export MAKE_TRACKS = $(JUNROT_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(JUNROT_ROOT)/flow/fastroute.tcl

# fillers only, no decaps
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export NUM_CORES = 1
