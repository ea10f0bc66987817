SIGNOFF_CONFIG := signoff/vinmode.toml
COSIM := build/cosim/vinmode_cal_cosim.so

.PHONY: all setup cosim wake test pytest signoff pending clean

all: cosim

setup:
	tools/setup

cosim: $(COSIM)

$(COSIM): rtl/vinmode_cal.sv rtl/vinmode_cal_cosim.sv rtl/Makefile
	$(MAKE) -C rtl

# a whole wake and search at typical: found code, lo frequency, time to done
wake: setup cosim
	signoff sim $(SIGNOFF_CONFIG) search_high --corner tt

pytest: setup cosim
	python3 -m pytest -q tests

signoff: setup cosim
	signoff run $(SIGNOFF_CONFIG)

pending:
	@echo "open items (signoff/pending):"
	@cat signoff/pending

# the pytest suite, then the whole sign-off; open items are printed either way
test: pytest
	status=0; signoff run $(SIGNOFF_CONFIG) || status=$$?; $(MAKE) --no-print-directory pending; exit $$status

clean:
	rm -rf build
