LOGIC_RTL   := $(sort $(wildcard rtl/*.sv))
LOGIC_BUILD := build/logic
COSIM_DIR   := build/cosim
COSIM_WORK  := $(COSIM_DIR)/vlnggen

.PHONY: cosim reset filter logic

cosim: $(COSIM_DIR)/chetrim_cosim.so

# vlnggen names its library after the first argument ending in .v, so with
# .sv sources it writes a bare .so, renamed here. ngspice exits 0 even when
# Verilator fails, so the library and the generated port lists are checked.
# d_cosim wires ports in the order of outputs.h, which must match the
# wrapper's declared order.
$(COSIM_DIR)/chetrim_cosim.so: $(LOGIC_RTL)
	rm -rf $(COSIM_WORK) $@
	mkdir -p $(COSIM_WORK)
	cd $(COSIM_WORK) && ngspice -n vlnggen -- --top-module chetrim_cosim $(abspath $(LOGIC_RTL)) </dev/null >vlnggen.log 2>&1 \
	  || { cat vlnggen.log; exit 1; }
	test -f $(COSIM_WORK)/.so || { cat $(COSIM_WORK)/vlnggen.log; exit 1; }
	test "$$(sed -n 's/^VL_DATA([^,]*,\([a-z_]*\),.*/\1/p' $(COSIM_WORK)/_obj_dir/inputs.h $(COSIM_WORK)/_obj_dir/outputs.h | tr '\n' ' ')" \
	  = "din_loop din_preset dout_dac dout_loop dout_status "
	mv $(COSIM_WORK)/.so $@

reset:
	python3 benches/reset.py

logic:
	python3 benches/logic.py

filter: $(LOGIC_BUILD)/tb_filter.vvp
	vvp -n $< | tee $(LOGIC_BUILD)/tb_filter.log
	tail -n 1 $(LOGIC_BUILD)/tb_filter.log | grep -q '^[0-9]* passed, 0 failed$$'

$(LOGIC_BUILD)/tb_filter.vvp: tests/logic/tb_filter.sv $(LOGIC_RTL)
	mkdir -p $(LOGIC_BUILD)
	iverilog -g2012 -s tb_filter -o $@ $^
