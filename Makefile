# =============================================================================
# Makefile   Okabias set-up, typical run and tests
# =============================================================================

VENV     := build/venv
BOOT_PYTHON ?= python3
PYTHON   := $(VENV)/bin/python3
CONFIG   := signoff/okabias.toml
BENCHES  := dc tempco psrr wakeup idd pd startup loop noise amp
export PATH := $(abspath $(VENV))/bin:$(PATH)

.PHONY: all typical test pytest tools setup blocks lock plots clean

all: typical

# -----------------------------------------------------------------------------
# Tools and Python
# -----------------------------------------------------------------------------

tools:
	@command -v ngspice >/dev/null 2>&1 || { echo "error: ngspice is not on PATH; install ngspice 45 or newer" >&2; exit 1; }
	@test -n "$$PDK_ROOT" || { echo "error: PDK_ROOT is not set; point it at the folder that holds sky130A" >&2; exit 1; }
	@test -f "$$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" || { echo "error: no sky130A kit under PDK_ROOT=$$PDK_ROOT" >&2; exit 1; }
	@command -v signoff >/dev/null 2>&1 || { echo "error: signoff is not on PATH" >&2; exit 1; }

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
typical: setup
	signoff sim $(CONFIG) $(BENCHES) --corner tt --samples 0 --out build/typical
	@cat build/typical/spec/table.md

# -----------------------------------------------------------------------------
# Tests: measurement code, then every configuration in signoff/
# -----------------------------------------------------------------------------

test: setup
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

plots: setup
	$(PYTHON) doc/plots.py

clean:
	rm -rf build
