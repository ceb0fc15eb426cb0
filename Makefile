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

.PHONY: all analysis hcs-check schematics check kit venv clean spec-typ report plots corners mc-long

all: kit analysis hcs-check spec-typ datasheet

# Fail early, in one line, when the kit is not where PDK_ROOT says.
kit:
	@test -n "$(PDK_ROOT)" || { echo "error: PDK_ROOT is not set" >&2; exit 2; }
	@mkdir -p "$(HOME)/.xschem" || { echo "error: cannot create $(HOME)/.xschem (xschem needs it)" >&2; exit 2; }
	@test -d "$(PDK_ROOT)/$(PDK)" || { echo "error: kit not found: $(PDK_ROOT)/$(PDK) does not exist (set PDK_ROOT)" >&2; exit 2; }

analysis: kit
	$(TCLSH) analysis/hand.tcl

hcs-check: kit
	$(TCLSH) scripts/hcs_check.tcl

schematics: kit
	$(TCLSH) xschem/gen/all.tcl

# Benches against spec/ (scripts/spec_check.tcl). spec-typ: the typical corner (the main job); report: the CI
# corners with the 30-sample Monte Carlo, written to docs/spec-report.md; corners: the 405-combination cross
# product (hbt x mos x res x cap x -40/27/125 C); mc-long: the long Monte Carlo (spec/: mc_samples_long).
# spec-typ measures every row at the typical corner (the offset Monte Carlo and the layout's area included) and
# exits non-zero when a row fails or has no number.
spec-typ: kit layout
	$(TCLSH) scripts/spec_check.tcl --corners typ --mc ci --mc-npts 0 --area $(BUILD)/layout/core/magic.log

report: kit
	$(TCLSH) scripts/spec_check.tcl --corners ci --mc ci --mc-wake ci --area $(BUILD)/layout/core/magic.log --report
	$(MAKE) --no-print-directory plots

# docs/gain_vs_vctrl.png and docs/gain_vs_freq.png from the last `make report` run (matplotlib from the venv)
plots: venv analysis
	$(VENV)/bin/python scripts/plots.py $(CURDIR) sch $$($(TCLSH) scripts/spec_get.tcl cond lin_span) \
	    $$($(TCLSH) scripts/spec_get.tcl typical) $$($(TCLSH) scripts/spec_get.tcl cond f_mid)

corners: kit
	$(TCLSH) scripts/spec_check.tcl --corners all --partial

mc-long: kit
	$(TCLSH) scripts/spec_check.tcl --corners none --mc long --mc-wake long --partial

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

# Sign-off steps and hand-over, one fragment each (targets listed in README.md).
include layout/layout.mk
include cace/cace.mk
-include scripts/faults.mk
-include views/views.mk
