# The run script copies this file, constraint.sdc and rtl/ into one folder and passes its path as
# DESIGN_CONFIG, so every file here is named from that folder.
FLOW_DESIGN_DIR := $(patsubst %/,%,$(dir $(abspath $(DESIGN_CONFIG))))

export PLATFORM    = asap7
export DESIGN_NAME = metra_logic

# SYNTHESIS
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES      = $(sort $(wildcard $(FLOW_DESIGN_DIR)/rtl/*.sv))
export SDC_FILE           = $(FLOW_DESIGN_DIR)/constraint.sdc
export CORNER             = WC

# Low-threshold cells alone. With the regular cells the PRBS error count and the eye scan's window
# arithmetic miss the word clock at the slow corner. A second threshold set doubles the distinct cell
# types, and the router's pin access is paid for each of them.
export ASAP7_USE_VT = LVT
# ABC works to the word clock, which nearly all the logic runs on. The platform's adder map is left
# out: its full-adder cells ripple, and ABC's own mapping of the same adders is about 1.1 ns faster
# on the PRBS error count at the slow corner.
export ABC_CLOCK_PERIOD_IN_PS = 1250
export ADDER_MAP_FILE =

# CORNERS
# The flow repairs at both corners at once. Sign-off timing is run again on the routed design with
# one corner loaded at a time (sta_corner.tcl), because a divided clock mixes the corners' latency.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES = $(BC_NLDM_LIB_FILES)
# The register port's hold paths lose about 10 ps from placement to routed parasitics, so the hold
# repair aims 20 ps above zero. Without a setup margin the PRBS checker's history update ended 7.5 ps
# above zero at slow after routing.
export HOLD_SLACK_MARGIN  = 20
export SETUP_SLACK_MARGIN = 30

# TIMING REPAIR
# The repair after the tree runs in post_cts.tcl, once the SDC has been read again against the
# built tree. The flow unsets SDC_FILE by then, so the hook takes the SDC under its own name.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(FLOW_DESIGN_DIR)/post_cts.tcl
export METRA_SDC_FILE         = $(FLOW_DESIGN_DIR)/constraint.sdc
export SKIP_INCREMENTAL_REPAIR = 1

# REPAIR EFFORT
# Timing repair works on the worst tenth of the failing endpoints, to hold the run's CPU time.
export TNS_END_PERCENT = 10
export SKIP_LAST_GASP  = 1

# PLACEMENT
# Timing-driven global placement is off. On one stand-in of the logic it stopped twice on the same
# failed assertion in OpenSTA's required-time search, and the setup slack does not need it.
# Padding in placement leaves room beside each cell's pins. It cut pin access from 1.7 to 0.2 CPU
# minutes and the detailed router's first iterations by about a tenth.
export GPL_TIMING_DRIVEN = 0
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 2
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

# Outputs are left unbuffered. A port buffer on clk_word makes the tree builder take the word clock
# as already buffered and skip its 2,000 flops.
export BUFFER_PORTS_ARGS = -inputs

# FLOORPLAN
export CORE_UTILIZATION  = 30
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN       = 2
export PLACE_DENSITY     = 0.45

# ROUTING
# The platform's own FASTROUTE_TCL fixes the layer adjustment at 0.25 and ignores this setting.
export FASTROUTE_TCL            = $(FLOW_DESIGN_DIR)/fastroute.tcl
export ROUTING_LAYER_ADJUSTMENT = 0.30
