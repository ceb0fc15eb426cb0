# cace.mk -- CACE datasheet targets of vga_core; included from the top Makefile (`include cace/cace.mk`, after
# layout/layout.mk), which defines PDK_ROOT/PDK (exported), TCLSH, VENV and the targets `kit` and `venv` (CACE
# pinned there, CACE_VER); layout/layout.mk defines CORE_DIR, CORE_GDS, LAY_SRC, LAY_OUT and the target `pex`.
#   make cace-yaml        regenerate cace/vga_core.yaml from spec/ (commit the result)
#   make cace-consistency the yaml matches spec/, the templates are the benches (no simulation, < 1 s)
#   make cace-short       consistency + CACE at the typical corner with 7 VCTRL points and 3 MC samples on the
#                         schematic, and CACE's layout parameters (area, DRC, LVS); fails on a broken yaml,
#                         template or post-processing (run by `make check`, tests/t_60_cace.tcl)
#   make datasheet        CACE at the typical corner on the schematic and on the R+C extraction, and the layout
#                         parameters -> docs/vga_core_datasheet.md (+ plots in docs/vga_core_datasheet/); part of `make`
#   make datasheet-full   CACE over every kit corner x -40/27/125 C (schematic) and the layout parameters
#                         -> docs/vga_core_datasheet_full.md
# Every run target first builds what CACE reads from the layout flow: the GDS (make layout), the LVS reference
# netlist (as `make lvs` does) and the R+C extraction (`make pex`, only when the GDS is newer than it).
# CACE_JOBS=N limits the parallel simulations (default: all cores).
TCLSH ?= tclsh
VENV  ?= .venv
CACE_JOBS ?=
CACE_RUN := $(TCLSH) scripts/cace_run.tcl $(if $(CACE_JOBS),--jobs $(CACE_JOBS))
CACE_PEX := $(CORE_DIR)/vga_core_pex_rc.spice
CACE_LAYOUT := $(CORE_GDS) $(CORE_DIR)/vga_core_ref.spice $(CACE_PEX)

.PHONY: cace-yaml cace-consistency cace-short datasheet datasheet-full

# the main job (`make`, target `all` of the top Makefile) also writes the typical-corner datasheet
all: datasheet

cace-yaml: kit
	$(TCLSH) scripts/cace_gen.tcl

cace-consistency: kit
	$(TCLSH) scripts/cace_gen.tcl --check

$(CACE_PEX): $(CORE_GDS) $(LAY_OUT)/ref/vga_core_xs.spice $(LAY_SRC)/extract.tcl $(LAY_SRC)/pex_wrap.tcl
	$(MAKE) --no-print-directory pex

cace-short: kit venv $(CACE_LAYOUT)
	$(CACE_RUN) --set short

datasheet: kit venv $(CACE_LAYOUT)
	$(CACE_RUN) --set typ --doc

datasheet-full: kit venv $(CACE_LAYOUT)
	$(CACE_RUN) --set full --doc
