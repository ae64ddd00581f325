PYTHON ?= python3
CORNER ?= tt
BENCH ?= stage
CONFIG = signoff/stage.toml

.PHONY: all sim test pytest signoff pending levels gmid clean

all:
	signoff sim $(CONFIG) stage --corner tt

sim:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

test: pytest signoff pending

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run $(CONFIG)

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

levels:
	$(PYTHON) tools/staircase.py benches/stage_levels.spice

gmid:
	$(PYTHON) tools/gmid.py --corner $(CORNER)

clean:
	rm -rf build
