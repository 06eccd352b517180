CORNER ?= tt_1v20_27
CONFIG := signoff/akacat.toml

.PHONY: all typ cal test clean
all: netlist cosim layout extraction

include xschem/netlist.mk
include rtl/cosim.mk
include budget/budget.mk
include layout/layout.mk
include flow/flow.mk
include model/model.mk

typ: all
	signoff sim $(CONFIG) sine --corner tt_1v20_27

cal: all
	signoff sim $(CONFIG) converter --corner $(CORNER) --samples 0

test: all
	python3 -m pytest -q tests

clean:
	rm -rf build
