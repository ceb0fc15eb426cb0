# cace.mk -- CACE datasheet targets of vga_core; included from the top Makefile (`include cace/cace.mk`), which
# defines PDK_ROOT/PDK (exported), TCLSH, VENV and the targets `kit` and `venv` (CACE pinned there, CACE_VER).
#   make cace-yaml        regenerate cace/vga_core.yaml from spec/ (commit the result)
#   make cace-consistency the yaml matches spec/, the templates are the benches (no simulation, ~1 s)
#   make cace-short       consistency + CACE at the typical corner with 7 VCTRL points; fails on a broken yaml,
#                         template or post-processing (for `make check`)
#   make datasheet        CACE at the typical corner -> docs/vga_core_datasheet.md (+ plots in docs/vga_core_datasheet/)
#   make datasheet-full   CACE over every kit corner x -40/27/125 C -> docs/vga_core_datasheet_full.md
# CACE_JOBS=N limits CACE's parallel simulations (default: all cores).
TCLSH ?= tclsh
VENV  ?= .venv
CACE_JOBS ?=
CACE_RUN := $(TCLSH) scripts/cace_run.tcl $(if $(CACE_JOBS),--jobs $(CACE_JOBS))

.PHONY: cace-yaml cace-consistency cace-short datasheet datasheet-full

cace-yaml: kit
	$(TCLSH) scripts/cace_gen.tcl

cace-consistency: kit
	$(TCLSH) scripts/cace_gen.tcl --check

cace-short: kit venv
	$(CACE_RUN) --set short

datasheet: kit venv
	$(CACE_RUN) --set typ --doc

datasheet-full: kit venv
	$(CACE_RUN) --set full --doc
