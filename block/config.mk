# ORFS design config for al_tmr_reg (sky130hd).  Used as
#   make -f $FLOW_HOME/Makefile DESIGN_CONFIG=<repo>/block/config.mk
# (alder/block.py does this).  Every path is derived from this file's own
# location, so the config works in any clone; no absolute /work paths.
ALDER_BLOCK_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
ALDER_ROOT      := $(patsubst %/,%,$(dir $(ALDER_BLOCK_DIR)))

export PLATFORM        = sky130hd
export DESIGN_NAME     = al_tmr_reg
export DESIGN_NICKNAME = al_tmr_reg
ALDER_BLOCK_WORK ?= $(ALDER_ROOT)/build/block
export WORK_HOME       = $(ALDER_BLOCK_WORK)

export VERILOG_FILES = $(ALDER_BLOCK_DIR)/src/al_tmr_reg.v
export SDC_FILE      = $(ALDER_BLOCK_DIR)/constraint.sdc

# Our cells: LEF (committed views; each flop's LEF declares SITE alder2h,
# OpenROAD keeps the first and links both flops to it), Liberty (committed tt
# views), GDS (built by `make CELL=<cell> gds`).  ALDER_MAJ3_LIB / ALDER_DFF_* /
# ALDER_DFBB_* may point elsewhere only for experiments (alder/block.py
# run(standin=...)); such a run FAILS its views check and is never sign-off.
ALDER_MAJ3_LIB ?= $(ALDER_ROOT)/views/al_maj3_1/al_maj3_1__tt_025C_1v80.lib
ALDER_DFF_LEF  ?= $(ALDER_ROOT)/views/al_dfrbp2h_1/al_dfrbp2h_1.lef
ALDER_DFF_LIB  ?= $(ALDER_ROOT)/views/al_dfrbp2h_1/al_dfrbp2h_1__tt_025C_1v80.lib
ALDER_DFF_GDS  ?= $(ALDER_ROOT)/build/al_dfrbp2h_1/al_dfrbp2h_1.gds
ALDER_DFBB_LEF ?= $(ALDER_ROOT)/views/al_dfbbp2h_1/al_dfbbp2h_1.lef
ALDER_DFBB_LIB ?= $(ALDER_ROOT)/views/al_dfbbp2h_1/al_dfbbp2h_1__tt_025C_1v80.lib
ALDER_DFBB_GDS ?= $(ALDER_ROOT)/build/al_dfbbp2h_1/al_dfbbp2h_1.gds
export ADDITIONAL_LEFS = $(ALDER_ROOT)/views/al_maj3_1/al_maj3_1.lef $(ALDER_DFF_LEF) $(ALDER_DFBB_LEF)
export ADDITIONAL_LIBS = $(ALDER_MAJ3_LIB) $(ALDER_DFF_LIB) $(ALDER_DFBB_LIB)
export ADDITIONAL_GDS  = $(ALDER_ROOT)/build/al_maj3_1/al_maj3_1.gds $(ALDER_DFF_GDS) $(ALDER_DFBB_GDS)
# Synthesis and the resizer never pick our cells; the 8 + 24 + 8 hand instances stay.
export DONT_USE_CELLS += al_maj3_1 al_dfrbp2h_1 al_dfbbp2h_1

# Double-height rows (site alder2h from the flops' LEFs) on top of the unithd
# rows.  pdngen alone would put VDD on the VGND rails between alder2h rows:
# the multi-height rows are hidden from it (scripts/pre_pdn.tcl) and restored
# (scripts/post_pdn.tcl).  block/rails.tcl checks the rails (alder/rails.py).
export ADDITIONAL_SITES = alder2h
export PRE_PDN_TCL      = $(ALDER_BLOCK_DIR)/scripts/pre_pdn.tcl
export POST_PDN_TCL     = $(ALDER_BLOCK_DIR)/scripts/post_pdn.tcl

export CORE_UTILIZATION  = 30
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN       = 2
export PLACE_DENSITY     = 0.6

# Shared machine: two threads.  Reproducible: detailed routing's random seed
# is OR_SEED (scripts/detail_route.tcl -> detailed_route -or_seed); the other
# stages are deterministic for a given input and thread count.
export NUM_CORES = 2
export OR_SEED   = 42
