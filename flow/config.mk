FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
PROJECT_DIR := $(patsubst %/,%,$(dir $(FLOW_DIR)))
KIT_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# DESIGN
export DESIGN_NAME = adc_digital
export VERILOG_FILES = $(addprefix $(PROJECT_DIR)/rtl/,adc_digital.sv adc_logic.sv adc_bist.sv)
export PLATFORM = sky130hd
export SDC_FILE = $(FLOW_DIR)/constraint.sdc
export ADC_SDC_FILE = $(SDC_FILE)
# the self-test's clock passes the kit's integrated clock gate
export VERILOG_DEFINES = -D OPENROAD_CLKGATE

# SYNTHESIS
export SYNTH_HDL_FRONTEND = slang
export SYNTH_ARGS = -noabc
# The kit's full adder and its three-input XOR and majority cells take over 1 ns each at the
# slow corner. abc builds the fine ones count from two-input gates instead, which is faster.
export ADDER_MAP_FILE :=
export DONT_USE_CELLS = $(foreach cell,xor3 xnor3 maj3,$(foreach drive,1 2 4,sky130_fd_sc_hd__$(cell)_$(drive)))
# abc's delay target in ps is half the period, because both clock edges launch and capture
export ABC_CLOCK_PERIOD_IN_PS = 12500

# CORNERS
# The supply runs from 1.62 to 1.98 V and the die from -20 to 85 C. The slow view is the kit's
# 1.60 V one at -40 C, whose worst setup path is 1.2 ns slower than at 100 C. The fast view is
# 1.95 V at -40 C, the kit's highest supply and less hold slack than at 100 C. The hold margin
# covers the last 30 mV up to 1.98 V.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
export POWER_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__tt_025C_1v80.lib

# FLOORPLAN AND PLACEMENT
# The margin keeps the pins on met3 clear of the via stacks under the outermost met4 straps.
# At a placement density of 0.55 the detailed router took 40 % longer to clear its violations.
export CORE_UTILIZATION = 40
export CORE_MARGIN = 4
export PLACE_DENSITY = 0.45
# The stock port buffer is a delay cell, 0.7 ns at the slow corner
export BUFFER_PORTS_ARGS = -buffer_cell sky130_fd_sc_hd__buf_2

# CLOCK TREE
# Port budgets count from the clock at the registers, so timing is repaired after the tree
# against the SDC read again
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl

# ROUTING
export OR_SEED = 7
