# loopback block: the bridge's row cells in the ihp-sg13g2 flow

LOOPBACK_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
REPO_ROOT    := $(abspath $(LOOPBACK_DIR)/../..)
EPB_BUILD    := $(REPO_ROOT)/build

export DESIGN_NAME     = loopback
export DESIGN_NICKNAME = loopback
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES = $(LOOPBACK_DIR)/loopback.v
export SDC_FILE      = $(LOOPBACK_DIR)/constraint.sdc

# results
export WORK_HOME    = $(EPB_BUILD)/flow/loopback
export FLOW_VARIANT = base

# One thread, because more made global placement far slower on a busy machine.
export NUM_CORES = 1
export OR_SEED   = 1

# our cells
EPB_INVERTERS = epb_inv_1 epb_inv_2 epb_inv_4 epb_inv_8 epb_inv_16
EPB_CELLS     = $(EPB_INVERTERS) epb_tap_1 epb_cmos2cml_1 epb_bias_1 epb_cml2cmos_1

# Leave out build/lef/epb_site.lef, because the kit's stdcell LEF already defines CoreSite.
export ADDITIONAL_LEFS      = $(foreach cell,$(EPB_CELLS),$(EPB_BUILD)/lef/$(cell).lef)
export ADDITIONAL_GDS       = $(foreach cell,$(EPB_CELLS),$(EPB_BUILD)/gds/$(cell).gds)
export ADDITIONAL_TYP_LIBS  = $(EPB_BUILD)/lib/epb_cells_typ_1p20V_25C.lib
export ADDITIONAL_SLOW_LIBS = $(EPB_BUILD)/lib/epb_cells_slow_1p08V_125C.lib
export ADDITIONAL_FAST_LIBS = $(EPB_BUILD)/lib/epb_cells_fast_1p32V_m40C.lib

# Synthesis and the resizer see our inverters as ordinary cells, so they are
# kept out and used only where loopback.v instantiates them, as are the rest.
export DONT_USE_CELLS += $(EPB_CELLS)

# floorplan
# The core is over three times as wide as it is high, so that a row holds the
# receiver between its end caps.
export CORE_UTILIZATION  = 25
export CORE_ASPECT_RATIO = 0.3
export CORE_MARGIN       = 12
export PLACE_DENSITY     = 0.60

# The platform's grid does not fit so small a core, and its tap script places no cell.
# Our tap script also fixes the CML cells, and the step after the grid ties the
# receiver's VSST to VSS.
export PDN_TCL      = $(LOOPBACK_DIR)/pdn.tcl
export TAPCELL_TCL  = $(LOOPBACK_DIR)/tapcell.tcl
export POST_PDN_TCL = $(LOOPBACK_DIR)/tie_vsst.tcl
