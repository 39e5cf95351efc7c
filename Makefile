# funrx build, simulation and checks

PYTHON ?= python3
CONFIG := signoff/funrx.toml
CORNER ?= tt
AMP ?= 0.2
export TMPDIR ?= /tmp

corner_tt := tt
corner_ss := ss_n40C_1v62
corner_ff := ff_125C_1v98
corner_name = $(or $(corner_$(CORNER)),$(CORNER))
at_options = $(if $(VDD),--at vdd=$(VDD)) $(if $(T),--at temp=$(T))

LOGIC_SOURCES := rtl/rx_shift.sv rtl/rx_prbs_check.sv rtl/rx_logic.sv

.PHONY: all setup logic cases tables sizes sim testmode test signoff pending layout ext crossed lock-spread model-ber datasheet flow clean

all: sim

# Install the Python packages and check the tools
setup: build/.setup
build/.setup: requirements.txt
	$(PYTHON) -m pip install --quiet -r requirements.txt
	@for tool in ngspice yosys iverilog vvp verilator openroad signoff; do \
	  command -v $$tool >/dev/null || { echo "setup: $$tool is not installed"; exit 1; }; done
	@test -n "$$PDK_ROOT" && test -d "$$PDK_ROOT/sky130A" || { echo "setup: PDK_ROOT does not hold sky130A"; exit 1; }
	@mkdir -p build && touch $@

# Synthesise the logic, write it as SPICE for the current run and compile it for d_cosim
KIT_VERILOG = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog

logic: build/logic/rx_logic.spice build/logic/rx_logic_cosim.vvp

build/logic/rx_logic.v build/logic/rx_logic.json &: $(LOGIC_SOURCES) flow/synth_logic.tcl | build/.setup
	@mkdir -p build/logic
	yosys -q -l build/logic/synth.log -c flow/synth_logic.tcl

build/logic/rx_logic.spice: build/logic/rx_logic.json python/logic_to_spice.py
	$(PYTHON) python/logic_to_spice.py build/logic/rx_logic.json $@

build/logic/rx_logic_cosim.vvp: build/logic/rx_logic.v benches/rx_logic_cosim.v
	iverilog -g2005 -DFUNCTIONAL -DUNIT_DELAY=#1 -s rx_logic_cosim -I $(KIT_VERILOG) -o $@ \
	  benches/rx_logic_cosim.v build/logic/rx_logic.v $(KIT_VERILOG)/primitives.v $(KIT_VERILOG)/sky130_fd_sc_hd.v

# Write the PWL sources of the benches
cases:
	$(PYTHON) python/write_stimuli.py tests/cases

# Sweep the devices and size the leaves
tables: build/.setup
	$(PYTHON) python/tables.py

sizes: tables
	$(PYTHON) python/size_devices.py --json build/sizing/sizes.json

# Run the whole receiver, analog on transistors and logic co-simulated: make sim CORNER=ss VDD=1.62 T=-40
sim: logic layout
	signoff sim $(CONFIG) decode --corner $(corner_name) $(at_options)

# Run the tester's sequence: make testmode AMP=0.2 CORNER=tt
testmode: logic layout
	signoff sim $(CONFIG) testmode --corner $(corner_name) --at amp=$(AMP) $(at_options)

# Run the tests, the whole sign-off of every configuration, and print what is still open. The tests and the
# short configurations run beside signoff/funrx.toml, whose decode bench is the longest job, and their
# logs follow it. A missing status counts as a failure.
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
OTHER_CONFIGS := $(filter-out $(CONFIG),$(CONFIGS))

test: logic layout
	@rm -rf build/test && mkdir -p build/test
	@echo "test: pytest and $(OTHER_CONFIGS) run beside $(CONFIG)"
	@( $(PYTHON) -m pytest -q tests > build/test/pytest.log 2>&1; echo $$? > build/test/pytest.status ) & \
	for config in $(OTHER_CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  ( signoff run $$config > build/test/$$name.log 2>&1; echo $$? > build/test/$$name.status ) & \
	done; \
	echo "test: signoff run $(CONFIG)"; signoff run $(CONFIG); echo $$? > build/test/$(notdir $(basename $(CONFIG))).status; \
	wait; \
	echo "test: pytest"; cat build/test/pytest.log; \
	for config in $(OTHER_CONFIGS); do echo "test: signoff run $$config"; cat build/test/$$(basename $$config .toml).log; done; \
	failed=0; \
	for name in pytest $(notdir $(basename $(CONFIGS))); do \
	  status=$$(cat build/test/$$name.status 2>/dev/null); \
	  if [ "$$status" != 0 ]; then echo "test: $$name failed (status '$$status')"; failed=1; fi; \
	done; \
	exit $$failed
	@$(MAKE) --no-print-directory pending

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

# Draw the core
CORE_CELLS := rx_amp rx_slicer

layout: build/.setup
	$(PYTHON) layout/rx_amp.py --out build/layout --png doc
	$(PYTHON) layout/rx_slicer.py --out build/layout --png doc

# Extract the drawn core into build/extracted and rerun test mode with it at tt
ext: layout logic
	signoff extract signoff/core.toml $(CORE_CELLS)
	signoff sim $(CONFIG) testmode --corner tt

# Run the stock OpenROAD flow on the logic into build/flow and print its figures
flow:
	$(PYTHON) python/flow_bench.py

# Run each block's shortest bench at the crossed corners and the timer's 30 mismatch samples at the two
# RC ends, outside CI, into doc/crossed_corners_table.rst
CROSSED_JOBS ?= 3
crossed: layout
	$(PYTHON) python/crossed.py $(CROSSED_JOBS)

# Run long bit-error records of the model at every corner and an amplitude sweep, into doc/model_ber.rst
model-ber: layout
	$(PYTHON) python/model_ber_records.py

# Run lock_block's 30 mismatch samples at the two RC ends with track high, outside CI, into doc/lock_spread.rst
LOCK_SPREAD_JOBS ?= 3
lock-spread: logic layout
	$(PYTHON) python/lock_spread.py $(LOCK_SPREAD_JOBS)

# Write doc/datasheet.md and its plots from the last signoff run of signoff/funrx.toml
datasheet: build/.setup
	$(PYTHON) python/datasheet.py

clean:
	rm -rf build
