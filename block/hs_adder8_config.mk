# ORFS design config of hs_adder8 (block/hs_adder8.v) on platform sky130hs, synthesis only:
# `make -f $FLOW_HOME/Makefile DESIGN_CONFIG=block/hs_adder8_config.mk WORK_HOME=... SDC_FILE=... synth`,
# run by amrail.block.hs_adder.  The platform's synthesis script and ABC settings are kept as
# they are (no SYNTH_ARGS, ABC_AREA or ADDER_MAP_FILE here).
HS_ADDER_DIR := $(abspath $(dir $(DESIGN_CONFIG)))

export DESIGN_NAME     = hs_adder8
export DESIGN_NICKNAME = hs_adder8
export PLATFORM        = sky130hs

export VERILOG_FILES = $(HS_ADDER_DIR)/hs_adder8.v
# SDC_FILE is given on the make command line: a file without a clock that
# amrail.block.hs_adder writes into the run's work folder (its NO_CLOCK_SDC).
