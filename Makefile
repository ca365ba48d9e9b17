# =============================================================================
# Makefile  build, characterise and sign off the zonal-carry cells
# =============================================================================

SHELL      := /bin/bash
PYTHON_SYS ?= python3
VENV       := build/venv
KPEX_VENV  := build/kpex-venv
PYTHON_KPEX ?= /root/.pyenv/versions/3.12.1/bin/python
PYTHON     := $(VENV)/bin/python
CELLS      := zc_xnxo2_1 zc_cinv_2 zc_fa20c_1
WORKERS    ?= 2
STAGE      := .ci/stage
CORNERS    := typ_1p20V_25C slow_1p08V_125C fast_1p32V_m40C
export PDK_ROOT ?= /opt/pdk

GDS       := $(CELLS:%=build/gds/%.gds)
LEF       := $(CELLS:%=build/lef/%.lef)
EXTRACTED := $(CELLS:%=build/extracted/%.spice)
DATASHEETS := $(CELLS:%=build/datasheets/%/README.md)
BUILT      := build/gds build/lef build/extracted build/kpex build/char build/lib build/verilog \
              build/matrices build/levels build/datasheets

.PHONY: all setup gds lef extract lib matrices datasheets rebuild views signoff lock pytest test clean

all: gds lef extract lib matrices datasheets

# -- Set-up --------------------------------------------------------------------

setup: $(VENV)/.done $(KPEX_VENV)/.done

$(VENV)/.done: pyproject.toml
	$(PYTHON_SYS) -m venv --system-site-packages $(VENV)
	$(PYTHON) -m pip install --quiet --no-cache-dir -e '.[test]'
	touch $@

# klayout-pex needs Python 3.12, so it lives in a venv of its own.
$(KPEX_VENV)/.done: kpex-requirements.txt
	$(PYTHON_KPEX) -m venv $(KPEX_VENV)
	$(KPEX_VENV)/bin/python -m pip install --quiet --no-cache-dir -r kpex-requirements.txt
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

.PHONY: kpex
kpex: $(CELLS:%=build/kpex/%.spice)

build/kpex/%.spice: build/gds/%.gds cells/$$*/$$*.cdl zc/kpex.py | setup
	$(PYTHON) -m zc.kpex $*

# -- Characterisation ----------------------------------------------------------
# One command characterises every cell, because each Liberty file holds them all.

lib: build/lib/.done

CHARACTERISER := $(filter-out zc/char/matrices.py,$(wildcard zc/char/*.py))

build/lib/.done: $(EXTRACTED) $(LEF) $(CHARACTERISER) zc/char/cells.toml signoff/zc.limits.toml | setup
	$(PYTHON) -m zc.char $(CELLS) --workers $(WORKERS)
	touch $@

# -- Delay matrices ------------------------------------------------------------
# The paper's vector-pair matrices run on klayout-pex's netlist, and check their
# worst single-input pair against the side states that the characteriser kept.

MATRIX_CORNERS := typ_1p20V_25C slow_1p08V_125C

matrices: build/matrices/.done

build/matrices/.done: build/kpex/zc_fa20c_1.spice build/lib/.done zc/char/matrices.py \
                      tests/fixtures/truth_table_7.csv tests/fixtures/truth_table_8.csv | setup
	$(PYTHON) -m zc.char.matrices zc_fa20c_1 --corners $(MATRIX_CORNERS)
	touch $@

# -- Datasheets ----------------------------------------------------------------

datasheets: $(DATASHEETS)

# Each bench leaves its own values.csv, so both are removed first to keep a
# stale one from an earlier run out of the join.
LEVEL_PARTS := build/signoff/zc.sim.pass_levels/spec/values.csv \
               build/signoff/zc.sim.adder_levels/spec/values.csv

build/levels/values.csv: $(GDS) benches/pass_levels.sp benches/adder_levels.sp benches/pass_levels.py \
                         signoff/zc.levels.toml | setup
	rm -f $(LEVEL_PARTS)
	signoff sim signoff/zc.toml pass_levels --samples 0
	signoff sim signoff/zc.toml adder_levels --samples 0
	$(PYTHON) benches/pass_levels.py --join $(LEVEL_PARTS) --out $@

build/datasheets/%/README.md: build/lib/.done build/levels/values.csv zc/datasheet.py | setup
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
	    cp build/datasheets/$$cell/README.md cells/$$cell/README.md; \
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
	$(STAGE) matrices         $(MAKE) --no-print-directory matrices
	$(STAGE) datasheets       $(MAKE) --no-print-directory datasheets
	$(STAGE) lock             $(MAKE) --no-print-directory lock
	$(STAGE) pytest           $(MAKE) --no-print-directory pytest
	$(STAGE) signoff          signoff run signoff/zc.toml

clean:
	rm -rf build
