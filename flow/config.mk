export DESIGN_NAME = sar
export DESIGN_NICKNAME = sar
export PLATFORM = sky130hd

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/sar.sv
export SDC_FILE = $(PROJECT_ROOT)/flow/sar.sdc

# LIBERTY CORNERS
# Synthesis maps on the platform's typical view. Placement, tree and routing repair at both
# ends of the supply and temperature range (1.62 to 1.98 V, -40 to 85 C).
LIBERTY = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# FLOORPLAN
export DIE_AREA = 0 0 80 80
export CORE_AREA = 10 10 70 70
export PLACE_DENSITY = 0.35

export HOLD_SLACK_MARGIN = 0.1
