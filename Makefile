#-------------------------------------------------------------------------------
# Makefile            venvs, views, tests and sign-off
#-------------------------------------------------------------------------------

SHELL       := bash
.SHELLFLAGS := -euo pipefail -c
.DELETE_ON_ERROR:

CELLS ?= cml_buf_x1 cml_bias_x1
VENV  := .venv

#=== Kit =======================================================================

ifneq ($(filter-out clean distclean,$(or $(MAKECMDGOALS),all)),)
ifeq ($(strip $(PDK_ROOT)),)
$(error PDK_ROOT is not set: export it as the folder that holds ihp-sg13g2)
endif
ifeq ($(wildcard $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice),)
$(error PDK_ROOT=$(PDK_ROOT) holds no ihp-sg13g2 kit)
endif
endif

# The environment can carry another kit's PDK, which the kit's ngspice
# .spiceinit would then load. It is overridden here.
export PDK_ROOT
export PDK             := ihp-sg13g2
export OMP_NUM_THREADS := 1

#=== Interpreters ==============================================================

# A pyenv shim is on PATH for every version but only runs for the selected
# ones, so each candidate is tried before the pyenv glob is used.
runs = $(shell command -v $(1) >/dev/null 2>&1 && $(1) -c pass >/dev/null 2>&1 && command -v $(1))

ifeq ($(origin PYTHON311),undefined)
PYTHON311 := $(firstword $(call runs,python3.11) $(wildcard $(PYENV_ROOT)/versions/3.11*/bin/python3.11))
endif
ifeq ($(origin PYTHON312),undefined)
PYTHON312 := $(firstword $(call runs,python3.12) $(wildcard $(PYENV_ROOT)/versions/3.12*/bin/python3.12))
endif

#=== Virtual environments ======================================================

VENVS  := hdl21 main kpex
STAMPS := $(VENVS:%=$(VENV)/%/.installed)

$(VENV)/hdl21/.installed: PYTHON = $(PYTHON311)
$(VENV)/main/.installed:  PYTHON = $(PYTHON311)
$(VENV)/kpex/.installed:  PYTHON = $(PYTHON312)

$(VENV)/%/.installed: requirements/%.txt
	@test -n "$(PYTHON)" || { echo "error: no Python interpreter found for the $* venv (set PYTHON311 or PYTHON312)" >&2; exit 1; }
	rm -rf $(VENV)/$*
	$(PYTHON) -m venv $(VENV)/$*
	$(VENV)/$*/bin/python -m pip install --quiet --disable-pip-version-check -r $<
	$(VENV)/$*/bin/python -m pip check --disable-pip-version-check
	touch $@

#=== Views =====================================================================

SPICE := $(CELLS:%=build/spice/%.spice)

build/spice/%.spice: cells/%/schematic.py $(VENV)/hdl21/.installed
	PYTHONPATH=. $(VENV)/hdl21/bin/python $< $@

spice: $(SPICE)

layout: $(VENV)/main/.installed
	for cell in $(CELLS); do \
	  $(VENV)/main/bin/python -m ignis_cml.build --cell $$cell --out build; \
	done

views: spice layout
	mkdir -p views/spice views/lef
	cp $(SPICE) views/spice/
	cp $(CELLS:%=build/lef/%.lef) views/lef/

#=== Tests and sign-off ========================================================

check: $(VENV)/main/.installed
	$(VENV)/main/bin/python -m pytest -q tests
	$(MAKE) --no-print-directory layerscan

layerscan: $(VENV)/main/.installed
	$(VENV)/main/bin/python -m ignis_cml.layerscan $(CELLS:%=build/gds/%.gds)

signoff:
	@command -v signoff >/dev/null || { echo "error: signoff is not on PATH" >&2; exit 1; }
	signoff run signoff/cml.toml

#=== Goals =====================================================================

# Each goal's prerequisites run in the order listed.
.NOTPARALLEL: all test

all: venvs spice layout signoff

test: venvs spice layout check signoff

venvs: $(STAMPS)

clean:
	rm -rf build

distclean: clean
	rm -rf $(VENV)

.PHONY: all test venvs spice layout views check layerscan signoff clean distclean
