# Sequencer in the stock OpenROAD flow, sky130hd

export DESIGN_NAME = sequencer
export DESIGN_NICKNAME = decant_sequencer
export PLATFORM = sky130hd

export VERILOG_FILES = $(SEQ_FLOW_ROOT)/rtl/sequencer.sv
export SDC_FILE = $(SEQ_FLOW_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# slow and fast Liberty from the kit
# The cold corners bound the -20 C end of the range: ss at 1.60 V is the slowest view at the
# low supply, and ff at 1.95 V and -40 C the fastest of all, which is what hold needs.
SEQ_FLOW_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SEQ_FLOW_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(SEQ_FLOW_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# small fixed floorplan
export DIE_AREA = 0 0 70 70
export CORE_AREA = 10 10 60 60
export PLACE_DENSITY = 0.5

export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# The RTL already drives every output through a kit buffer or the clock AND, so the flow's own
# port buffers would only add delay to cmp_clk.
export DONT_BUFFER_PORTS = 1
