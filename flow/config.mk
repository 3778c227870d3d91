# Plavix band search on sky130hd

flow_dir := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))

export DESIGN_NAME = plavix_search
export DESIGN_NICKNAME = plavix_search
export PLATFORM = sky130hd

export VERILOG_FILES = $(flow_dir)/../rtl/plavix_search.sv
export SDC_FILE = $(flow_dir)/plavix_search.sdc
export SYNTH_HDL_FRONTEND = slang

# Yosys maps adders to ripple chains unless its own ABC pass is skipped
export SYNTH_ARGS = -noabc

# Repair setup at ss_n40C_1v60 and hold at ff_n40C_1v95
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib
export SETUP_SLACK_MARGIN = 0.3
export HOLD_SLACK_MARGIN = 0.1

export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.6
export OR_SEED = 1
