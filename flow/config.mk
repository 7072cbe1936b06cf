# ============================================================================
# config.mk -- OpenROAD flow settings for the sequencer
# ============================================================================

export DESIGN_NAME     = apuchop_seq
export DESIGN_NICKNAME = apuchop_seq
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES      = $(APUCHOP_ROOT)/rtl/apuchop_seq.sv
export SDC_FILE           = $(APUCHOP_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------
# The die is set by the platform's power grid, whose TopMetal1 straps need
# a core wider than about 54 um, not by the ten cells.
export DIE_AREA  = 0 0 150 150
export CORE_AREA = 35 35 115 115
export PLACE_DENSITY = 0.20

# ----------------------------------------------------------------------------
# Timing corners and clock tree
# ----------------------------------------------------------------------------
export CORNERS            = slow fast
export HOLD_SLACK_MARGIN  = 0.1
export CTS_CLUSTER_SIZE   = 8
export CTS_BUF_DISTANCE   = 100

# The tree leaks in power-down and only has to carry 200 kHz to six sinks, so
# it is built from the smallest buffer.
export CTS_BUF_LIST       = sg13g2_buf_1

# Port buffers would add leakage that the power-down budget does not carry.
export DONT_BUFFER_PORTS = 1

export USE_FILL = 1
