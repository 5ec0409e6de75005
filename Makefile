PYTHON ?= $(firstword $(wildcard .venv/bin/python) $(PYTHON_EXE) python3)
CONFIG := signoff/miller_opamp.toml
CELLS ?=
PAIRS := diff_pair diff_pair_small diff_pair_nat diff_pair_nat_small
MIMS := mim_array mim_array_dummies

.PHONY: all cells characterise check-dummies check-layout check-rings hand-sizing opamp overload signoff size tables test unit xor

all: cells opamp signoff

cells:
	$(PYTHON) -m brelay.build $(CELLS)

# every variant of sizing/result.toml, and each one's bench parameters
opamp:
	$(PYTHON) -m brelay.opamp.schematic

# rewrites sizing/hand.toml, the study's start points of A and B
hand-sizing:
	$(PYTHON) sizing/hand.py

# the recorded sizing study; rewrites sizing/result.toml (make size WORKERS=8 on 8 cores)
WORKERS ?= 2
size:
	$(PYTHON) -m brelay.sizing.study sizing/study.toml --workers $(WORKERS)

# gm/ID tables of the three devices at the nine points into build/tables, WORKERS ngspice processes side by side
tables:
	$(PYTHON) -m brelay.sizing.tables --workers $(WORKERS)

# every cell against the same cell built from revision BASE, by KLayout's strmxor; fails on any difference
BASE ?= HEAD
BASE_PYTHON := $(if $(findstring /,$(PYTHON)),$(abspath $(PYTHON)),$(PYTHON))
xor: cells
	rm -rf build/xor && mkdir -p build/xor/base
	git archive $(BASE) | tar -x -C build/xor/base
	$(MAKE) -C build/xor/base --no-print-directory cells PYTHON=$(BASE_PYTHON) > /dev/null
	status=0; for gds in build/xor/base/build/gds/*.gds; do \
	    cell=$$(basename $$gds .gds); \
	    if strmxor -u $$gds build/gds/$$cell.gds > build/xor/$$cell.txt; then echo "$$cell: no difference"; \
	    else status=1; echo "$$cell: differs"; cat build/xor/$$cell.txt; fi; \
	done; exit $$status

check-layout: cells
	$(MAKE) -k --no-print-directory check-rings check-dummies

# these two check what is built, without a rebuild; a MiM array holds no transistor to ring
check-rings:
	$(PYTHON) -m brelay.checks.guard_ring $(filter-out $(MIMS:%=build/gds/%.gds),$(wildcard build/gds/*.gds))

check-dummies:
	$(PYTHON) -m brelay.checks.dummies $(PAIRS:%=build/gds/%.gds)

signoff: cells opamp
	signoff run $(CONFIG)

# on the extracted netlists of the last signoff run
characterise:
	$(PYTHON) -m brelay.sim.characterise

# on the schematic of the chosen variant, at tt and 27 C; gates nothing
overload: opamp
	$(PYTHON) -m brelay.sim.bench benches/characterisation/overload.sp

unit:
	$(PYTHON) -m pytest -q

# pending is printed whatever the verdict, and the verdict sets the exit status
test: opamp unit check-layout
	status=0; signoff run $(CONFIG) || status=$$?; \
	$(MAKE) --no-print-directory characterise || status=$$?; \
	echo "signoff/pending:"; grep -vE '^[[:space:]]*(#|$$)' signoff/pending || true; \
	exit $$status
