# thistle-gain: wideband linear-in-dB VGA core on IHP SG13G2.
#   make        the main job: hand analysis, characterise the core at the typical corner, write the datasheet
#   make check  every test (short bench forms, CI corners, Monte Carlo, layout sign-off, planted faults)
# Everything generated goes to build/ (git-ignored). Tools: ngspice, xschem, magic, netgen, klayout, openvaf, tclsh.

SHELL      := /bin/bash
PDK_ROOT   ?= /opt/pdk
PDK        := ihp-sg13g2
export PDK_ROOT PDK
BUILD      := build
TCLSH      := tclsh
PYTHON     ?= python3
VENV       := .venv
CACE_VER   := 2.13.0

.PHONY: all analysis hcs-check schematics check kit venv clean

all: kit analysis hcs-check

# Fail early, in one line, when the kit is not where PDK_ROOT says.
kit:
	@test -n "$(PDK_ROOT)" || { echo "error: PDK_ROOT is not set" >&2; exit 2; }
	@test -d "$(PDK_ROOT)/$(PDK)" || { echo "error: kit not found: $(PDK_ROOT)/$(PDK) does not exist (set PDK_ROOT)" >&2; exit 2; }

analysis: kit
	$(TCLSH) analysis/hand.tcl

hcs-check: kit
	$(TCLSH) scripts/hcs_check.tcl

schematics: kit
	$(TCLSH) xschem/gen/all.tcl

check: kit
	$(TCLSH) tests/run.tcl

# PyPI packages live in a git-ignored venv, made on first use.
venv: $(VENV)/.done
$(VENV)/.done:
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet "cace==$(CACE_VER)"
	touch $@

clean:
	rm -rf $(BUILD)
