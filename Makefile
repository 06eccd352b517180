CORNER ?= tt_1v20_27
CONFIG := signoff/akacat.toml

.PHONY: all typ cal test clean
all: netlist cosim layout extraction

include xschem/netlist.mk
include rtl/cosim.mk
include benches/benches.mk
include budget/budget.mk
include layout/layout.mk
include flow/flow.mk
include model/model.mk

# both print the simulated time that the run has reached once a minute
typ: all
	python3 benches/progress.py --watch build/signoff/akacat.sim.sine -- \
	  signoff sim $(CONFIG) sine --corner tt_1v20_27

cal: all
	python3 benches/progress.py --watch build/signoff/akacat.sim.converter -- \
	  signoff sim $(CONFIG) converter --corner $(CORNER) --samples 0

test: all
	python3 -m pytest -q tests

clean:
	rm -rf build
