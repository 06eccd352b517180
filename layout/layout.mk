layout_dir := build/layout
magic_rc := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
layout_cells := comparator clock_driver
PYTHON_EXE ?= python3

.PHONY: layout layout-rules extraction
layout: $(layout_cells:%=$(layout_dir)/%.gds)

# one magic run writes every cell, and drops its scratch files in the folder it starts in
$(layout_cells:%=$(layout_dir)/%.gds) &: layout/comparator.tcl $(layout_cells:%=build/netlist/%.spice)
	mkdir -p $(layout_dir)
	rm -f $(layout_cells:%=$(layout_dir)/%.gds)
	cd $(layout_dir) && magic -dnull -noconsole -rcfile $(magic_rc) ../../layout/comparator.tcl < /dev/null
	for cell in $(layout_cells); do test -s $(layout_dir)/$$cell.gds || exit 1; done

layout-rules: $(layout_cells:%=$(layout_dir)/%.gds)
	for cell in $(layout_cells); do $(PYTHON_EXE) layout/rules.py $(layout_dir)/$$cell.gds --cell $$cell || exit 1; done

extraction: $(layout_dir)/comparator_merged.spice

# the converter simulates fifteen comparators, so their fingers are merged back into
# the schematic's devices, with every extracted capacitor kept
$(layout_dir)/comparator_merged.spice: $(layout_dir)/comparator.gds layout/merge.py
	signoff extract signoff/comparator.toml comparator
	python3 layout/merge.py build/extracted/comparator.spice $@

# the committed picture in doc/
.PHONY: layout-plot
layout-plot: $(layout_dir)/comparator.gds
	$(PYTHON_EXE) layout/plot.py $< comparator doc/comparator_layout.png
