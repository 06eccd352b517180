COSIM_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
COSIM_DIR  := $(COSIM_ROOT)/build/cosim
COSIM_WORK := $(COSIM_DIR)/work
COSIM_SO   := $(COSIM_DIR)/akacat_cosim.so
COSIM_SRC  := $(COSIM_ROOT)/rtl/akacat_logic.sv \
              $(COSIM_ROOT)/rtl/akacat_cosim.sv
COSIM_JOBS ?= 2
NGSPICE    ?= ngspice

# port order that the decks rely on
COSIM_INPUTS  := VL_DATA(,in_bits,17,0)
COSIM_OUT_HI  := VL_DATA(,out_3,23,0)VL_DATA(,out_2,23,0)
COSIM_OUT_LO  := VL_DATA(,out_1,23,0)VL_DATA(,out_0,23,0)
COSIM_OUTPUTS := $(COSIM_OUT_HI)$(COSIM_OUT_LO)

.PHONY: cosim cosim-clean

cosim: $(COSIM_SO)

# vlnggen exits 0 on errors, and its library name follows the first source,
# so the log is checked and the one library left in a fresh folder is taken
$(COSIM_SO): $(COSIM_SRC) $(lastword $(MAKEFILE_LIST))
	rm -rf $(COSIM_WORK)
	mkdir -p $(COSIM_WORK)
	cd $(COSIM_WORK) && $(NGSPICE) vlnggen -- --top-module akacat_cosim \
	    --build-jobs $(COSIM_JOBS) $(COSIM_SRC) \
	    > vlnggen.log 2>&1 || { cat vlnggen.log; exit 1; }
	@cd $(COSIM_WORK) && if grep -q '%Error' vlnggen.log; then \
	    cat vlnggen.log; exit 1; fi
	@cd $(COSIM_WORK) && \
	    ins=$$(grep -h VL_DATA *obj_dir/inputs.h | tr -d ' \n') && \
	    outs=$$(grep -h VL_DATA *obj_dir/outputs.h | tr -d ' \n') && \
	    if [ "$$ins" != '$(COSIM_INPUTS)' ] || \
	       [ "$$outs" != '$(COSIM_OUTPUTS)' ]; then \
	        echo "unexpected d_cosim port order: $$ins $$outs"; exit 1; fi
	@cd $(COSIM_WORK) && set -- $$(ls -A | grep '\.so$$') && \
	    if [ $$# -ne 1 ]; then \
	        echo "expected one shared library, found: $$*"; exit 1; fi && \
	    mv -- "$$1" $(COSIM_SO)
	@echo "built $(COSIM_SO)"

cosim-clean:
	rm -rf $(COSIM_DIR)
