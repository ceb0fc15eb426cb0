# scripts/faults.mk -- planted faults (issue 7), included by the top Makefile.
#   make faults   plant each fault in a copy under build/faults/<fault>/ (never in the sources), run the check that
#                 must catch it, run the clean design through the same checks; prints the fault table and fails
#                 unless every fault is caught for its stated reason and the clean design passes.
# FAULT_JOBS (default 2) jobs at a time.  See docs/faults.md.
.PHONY: faults
faults: kit
	$(TCLSH) scripts/faults.tcl
