export DESIGN_NAME = iritia_seq
export DESIGN_NICKNAME = iritia_seq
export PLATFORM = sky130hd

export VERILOG_FILES = $(IRITIA_ROOT)/rtl/iritia_seq.sv
export SDC_FILE = $(IRITIA_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# CORNERS
# The two libraries that bound the channel's slow and fast corners from outside:
# ss at -40 C and 1.60 V, ff at -40 C and 1.95 V (faster than ff at 100 C).
SC_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SC_LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(SC_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# FLOORPLAN
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.55

# REPAIR
# The tree is built without repair, then the SDC is read again with the tree in
# place and timing is repaired at both corners.
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.5
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(IRITIA_ROOT)/flow/post_cts.tcl
export IRITIA_SDC = $(IRITIA_ROOT)/flow/constraint.sdc

# CLOCK TREE
# Fifteen flip-flops need no large clock buffers, and every transistor here is
# simulated again in the channel's benches.
export CTS_BUF_LIST = sky130_fd_sc_hd__clkbuf_2
