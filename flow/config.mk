export DESIGN_NAME = sequencer
export DESIGN_NICKNAME = sequencer
export PLATFORM = sky130hd

export VERILOG_FILES = $(SEQUENCER_ROOT)/rtl/sequencer.sv
export SDC_FILE = $(SEQUENCER_ROOT)/flow/sequencer.sdc
export SYNTH_HDL_FRONTEND = slang

# a small fixed core, with room for a met4 and a met5 strap
export DIE_AREA = 0 0 60 60
export CORE_AREA = 5 5 55 55
export PLACE_DENSITY = 0.5

# repair and report at both corners of the cell library
LIBERTY = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# timing is repaired once the tree is built, with the constraints read again
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(SEQUENCER_ROOT)/flow/post_cts.tcl
export SEQUENCER_SDC = $(SEQUENCER_ROOT)/flow/sequencer.sdc

export OR_SEED = 1

# a tree of clkbuf_2 behind the clock gate alone, with no latency balancing, since the gate's
# registers share no path with the others. clk's five sinks are driven from the port, where the
# flow's least tree, a root and two leaves, drew about 8 uA of vddd at 100 MHz
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -buf_list sky130_fd_sc_hd__clkbuf_2 -no_insertion_delay \
	-dont_use_dummy_load -clk_nets clk_start
