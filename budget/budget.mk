budget_dir := build/budget
budget_run := build/signoff/akacat.sim.trim/spec
budget_decks := step curve pair mode ladder core
budget_logs := $(foreach deck,$(budget_decks),$(budget_dir)/$(deck)/run.log)

ifndef netlist_files
include xschem/netlist.mk
endif

.PHONY: budget
budget: $(budget_logs) budget/mismatch_tt.csv
	python3 budget/study.py --build $(budget_dir) --mismatch budget/mismatch_tt.csv \
	  --core spice/akacat_core.spice

# Each deck runs in its own folder with the kit's .spiceinit and finds the
# netlists through the source path. ngspice exits 0 on most deck errors, so the
# study checks every figure it reads.
$(budget_dir)/%/run.log: budget/%.sp $(netlist_files) spice/comparator.spice budget/budget.mk
	rm -rf $(@D)
	mkdir -p $(@D)
	cp $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit $(@D)/.spiceinit
	echo 'setcs sourcepath = ( $$sourcepath $(CURDIR)/build/netlist $(CURDIR)/spice )' >> $(@D)/.spiceinit
	cd $(@D) && PDK=ihp-sg13g2 ngspice -b $(CURDIR)/budget/$*.sp > run.log.part 2>&1
	mv $@.part $@

$(budget_dir)/core/run.log: spice/akacat_core.spice

# Written again when the mismatch run is newer. With neither the run nor the
# committed file, mismatch.py fails and so does the study.
budget/mismatch_tt.csv: $(wildcard $(budget_run)/values.csv)
	python3 budget/mismatch.py $(budget_run) $@ --corner tt_1v20_27 --samples 30
