layout_dir := build/layout
magic_rc := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON_EXE ?= python3

.PHONY: layout layout-rules
layout: $(layout_dir)/comparator.gds

# magic drops its scratch files in the folder it starts in
$(layout_dir)/comparator.gds: layout/comparator.tcl build/netlist/comparator.spice
	mkdir -p $(layout_dir)
	rm -f $@
	cd $(layout_dir) && magic -dnull -noconsole -rcfile $(magic_rc) ../../layout/comparator.tcl < /dev/null
	test -s $@

layout-rules: $(layout_dir)/comparator.gds
	$(PYTHON_EXE) layout/rules.py $< --cell comparator
