export DESIGN_NAME = gloss_cal
export PLATFORM    = sky130hd

GLOSS_FLOW := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))

export VERILOG_FILES      = $(GLOSS_FLOW)../rtl/gloss_cal.sv
export SDC_FILE           = $(GLOSS_FLOW)gloss_cal.sdc
export SYNTH_HDL_FRONTEND = slang

# the SDC is in ns, while the flow takes its -period for ps
export ABC_CLOCK_PERIOD_IN_PS = 100000

# repair at both library corners, not at the typical one alone
SKY130HD_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.55
