# loopback block through the flow scripts, and its testbench

FLOW_HOME ?= /opt/orfs/flow
PDK_ROOT ?= /opt/pdk

HERE := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
REPO_ROOT := $(abspath $(HERE)/../..)
WORK_HOME := $(REPO_ROOT)/build/flow/loopback
RESULTS := $(WORK_HOME)/results/ihp-sg13g2/loopback/base
SIM_DIR := $(WORK_HOME)/sim

FLOW = $(MAKE) -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=$(HERE)/config.mk
KIT_MODELS = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
EPB_CELLS = epb_inv_1 epb_inv_2 epb_inv_4 epb_inv_8 epb_inv_16 epb_tap_1 epb_cmos2cml_1 epb_bias_1 epb_cml2cmos_1
EPB_VIEWS = $(foreach cell,$(EPB_CELLS),$(REPO_ROOT)/build/lef/$(cell).lef $(REPO_ROOT)/build/gds/$(cell).gds)
EPB_MODELS = $(foreach cell,$(EPB_CELLS),$(REPO_ROOT)/build/verilog/$(cell).v)

.PHONY: block sim sim_final clean

# The flow writes its KLayout tech file once, with the LEF list of that run, and
# the GDS merge then flips a cell added later about the wrong edge. Remove it so
# that every run writes it again.
block: $(EPB_VIEWS)
	rm -f $(WORK_HOME)/objects/ihp-sg13g2/loopback/base/klayout*.lyt
	$(FLOW) finish
	test -s $(RESULTS)/6_final.odb
	test -s $(RESULTS)/6_final.gds

sim:
	mkdir -p $(SIM_DIR)
	iverilog -g2012 -o $(SIM_DIR)/tb_loopback $(HERE)/tb_loopback.v $(HERE)/loopback.v $(EPB_MODELS)
	vvp -n $(SIM_DIR)/tb_loopback $(SIM_ARGS)

# Icarus cannot read the kit's edge-sensitive specify paths, so the routed
# netlist is simulated without timing and the warnings go to a log.
sim_final: block
	mkdir -p $(SIM_DIR)
	iverilog -g2012 -gno-specify -o $(SIM_DIR)/tb_loopback_final $(HERE)/tb_loopback.v $(RESULTS)/6_final.v \
	  $(KIT_MODELS)/sg13g2_stdcell.v $(KIT_MODELS)/sg13g2_udp.v $(EPB_MODELS) 2> $(SIM_DIR)/iverilog_final.log
	vvp -n $(SIM_DIR)/tb_loopback_final $(SIM_ARGS)

clean:
	rm -rf $(WORK_HOME)
