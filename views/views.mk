# views.mk -- hand-over views of vga_core (symbol, LEF, Verilog-A model); included from the top Makefile
# (`-include views/views.mk`) after layout/layout.mk, whose CORE_GDS / CORE_DIR / LAY_MAGIC / LAY_RC it uses.
#   make views        symbol from its generator (xschem/vga_core.sym rewritten only if the generator's differs),
#                     LEF written by Magic from the layout -> views/vga_core.lef (committed),
#                     model compiled by OpenVAF -> build/views/vga_core.osdi                     (~10 s after layout)
#   make views-fit    re-fit the model to the R+C extraction: scripts/va_fit.tcl -> views/vga_core_model.spice
#                     (committed) and build/views/fit_report.txt                                 (~5 min, 2 jobs)
#   make views-lef-build  Magic's LEF of the current layout into build/views/vga_core.lef only (views_lef test)
#   make views-check  views + pex, then the views tests (tests/t_80_views.tcl): LEF vs layout and symbol,
#                     model vs extraction on the ac_vctrl bench (25 VCTRL settings)              (~1.5 min)
# BENCH_JOBS (default 2 here) limits parallel ngspice runs.
VIEWS_DIR   := $(LAY_BUILD)/views
VIEWS_OSDI  := $(VIEWS_DIR)/vga_core.osdi
VIEWS_JOBS  ?= $(or $(BENCH_JOBS),2)

.PHONY: views views-symbol views-lef views-model views-fit views-check

views: views-symbol views-lef views-model

# The generator writes every schematic; only the core's symbol is compared and, if it differs, copied.
views-symbol: kit
	@rm -rf $(VIEWS_DIR)/gen && mkdir -p $(VIEWS_DIR)/gen
	@$(TCLSH) xschem/gen/all.tcl $(VIEWS_DIR)/gen > $(VIEWS_DIR)/gen.log 2>&1 || { cat $(VIEWS_DIR)/gen.log; false; }
	@if cmp -s $(VIEWS_DIR)/gen/vga_core.sym xschem/vga_core.sym; then \
	    echo "views: xschem/vga_core.sym is what its generator writes ($$(grep -c 'name=.* dir=' xschem/vga_core.sym) pins)"; \
	 else cp $(VIEWS_DIR)/gen/vga_core.sym xschem/vga_core.sym; echo "views: xschem/vga_core.sym REWRITTEN from xschem/gen/vga_core.tcl"; fi

# Magic's LEF of the current core layout into build/views/vga_core.lef (the old one removed first).
VIEWS_LEF_WRITE = mkdir -p $(VIEWS_DIR) && rm -f $(VIEWS_DIR)/vga_core.lef && \
	cd $(CORE_DIR) && TG_SYM=$(abspath xschem/vga_core.sym) TG_LEF=$(VIEWS_DIR)/vga_core.lef \
	    $(LAY_MAGIC) $(abspath views/lef.tcl) > $(VIEWS_DIR)/lef.log 2>&1; \
	grep -q "^LEF-DONE" $(VIEWS_DIR)/lef.log && ! grep -q "^LEF-ERROR" $(VIEWS_DIR)/lef.log && test -s $(VIEWS_DIR)/vga_core.lef || \
	    { grep "LEF-\|rror" $(VIEWS_DIR)/lef.log; echo "views: LEF FAILED"; false; }

views-lef: views/vga_core.lef
views/vga_core.lef: $(CORE_GDS) views/lef.tcl xschem/vga_core.sym
	@$(VIEWS_LEF_WRITE)
	@cp $(VIEWS_DIR)/vga_core.lef $@
	@echo "views: $@ ($$(grep -c '^  PIN ' $@) pins, $$(grep '^  SIZE' $@ | sed 's/ *;//;s/^ *//'))"

# build/views/vga_core.lef only, written anew at every call from the current layout (built first when its sources
# changed); the committed views/vga_core.lef is left alone: tests/t_80_views.tcl (views_lef) compares the two.
.PHONY: views-lef-build
views-lef-build: $(CORE_GDS) views/lef.tcl xschem/vga_core.sym
	@$(VIEWS_LEF_WRITE)
	@echo "views-lef-build: $(VIEWS_DIR)/vga_core.lef from $(CORE_GDS) ($$(grep '^  SIZE' $(VIEWS_DIR)/vga_core.lef | sed 's/ *;//;s/^ *//'))"

views-model: $(VIEWS_OSDI)
$(VIEWS_OSDI): views/vga_core.va
	@mkdir -p $(VIEWS_DIR)
	openvaf views/vga_core.va -o $@ > $(VIEWS_DIR)/openvaf.log 2>&1 || { cat $(VIEWS_DIR)/openvaf.log; false; }
	@echo "views: $@"

views-fit: kit pex views-model
	BENCH_JOBS=$(VIEWS_JOBS) $(TCLSH) scripts/va_fit.tcl

views-check: kit views pex
	BENCH_JOBS=$(VIEWS_JOBS) $(TCLSH) tests/run.tcl 'views_*'
