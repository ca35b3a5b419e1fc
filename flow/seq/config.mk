export DESIGN_NAME     = tiadp10_seq
export DESIGN_NICKNAME = seq
export PLATFORM        = sky130hd

SEQ_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/../..)
KIT_LIB  := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export VERILOG_FILES = $(SEQ_ROOT)/rtl/tiadp10_seq.sv
export SDC_FILE      = $(SEQ_ROOT)/flow/seq/constraint.sdc
# The flow unsets SDC_FILE after synthesis, so post_cts.tcl reads the constraints under this name
export SEQ_SDC       = $(SDC_FILE)

# SYNTHESIS
# The FSM passes stay off, as in scripts/synth_seq.tcl, so that ready and retain stay flip-flop outputs
export SYNTH_HDL_FRONTEND     = slang
export SYNTH_ARGS             = -nofsm
export SYNTH_REPEATABLE_BUILD = 1
export DONT_USE_CELLS        += *lpflow* *probe* *clkdly* *dlygate* *dlymetal*

# CORNERS
# The flow repairs against the worse Liberty file of each pair. Hold is repaired with 0.1 ns to
# spare, for the step from the flow's estimated parasitics to the extracted ones.
export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(KIT_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES    = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# FLOORPLAN
# The core sits on the site grid (0.46 by 2.72 um) and is wide enough for two of the platform's
# met4 and met5 straps, which repeat every 27 um
export DIE_AREA  = 0 0 60 60
export CORE_AREA = 5.52 5.44 54.74 54.4

# CLOCK TREE
# Input budgets count from the tree's mean arrival, so timing is repaired only after the SDC is
# read again on the built tree
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(SEQ_ROOT)/flow/seq/post_cts.tcl

export NUM_CORES = 1
