# alder-flops: build and check the SKY130 standard-cell labs.
#   make                  build the whole library (every cell: layout, views, reports) and the block
#   make test             run the test suite (what CI runs; TEST_JOBS=n workers, default one per usable core)
#   make CELL=al_maj3_1 gds mag drc lvs pex sim xor lef lib verilog datasheet xcheck
#   make CELL=al_dfrbp2h_1 strike    single-event strike suite of a flop (Qcrit per net)
#   make grade LAB=L1 SRC=path/to/layout.py
#   make calibrate        our characteriser on the kit's own flops against the kit Liberty (views/calibration)
PY     ?= python3
CELL   ?= al_maj3_1
CELLS  := $(sort $(notdir $(patsubst %/,%,$(dir $(wildcard cells/*/*.spice)))))
ALDER   = PYTHONPATH=$(CURDIR) OMP_NUM_THREADS=1 $(PY) -m alder
STEPS   = gds mag drc lvs pex sim xor lef lib verilog datasheet xcheck strike views

.PHONY: all library deps test $(STEPS) grade block cells clean calibrate
all: library

deps:
	$(PY) -m pip install -q -r requirements.txt

library: deps cells block

cells:
	@set -e; for c in $(CELLS); do $(ALDER) all --cell $$c; done

$(STEPS):
	$(ALDER) $@ --cell $(CELL)

grade:
	@test -n "$(LAB)" -a -n "$(SRC)" || { echo "usage: make grade LAB=L1 SRC=layout.py"; exit 2; }
	$(ALDER) grade --lab $(LAB) --src $(SRC)

block:
	$(ALDER) block

# our characteriser on the kit's own dfrbp_1 and dfbbp_1 (tt), compared with the kit
# Liberty: build/calib/kit_calibration.md, copied to views/calibration/
calibrate:
	$(ALDER) calibrate

# one pytest-xdist worker per usable core (alder.cores.usable); loadscope keeps a
# module on one worker (its module fixtures computed once), in the order
# tests/conftest.py gives (costliest first, not xdist's reorder by test count)
TEST_JOBS ?= $(shell $(PY) -c "import os; print(len(os.sched_getaffinity(0)))")
test: deps
	PYTHONPATH=$(CURDIR) OMP_NUM_THREADS=1 $(PY) -m pytest -q -p no:cacheprovider --durations=30 \
	  -n $(TEST_JOBS) --dist loadscope --no-loadscope-reorder tests

clean:
	rm -rf build
