# Trim search on sky130hd

FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(DESIGN_CONFIG))))
PROJECT_DIR := $(patsubst %/,%,$(dir $(FLOW_DIR)))
CELL_LIBS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = ortrim_cal
export DESIGN_NICKNAME = ortrim_cal
export PLATFORM = sky130hd

export VERILOG_FILES = $(PROJECT_DIR)/rtl/ortrim_cal.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)/constraint.sdc

# Give abc the period outright. The flow finds it in the SDC by pattern, which misses $period.
export ABC_CLOCK_PERIOD_IN_PS = 100000

# Corners
# The channel runs from 1.62 V to 1.98 V and -40 C to 125 C, and no file reaches 125 C or 1.98 V.
# The files nearest the supply range are at 1.60 V and 1.95 V. Of these, ss_n40C_1v60 is
# about 8% slower than ss_100C_1v60 at the median of the delay tables, and ff_n40C_1v95 about 1%
# faster than ff_100C_1v95.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(CELL_LIBS)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(CELL_LIBS)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Floorplan
export DIE_AREA = 0 0 90 90
export CORE_AREA = 5.52 5.44 84.64 84.32

# Repair and route
export HOLD_SLACK_MARGIN = 0.1
export OR_SEED = 7
