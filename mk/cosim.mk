# CONTROLLER CO-SIMULATION
COSIM_DIR := build/cosim
COSIM_SOURCES := rtl/test_ctrl.sv rtl/test_ctrl_cosim.sv
COSIM_PRODUCTS := $(COSIM_DIR)/test_ctrl.vvp $(COSIM_DIR)/test_ctrl_dwell16.vvp
IVERILOG_FLAGS := -g2012 -Wall -s test_ctrl_cosim

# product dwell
$(COSIM_DIR)/test_ctrl.vvp: $(COSIM_SOURCES) mk/cosim.mk
	@mkdir -p $(@D)
	iverilog $(IVERILOG_FLAGS) -o $@ $(COSIM_SOURCES)

# short dwell taken from the name (test_ctrl_dwell16.vvp has DWELL = 16)
$(COSIM_DIR)/test_ctrl_dwell%.vvp: $(COSIM_SOURCES) mk/cosim.mk
	@mkdir -p $(@D)
	iverilog $(IVERILOG_FLAGS) -P test_ctrl_cosim.DWELL=$* -o $@ $(COSIM_SOURCES)
