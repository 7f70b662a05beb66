# The decoder and retiming register through the stock flow on sky130hd.
# Paths come from flow/run.sh: FLOW_DIR is this folder, RTL_DIR the project's rtl/.

export DESIGN_NAME     = idac8_dec
export DESIGN_NICKNAME = idac8_dec
export PLATFORM        = sky130hd

export VERILOG_FILES      = $(RTL_DIR)/idac8_dec.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(FLOW_DIR)/constraint.sdc

# CORNERS
# Slow: ss, 1.60 V, -40 C, the kit's view nearest below the 1.62 V supply floor; at this voltage the cold
# cells are the slower ones. Fast: ff, 1.95 V, -40 C, the nearest view to the 1.98 V ceiling, cold for the
# shortest hold paths. The flow repairs setup at slow and hold at fast.
KIT_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN  = 0.2
export SETUP_SLACK_MARGIN = 0.2

# FLOORPLAN
# Fixed die: the met4 and met5 straps sit 27 um apart, 13.6 um in from the core's edge.
export DIE_AREA  = 0 0 70 70
export CORE_AREA = 10 10 60 60
export PLACE_DENSITY = 0.5

export OR_SEED = 4711
