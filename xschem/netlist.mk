netlist_cells := ladder cat_pair strongarm sr_latch clock_driver
netlist_dir := build/netlist
netlist_work := build/xschem
netlist_files := $(netlist_cells:%=$(netlist_dir)/%.spice) $(netlist_dir)/comparator.spice
xschem_rc := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc

.PHONY: netlist
netlist: $(netlist_files)
	@for cell in $(netlist_cells) comparator; do \
	  grep -q "^\.subckt $$cell " $(netlist_dir)/$$cell.spice || { echo "$$cell: no .subckt line" >&2; exit 1; }; \
	done

# xschem keeps only the last --tcl option, so both settings share one. the
# kit xschemrc sources files under $PDK, so PDK is pinned for the run. a
# top-level .subckt line carries the symbol ports but not its parameters, so
# the template defaults are appended from the .sym
$(netlist_dir)/%.spice: xschem/%.sch xschem/%.sym xschem/netlist.mk
	mkdir -p $$HOME/.xschem $(netlist_dir) $(netlist_work)
	rm -f $(netlist_work)/$*.spice
	PDK=ihp-sg13g2 xschem -n -s -q -x --rcfile $(xschem_rc) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' -o $(netlist_work) $<
	params=$$(sed -n 's/^template="name=[^ ]*\(.*\)"$$/\1/p' xschem/$*.sym); \
	sed -n "/^\.subckt $* /,/^\.ends/{/^\.subckt/s/\$$/$$params/;p}" $(netlist_work)/$*.spice > $@.tmp
	grep -q '^\.subckt $* ' $@.tmp && grep -q '^\.ends' $@.tmp || { rm -f $@.tmp; exit 1; }
	mv $@.tmp $@

# the comparator's schematic is its own file with its three leaves appended,
# which the benches, the core and lvs all read
$(netlist_dir)/comparator.spice: spice/comparator.spice $(netlist_dir)/cat_pair.spice $(netlist_dir)/strongarm.spice $(netlist_dir)/sr_latch.spice
	cat $^ > $@
