CONFIGS := signoff/vinmode_core.toml signoff/vinmode.toml
COSIM := build/cosim/vinmode_cal_cosim.so
GDS := build/gds/vinmode_core.gds
EXTRACTED := build/extracted/vinmode_core_merged.spice
LOGIC := build/logic/vinmode_cal.spice
LOGIC_SYNTH := build/logic/flow/results/sky130hd/vinmode_cal/base/1_2_yosys.v
CELLS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
LOGIC_PINS := refclk pre en band win 'tgt[11:0]' 'b[4:0]' even_on odd_on done

.PHONY: all setup cosim layout logic flow wake test pytest signoff pending crossings results datasheet clean

all: cosim layout logic

setup:
	tools/setup

cosim: $(COSIM)

$(COSIM): rtl/vinmode_cal.sv rtl/vinmode_cal_cosim.sv rtl/Makefile
	$(MAKE) -C rtl

# the drawn core, its extraction and the netlist that the benches simulate
layout: $(EXTRACTED)

$(GDS): layout/core.py
	python3 layout/core.py

$(EXTRACTED): $(GDS) tools/merge_fingers.py signoff/vinmode_core.toml $(wildcard spice/*.sp)
	signoff extract signoff/vinmode_core.toml
	python3 tools/merge_fingers.py build/extracted/vinmode_core.spice $@

# the logic as kit cells for the powerdown bench: the stock flow's synthesis, in SPICE
logic: $(LOGIC)

$(LOGIC_SYNTH): rtl/vinmode_cal.sv flow/config.mk flow/vinmode_cal.sdc
	@test -n "$(FLOW_HOME)" || { echo "FLOW_HOME is not set" >&2; exit 1; }
	rm -rf build/logic/flow
	TMPDIR=/tmp $(MAKE) --no-print-directory -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=$(CURDIR)/flow/config.mk WORK_HOME=$(CURDIR)/build/logic/flow synth

$(LOGIC): $(LOGIC_SYNTH) tools/netlist_spice.py
	python3 tools/netlist_spice.py $(LOGIC_SYNTH) $@ --spice $(CELLS)/spice/sky130_fd_sc_hd.spice \
	  --liberty $(CELLS)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib --pins $(LOGIC_PINS)

# the logic through the whole stock flow in build/flow, with its slack, area and power
flow:
	python3 flow/run.py

# a whole wake and search at typical: found code, lo frequency, time to done
wake: setup cosim layout
	signoff sim signoff/vinmode.toml search_high --corner tt

pytest: setup
	python3 -m pytest -q tests

signoff: setup cosim layout logic
	status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

pending:
	@echo "open items (signoff/pending):"
	@cat signoff/pending

# the pytest suite, then the whole sign-off of each configuration; open items are printed either way
test: pytest
	status=0; $(MAKE) --no-print-directory signoff || status=$$?; $(MAKE) --no-print-directory pending; exit $$status

# each block's shortest bench at the corner crossings, outside CI; writes docs/crossings.md
crossings: setup layout
	python3 crossings/run.py

# the README's results table from the last whole sign-off in this tree
results:
	python3 tools/results.py --target README.md \
	  --run signoff/vinmode.toml build/signoff/vinmode/spec/values.csv \
	  --run signoff/vinmode_core.toml build/signoff/vinmode_core/spec/values.csv \
	  --commit "$$(git rev-parse --short HEAD)$$(git diff --quiet HEAD -- . ':!README.md' || echo ' with local changes')" \
	  --date "$$(date -u -r build/signoff/vinmode/spec/values.csv '+%Y-%m-%d %H:%M UTC')" \
	  --command "make test"

# the datasheet's tables and plots from the last whole sign-off in the tree, with pushing from its own run
datasheet:
	signoff sim signoff/vinmode.toml pushing
	python3 tools/datasheet.py --spec build/signoff/vinmode/spec --core-spec build/signoff/vinmode_core/spec \
	  --pushing build/signoff/vinmode.sim.pushing/spec/pushing \
	  --pushing-command "signoff sim signoff/vinmode.toml pushing" \
	  --commit "$$(git rev-parse --short HEAD)$$(git diff --quiet HEAD -- . ':!docs/datasheet.md' ':!docs/datasheet' || echo ' with local changes')" \
	  --date "$$(date -u -r build/signoff/vinmode/spec/values.csv '+%Y-%m-%d %H:%M UTC')" \
	  --command "make test"

clean:
	rm -rf build
