# layout/layout.mk -- layout flow rules for thistle-gain, included by the top
# Makefile (`include layout/layout.mk`).  All output goes under $(BUILD).
#
# Targets (see layout/README.md):
#   layout-tech      patched Magic tech copy in $(BUILD)/tech
#   layout-hbt       unit npn13G2 GDS from the SG13_dev PCell
#   layout-test      test_diffpair layout (Magic), Magic DRC must be 0
#   drc-test         KLayout DRC (--no_density) = 0 errors on test_diffpair,
#                    and the planted DRC fault (tightpitch) must be caught
#   lvs-test         KLayout LVS (deep) + netgen LVS must match; planted LVS
#                    faults (opened enable gate, mis-sized rppd) must fail
#   pex-test         Magic C-only and flattened R+C extraction, ngspice on
#                    schematic / C / R+C netlists, results compared
#   ringcheck-test   ring/shield check passes on test_diffpair and fails on the
#                    noring / brokenring / noshield / floatshield variants
#   lef-test         Magic LEF of test_diffpair
#   lib-test         DRC (Magic + KLayout) of the other lib.tcl devices
#                    (hv pmos with guard, nmos nf=1/3, rppd, cmim)
#   techcheck-test   the three tech fixes: npn13G2/L/V and rppd extraction and
#                    EXTBlock output (fails on the stock kit tech)
#   layout-all       all of the above
#   layout-clean     remove $(BUILD)/tech $(BUILD)/hbt $(BUILD)/layout

BUILD    ?= build
PDK_ROOT ?= /opt/pdk
PDK      ?= ihp-sg13g2

LAYOUT_DIR := $(patsubst %/,%,$(dir $(lastword $(MAKEFILE_LIST))))
LAY_SRC    := $(abspath $(LAYOUT_DIR))
LAY_BUILD  := $(abspath $(BUILD))

MAGIC      ?= magic
KLAYOUT    ?= klayout
NETGEN     ?= netgen
NGSPICE    ?= ngspice
TCLSH      ?= tclsh
# PYTHON_EXE (from the environment): the Python with KLayout's module that runs the kit's run_drc.py/run_lvs.py

KIT        := $(PDK_ROOT)/$(PDK)/libs.tech
LAY_ENV    := PDK_ROOT=$(PDK_ROOT) PDK=$(PDK)
LAY_RC     := $(LAY_BUILD)/tech/ihp-sg13g2.magicrc
# Magic through magic_run.tcl: no address randomisation, fixed environment, relative paths, so that two
# clean builds give byte-identical .ext files and netlists (Magic orders them by heap address; magic_run.tcl)
LAY_MAGIC  := $(LAY_ENV) $(TCLSH) $(LAY_SRC)/magic_run.tcl $(MAGIC) $(LAY_RC)
# The HBT GDS is copied into each layout's folder and named relatively: Magic keeps the path as the read-only
# cell's GDS_FILE property in hbt_n1.mag, which then reads the same in every checkout and stays valid after the run.
LAY_DRC    := $(LAY_ENV) $(PYTHON_EXE) $(KIT)/klayout/tech/drc/run_drc.py
LAY_LVS    := $(LAY_ENV) $(PYTHON_EXE) $(KIT)/klayout/tech/lvs/run_lvs.py
LAY_HBT    := $(LAY_BUILD)/hbt/hbt_n1.gds
LAY_OUT    := $(LAY_BUILD)/layout
LAY_CELL   := test_diffpair
LAY_SCH    := $(LAY_SRC)/test_diffpair_lvs.spice
LAY_LIBSRC := $(LAY_SRC)/lib.tcl $(LAY_SRC)/test_diffpair.tcl

# Sign-off verdicts: layout/signoff.tcl is the one judge of every DRC, LVS and area result below.  A runner's
# output goes to <name>.log and its exit status to <name>.exit (never `|| true`); the judge reads both with the
# reports and fails, in one line, on markers, on a mismatch and on any run that did not finish.
LAY_SIGNOFF  := $(TCLSH) $(LAY_SRC)/signoff.tcl
# KLayout DRC: every rule except density/fill (a finished tile only), with the optional antenna deck.  The same
# options go to the runner and to the judge (which derives from them the decks that must have run).
LAY_DRC_OPTS := --no_density --antenna
# $(1) GDS, $(2) top cell; run in the cell's folder: run folder drc/, drc.log, drc.exit
LAY_DRC_RUN  = { rm -rf drc drc.log drc.exit; $(LAY_DRC) --path=$(1) --topcell=$(2) $(LAY_DRC_OPTS) --run_dir=drc \
	> drc.log 2>&1; echo $$? > drc.exit; }
# $(1) folder, $(2) label [, $(3) "--expect markers" for a planted fault]
LAY_DRC_JUDGE = $(LAY_SIGNOFF) drc $(2) $(1)/drc $(1)/drc.log $(1)/drc.exit $(3) -- $(LAY_DRC_OPTS)
# $(1) GDS, $(2) netlist, $(3) top cell, $(4) run folder (log $(4).log, status $(4).exit)
LAY_LVS_RUN  = { rm -rf $(4) $(4).log $(4).exit; $(LAY_LVS) --layout=$(1) --netlist=$(2) --topcell=$(3) \
	--run_mode=deep --run_dir=$(4) > $(4).log 2>&1; echo $$? > $(4).exit; }

.PHONY: layout-tech layout-hbt layout-test drc-test lvs-test pex-test \
        ringcheck-test lef-test lib-test techcheck-test layout-all layout-clean klayout-python

# The KLayout runners need $(PYTHON_EXE) with the klayout module: one line if it is unset or lacks it.
klayout-python:
	@test -n "$(PYTHON_EXE)" && test "$$("$(PYTHON_EXE)" -c "import klayout.db; print('klayout', 'db')" 2>/dev/null)" = "klayout db" || \
	    { echo "layout.mk: PYTHON_EXE='$(PYTHON_EXE)' is unset or has no klayout module (set it to the Python with KLayout's module)"; false; }

layout-all: layout-test drc-test lvs-test pex-test ringcheck-test lef-test lib-test techcheck-test

# The login shell here exports another kit's name in PDK: the top Makefile must
# set PDK (and PDK_ROOT) itself.  Every rule below starts from the tech rule, which refuses
# any other kit.
# ------------------------------------------------------------------ tech
$(LAY_RC): $(LAY_SRC)/tech/patch_tech.tcl $(LAY_SRC)/tech/magicrc
	@test "$(PDK)" = ihp-sg13g2 || { echo "layout.mk: PDK=$(PDK); this flow needs PDK=ihp-sg13g2 (set it in the Makefile)"; false; }
	rm -rf $(LAY_BUILD)/tech
	$(TCLSH) $(LAY_SRC)/tech/patch_tech.tcl $(KIT)/magic $(LAY_BUILD)/tech
	@# patch_tech stamps the magicrc in whole seconds: built in the second of a fresh checkout it was older than
	@# its sources (sub-second times) and the next make rebuilt the tech and every layout (pex outputs gone)
	touch $@
layout-tech: $(LAY_RC)

# ------------------------------------------------------------------ HBT
$(LAY_HBT): $(LAY_SRC)/hbt_pcell.py
	$(LAY_ENV) KLAYOUT_PATH=$(KIT)/klayout $(KLAYOUT) -zz -r $(LAY_SRC)/hbt_pcell.py \
	    -rd nx=1 -rd le=0.9u -rd we=0.07u -rd cell=hbt_n1 -rd out=$@
layout-hbt: $(LAY_HBT)

# ------------------------------------------------------------------ layouts
# $(LAY_OUT)/<variant>/test_diffpair.gds ; variant "base" is the real cell
LAY_VARIANTS := base noring brokenring noshield floatshield openen tightpitch
define LAY_VARIANT_RULE
$(LAY_OUT)/$(1)/$(LAY_CELL).gds: $(LAY_RC) $(LAY_HBT) $(LAY_LIBSRC)
	rm -rf $(LAY_OUT)/$(1) && mkdir -p $(LAY_OUT)/$(1) && cp $(LAY_HBT) $(LAY_OUT)/$(1)/
	cd $(LAY_OUT)/$(1) && TG_HBT_GDS=$(notdir $(LAY_HBT)) TG_VARIANT=$(if $(filter base,$(1)),,$(1)) \
	    $(LAY_MAGIC) $(LAY_SRC)/test_diffpair.tcl > magic.log 2>&1 || (cat magic.log; false)
	@grep -q "^TEST_DIFFPAIR .* magic_drc=0$$$$" $(LAY_OUT)/$(1)/magic.log || \
	    { grep "MAGIC-DRC\|TEST_DIFFPAIR\|rror" $(LAY_OUT)/$(1)/magic.log; echo "layout $(1): Magic DRC not clean"; false; }
	@grep "^TEST_DIFFPAIR" $(LAY_OUT)/$(1)/magic.log
endef
$(foreach v,$(LAY_VARIANTS),$(eval $(call LAY_VARIANT_RULE,$(v))))

layout-test: $(LAY_OUT)/base/$(LAY_CELL).gds

# ------------------------------------------------------------------ DRC
# KLayout DRC ($(LAY_DRC_OPTS)), judged by signoff.tcl: a finished run with 0
# markers in the result database (the log's summary line does not cover every
# table); the planted fault must give a finished run with markers.
# $(1) variant, $(2) "clean" or "fail"
define LAY_KDRC
	cd $(LAY_OUT)/$(1) && $(call LAY_DRC_RUN,$(LAY_CELL).gds,$(LAY_CELL))
	@$(call LAY_DRC_JUDGE,$(LAY_OUT)/$(1),$(1),$(if $(filter fail,$(2)),--expect markers))
endef

drc-test: klayout-python $(LAY_OUT)/base/$(LAY_CELL).gds $(LAY_OUT)/tightpitch/$(LAY_CELL).gds
	$(call LAY_KDRC,base,clean)
	$(call LAY_KDRC,tightpitch,fail)
	@echo "drc-test: PASS (test_diffpair clean, planted fault caught)"

# ------------------------------------------------------------------ LVS
# KLayout LVS (deep), judged by signoff.tcl: pass = the deck's explicit
# "Netlists match" from a finished run; a planted fault must give an explicit
# "Netlists don't match".  $(1) variant, $(2) tag, $(3) schematic, $(4) match|mismatch
define LAY_KLVS
	cd $(LAY_OUT)/$(1) && $(call LAY_LVS_RUN,$(LAY_CELL).gds,$(3),$(LAY_CELL),lvs_$(2))
	@$(LAY_SIGNOFF) lvs $(1)/$(2) $(LAY_OUT)/$(1)/lvs_$(2).log $(LAY_OUT)/$(1)/lvs_$(2).exit $(if $(filter mismatch,$(4)),--expect mismatch)
endef

$(LAY_OUT)/base/$(LAY_CELL)_lvs.spice: $(LAY_OUT)/base/$(LAY_CELL).gds $(LAY_SRC)/extract.tcl
	cd $(LAY_OUT)/base && TG_CELL=$(LAY_CELL) TG_MODE=lvs $(LAY_MAGIC) $(LAY_SRC)/extract.tcl > ext_lvs.log 2>&1
	@grep -q "EXTRACT_DONE" $(LAY_OUT)/base/ext_lvs.log

$(LAY_OUT)/sch/$(LAY_CELL).spice: $(LAY_SCH) $(LAY_SRC)/cdl2spice.tcl
	mkdir -p $(dir $@)
	$(TCLSH) $(LAY_SRC)/cdl2spice.tcl $< $@
$(LAY_OUT)/sch/$(LAY_CELL)_sim.spice: $(LAY_SCH) $(LAY_SRC)/cdl2spice.tcl
	mkdir -p $(dir $@)
	$(TCLSH) $(LAY_SRC)/cdl2spice.tcl -sim $< $@

# planted schematic fault: RN drawn 5 um, schematic says 4 um
$(LAY_OUT)/sch/$(LAY_CELL)_missized.spice: $(LAY_SCH)
	mkdir -p $(dir $@)
	sed 's/^\(RN .*\) l=5e-6/\1 l=4e-6/' $< > $@
	@! cmp -s $< $@ || { echo "mis-sizing edit did not apply"; false; }
$(LAY_OUT)/sch/$(LAY_CELL)_missized_x.spice: $(LAY_OUT)/sch/$(LAY_CELL)_missized.spice $(LAY_SRC)/cdl2spice.tcl
	$(TCLSH) $(LAY_SRC)/cdl2spice.tcl $< $@

# netgen, judged by signoff.tcl: a finished run, topology match AND no property
# errors.  $(1) tag, $(2) schematic, $(3) match|mismatch
define LAY_NETGEN
	cd $(LAY_OUT)/base && { rm -f netgen_$(1).out netgen_$(1).log netgen_$(1).exit; \
	  $(LAY_ENV) $(NETGEN) -batch lvs "$(LAY_CELL)_lvs.spice $(LAY_CELL)" "$(2) $(LAY_CELL)" \
	    $(KIT)/netgen/ihp-sg13g2_setup.tcl netgen_$(1).out > netgen_$(1).log 2>&1; echo $$? > netgen_$(1).exit; }
	@$(LAY_SIGNOFF) netgen base/$(1) $(LAY_OUT)/base/netgen_$(1).out $(LAY_OUT)/base/netgen_$(1).log \
	    $(LAY_OUT)/base/netgen_$(1).exit $(if $(filter mismatch,$(3)),--expect mismatch)
endef

lvs-test: klayout-python $(LAY_OUT)/base/$(LAY_CELL).gds $(LAY_OUT)/openen/$(LAY_CELL).gds \
          $(LAY_OUT)/base/$(LAY_CELL)_lvs.spice $(LAY_OUT)/sch/$(LAY_CELL).spice \
          $(LAY_OUT)/sch/$(LAY_CELL)_missized.spice $(LAY_OUT)/sch/$(LAY_CELL)_missized_x.spice
	$(call LAY_KLVS,base,ok,$(LAY_SCH),match)
	$(call LAY_KLVS,openen,ok,$(LAY_SCH),mismatch)
	$(call LAY_KLVS,base,missized,$(LAY_OUT)/sch/$(LAY_CELL)_missized.spice,mismatch)
	$(call LAY_NETGEN,ok,$(LAY_OUT)/sch/$(LAY_CELL).spice,match)
	$(call LAY_NETGEN,missized,$(LAY_OUT)/sch/$(LAY_CELL)_missized_x.spice,mismatch)
	@echo "lvs-test: PASS"

# ------------------------------------------------------------------ PEX + sim
$(LAY_OUT)/base/$(LAY_CELL)_c.spice: $(LAY_OUT)/base/$(LAY_CELL).gds $(LAY_SRC)/extract.tcl
	cd $(LAY_OUT)/base && TG_CELL=$(LAY_CELL) TG_MODE=c $(LAY_MAGIC) $(LAY_SRC)/extract.tcl > ext_c.log 2>&1
	$(TCLSH) $(LAY_SRC)/check_extlog.tcl $(LAY_OUT)/base/ext_c.log $(LAY_OUT)/base/$(LAY_CELL).ext

$(LAY_OUT)/base/$(LAY_CELL)_rc.spice: $(LAY_OUT)/base/$(LAY_CELL).gds $(LAY_SRC)/extract.tcl
	cd $(LAY_OUT)/base && TG_CELL=$(LAY_CELL) TG_MODE=rc TG_PEX_PORTS="TAIL" \
	    $(LAY_MAGIC) $(LAY_SRC)/extract.tcl > ext_rc.log 2>&1
	$(TCLSH) $(LAY_SRC)/check_extlog.tcl $(LAY_OUT)/base/ext_rc.log $(LAY_OUT)/base/$(LAY_CELL)_flat.ext

# $(1) tag, $(2) netlist, $(3) subckt
define LAY_SIM
	cd $(LAY_OUT)/sim && $(TCLSH) $(LAY_SRC)/sim_bench.tcl $(2) $(3) $(1).cir $(1) && \
	    $(LAY_ENV) $(NGSPICE) -b $(1).cir > $(1).log 2>&1
	@grep "^SIMRESULT $(1) " $(LAY_OUT)/sim/$(1).log || { tail -20 $(LAY_OUT)/sim/$(1).log; false; }
endef

pex-test: $(LAY_OUT)/base/$(LAY_CELL)_c.spice $(LAY_OUT)/base/$(LAY_CELL)_rc.spice $(LAY_OUT)/sch/$(LAY_CELL)_sim.spice
	rm -rf $(LAY_OUT)/sim && mkdir -p $(LAY_OUT)/sim
	cp $(KIT)/ngspice/.spiceinit $(LAY_OUT)/sim/
	$(call LAY_SIM,sch,$(LAY_OUT)/sch/$(LAY_CELL)_sim.spice,$(LAY_CELL))
	$(call LAY_SIM,c,$(LAY_OUT)/base/$(LAY_CELL)_c.spice,$(LAY_CELL))
	$(call LAY_SIM,rc,$(LAY_OUT)/base/$(LAY_CELL)_rc.spice,$(LAY_CELL)_flat)
	cat $(LAY_OUT)/sim/sch.log $(LAY_OUT)/sim/c.log $(LAY_OUT)/sim/rc.log | grep "^SIMRESULT" | \
	    $(TCLSH) $(LAY_SRC)/check_sim.tcl
	@echo "pex-test: PASS"

# ------------------------------------------------------------------ ring/shield
# $(1) variant, $(2) pass|fail
define LAY_RING
	cd $(LAY_OUT)/$(1) && TG_CELL=$(LAY_CELL) TG_RING_NET=VSS TG_CONTROL_NETS=EN \
	    $(LAY_MAGIC) $(LAY_SRC)/check_ring_shield.tcl > ringcheck.log 2>&1; \
	  st=$$?; grep "^RINGCHECK" $(LAY_OUT)/$(1)/ringcheck.log | sed 's/^/[$(1)] /'; \
	  if [ "$(2)" = pass ]; then test $$st -eq 0; \
	  else test $$st -eq 1 || { echo "planted fault $(1) NOT caught by the ring/shield check"; false; }; fi
endef

ringcheck-test: $(foreach v,base noring brokenring noshield floatshield,$(LAY_OUT)/$(v)/$(LAY_CELL).gds)
	$(call LAY_RING,base,pass)
	$(call LAY_RING,noring,fail)
	$(call LAY_RING,brokenring,fail)
	$(call LAY_RING,noshield,fail)
	$(call LAY_RING,floatshield,fail)
	@echo "ringcheck-test: PASS (clean cell passes, 4 planted faults caught)"

# ------------------------------------------------------------------ LEF
$(LAY_OUT)/base/$(LAY_CELL).lef: $(LAY_OUT)/base/$(LAY_CELL).gds $(LAY_SRC)/extract.tcl
	cd $(LAY_OUT)/base && TG_CELL=$(LAY_CELL) TG_MODE=lef $(LAY_MAGIC) $(LAY_SRC)/extract.tcl > ext_lef.log 2>&1
	@grep -q "EXTRACT_DONE" $(LAY_OUT)/base/ext_lef.log
lef-test: $(LAY_OUT)/base/$(LAY_CELL).lef
	@for p in INP INN OUTP OUTN VCC VSS EN VBIAS; do grep -q "PIN $$p$$" $< || { echo "LEF: pin $$p missing"; exit 1; }; done
	@grep -E "^  (SIZE|ORIGIN)" $<
	@echo "lef-test: PASS (8 pins)"

# ------------------------------------------------------------------ lib smoke test
$(LAY_OUT)/libzoo/libzoo.gds: $(LAY_RC) $(LAY_SRC)/lib.tcl $(LAY_SRC)/test_libzoo.tcl
	rm -rf $(LAY_OUT)/libzoo && mkdir -p $(LAY_OUT)/libzoo
	cd $(LAY_OUT)/libzoo && $(LAY_MAGIC) $(LAY_SRC)/test_libzoo.tcl > magic.log 2>&1 || (cat magic.log; false)
	@grep "^TEST_LIBZOO" $(LAY_OUT)/libzoo/magic.log
	@grep -q "^TEST_LIBZOO magic_drc=0$$" $(LAY_OUT)/libzoo/magic.log
lib-test: klayout-python $(LAY_OUT)/libzoo/libzoo.gds
	cd $(LAY_OUT)/libzoo && $(call LAY_DRC_RUN,libzoo.gds,libzoo)
	@$(call LAY_DRC_JUDGE,$(LAY_OUT)/libzoo,libzoo)
	@echo "lib-test: PASS"

# ------------------------------------------------------------------ tech fixes
techcheck-test: $(LAY_RC)
	rm -rf $(LAY_OUT)/techcheck && mkdir -p $(LAY_OUT)/techcheck
	for d in npn13G2:hbt_n1:0.9u:0.07u npn13G2L:hbt_l:1u:0.07u npn13G2V:hbt_v:1u:0.12u; do \
	  set -- $$(echo $$d | tr : ' '); dev=$$1; cell=$$2; le=$$3; we=$$4; \
	  $(LAY_ENV) KLAYOUT_PATH=$(KIT)/klayout $(KLAYOUT) -zz -r $(LAY_SRC)/hbt_pcell.py \
	    -rd dev=$$dev -rd le=$$le -rd we=$$we -rd cell=$$cell -rd out=$(LAY_OUT)/techcheck/$$cell.gds || exit 1; \
	done
	cd $(LAY_OUT)/techcheck && $(LAY_MAGIC) $(LAY_SRC)/tech/check_tech.tcl > patched.log 2>&1; \
	  st=$$?; grep "^TECHCHECK" patched.log; test $$st -eq 0
	cd $(LAY_OUT)/techcheck && THISTLE_STOCK_TECH=1 $(LAY_MAGIC) $(LAY_SRC)/tech/check_tech.tcl > stock.log 2>&1; \
	  st=$$?; grep "^TECHCHECK" stock.log | sed 's/^/[stock kit tech] /'; \
	  test $$st -eq 1 || { echo "techcheck passes on the STOCK tech: the check cannot fail"; false; }
	@echo "techcheck-test: PASS (patched tech correct, stock tech defects detected)"

layout-clean:
	rm -rf $(LAY_BUILD)/tech $(LAY_BUILD)/hbt $(LAY_OUT)

# ================================================================== gain core
# Blocks of vga_core (xschem/gen/<block>.tcl), each drawn by layout/<block>.tcl
# through run_block.tcl.  Per block:
#   layout-<b>  GDS + Magic DRC = 0      $(LAY_OUT)/<b>/<b>.gds
#   drc-<b>     KLayout DRC (no density, with antenna) = 0 markers
#   lvs-<b>     KLayout LVS deep vs xschem's LVS netlist (fixed by xs2lvs.tcl)
#   ring-<b>    guard ring / control-line shield check
# Wall times go to $(LAY_OUT)/<b>/times.txt and are printed.
CORE_BLOCKS  := hcs tas tis bias lin osloop
LAY_SIZES    := $(abspath design/sizes.tcl)
LAY_XS       := $(abspath xschem)
LAY_BLKSRC   := $(LAY_SRC)/lib.tcl $(LAY_SRC)/route.tcl $(LAY_SRC)/blk.tcl $(LAY_SRC)/auto.tcl \
                $(LAY_SRC)/run_block.tcl $(LAY_SRC)/vga_core.tcl $(LAY_SIZES) $(LAY_SRC)/magic_run.tcl
# control nets of each block (shielded, checked by ring-<b>)
LAY_CTRL_hcs    := v1 v2
LAY_CTRL_tas    :=
LAY_CTRL_tis    :=
LAY_CTRL_bias   := en
LAY_CTRL_lin    := vctrl v1 v2
LAY_CTRL_osloop :=
# where the block pins leave: the side facing the core's channel, from the
# floorplan in vga_core.tcl (core::pinside)

# $(1): label, $(2): command.  Runs the command and appends "label seconds"
LAY_TIMED = t0=$$(date +%s.%N); $(2); st=$$?; t1=$$(date +%s.%N); \
	printf "%-22s %6.1f s\n" "$(1)" $$(echo "$$t1 - $$t0" | bc) | tee -a $(LAY_OUT)/times.txt; test $$st -eq 0

# xschem LVS netlist of a block (or of vga_core): raw, as xschem writes it
$(LAY_OUT)/ref/%_xs.spice: $(LAY_XS)/%.sch $(wildcard $(LAY_XS)/*.sch $(LAY_XS)/*.sym) $(LAY_SIZES)
	mkdir -p $(LAY_OUT)/ref/xs_$*
	cd $(LAY_XS) && $(LAY_ENV) xschem -n -s -q -x --rcfile xschemrc \
	    --tcl "set top_is_subckt 1; set lvs_netlist 1" -o $(LAY_OUT)/ref/xs_$* $*.sch > $(LAY_OUT)/ref/xs_$*.log 2>&1
	cp $(LAY_OUT)/ref/xs_$*/$*.spice $@

define LAY_BLOCK_RULES
$(LAY_OUT)/$(1)/$(1).gds: $(LAY_RC) $(LAY_HBT) $(LAY_BLKSRC) $(LAY_SRC)/$(1).tcl $(abspath xschem/gen/$(1).tcl)
	rm -rf $(LAY_OUT)/$(1) && mkdir -p $(LAY_OUT)/$(1) && cp $(LAY_HBT) $(LAY_OUT)/$(1)/
	@cd $(LAY_OUT)/$(1) && $$(call LAY_TIMED,layout-$(1),TG_BLOCK=$(1) TG_HBT_GDS=$(notdir $(LAY_HBT)) \
	    $(LAY_MAGIC) $(LAY_SRC)/run_block.tcl > magic.log 2>&1)
	@grep -q "^BLOCK-DONE $(1) magic_drc=0$$$$" $(LAY_OUT)/$(1)/magic.log || \
	    { grep "BLOCK\|MAGIC-DRC\|rror" $(LAY_OUT)/$(1)/magic.log | head -30; echo "layout-$(1): FAILED"; false; }
	@grep "^BLOCK $(1)" $(LAY_OUT)/$(1)/magic.log
layout-$(1): $(LAY_OUT)/$(1)/$(1).gds

$(LAY_OUT)/$(1)/$(1)_ref.spice: $(LAY_OUT)/ref/$(1)_xs.spice $(LAY_OUT)/$(1)/$(1).gds $(LAY_SRC)/xs2lvs.tcl
	$(TCLSH) $(LAY_SRC)/xs2lvs.tcl $$< $$@ $(LAY_OUT)/$(1)/$(1).dummies $(LAY_OUT)/$(1)/$(1).series

drc-$(1): klayout-python $(LAY_OUT)/$(1)/$(1).gds
	@cd $(LAY_OUT)/$(1) && $$(call LAY_TIMED,drc-$(1),$$(call LAY_DRC_RUN,$(1).gds,$(1)))
	@$$(call LAY_DRC_JUDGE,$(LAY_OUT)/$(1),$(1))

lvs-$(1): klayout-python $(LAY_OUT)/$(1)/$(1).gds $(LAY_OUT)/$(1)/$(1)_ref.spice
	@cd $(LAY_OUT)/$(1) && $$(call LAY_TIMED,lvs-$(1),$$(call LAY_LVS_RUN,$(1).gds,$(1)_ref.spice,$(1),lvs))
	@$(LAY_SIGNOFF) lvs $(1) $(LAY_OUT)/$(1)/lvs.log $(LAY_OUT)/$(1)/lvs.exit

ring-$(1): $(LAY_OUT)/$(1)/$(1).gds
	@cd $(LAY_OUT)/$(1) && TG_CELL=$(1) TG_RING_NET=VSS TG_CONTROL_NETS="$(or $(LAY_CTRL_$(1)),none)" \
	    $(LAY_MAGIC) $(LAY_SRC)/check_ring_shield.tcl > ringcheck.log 2>&1; st=$$$$?; \
	  grep "^RINGCHECK" $(LAY_OUT)/$(1)/ringcheck.log | sed 's/^/[$(1)] /'; test $$$$st -eq 0

block-$(1): layout-$(1) drc-$(1) lvs-$(1) ring-$(1)
.PHONY: layout-$(1) drc-$(1) lvs-$(1) ring-$(1) block-$(1)
endef
$(foreach b,$(CORE_BLOCKS),$(eval $(call LAY_BLOCK_RULES,$(b))))

# ================================================================== vga_core
# Targets asked for by the project (all under $(LAY_OUT)/core):
#   layout     every block + the assembled core, Magic DRC = 0, bounding-box
#              area printed (um2 and mm2; the limit is 0.05 mm2)
#   drc        KLayout DRC of the core (no density, with antenna) = 0 markers
#   lvs        KLayout LVS (deep) of the core vs xschem's vga_core netlist
#   pex        Magic C-only (hierarchical) and R+C (flattened, extresist)
#              netlists, wrapped as drop-in `.subckt vga_core` with xschem's
#              pin order: vga_core_pex_c.spice, vga_core_pex_rc.spice
#   ringcheck  core guard ring closed, vctrl/en/v1/v2 shielded
#   lef        Magic LEF abstract vga_core.lef
#   emitcheck  emitter pitch and centroids of the matched npn13G2 arrays (check_emit.tcl on the GDS)
#   outlinecheck  area row, LEFs and GDS bounding box agree (check_outline.tcl)
#   blocks     block-<b> for every block (per-block DRC/LVS/ring)
CORE_DIR  := $(LAY_OUT)/core
CORE_GDS  := $(CORE_DIR)/vga_core.gds
CORE_SRC  := $(LAY_BLKSRC) $(LAY_SRC)/run_core.tcl $(LAY_SRC)/vga_core.tcl \
             $(foreach b,$(CORE_BLOCKS),$(LAY_SRC)/$(b).tcl) $(wildcard $(abspath xschem/gen)/*.tcl)
CORE_CTRL := vctrl en v1 v2

.PHONY: layout drc lvs pex ringcheck lef blocks
blocks: $(foreach b,$(CORE_BLOCKS),block-$(b))

$(CORE_GDS): $(LAY_RC) $(LAY_HBT) $(CORE_SRC)
	rm -rf $(CORE_DIR) && mkdir -p $(CORE_DIR) && cp $(LAY_HBT) $(CORE_DIR)/
	@cd $(CORE_DIR) && $(call LAY_TIMED,layout,TG_HBT_GDS=$(notdir $(LAY_HBT)) $(LAY_MAGIC) $(LAY_SRC)/run_core.tcl > magic.log 2>&1)
	@grep -q "^CORE-DONE magic_drc=0$$" $(CORE_DIR)/magic.log || \
	    { grep "CORE\|MAGIC-DRC\|rror" $(CORE_DIR)/magic.log | head -30; echo "layout: FAILED"; false; }
	@grep "^CORE-BLOCK\|^CORE-AREA" $(CORE_DIR)/magic.log
# area: the bounding box against spec row `area` (signoff.tcl, spec::judge)
layout: $(CORE_GDS)
	@$(LAY_SIGNOFF) area vga_core $(CORE_DIR)/magic.log

drc: klayout-python $(CORE_GDS)
	@cd $(CORE_DIR) && $(call LAY_TIMED,drc,$(call LAY_DRC_RUN,vga_core.gds,vga_core))
	@$(call LAY_DRC_JUDGE,$(CORE_DIR),vga_core)

$(CORE_DIR)/vga_core_ref.spice: $(LAY_OUT)/ref/vga_core_xs.spice $(CORE_GDS) $(LAY_SRC)/xs2lvs.tcl
	$(TCLSH) $(LAY_SRC)/xs2lvs.tcl $< $@ $(CORE_DIR)/vga_core.dummies $(CORE_DIR)/vga_core.series

lvs: klayout-python $(CORE_GDS) $(CORE_DIR)/vga_core_ref.spice $(LAY_SRC)/cir_canon.tcl
	@cd $(CORE_DIR) && $(call LAY_TIMED,lvs,$(call LAY_LVS_RUN,vga_core.gds,vga_core_ref.spice,vga_core,lvs))
	@$(LAY_SIGNOFF) lvs vga_core $(CORE_DIR)/lvs.log $(CORE_DIR)/lvs.exit
	@# KLayout's extracted netlist, in one form (its subcircuit pin order changes from run to run, line 1 is the date)
	@$(TCLSH) $(LAY_SRC)/cir_canon.tcl $(CORE_DIR)/lvs/vga_core_extracted.cir $(CORE_DIR)/vga_core_lvs_extracted.cir

# PEX_LABEL_NODES=all: every label-named node of the R+C networks kept apart, not only the HBT terminals
# (extract.tcl, TG_PEX_LABELNODES; not the default: the typical-corner operating point then fails, issue 13).
# C-only: hierarchical.  R+C: flattened; extresist fails on nets anchored on
# an HBT emitter (README pitfall 7): each pass adds the nets it failed on to
# the list anchored on port labels (their tracks), until a pass is clean (at
# most 5; the last pass must pass check_extlog.tcl).
pex: $(CORE_GDS) $(LAY_OUT)/ref/vga_core_xs.spice $(LAY_SRC)/extract.tcl $(LAY_SRC)/pex_wrap.tcl $(LAY_SRC)/magic_run.tcl
	@cd $(CORE_DIR) && $(call LAY_TIMED,pex-c,TG_CELL=vga_core TG_MODE=c $(LAY_MAGIC) $(LAY_SRC)/extract.tcl > ext_c.log 2>&1)
	$(TCLSH) $(LAY_SRC)/check_extlog.tcl $(CORE_DIR)/ext_c.log $(CORE_DIR)/vga_core.ext
	$(TCLSH) $(LAY_SRC)/pex_wrap.tcl c $(CORE_DIR)/vga_core_c.spice $(LAY_OUT)/ref/vga_core_xs.spice $(CORE_DIR)/vga_core_pex_c.spice
	@cd $(CORE_DIR) && $(call LAY_TIMED,pex-rc,echo P > rc_anchor.txt; \
	    for pass in 1 2 3 4 5; do \
	      TG_CELL=vga_core TG_MODE=rc TG_PEX_PORTS=@rc_anchor.txt $(if $(PEX_LABEL_NODES),TG_PEX_LABELNODES=$(PEX_LABEL_NODES)) \
	        $(LAY_MAGIC) $(LAY_SRC)/extract.tcl > ext_rc.log 2>&1; \
	      $(TCLSH) $(LAY_SRC)/check_extlog.tcl ext_rc.log vga_core_flat.ext | grep -o "Error in extracting node [^ ]*" | \
	        sed 's/.* //' > rc_new.txt; \
	      test -s rc_new.txt || break; \
	      cat rc_new.txt >> rc_anchor.txt; sort -u -o rc_anchor.txt rc_anchor.txt; \
	    done)
	@echo "pex: R+C nets anchored on port labels: $$(tr '\n' ' ' < $(CORE_DIR)/rc_anchor.txt)"
	$(TCLSH) $(LAY_SRC)/check_extlog.tcl $(CORE_DIR)/ext_rc.log $(CORE_DIR)/vga_core_flat.ext
	$(TCLSH) $(LAY_SRC)/pex_wrap.tcl rc $(CORE_DIR)/vga_core_rc.spice $(LAY_OUT)/ref/vga_core_xs.spice $(CORE_DIR)/vga_core_pex_rc_raw.spice
	@# Magic's extresist adds every coupling capacitor a second time as capacitance to substrate (Magic issue
	@# #550, resis/ResReadExt.c "Coupling capacitors are added twice"); -cdedup takes each net's coupling total
	@# off its capacitance to VSS again (with every R shorted it reproduces the flat C-only extraction exactly;
	@# layout/README.md, issue 6). The raw netlist stays beside it.
	@# -rmin 0.01: resistors below 10 mohm (about 300 via-array and strap segments) are merged into their nodes.
	@# They change no figure (the smallest resistor of the design is the 50 ohm termination) but they make the
	@# R+C operating point ill-conditioned: at fast-cold two VCTRL points failed gmin and source stepping after
	@# 230 s each; with them merged the same points converge at ngspice's defaults in 6.5 s, same node voltages.
	$(TCLSH) $(LAY_SRC)/pex_probe.tcl $(CORE_DIR)/vga_core_pex_rc_raw.spice $(CORE_DIR)/vga_core_pex_rc.spice -cdedup -rmin 0.01
	@echo "pex: $$(grep -c '^R' $(CORE_DIR)/vga_core_pex_rc.spice) R, $$(grep -c '^C' $(CORE_DIR)/vga_core_pex_rc.spice) C in R+C; $$(grep -c '^C' $(CORE_DIR)/vga_core_pex_c.spice) C in C-only"

LAY_COMMA := ,
LAY_EMPTY :=
LAY_SPACE := $(LAY_EMPTY) $(LAY_EMPTY)
# cell:control,nets (none: ring only)
CORE_RINGCELLS := vga_core:$(subst $(LAY_SPACE),$(LAY_COMMA),$(CORE_CTRL)) \
  $(foreach b,$(CORE_BLOCKS),$(b):$(subst $(LAY_SPACE),$(LAY_COMMA),$(or $(LAY_CTRL_$(b)),none)))
# The core, then every block cell of the core as built (each on its own: a block's
# own ring and shields, not the core ring around it).  Fails if any one fails.
ringcheck: $(CORE_GDS)
	@cd $(CORE_DIR) && fails=0; \
	  for cc in $(CORE_RINGCELLS); do \
	    c=$${cc%%:*}; ctrl=$$(echo $${cc#*:} | tr , ' '); \
	    TG_CELL=$$c TG_RING_NET=VSS TG_CONTROL_NETS="$$ctrl" TG_CHECK_DIR=ringcheck_$$c \
	      $(LAY_MAGIC) $(LAY_SRC)/check_ring_shield.tcl > ringcheck_$$c.log 2>&1 || fails=$$((fails+1)); \
	    grep "^RINGCHECK" ringcheck_$$c.log | sed "s/^/[$$c] /"; \
	  done; cat ringcheck_vga_core.log $(foreach b,$(CORE_BLOCKS),ringcheck_$(b).log) > ringcheck.log; \
	  echo "RINGCHECK-ALL $$((7-fails)) of 7 cells pass (vga_core $(CORE_BLOCKS))"; test $$fails -eq 0

lef: $(CORE_GDS)
	@cd $(CORE_DIR) && TG_CELL=vga_core TG_MODE=lef $(LAY_MAGIC) $(LAY_SRC)/extract.tcl > ext_lef.log 2>&1
	@grep -q "EXTRACT_DONE" $(CORE_DIR)/ext_lef.log
	@for p in inp inn vctrl en outp outn VDD VSS; do grep -q "PIN $$p$$" $(CORE_DIR)/vga_core.lef || { echo "LEF: pin $$p missing"; exit 1; }; done
	@grep -E "^  (SIZE|ORIGIN)" $(CORE_DIR)/vga_core.lef
	@echo "lef: $(CORE_DIR)/vga_core.lef (8 pins)"

# ------------------------------------------------------------------ GDS facts: emitter pitch, outline
# layout/gds_dump.py (KLayout reads the GDS as it will be used; Magic keeps only its own layers) writes the GDS's
# bounding box over every layer and its emitter windows as text, anew at every call ($(1): dump name): a planted
# fault edits the GDS under the same name and runs `make -o <gds> emitcheck`.
LAY_DUMP = $(KLAYOUT) -zz -r $(LAY_SRC)/gds_dump.py -rd gds=$(CORE_GDS) -rd cell=vga_core -rd out=$(CORE_DIR)/$(1).dump \
	> $(CORE_DIR)/$(1)_dump.log 2>&1 || { cat $(CORE_DIR)/$(1)_dump.log; false; }
.PHONY: emitcheck outlinecheck
# emitcheck: every matched npn13G2 array (hcs, tas, tis, lin, bias) has its designed emitter pitch and its
# designed centroids (layout/check_emit.tcl: designed from design/sizes.tcl and the block plans, found in the GDS;
# tolerance half the 5 nm grid). The kit's DRC deck has no emitter-to-emitter rule.
emitcheck: $(CORE_GDS) $(LAY_SRC)/gds_dump.py $(LAY_SRC)/check_emit.tcl
	@cd $(CORE_DIR) && $(call LAY_TIMED,emitcheck,$(call LAY_DUMP,emit) && $(LAY_ENV) $(TCLSH) $(LAY_SRC)/check_emit.tcl $(CORE_DIR)/emit.dump)
# outlinecheck: the area row (magic.log), the LEFs (make lef; views/) and the GDS bounding box agree within 0.005 um
outlinecheck: lef $(LAY_SRC)/gds_dump.py $(LAY_SRC)/check_outline.tcl
	@$(call LAY_DUMP,outline)
	@$(TCLSH) $(LAY_SRC)/check_outline.tcl $(CORE_DIR)/magic.log $(CORE_DIR)/outline.dump $(CORE_DIR)/vga_core.lef $(abspath views/vga_core.lef)

# ------------------------------------------------------------------ picture
# PNG of the core layout for docs/ (the one generated file that is committed):
# klayout -zz with the kit's layer colours, fill/marker layers hidden.
LAY_PNG   ?= docs/vga_core_layout.png
LAY_PNG_W ?= 1400
.PHONY: layout-png
layout-png: $(CORE_GDS) $(LAY_SRC)/layout_png.py
	$(LAY_ENV) $(KLAYOUT) -zz -r $(LAY_SRC)/layout_png.py -rd gds=$(CORE_GDS) -rd cell=vga_core \
	    -rd lyp=$(KIT)/klayout/tech/sg13g2.lyp -rd w=$(LAY_PNG_W) -rd out=$(abspath $(LAY_PNG))
	@s=$$(stat -c %s $(LAY_PNG)); echo "layout-png: $(LAY_PNG) $$s bytes"; test $$s -lt 307200

# ------------------------------------------------------------------ PEX op check
# DC operating point of the schematic, C-only and R+C netlists (by hand
# before; README "R+C finding").  The schematic netlist is xschem's
# simulation netlist of vga_core.
.PHONY: pex-op
pex-op:
	rm -rf $(CORE_DIR)/op && mkdir -p $(CORE_DIR)/op/sch
	cd $(LAY_XS) && $(LAY_ENV) xschem -n -s -q -x --rcfile xschemrc --tcl "set top_is_subckt 1" \
	    -o $(CORE_DIR)/op/sch vga_core.sch > $(CORE_DIR)/op/xschem.log 2>&1
	cp $(KIT)/ngspice/.spiceinit $(CORE_DIR)/op/
	@cd $(CORE_DIR)/op && for t in sch c rc; do \
	  case $$t in sch) n=sch/vga_core.spice;; c) n=../vga_core_pex_c.spice;; rc) n=../vga_core_pex_rc.spice;; esac; \
	  $(TCLSH) $(LAY_SRC)/pex_op.tcl $$n $$t $$t.cir && $(LAY_ENV) $(NGSPICE) -b $$t.cir > $$t.log 2>&1; \
	  grep "^PEXOP" $$t.log || { tail -5 $$t.log; exit 1; }; done
