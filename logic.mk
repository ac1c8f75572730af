# =============================================================================
# logic.mk  Decoder gate netlist and its testbench
# =============================================================================
PYTHON ?= python3

.PHONY: logic

netlists: build/netlists/gain_control.spice

# ---- standard cells from the RTL ----
build/netlists/gain_control.spice: rtl/gain_control.sv benches/gates.py
	@mkdir -p $(@D) build/logic
	$(PYTHON) -m benches.gates $< build/logic/gain_control.v $@

# ---- testbench on the RTL and on the gates ----
logic: build/netlists/gain_control.spice
	$(PYTHON) -m benches.logic
