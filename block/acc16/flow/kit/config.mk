# =============================================================================
# block/acc16/flow/kit/config.mk  kit-only synthesis of acc16
# =============================================================================

BLOCK_HOME := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/../..)

export DESIGN_NAME     = acc16
export DESIGN_NICKNAME = acc16
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES   = $(BLOCK_HOME)/rtl/acc16.sv
export SDC_FILE        = $(BLOCK_HOME)/flow/kit/constraint.sdc
