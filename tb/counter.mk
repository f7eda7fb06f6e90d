# ---------------------------------------------------------------------------
# counter.mk   Ones counter testbench and d_cosim image
# ---------------------------------------------------------------------------

# The d_cosim image must come from the Icarus release that matches the
# libvvp.so loaded by ngspice (13.0 under /usr/local/lib/ngspice), not the
# older distribution copy in /usr/bin.
IVERILOG ?= /usr/local/bin/iverilog

COUNTER_RTL   := rtl/ones_counter.sv
COUNTER_COSIM := build/ones_counter.vvp

.PHONY: counter-tb counter-cosim

# testbench
counter-tb:
	sh tb/run_counter_tb.sh

# d_cosim image
counter-cosim: $(COUNTER_COSIM)

$(COUNTER_COSIM): $(COUNTER_RTL) tb/ones_counter_cosim.sv
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -s ones_counter_cosim -o $@ $^
