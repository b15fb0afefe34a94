# idac8 build

PYTHON ?= python3
YOSYS ?= yosys
LOGIC := build/logic

.PHONY: all logic clean

all: logic

logic: $(LOGIC)/idac8_logic.spice

# Synthesise the logic onto sg13g2_stdcell
$(LOGIC)/idac8_logic.json: rtl/idac8_logic.sv scripts/synth_logic.tcl
	@mkdir -p $(LOGIC)
	@echo "yosys: synthesising idac8_logic"
	TMPDIR=/tmp $(YOSYS) -q -l $(LOGIC)/yosys.log -c scripts/synth_logic.tcl
	@grep -E "cells$$" $(LOGIC)/cells.txt

# Write the transistor-level subcircuit
$(LOGIC)/idac8_logic.spice: $(LOGIC)/idac8_logic.json scripts/logic_netlist.py
	$(PYTHON) scripts/logic_netlist.py $< $@

clean:
	rm -rf $(LOGIC)
