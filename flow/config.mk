# Sequencer through the stock flow

export DESIGN_NAME = wake_seq
export DESIGN_NICKNAME = wake_seq
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(CTDSM_ROOT)/rtl/wake_seq.sv
export SDC_FILE = $(CTDSM_ROOT)/flow/constraint.sdc

export CORE_UTILIZATION = 20
export PLACE_DENSITY = 0.6
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.05
export USE_FILL = 1
