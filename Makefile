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

.PHONY: all setup logic cases tables sizes sim testmode test signoff pending layout ext model-ber datasheet clean

all: sim

# Install the Python packages and check the tools
setup: build/.setup
build/.setup: requirements.txt
	$(PYTHON) -m pip install --quiet -r requirements.txt
	@for tool in ngspice yosys iverilog vvp signoff; do \
	  command -v $$tool >/dev/null || { echo "setup: $$tool is not installed"; exit 1; }; done
	@test -n "$$PDK_ROOT" && test -d "$$PDK_ROOT/sky130A" || { echo "setup: PDK_ROOT does not hold sky130A"; exit 1; }
	@mkdir -p build && touch $@

# Synthesise the logic and write it as SPICE
logic: build/logic/rx_logic.spice
build/logic/rx_logic.spice: $(LOGIC_SOURCES) scripts/synth_logic.tcl scripts/logic_to_spice.py | build/.setup
	@mkdir -p build/logic
	yosys -q -l build/logic/synth.log -c scripts/synth_logic.tcl
	$(PYTHON) scripts/logic_to_spice.py build/logic/rx_logic.json $@

# Write the PWL sources of the benches
cases:
	$(PYTHON) python/write_stimuli.py tests/cases

# Sweep the devices and size the leaves
tables: build/.setup
	$(PYTHON) scripts/tables.py

sizes: tables
	$(PYTHON) python/size_devices.py --json build/sizing/sizes.json

# Run the whole receiver on transistors: make sim CORNER=ss VDD=1.62 T=-40
sim: logic
	signoff sim $(CONFIG) decode --corner $(corner_name) $(at_options)

# Run the tester's sequence: make testmode AMP=0.2 CORNER=tt
testmode: logic
	signoff sim $(CONFIG) testmode --corner $(corner_name) --at amp=$(AMP) $(at_options)

# Run the tests, the whole sign-off of every configuration, and print what is still open
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

test: logic
	$(PYTHON) -m pytest -q tests
	@for config in $(CONFIGS); do echo "test: signoff run $$config"; signoff run $$config || exit 1; done
	@$(MAKE) --no-print-directory pending

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

# Not built yet
layout ext model-ber datasheet:
	@echo "make $@: not built yet; see signoff/pending"
	@exit 1

clean:
	rm -rf build
