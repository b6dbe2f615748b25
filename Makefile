# =============================================================================
# Makefile   Okabias set-up, typical run and tests
# =============================================================================

VENV     := build/venv
BOOT_PYTHON ?= python3
PYTHON   := $(VENV)/bin/python3
CONFIG   := signoff/okabias.toml
BENCHES  := dc tempco psrr wakeup idd pd startup loop noise amp equilibria pulse pin model
export PATH := $(abspath $(VENV))/bin:$(PATH)

.PHONY: all typical test pytest tools setup blocks lock plots clean crossings mismatch200 \
        model-crossings model-trim

all: typical

# -----------------------------------------------------------------------------
# Tools and Python
# -----------------------------------------------------------------------------

tools:
	@command -v ngspice >/dev/null 2>&1 || { echo "error: ngspice is not on PATH; install ngspice 45 or newer" >&2; exit 1; }
	@test -n "$$PDK_ROOT" || { echo "error: PDK_ROOT is not set; point it at the folder that holds sky130A" >&2; exit 1; }
	@test -f "$$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" || { echo "error: no sky130A kit under PDK_ROOT=$$PDK_ROOT" >&2; exit 1; }
	@command -v signoff >/dev/null 2>&1 || { echo "error: signoff is not on PATH" >&2; exit 1; }
	@command -v magic >/dev/null 2>&1 || { echo "error: magic is not on PATH; the drawn core is built with Magic" >&2; exit 1; }

$(VENV)/done: requirements.txt
	$(BOOT_PYTHON) -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --upgrade pip
	$(PYTHON) -m pip install --quiet -r requirements.txt
	touch $@

setup: tools $(VENV)/done

# -----------------------------------------------------------------------------
# Main job: the macro at the typical corner
# -----------------------------------------------------------------------------

# Nominal devices only: the mismatch samples belong to the sign-off run.
typical: setup layout
	signoff sim $(CONFIG) $(BENCHES) --corner tt --samples 0 --out build/typical
	@cat build/typical/spec/table.md

# -----------------------------------------------------------------------------
# Tests: measurement code, then every configuration in signoff/
# -----------------------------------------------------------------------------

test: setup layout
	$(PYTHON) -m pytest -q tests
	@status=0; for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  echo "== signoff run $$config"; \
	  signoff run $$config || status=1; \
	done; \
	echo "== signoff/pending"; cat signoff/pending; exit $$status

pytest: setup
	$(PYTHON) -m pytest -q tests

# block testbenches and the plain-break comparison, typical corner
blocks: setup
	signoff sim $(CONFIG) startup_block sinks_block loop_plain loop --corner tt --out build/blocks

lock:
	signoff lock

# drawn core, GDS into build/layout
.PHONY: layout
layout: tools
	magic -dnull -noconsole -rcfile $$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/okabias_core.tcl

# Block benches once at the crossings of the specification's ranges, outside CI
CROSSINGS := ss_cold_rlow,ff_hot_low_rhigh,sf_27,fs_27,ff_cold_high,ss_hot_high
crossings: setup layout
	signoff sim signoff/crossings/okabias_crossings.toml core amp startup_block sinks_block dc wakeup \
	  --corner $(CROSSINGS) --samples 0 --out build/crossings
	@cat build/crossings/spec/table.md

# 200 mismatch samples of the dc and equilibria benches at both extremes, outside CI
mismatch200: setup layout
	signoff sim $(CONFIG) dc equilibria --corner ss_cold,ff_hot --samples 200 --out build/mismatch200
	@cat build/mismatch200/spec/table.md

# The model at every crossing (block benches, the macro's sweep and the model
# at 1 C steps), and the output and drift against an R1 trim code at tt
model-crossings: setup layout
	signoff sim signoff/crossings/okabias_crossings.toml model --corner tt,$(CROSSINGS) \
	  --samples 0 --out build/model_crossings
	$(PYTHON) -m model.records crossings build/model_crossings/spec/model

model-trim: setup layout
	signoff sim $(CONFIG) model --corner tt --samples 0 --out build/model_trim
	$(PYTHON) -m model.records trim build/model_trim/spec/model/tt

# curves and tables from the sign-off run in build/signoff/okabias
LABEL ?= extracted core, signoff run in build/signoff/okabias
plots: setup layout
	$(PYTHON) doc/plots.py --label "$(LABEL)"
	$(PYTHON) doc/tables.py --label "$(LABEL)"
	$${PYTHON_EXE:-python3} layout/plot_layout.py

clean:
	rm -rf build
