# =============================================================================
# config.mk  OpenROAD flow settings for the gain decoder
# =============================================================================
FLOW_CONFIG_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
PROJECT_DIR     := $(patsubst %/,%,$(dir $(FLOW_CONFIG_DIR)))
PDK_ROOT        ?= /opt/pdk
KIT_LIBERTY     := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

# ---- design ----
export DESIGN_NAME = gain_control
export PLATFORM    = ihp-sg13g2

# Synthesis is skipped: the flow places the gates that benches/gates.py
# writes and the testbench simulates, or those of FLOW_NETLIST when the
# bench hands in the netlist under test.
FLOW_NETLIST ?= $(PROJECT_DIR)/build/logic/gain_control.v
export SYNTH_NETLIST_FILES = $(FLOW_NETLIST)
export VERILOG_FILES       = $(PROJECT_DIR)/rtl/gain_control.sv
export SDC_FILE            = $(FLOW_CONFIG_DIR)/gain_control.sdc

# ---- Liberty at vcc of 1.5 V ----
export LIB_FILES      = $(KIT_LIBERTY)/sg13g2_stdcell_typ_1p50V_25C.lib
export SLOW_LIB_FILES = $(KIT_LIBERTY)/sg13g2_stdcell_slow_1p35V_125C.lib
export FAST_LIB_FILES = $(KIT_LIBERTY)/sg13g2_stdcell_fast_1p65V_m40C.lib
export CORNERS        = slow fast

export PWR_NETS_VOLTAGES = VDD 1.5
export GND_NETS_VOLTAGES = VSS 0.0

# ---- floorplan ----
export CORE_UTILIZATION = 25
export CORE_MARGIN      = 8
export PDN_TCL          = $(FLOW_CONFIG_DIR)/pdn.tcl

# The platform's tracks miss the cells' grid and slow the router, so the
# tracks are laid at the cells' own pitches.
export MAKE_TRACKS   = $(FLOW_CONFIG_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_CONFIG_DIR)/fastroute.tcl

# ---- placement ----
# Timing-driven placement starts by removing buffers, which turns the band
# lines into bare feedthroughs. The slack is ample without it.
export PLACE_DENSITY     = 0.60
export GPL_TIMING_DRIVEN = 0

# The benches simulate the gate netlist as it stands, so no port buffers are added.
export DONT_BUFFER_PORTS = 1

# ---- timing repair ----
# Every hold path runs from port to port through gates alone, so no margin is
# asked and the flow adds no delay cells: the routed gates are those simulated.
export HOLD_SLACK_MARGIN  = 0.0
export SETUP_SLACK_MARGIN = 0.05

# ---- fill without decap cells ----
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
