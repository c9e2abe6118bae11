PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG = signoff/elaramp.toml

.PHONY: all deps test tone signoff trim-mismatch clean

all: build/elaramp_diff.vvp

build/elaramp_diff.vvp: rtl/elaramp_diff.sv rtl/elaramp_diff_cosim.sv
	mkdir -p build
	iverilog -g2012 -Wall -o $@ $^

deps:
	$(PYTHON) -c "import numpy, pytest" 2>/dev/null || $(PYTHON) -m pip install --quiet numpy pytest

test: all deps
	$(PYTHON) bench/make_cases.py --check
	cd python && $(PYTHON) -m pytest -q tests

tone: all deps
	$(SIGNOFF) sim $(CONFIG) tone --corner tt

signoff: all deps
	$(SIGNOFF) run $(CONFIG)

clean:
	rm -rf build

# ten fixed-seed mismatch samples of the trim bench at tt, recorded in doc/
trim-mismatch: all deps
	$(SIGNOFF) sim $(CONFIG) trim --corner tt --samples 10 > doc/trim_mismatch.txt 2>&1; \
	  status=$$?; cat doc/trim_mismatch.txt; exit $$status
