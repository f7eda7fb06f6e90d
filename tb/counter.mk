# ---------------------------------------------------------------------------
# counter.mk   Ones counter testbench and d_cosim image
# ---------------------------------------------------------------------------

# ngspice loads libvvp.so of Icarus 13 (/usr/local/lib/ngspice), and the
# image must come from the same release. /usr/bin/iverilog is release 12.
IVERILOG ?= iverilog

COUNTER_BUILD := build/counter
COUNTER_RTL   := rtl/ones_counter.sv
COUNTER_COSIM := $(COUNTER_BUILD)/ones_counter_cosim.vvp

.PHONY: counter-tb counter-cosim cosim cosim-demo

# testbench
counter-tb:
	IVERILOG=$(IVERILOG) sh tb/run_counter_tb.sh

# d_cosim image
counter-cosim cosim: $(COUNTER_COSIM)

$(COUNTER_COSIM): $(COUNTER_RTL) tb/ones_counter_cosim.sv
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -s ones_counter_cosim -o $@ $^

# d_cosim demonstration deck, run by hand
# ngspice lowers the case of a sim_args path, so $ROOT is given relative.
cosim-demo: $(COUNTER_COSIM)
	sed 's|$$ROOT|../..|' benches/cosim_demo.sp >$(COUNTER_BUILD)/cosim_demo.sp
	cd $(COUNTER_BUILD) && ngspice -b cosim_demo.sp >cosim_demo.log 2>&1
	grep -E '^(count|pass) +=' $(COUNTER_BUILD)/cosim_demo.log
