# Self-test counter flow settings

export DESIGN_NAME     = vt_selftest
export DESIGN_NICKNAME = vt_selftest
export PLATFORM        = sky130hd

# sources, from this file's folder
VIOTICK_FLOW := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
export VERILOG_FILES = $(VIOTICK_FLOW)/../rtl/vt_selftest.sv
export SDC_FILE      = $(VIOTICK_FLOW)/constraint.sdc

# slow and fast corners
# ss at 1.60 V and 100 C lies just beyond the specification's slow end. The kit's fastest
# library, ff at 1.95 V and -40 C, lies 30 mV short of its 1.98 V.
SKY130HD_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# floorplan
export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.6

# repair
export HOLD_SLACK_MARGIN = 0.1
