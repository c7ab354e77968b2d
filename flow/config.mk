export DESIGN_NAME = adc
export PLATFORM = sky130hd

export VERILOG_FILES = $(addprefix $(DESIGN_DIR)/../rtl/,arbiter.sv selftest.sv calibration.sv decimator.sv adc.sv)
export SDC_FILE = $(DESIGN_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# abc reads the period in ps, while the flow would pass on the SDC's 500 (ns) as it stands
export ABC_CLOCK_PERIOD_IN_PS = 500000
export ABC_AREA = 1

# no full and half adder cells, since the adders whose sum the design never reads (comparisons, the bits
# that a rounding shift drops) leave their SUM pins open, and an open pin gets no parasitics
export ADDER_MAP_FILE =

# timing repair at both sign-off corners
SKY130HD_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.5

# leakage only, read by run.sh and not by the flow
# the kit has no fast Liberty at 85 C, so ff_100C_1v95 overstates the leakage there
LEAKAGE_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ff_100C_1v95.lib

# floorplan
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.55
export TNS_END_PERCENT = 100
export OR_SEED = 1
