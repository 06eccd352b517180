budget_dir := build/budget
budget_corners := tt_1v20_27 ss_1v08_125 ff_1v32_m40
budget_codes := 0 m1 m2 m3 m4 m5 m6 m7 p7
budget_sides := t1 t15
budget_groups := g1 g2 g3 g4 g5 g6 g7 g8 g9
budget_trim := $(foreach corner,$(trim_seven_corners),$(corner)=build/runs/trim_seven_$(corner))
budget_nominal := $(foreach corner,$(trim_seven_corners),$(corner)=build/runs/trim_seven_nominal_$(corner))

# error budget: the kick bench's signoff runs, collected in budget_kick_csv, and the
# budget's own ladder and decision runs
budget_signoff_corners := tt_1v20_27 ss_1v08_125 ss_1v08_m40 ff_1v32_m40
budget_kick := tt_1v20_27=build/runs/kick_tt ss_1v08_125=build/runs/kick_ss125 ss_1v08_m40=build/runs/kick_ssm40 ff_1v32_m40=build/runs/kick_ff
budget_kick_csv := budget/kick.csv
budget_ladder_samples := 30
budget_overdrives := 5mv 1mv
budget_overdrive_5mv := 0.005
budget_overdrive_1mv := 0.001
budget_comparator := build/layout/comparator_merged.spice

budget_step_logs := $(foreach corner,$(budget_corners),$(foreach code,$(budget_codes),$(budget_dir)/step/$(corner)/$(code)/run.log))
budget_sense_logs := $(foreach corner,$(budget_corners),$(foreach side,$(budget_sides),$(foreach group,$(budget_groups),$(budget_dir)/sense/$(corner)/$(side)_$(group)/run.log)))
budget_ladder_logs := $(foreach corner,$(budget_corners),$(budget_dir)/ladder/$(corner)/run.log)
budget_decision_logs := $(foreach corner,$(budget_signoff_corners),$(foreach overdrive,$(budget_overdrives),$(budget_dir)/decision/$(corner)/$(overdrive)/run.log))

# corner sections of the kit libraries, the supply and the temperature
budget_mos_tt_1v20_27 := tt
budget_passive_tt_1v20_27 := typ
budget_vdd_tt_1v20_27 := 1.2
budget_temp_tt_1v20_27 := 27
budget_mos_ss_1v08_125 := ss
budget_passive_ss_1v08_125 := wcs
budget_vdd_ss_1v08_125 := 1.08
budget_temp_ss_1v08_125 := 125
budget_mos_ss_1v08_m40 := ss
budget_passive_ss_1v08_m40 := wcs
budget_vdd_ss_1v08_m40 := 1.08
budget_temp_ss_1v08_m40 := -40
budget_mos_ff_1v32_m40 := ff
budget_passive_ff_1v32_m40 := bcs
budget_vdd_ff_1v32_m40 := 1.32
budget_temp_ff_1v32_m40 := -40

ifndef netlist_files
include xschem/netlist.mk
endif

# the runs under a watcher that prints a line once a minute
.PHONY: budget budget-runs
budget_logs := $(budget_step_logs) $(budget_sense_logs) $(budget_ladder_logs) $(budget_decision_logs)
budget:
	python3 benches/progress.py --watch $(budget_dir) --runs $(words $(budget_logs)) -- \
	  $(MAKE) --no-print-directory budget-runs
	python3 budget/study.py --build $(budget_dir) --mismatch budget/mismatch.csv --nominal budget/nominal.csv --kick $(budget_kick_csv) --netlist build/netlist

budget-runs: $(budget_logs) budget/mismatch.csv budget/nominal.csv $(budget_kick_csv)

# each run has its own folder with the kit's .spiceinit and a setup.sp that holds the
# corner and the run's own parameters. ngspice exits 0 on most deck errors, so the study
# checks every figure it reads.
budget_corner = $(patsubst %/,%,$(dir $*))
budget_run = $(notdir $*)

define budget_setup
	rm -rf $(@D)
	mkdir -p $(@D)
	cp $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit $(@D)/.spiceinit
	echo 'setcs sourcepath = ( $$sourcepath $(CURDIR)/build/netlist )' >> $(@D)/.spiceinit
	printf '%s\n' '* $(budget_corner), written by budget/budget.mk' \
	  '.lib cornerMOSlv.lib mos_$(budget_mos_$(budget_corner))' \
	  '.lib cornerRES.lib res_$(budget_passive_$(budget_corner))' \
	  '.lib cornerCAP.lib cap_$(budget_passive_$(budget_corner))' \
	  '.param vdd=$(budget_vdd_$(budget_corner))' > $(@D)/setup.sp
endef

$(budget_dir)/step/%/run.log: budget/step.sp $(netlist_files) budget/budget.mk
	$(budget_setup)
	echo '.param code=$(subst m,-,$(subst p,,$(budget_run)))' >> $(@D)/setup.sp
	cd $(@D) && PDK=ihp-sg13g2 ngspice -b $(CURDIR)/budget/step.sp > run.log.part 2>&1
	mv $@.part $@

$(budget_dir)/sense/%/run.log: budget/sense.sp $(netlist_files) budget/budget.mk
	$(budget_setup)
	echo '.param tap=$(patsubst t%,%,$(firstword $(subst _, ,$(budget_run)))) group=$(patsubst g%,%,$(lastword $(subst _, ,$(budget_run))))' >> $(@D)/setup.sp
	cd $(@D) && PDK=ihp-sg13g2 ngspice -b $(CURDIR)/budget/sense.sp > run.log.part 2>&1
	mv $@.part $@

# the ladder alone with the kit's mismatch sections of rsil and cap_cmim
$(budget_dir)/ladder/%/run.log: budget/ladder.sp $(netlist_dir)/ladder.spice budget/budget.mk
	rm -rf $(@D)
	mkdir -p $(@D)
	cp $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit $(@D)/.spiceinit
	echo 'setcs sourcepath = ( $$sourcepath $(CURDIR)/build/netlist )' >> $(@D)/.spiceinit
	printf '%s\n' '* $*, written by budget/budget.mk' \
	  '.lib cornerRES.lib res_$(budget_passive_$*)_mismatch' \
	  '.lib cornerCAP.lib cap_$(budget_passive_$*)_mismatch' \
	  '.csparam samples=$(budget_ladder_samples)' > $(@D)/setup.sp
	cd $(@D) && PDK=ihp-sg13g2 ngspice -b $(CURDIR)/budget/ladder.sp > run.log.part 2>&1
	mv $@.part $@

# the decision bench at the corner, on the drawn comparator as signoff runs it
$(budget_dir)/decision/%/run.log: benches/decision.sp budget/decision.py $(netlist_files) $(budget_comparator) budget/budget.mk
	$(budget_setup)
	printf '%s\n' '.temp $(budget_temp_$(budget_corner))' '.param vrefp=1.05 vrefn=0.65' \
	  '.options method=gear klu' '.include sg13g2_stdcell.spice' '.include clock_driver.spice' \
	  '.include $(CURDIR)/$(budget_comparator)' >> $(@D)/setup.sp
	python3 budget/decision.py benches/decision.sp --overdrive $(budget_overdrive_$(budget_run)) --output $(@D)/deck.sp
	cd $(@D) && PDK=ihp-sg13g2 ngspice -b deck.sp > run.log.part 2>&1
	mv $@.part $@

# written again when a kick run is newer. Without all four runs and without the
# committed file, kick.py fails and so does the study.
$(budget_kick_csv): $(wildcard $(foreach run,$(budget_kick),$(lastword $(subst =, ,$(run)))/spec/values.csv))
	python3 budget/kick.py $(budget_kick) --output $@

# written again when a trim run is newer. Without all three runs and without the
# committed file, mismatch.py fails and so does the study.
budget/mismatch.csv: $(wildcard $(foreach run,$(budget_trim),$(lastword $(subst =, ,$(run)))/spec/values.csv))
	python3 budget/mismatch.py $(budget_trim) --samples 30 --output $@

budget/nominal.csv: $(wildcard $(foreach run,$(budget_nominal),$(lastword $(subst =, ,$(run)))/spec/values.csv))
	python3 budget/mismatch.py $(budget_nominal) --samples 0 --output $@
