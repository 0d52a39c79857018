# Trim logic rules

# Keep the including Makefile's default goal
logic_default_goal := $(.DEFAULT_GOAL)

LOGIC_RTL := rtl/efpa_trim_sar.sv

.PHONY: logic logic-bench logic-cosim

# Build the compiled RTL that d_cosim loads through ivlng
logic: build/efpa_trim_sar.vvp

build/efpa_trim_sar.vvp: $(LOGIC_RTL)
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -s efpa_trim_sar -o $@ $(LOGIC_RTL)

# Run the self-checking testbench
logic-bench:
	tb/run_logic.sh build/logic

# Run the co-simulation deck at tt
logic-cosim: build/efpa_trim_sar.vvp venv
	$(PYTHON) tb/cosim_check.py build/cosim_check

.DEFAULT_GOAL := $(logic_default_goal)
