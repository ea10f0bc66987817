CONFIGS := signoff/vinmode_core.toml signoff/vinmode.toml
COSIM := build/cosim/vinmode_cal_cosim.so
GDS := build/gds/vinmode_core.gds
EXTRACTED := build/extracted/vinmode_core_merged.spice

.PHONY: all setup cosim layout wake test pytest signoff pending crossings results clean

all: cosim layout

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

# a whole wake and search at typical: found code, lo frequency, time to done
wake: setup cosim layout
	signoff sim signoff/vinmode.toml search_high --corner tt

pytest: setup
	python3 -m pytest -q tests

signoff: setup cosim layout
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

clean:
	rm -rf build
