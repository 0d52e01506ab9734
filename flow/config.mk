# Logic through the stock flow

export DESIGN_NAME = ctdsm_logic
export DESIGN_NICKNAME = ctdsm_logic
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(CTDSM_ROOT)/rtl/wake_seq.sv $(CTDSM_ROOT)/rtl/therm2bin.sv $(CTDSM_ROOT)/rtl/ctdsm_logic.sv
export SDC_FILE = $(CTDSM_ROOT)/flow/constraint.sdc

export CORE_UTILIZATION = 20
export PLACE_DENSITY = 0.6
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.05
export USE_FILL = 1
