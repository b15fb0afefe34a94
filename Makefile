# idac8 build

PYTHON ?= python3
YOSYS ?= yosys
LOGIC := build/logic
REQUIREMENTS := build/requirements.stamp

.PHONY: all requirements logic logic-bench layout core-wiring stimulus check-stimulus check-core test top flow guide datasheet datasheet-check clean

all: logic layout

logic: $(LOGIC)/idac8_logic.spice

# Install the Python packages once
requirements: $(REQUIREMENTS)

$(REQUIREMENTS): requirements.txt
	@mkdir -p $(dir $@)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check --no-warn-script-location --root-user-action=ignore -r requirements.txt
	@touch $@

# Synthesise the logic onto sg13g2_stdcell
$(LOGIC)/idac8_logic.json: rtl/idac8_logic.sv scripts/synth_logic.tcl
	@mkdir -p $(LOGIC)
	@echo "yosys: synthesising idac8_logic"
	TMPDIR=/tmp $(YOSYS) -q -l $(LOGIC)/yosys.log -c scripts/synth_logic.tcl
	@grep -E "cells$$" $(LOGIC)/cells.txt

# Write the transistor-level subcircuit
$(LOGIC)/idac8_logic.spice: $(LOGIC)/idac8_logic.json scripts/logic_netlist.py
	$(PYTHON) scripts/logic_netlist.py $< $@

# Run the logic testbench and reset test outside signoff
logic-bench: logic
	@rm -rf build/logic_bench
	SIGNOFF_DIR=build/logic_bench $(PYTHON) -m idac8.logic

# Regenerate the committed bench stimulus
stimulus:
	$(PYTHON) -m idac8 stimulus

# Check that the committed stimulus matches its generator
check-stimulus:
	@rm -rf build/stimulus && mkdir -p build/stimulus
	$(PYTHON) -c "from idac8 import stimulus; stimulus.write('build/stimulus')"
	diff -r build/stimulus/benches/stimulus benches/stimulus

# Check that the committed core netlist matches its writer
check-core:
	@mkdir -p build
	$(PYTHON) scripts/write_core.py build/idac8_core.spice
	diff build/idac8_core.spice cells/idac8_core.spice

# Unit tests of the measurements and the trim procedure
test: requirements
	$(PYTHON) -m pytest -v tests

# Draw the drawn blocks in batch Magic and stream them out
# Each script exits non-zero when a supply path breaks its limits. Magic exits 0 on a
# Tcl error, so the stream file is checked as well.
LAYOUT_BLOCKS = idac8_core

layout: $(foreach block,$(LAYOUT_BLOCKS),layout-$(block))

layout-%:
	@mkdir -p build/layout
	@rm -f build/layout/$*.gds
	@echo "layout: drawing $*, log in build/layout/$*.log"
	@cd build/layout && magic -dnull -noconsole -rcfile $$PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc ../../layout/$*.tcl < /dev/null > $*.log 2>&1; \
	  status=$$?; \
	  grep "^$*: " $*.log; \
	  if [ $$status -ne 0 ]; then echo "layout: magic exited with status $$status"; exit $$status; fi
	@test -s build/layout/$*.gds || { grep -i -B2 -A5 error build/layout/$*.log; exit 1; }
	$(PYTHON) layout/extblock.py build/layout/$*.gds

# Whole circuit at the typical corner
# The run takes about 20 minutes, so the script reports every minute and keeps the output in build/top.log.
top: all requirements
	scripts/run_with_progress.sh build/top.log signoff sim signoff/idac8.toml top --corner tt

# Place and route the logic with the OpenROAD flow
# The run takes about a minute on two threads and keeps its work folder in build/flow.
flow:
	@mkdir -p build/flow
	SIGNOFF_DIR=build/flow $(PYTHON) -m idac8.flow

# Rewrite benches/core_wiring.inc, the drawn core's wiring on vg and the c lines for the steering bench
core-wiring: layout-idac8_core
	signoff extract signoff/idac8_core.toml idac8_core
	$(PYTHON) scripts/core_wiring.py build/extracted/idac8_core.spice benches/core_wiring.inc

# Rewrite benches/guide.txt, the nodesets that start every operating point of the analog part,
# from the top bench's operating points at each corner in the last sign-off run
GUIDE_RUN ?= build/signoff/idac8/spec/top
guide: requirements
	$(PYTHON) -m idac8 guide $(GUIDE_RUN)

# Rewrite the datasheet's tables and plots from the last sign-off runs in build/signoff
datasheet: requirements
	$(PYTHON) scripts/datasheet.py

# Compare the committed datasheet with the last sign-off runs
datasheet-check: requirements
	$(PYTHON) scripts/datasheet.py --check

clean:
	rm -rf $(LOGIC) build/logic_bench build/stimulus build/layout build/flow

# Runs outside CI, recorded in doc/crossings.rst
# Each target starts at most SIM_JOBS ngspice runs at once; run one target at a time to stay within three.
CROSSINGS := crossings/idac8_crossings.toml
CROSSING_CORNERS := ff_hot_low ss_bcs_cold ff_wcs_cold
CROSSING_BENCHES := loop bias startup compliance
SIM_JOBS ?= 3

.PHONY: crossings compliance-ss-cold startup-mismatch static-mismatch core-mismatch trim-change

# Block benches at the three crossing corners, one run at a time
crossings: all
	@mkdir -p build/crossings
	@status=0; for corner in $(CROSSING_CORNERS); do \
	  echo "crossings: $(CROSSING_BENCHES) at $$corner, log in build/crossings/$$corner.log"; \
	  signoff sim $(CROSSINGS) $(CROSSING_BENCHES) --corner $$corner -j 1 --out build/crossings/$$corner \
	    > build/crossings/$$corner.log 2>&1 || status=1; \
	  grep -E "^(row|[a-z]+ $$corner)" build/crossings/$$corner.log; \
	done; exit $$status

# Compliance command at the slow cold corner of CI
compliance-ss-cold: all
	@mkdir -p build/crossings
	signoff sim signoff/idac8.toml compliance --corner ss_cold -j 1 --out build/crossings/compliance_ss_cold \
	  > build/crossings/compliance_ss_cold.log 2>&1; status=$$?; \
	  grep -E "^(row|compliance)" build/crossings/compliance_ss_cold.log; \
	  exit $$status

# Start-up from vg at vdd with 100 mismatch seeds at each corner
startup-mismatch: startup-mismatch-ss_cold startup-mismatch-ff_cold

startup-mismatch-%: all
	@mkdir -p build/crossings
	signoff sim $(CROSSINGS) startup_mismatch --corner $* -j $(SIM_JOBS) --out build/crossings/startup_mismatch_$* \
	  > build/crossings/startup_mismatch_$*.log 2>&1; status=$$?; \
	  grep -E "^(row|startup_mismatch)" build/crossings/startup_mismatch_$*.log; \
	  echo "slowest samples:"; \
	  grep -H "^settle_us" build/crossings/startup_mismatch_$*/spec/startup_mismatch/*/post.log | sort -t= -k2 -g | tail -3; \
	  exit $$status

# Static bench (10 seeds) and extracted core bench (40 seeds) with mismatch at ss_cold, INL and DNL of each sample
static-mismatch core-mismatch: %-mismatch: all
	@mkdir -p build/crossings
	signoff sim $(CROSSINGS) $*_mismatch -j $(SIM_JOBS) --out build/crossings/$*_mismatch \
	  > build/crossings/$*_mismatch.log 2>&1; status=$$?; \
	  grep -E "^(row|$*_mismatch)" build/crossings/$*_mismatch.log; \
	  grep -H -E "^(inl|dnl)_lsb" build/crossings/$*_mismatch/spec/$*_mismatch/*/post.log; \
	  exit $$status

# Full scale after a trim change at code 255, at tt and ss_hot, one run at a time
trim-change: all
	@mkdir -p build/crossings
	@status=0; for corner in tt ss_hot; do \
	  echo "trim-change: trim_change at $$corner, log in build/crossings/trim_change_$$corner.log"; \
	  signoff sim $(CROSSINGS) trim_change --corner $$corner -j 1 --out build/crossings/trim_change_$$corner \
	    > build/crossings/trim_change_$$corner.log 2>&1 || status=1; \
	  grep -E "^(row|trim_change)" build/crossings/trim_change_$$corner.log; \
	done; exit $$status
