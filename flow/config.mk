ifndef CADQUADCLOCK_ROOT
export CADQUADCLOCK_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
endif

export DESIGN_NAME = cadquadclock_logic
export DESIGN_NICKNAME = cadquadclock_logic
export PLATFORM = sky130hd

# read_slang takes every SystemVerilog file at once
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(sort $(wildcard $(CADQUADCLOCK_ROOT)/rtl/*.sv))

# clock_gate instantiates the platform's clock gate, which is the kit's dlclkp
# only with this define and otherwise a plain wire
export VERILOG_DEFINES = -D OPENROAD_CLKGATE
export SDC_FILE = $(CADQUADCLOCK_ROOT)/flow/constraint.sdc

# The kit's adder map builds ripple chains of fa_1 cells, which left the
# window arithmetic 1.2 ns short at the slow corner. Yosys and ABC build the
# carries instead.
export ADDER_MAP_FILE :=

# slow and fast corners
SKY130HD_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SKY130HD_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SKY130HD_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# floorplan
export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.55

# timing repair
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1
export TNS_END_PERCENT = 100

# Port delays count from the mean clock arrival, which is known only once the
# tree is built. The stock repair after the tree is skipped, and post_cts.tcl
# reads the SDC again before it repairs. SDC_FILE is cleared by then, so the
# path goes under a name of its own.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(CADQUADCLOCK_ROOT)/flow/post_cts.tcl
export CADQUADCLOCK_SDC = $(SDC_FILE)

export NUM_CORES ?= 2
