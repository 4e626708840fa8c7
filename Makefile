#-------------------------------------------------------------------------------
# Makefile            venvs, views, tests and sign-off
#-------------------------------------------------------------------------------

SHELL       := bash
.SHELLFLAGS := -euo pipefail -c
.DELETE_ON_ERROR:

CELLS ?= cml_buf_x1 cml_and2_x1 cml_dlat_x1 cml_bias_x1
VENV  := .venv

.DEFAULT_GOAL := all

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

extract:
	@command -v signoff >/dev/null || { echo "error: signoff is not on PATH" >&2; exit 1; }
	signoff extract signoff/cml.toml $(CELLS)

#=== Characterisation and models ===============================================

CORNERS := tt ss

characterise: $(VENV)/main/.installed
	$(VENV)/main/bin/python -m ignis_cml.characterise --cells $(CELLS) --corners $(CORNERS)

# Verilog is written from the committed Liberty, which the rebuilt check holds
# to the Liberty just characterised.
verilog: $(VENV)/main/.installed
	$(VENV)/main/bin/python -m ignis_cml.characterise.verilog views/lib/ignis_cml_tt.lib \
	  --out build/verilog

# signoff sim exits 1 when a row is missed (chain_first_stage at ss), so its
# status is not taken; the datasheet refuses a file without the bench's line.
datasheet: $(VENV)/main/.installed
	@for corner in $(CORNERS); do \
	  echo "datasheet: chain bench at $$corner"; \
	  signoff sim signoff/cml.toml chain --corner $$corner > build/lib/chain_$$corner.txt || true; \
	  echo "datasheet: divider bench at $$corner"; \
	  signoff sim signoff/cml.toml divider --corner $$corner > build/lib/divider_$$corner.txt || true; \
	done
	$(VENV)/main/bin/python -m ignis_cml.datasheet --corners $(CORNERS)

views: spice layout
	mkdir -p views/spice views/lef views/lib views/verilog
	cp $(SPICE) views/spice/
	cp $(CELLS:%=build/lef/%.lef) views/lef/
	cp $(CORNERS:%=build/lib/ignis_cml_%.lib) views/lib/
	$(MAKE) --no-print-directory verilog
	cp build/verilog/*.v views/verilog/

#=== Tests and sign-off ========================================================

check: $(VENV)/main/.installed
	$(VENV)/main/bin/python -m pytest -q tests
	$(MAKE) --no-print-directory layerscan

layerscan: $(VENV)/main/.installed
	$(VENV)/main/bin/python -m ignis_cml.layerscan $(CELLS:%=build/gds/%.gds)

signoff:
	@command -v signoff >/dev/null || { echo "error: signoff is not on PATH" >&2; exit 1; }
	signoff run signoff/cml.toml

#=== Second extraction =========================================================

KPEX_CELL  := cml_buf_x1
KPEX_PORTS := A A_N Z Z_N VBN VDD VSS
KPEX_RUN   := build/kpex/run/$(KPEX_CELL)__$(KPEX_CELL)

build/gds/%.gds:
	@echo "error: $@ is missing, run make layout first" >&2; exit 1

# The LVS step inside klayout-pex reports a mismatch, because the schematic
# view's devices are X instances, which its reader does not take as devices.
# The extraction works on the layout netlist alone, so the mismatch is accepted.
build/kpex/$(KPEX_CELL).spice: build/gds/$(KPEX_CELL).gds views/spice/$(KPEX_CELL).spice \
                               ignis_cml/kpex.py $(VENV)/kpex/.installed $(VENV)/main/.installed
	rm -rf build/kpex
	mkdir -p build/kpex
	$(VENV)/kpex/bin/kpex extract --log-level info --pdk ihp-sg13g2 --2.5D --mode RC \
	  --threads 1 --cache-lvs false --gds build/gds/$(KPEX_CELL).gds \
	  --schematic views/spice/$(KPEX_CELL).spice --cell $(KPEX_CELL) --out-dir build/kpex/run
	$(VENV)/main/bin/python -m ignis_cml.kpex $(KPEX_RUN)/$(KPEX_CELL)_k25d_pex_netlist.spice $@ \
	  --cell $(KPEX_CELL) --ports $(KPEX_PORTS)

kpex: build/kpex/$(KPEX_CELL).spice

#=== Goals =====================================================================

# Each stage is a make of its own, run in order and timed. The steps of a
# stage read what the earlier steps wrote, so none runs in parallel.
.NOTPARALLEL:

stage = start=$$SECONDS; $(MAKE) --no-print-directory $(2); \
        echo "stage $(1): $$((SECONDS - start)) s"

all:
	@$(call stage,venvs,venvs)
	@$(call stage,build,spice layout extract kpex verilog)
	@$(call stage,characterisation,characterise)
	@$(call stage,signoff,signoff)

test:
	@$(call stage,venvs,venvs)
	@$(call stage,build,spice layout extract kpex verilog)
	@$(call stage,characterisation,characterise)
	@$(call stage,tests,check)
	@$(call stage,signoff,signoff)

venvs: $(STAMPS)

clean:
	rm -rf build

distclean: clean
	rm -rf $(VENV)

.PHONY: all test venvs spice layout extract characterise verilog datasheet views check layerscan signoff \
        kpex clean distclean
