PROOF_ROOT := $(abspath $(dir $(DESIGN_CONFIG))/../..)
PROOF_CELLS := xor2_1 xnor2_1 xor3_1 eq2_1

export DESIGN_NAME = proof
export PLATFORM = sky130hs

# the structural netlist goes to OpenROAD as it is; Yosys only copies it
export VERILOG_FILES = $(PROOF_ROOT)/block/proof/proof.v
export SYNTH_NETLIST_FILES = $(PROOF_ROOT)/block/proof/proof.v
export SDC_FILE = $(PROOF_ROOT)/block/proof/proof.sdc

export ADDITIONAL_LEFS = $(foreach cell,$(PROOF_CELLS),$(PROOF_ROOT)/cells/$(cell)/$(cell).lef)
export ADDITIONAL_LIBS = $(PROOF_ROOT)/lib/whorlgen__tt_025C_1v80.lib
export ADDITIONAL_GDS = $(foreach cell,$(PROOF_CELLS),$(PROOF_ROOT)/build/gds/$(cell).gds)

# floorplan
export CORE_UTILIZATION = 70
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 2
export PLACE_DENSITY = 0.78

# the place step runs repair_design whatever the settings, so every net of the
# netlist is made dont_touch before the floorplan, and no buffer can go on it
export PRE_FLOORPLAN_TCL = $(PROOF_ROOT)/block/proof/dont_touch.tcl

# steps that would add kit cells or change ours
export SKIP_REPAIR_TIE_FANOUT = 1
# with this deprecated switch the floorplan runs remove_buffers, which finds no
# buffer here, in place of repair_timing
export REMOVE_ABC_BUFFERS = 1
export DONT_BUFFER_PORTS = 1
export GPL_TIMING_DRIVEN = 0
export SKIP_CTS_REPAIR_TIMING = 1
export SKIP_INCREMENTAL_REPAIR = 1
export SKIP_ANTENNA_REPAIR = 1
export SKIP_ANTENNA_REPAIR_POST_DRT = 1
export RECOVER_POWER = 0

# the detailed router's seed; global placement takes none
export OR_SEED = 42
