# ORFS design config for al_tmr_reg (sky130hd).  Used as
#   make -f $FLOW_HOME/Makefile DESIGN_CONFIG=<repo>/block/config.mk
# (alder/block.py does this).  Every path is derived from this file's own
# location, so the config works in any clone; no absolute /work paths.
ALDER_BLOCK_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
ALDER_ROOT      := $(patsubst %/,%,$(dir $(ALDER_BLOCK_DIR)))

export PLATFORM        = sky130hd
export DESIGN_NAME     = al_tmr_reg
export DESIGN_NICKNAME = al_tmr_reg
export WORK_HOME       = $(ALDER_ROOT)/build/block

export VERILOG_FILES = $(ALDER_BLOCK_DIR)/src/al_tmr_reg.v
export SDC_FILE      = $(ALDER_BLOCK_DIR)/constraint.sdc

# Our cell: LEF (committed view), Liberty (committed view; ALDER_MAJ3_LIB may
# point elsewhere only for experiments, alder/block.py never sets it), GDS
# (built by `make CELL=al_maj3_1 gds`).
ALDER_MAJ3_LIB ?= $(ALDER_ROOT)/views/al_maj3_1/al_maj3_1__tt_025C_1v80.lib
export ADDITIONAL_LEFS = $(ALDER_ROOT)/views/al_maj3_1/al_maj3_1.lef
export ADDITIONAL_LIBS = $(ALDER_MAJ3_LIB)
export ADDITIONAL_GDS  = $(ALDER_ROOT)/build/al_maj3_1/al_maj3_1.gds
# Synthesis and the resizer never pick our cell; the 8 hand instances stay.
export DONT_USE_CELLS += al_maj3_1

export CORE_UTILIZATION  = 30
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN       = 2
export PLACE_DENSITY     = 0.6

# Shared machine: two threads.  Reproducible: detailed routing's random seed
# is OR_SEED (scripts/detail_route.tcl -> detailed_route -or_seed); the other
# stages are deterministic for a given input and thread count.
export NUM_CORES = 2
export OR_SEED   = 42
