export DESIGN_NAME = cal_fsm
export DESIGN_NICKNAME = cal_fsm
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(abspath $(dir $(DESIGN_CONFIG))../logic/cal_fsm.sv)
export SDC_FILE = $(abspath $(dir $(DESIGN_CONFIG))constraint.sdc)
export SYNTH_HDL_FRONTEND = slang

# the platform's TopMetal straps do not fit a core narrower than about 70 um,
# which this block fills to 15%
export CORE_UTILIZATION = 15
export PLACE_DENSITY = 0.65

# repair at both Liberty corners
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.05

# Liberty's fanout limit of 8 also binds the clock tree
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# no decap cells in the fill
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
