# =============================================================================
# Makefile  build, characterise and sign off the zonal-carry cells
# =============================================================================

SHELL      := /bin/bash
PYTHON_SYS ?= python3
VENV       := build/venv
PYTHON     := $(VENV)/bin/python
CELLS      := zc_xnxo2_1
STAGE      := .ci/stage
export PDK_ROOT ?= /opt/pdk

GDS       := $(CELLS:%=build/gds/%.gds)
LEF       := $(CELLS:%=build/lef/%.lef)
EXTRACTED := $(CELLS:%=build/extracted/%.spice)

.PHONY: all setup gds lef extract rebuild views signoff lock pytest test clean

all: gds lef extract

# -- Set-up --------------------------------------------------------------------

setup: $(VENV)/.done

$(VENV)/.done: pyproject.toml
	$(PYTHON_SYS) -m venv --system-site-packages $(VENV)
	$(PYTHON) -m pip install --quiet --no-cache-dir -e '.[test]'
	touch $@

# -- Views ---------------------------------------------------------------------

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

rebuild:
	rm -rf build/gds build/lef build/extracted
	$(MAKE) --no-print-directory all

# Copy freshly built views over the committed ones, after a deliberate change.
views: lef
	for cell in $(CELLS); do cp build/lef/$$cell.lef cells/$$cell/$$cell.lef; done

# -- Checks --------------------------------------------------------------------

lock:
	signoff lock

signoff: all
	signoff run signoff/zc.toml

pytest: setup
	$(PYTHON) -m pytest -q

test:
	$(STAGE) setup    $(MAKE) --no-print-directory setup
	$(STAGE) views    $(MAKE) --no-print-directory rebuild
	$(STAGE) lock     $(MAKE) --no-print-directory lock
	$(STAGE) pytest   $(MAKE) --no-print-directory pytest
	$(STAGE) signoff  signoff run signoff/zc.toml

clean:
	rm -rf build
