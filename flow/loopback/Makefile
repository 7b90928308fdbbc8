# loopback block through the flow scripts, and its testbench

FLOW_HOME ?= /opt/orfs/flow
PDK_ROOT ?= /opt/pdk

HERE := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
REPO_ROOT := $(abspath $(HERE)/../..)
WORK_HOME := $(REPO_ROOT)/build/flow/loopback
RESULTS := $(WORK_HOME)/results/ihp-sg13g2/loopback/base
SIM_DIR := $(WORK_HOME)/sim

FLOW = $(MAKE) -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=$(HERE)/config.mk
EPB_MODELS = $(foreach width,1 2 4 8 16,$(REPO_ROOT)/build/verilog/epb_inv_$(width).v)

.PHONY: block sim clean

block:
	$(FLOW) finish
	test -s $(RESULTS)/6_final.odb
	test -s $(RESULTS)/6_final.gds

sim:
	mkdir -p $(SIM_DIR)
	iverilog -g2012 -o $(SIM_DIR)/tb_loopback $(HERE)/tb_loopback.v $(HERE)/loopback.v $(EPB_MODELS)
	vvp -n $(SIM_DIR)/tb_loopback $(SIM_ARGS)

clean:
	rm -rf $(WORK_HOME)
