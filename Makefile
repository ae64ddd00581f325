PYTHON ?= python3
PYTHON_EXE ?= /opt/eda/bin/python3
CORNER ?= tt
BENCH ?= stage
CONFIG = signoff/stage.toml
CONFIGS = $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CROSSED = ss_cold_high,ff_hot_low,ss_hot_bcs,ff_cold_wcs,sf_cold,fs_hot
CROSSED_BENCHES = vgs ron ota_loop startup deadline ron_mdac
JOBS ?= 2

export PYTHON_EXE

.PHONY: all sim test pytest layout signoff pending levels gmid crossed model mdac-gain logic vectors flow datasheet clean

# Every stage bench simulates the drawn sampler, so both targets draw it first.
all: layout
	signoff sim $(CONFIG) stage --corner tt

sim: layout
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

test: pytest layout signoff pending

pytest:
	$(PYTHON) -m pytest -q tests

layout: build/layout/sampler.gds doc/sampler_layout.png

build/layout/sampler.gds: layout/sampler.py layout/pcells.py cells/sampler.spice cells/bootstrap.spice
	$(PYTHON) layout/sampler.py --out $@

doc/sampler_layout.png: build/layout/sampler.gds layout/plot.py
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/plot.py -rd gds=$< -rd png=$@

# Every configuration runs even when one fails, and any failure fails the target.
signoff: layout
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

levels:
	$(PYTHON) tools/staircase.py benches/stage_levels.spice

gmid:
	$(PYTHON) tools/gmid.py --corner $(CORNER)

# Crossed corners, outside CI: each block's shortest bench once at the corners of
# tools/crossed.toml. Results go to build/crossed/BENCH.
crossed: layout
	@mkdir -p build
	@for bench in $(CROSSED_BENCHES); do \
	  signoff sim tools/crossed.toml $$bench --corner $(CROSSED) -j $(JOBS) --out build/crossed/$$bench \
	    > build/crossed.$$bench.log 2>&1 || echo "crossed: $$bench failed to run, see build/crossed.$$bench.log"; \
	done

# Model bench at one corner; its parameter file and block runs stay under build/model.
model: layout
	signoff sim $(CONFIG) model --corner $(CORNER) --out build/model

# MDAC gain over 20 fixed-seed mismatch samples at tt, outside CI.
mdac-gain: layout
	signoff sim tools/mismatch.toml mdac_gain --corner tt --samples 20 -j $(JOBS) --out build/mdac_gain

logic:
	$(PYTHON) tools/logic_bench.py

vectors:
	$(PYTHON) tests/cases/logic_vectors.py

flow:
	$(PYTHON) tools/flow_bench.py

# Datasheet table and plots from the folders of a finished `make test`; LABEL names that run.
RUNS ?= build/signoff
datasheet:
	@test -n "$(LABEL)" || { echo "datasheet: give LABEL, the run that made the folders" >&2; exit 1; }
	$(PYTHON) tools/datasheet_table.py --runs $(RUNS) --label "$(LABEL)"
	$(PYTHON) tools/datasheet_plots.py --runs $(RUNS)/stage/spec --label "$(LABEL)" --out doc

clean:
	rm -rf build
