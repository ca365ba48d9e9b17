# =============================================================================
# Makefile  build, characterise and sign off the zonal-carry cells
# =============================================================================

SHELL      := /bin/bash
PYTHON_SYS ?= python3
VENV       := build/venv
PYTHON     := $(VENV)/bin/python
CELLS      := zc_xnxo2_1
WORKERS    ?= 2
STAGE      := .ci/stage
CORNERS    := typ_1p20V_25C slow_1p08V_125C fast_1p32V_m40C
export PDK_ROOT ?= /opt/pdk

GDS       := $(CELLS:%=build/gds/%.gds)
LEF       := $(CELLS:%=build/lef/%.lef)
EXTRACTED := $(CELLS:%=build/extracted/%.spice)
DATASHEETS := $(CELLS:%=build/datasheets/%.md)
BUILT      := build/gds build/lef build/extracted build/char build/lib build/verilog \
              build/levels build/datasheets

.PHONY: all setup gds lef extract lib datasheets rebuild views signoff lock pytest test clean

all: gds lef extract lib datasheets

# -- Set-up --------------------------------------------------------------------

setup: $(VENV)/.done

$(VENV)/.done: pyproject.toml
	$(PYTHON_SYS) -m venv --system-site-packages $(VENV)
	$(PYTHON) -m pip install --quiet --no-cache-dir -e '.[test]'
	touch $@

# -- Layout views --------------------------------------------------------------

gds: $(GDS)

build/gds/%.gds: zc/pcells/*.py zc/template.py zc/gds.py | setup
	$(PYTHON) -m zc.gds $* --out-dir build/gds

lef: $(LEF)

build/lef/%.lef: build/gds/%.gds zc/lef.py | setup
	$(PYTHON) -m zc.lef $* --gds-dir build/gds --out-dir build/lef --flat

extract: $(EXTRACTED)

.SECONDEXPANSION:
build/extracted/%.spice: build/gds/%.gds cells/$$*/$$*.cdl signoff/zc.toml
	signoff extract signoff/zc.toml $*

# -- Characterisation ----------------------------------------------------------
# One command characterises every cell, because each Liberty file holds them all.

lib: build/lib/.done

build/lib/.done: $(EXTRACTED) $(LEF) zc/char/*.py zc/char/cells.toml signoff/zc.limits.toml | setup
	$(PYTHON) -m zc.char $(CELLS) --workers $(WORKERS)
	touch $@

# -- Datasheets ----------------------------------------------------------------

datasheets: $(DATASHEETS)

build/levels/values.csv: $(GDS) benches/pass_levels.sp benches/pass_levels.py signoff/zc.levels.toml
	signoff sim signoff/zc.toml pass_levels --samples 0
	mkdir -p build/levels
	cp build/signoff/zc.sim.pass_levels/spec/values.csv $@

build/datasheets/%.md: build/lib/.done build/levels/values.csv zc/datasheet.py | setup
	$(PYTHON) -m zc.datasheet $* --out-dir build/datasheets

# -- Committed views -----------------------------------------------------------

rebuild:
	rm -rf $(BUILT)
	$(MAKE) --no-print-directory all

# Copy freshly built views over the committed ones, after a deliberate change.
views: all
	for cell in $(CELLS); do \
	    cp build/lef/$$cell.lef cells/$$cell/$$cell.lef; \
	    cp build/verilog/$$cell.v cells/$$cell/$$cell.v; \
	    cp build/datasheets/$$cell.md cells/$$cell/README.md; \
	done
	cp build/lib/*.lib lib/

# -- Checks --------------------------------------------------------------------

lock:
	signoff lock

signoff: all
	signoff run signoff/zc.toml

pytest: setup
	$(PYTHON) -m pytest -q

test:
	$(STAGE) setup            $(MAKE) --no-print-directory setup
	$(STAGE) clean            rm -rf $(BUILT)
	$(STAGE) layout           $(MAKE) --no-print-directory gds lef extract
	$(STAGE) characterisation $(MAKE) --no-print-directory lib
	$(STAGE) datasheets       $(MAKE) --no-print-directory datasheets
	$(STAGE) lock     $(MAKE) --no-print-directory lock
	$(STAGE) pytest   $(MAKE) --no-print-directory pytest
	$(STAGE) signoff  signoff run signoff/zc.toml

clean:
	rm -rf build
