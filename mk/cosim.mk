# ---------------------------------------------------------------------------
# cosim.mk   Verilator build of sar_ctrl for d_cosim
# ---------------------------------------------------------------------------
COSIM_DIR     := build/cosim
COSIM_LIBRARY := $(COSIM_DIR)/sar_ctrl_cosim.so
COSIM_SOURCES := benches/cosim/sar_ctrl_cosim.v rtl/sar_ctrl.sv

.PHONY: cosim
cosim: $(COSIM_LIBRARY)

# vlnggen works in the current folder and exits 0 even when Verilator fails,
# so the old library is removed first and the new one checked for.
$(COSIM_LIBRARY): $(COSIM_SOURCES) mk/cosim.mk
	rm -rf $(COSIM_DIR)/sar_ctrl_cosim_obj_dir $@
	mkdir -p $(COSIM_DIR)
	cd $(COSIM_DIR) && ngspice vlnggen -- --top-module sar_ctrl_cosim \
	    $(abspath $(COSIM_SOURCES)) < /dev/null > vlnggen.log 2>&1
	@test -f $@ || { cat $(COSIM_DIR)/vlnggen.log; echo "cosim: $@ was not built"; exit 1; }
