PYTHON ?= $(firstword $(wildcard .venv/bin/python) $(PYTHON_EXE) python3)
CONFIG := signoff/miller_opamp.toml

.PHONY: all cells check-layout signoff test unit

all: cells signoff

cells:
	$(PYTHON) -m brelay.build

check-layout: cells
	$(PYTHON) -m brelay.checks.guard_ring build/gds/*.gds

signoff: cells
	signoff run $(CONFIG)

unit:
	$(PYTHON) -m pytest -q

# pending is printed whatever the verdict, and the verdict sets the exit status
test: unit check-layout
	status=0; signoff run $(CONFIG) || status=$$?; \
	echo "signoff/pending:"; grep -vE '^[[:space:]]*(#|$$)' signoff/pending || true; \
	exit $$status
