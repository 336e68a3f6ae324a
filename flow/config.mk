# ==============================================================================
# config.mk   ORFS configuration of sar_ctrl on sky130hd
# ==============================================================================

here      := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
cell_libs := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# ------------------------------------------------------------------------------
# Design
# ------------------------------------------------------------------------------

export DESIGN_NAME        = sar_ctrl
export DESIGN_NICKNAME    = sar_ctrl
export PLATFORM           = sky130hd
export VERILOG_FILES      = $(here)/../rtl/sar_ctrl.sv
export SDC_FILE           = $(here)/sar_ctrl.sdc
export SYNTH_HDL_FRONTEND = slang

# ABC reads the period in picoseconds, and ORFS would pass on the SDC's
# 833.333 unconverted. The area script suits a period this long.
export ABC_CLOCK_PERIOD_IN_PS = 833333
export ABC_AREA           = 1

# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------

# slow at 1.60 V and 100 C, fast at 1.95 V and -40 C, both beyond the
# converter's 1.62 to 1.98 V and -20 to 85 C
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(cell_libs)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES     = $(cell_libs)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN  = 0.1

# ------------------------------------------------------------------------------
# Ports and clock tree
# ------------------------------------------------------------------------------

# Port buffering would put a clkdlybuf4s15_1 on every port, which then toggles
# with DP and DN. Each output drives one kit buffer over a short wire, so the
# ports are left unbuffered.
export DONT_BUFFER_PORTS  = 1

# Left to infer its buffers, CTS takes clkbuf_16 for the root, the leaves and
# the delay buffers that balance the gated trees. Those trees hold 20 and 10
# flops, which clkbuf_1 drives with slew to spare at this period.
export CTS_BUF_LIST       = sky130_fd_sc_hd__clkbuf_1

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------

# the core spans at least one met4 and one met5 strap of the platform grid
export DIE_AREA           = 0 0 90 90
export CORE_AREA          = 10 10 80 80
export PLACE_DENSITY      = 0.5
export OR_SEED            = 1
