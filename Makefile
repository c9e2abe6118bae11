PYTHON ?= python3
PYTHON_EXE ?= /opt/eda/bin/python3
SIGNOFF ?= signoff
CONFIG = signoff/elaramp.toml

.PHONY: all deps test tone signoff ramp-mismatch trim-mismatch crossings clean layout layout-png check-layout check-model

all: build/elaramp_diff.vvp layout

build/elaramp_diff.vvp: rtl/elaramp_diff.sv rtl/elaramp_diff_cosim.sv
	mkdir -p build
	iverilog -g2012 -Wall -o $@ $^

deps:
	$(PYTHON) -c "import numpy, pytest" 2>/dev/null || $(PYTHON) -m pip install --quiet numpy pytest

test: all deps check-layout
	$(PYTHON) bench/make_cases.py --check
	cd python && $(PYTHON) -m pytest -q tests

# the model against the loop equations that its parameters are fitted to
check-model: deps
	cd python && $(PYTHON) -m pytest -q tests/test_model.py

tone: all deps
	$(SIGNOFF) sim $(CONFIG) tone --corner tt

# every configuration in signoff/ at once, each with its own verdict and log
# signoff starts runs in the order of the rows, so the macro's last short runs
# leave cores idle. The drawn blocks' configurations fill them, two cores each
# on a machine of eight or more; on a smaller one they take one each beside
# the macro's full count.
CORES ?= $(shell nproc)
DRAWN_CORES = $(shell echo $$(( $(CORES) >= 8 ? 2 : 1 )))
MACRO_CORES = $(shell echo $$(( $(CORES) >= 8 ? $(CORES) - $(DRAWN_CORES) : $(CORES) )))

signoff: all deps
	mkdir -p build
	status=0; pids=""; \
	for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do \
	  name=$$(basename $$config .toml); \
	  if [ $$config = $(CONFIG) ]; then jobs=$(MACRO_CORES); else jobs=$(DRAWN_CORES); fi; \
	  $(SIGNOFF) run $$config -j $$jobs > build/signoff_$$name.log 2>&1 & \
	  pids="$$pids $$!:$$name"; \
	done; \
	for entry in $$pids; do \
	  wait $${entry%%:*} || status=1; \
	  echo "== $${entry#*:}"; cat build/signoff_$${entry#*:}.log; \
	done; \
	exit $$status

clean:
	rm -rf build

# records of the fixed-seed mismatch samples at tt, kept in doc/ with their misses
# The two supplies of ramp-mismatch run at once, JOBS runs each.
# A target fails when a run leaves no figure.
SAMPLES ?= 10
JOBS ?= 3

ramp-mismatch: all deps
	rm -rf build/ramp_mismatch && mkdir -p build/ramp_mismatch
	for vdd in 1.2 1.32; do \
	  ( $(SIGNOFF) sim $(CONFIG) ramp --corner tt --samples $(SAMPLES) --at vdd=$$vdd -j $(JOBS) \
	    --out build/ramp_mismatch/vdd_$$vdd > build/ramp_mismatch/vdd_$$vdd.log 2>&1; \
	  echo "exit status $$?" >> build/ramp_mismatch/vdd_$$vdd.log ) & \
	done; wait
	$(PYTHON) bench/records.py ramp --samples $(SAMPLES) build/ramp_mismatch/vdd_1.2 \
	  build/ramp_mismatch/vdd_1.32 > doc/ramp_mismatch.txt; \
	  status=$$?; cat doc/ramp_mismatch.txt; exit $$status

# one trim at 1.2 V and 27 C a sample, then its slopes at the four extremes
trim-mismatch: all deps
	rm -rf build/trim_mismatch && mkdir -p build/trim_mismatch
	ELARAMP_TRIM_EXTREMES=1 $(SIGNOFF) sim $(CONFIG) trim --corner tt --samples $(SAMPLES) \
	  --at vdd=1.2 --at temp=27 -j $(JOBS) --out build/trim_mismatch/tt > build/trim_mismatch/tt.log 2>&1; \
	  echo "exit status $$?" >> build/trim_mismatch/tt.log
	$(PYTHON) bench/records.py trim --samples $(SAMPLES) build/trim_mismatch/tt > doc/trim_mismatch.txt; \
	  status=$$?; cat doc/trim_mismatch.txt; exit $$status

# each block's shortest bench once at the crossings of the ranges, outside CI
# Every crossing names its supply and temperature, so the trim runs once and
# ELARAMP_TRIM_WHOLE makes that run measure both the slopes and the leak corner.
CROSSINGS ?= slow_cold fast_low_supply slow_hot_high_supply ss_passives_fast ff_passives_slow
crossing_slow_cold = --corner slow --at vdd=1.08 --at temp=0
crossing_fast_low_supply = --corner fast --at vdd=1.08 --at temp=70
crossing_slow_hot_high_supply = --corner slow --at vdd=1.32 --at temp=70
crossing_ss_passives_fast = --corner ss_passives_fast --at vdd=1.08 --at temp=0
crossing_ff_passives_slow = --corner ff_passives_slow --at vdd=1.32 --at temp=70

crossings: all deps
	rm -rf build/crossings && mkdir -p build/crossings
	$(foreach crossing,$(CROSSINGS),ELARAMP_TRIM_WHOLE=1 $(SIGNOFF) sim bench/crossings.toml stab ramp trim \
	  $(crossing_$(crossing)) -j $(JOBS) --out build/crossings/$(crossing) > build/crossings/$(crossing).log 2>&1; \
	  echo "exit status $$?" >> build/crossings/$(crossing).log;)
	$(PYTHON) bench/records.py crossings $(addprefix build/crossings/,$(CROSSINGS)) > doc/crossings.rst; \
	  status=$$?; cat doc/crossings.rst; exit $$status

# the drawn core and op-amp from the kit's PCells, and their pictures in doc/ from the same scripts
layout:
	$(PYTHON_EXE) layout/elaramp_cells.py build/layout/elaramp_cells.gds
	$(PYTHON_EXE) layout/elaramp_opamp.py build/layout/elaramp_opamp.gds

# every bit's units centred on their array, which lvs cannot see
check-layout:
	$(PYTHON_EXE) layout/elaramp_cells.py build/layout/elaramp_cells.gds --check-centroids

layout-png:
	$(PYTHON_EXE) layout/elaramp_cells.py build/layout/elaramp_cells.gds --png doc/elaramp_cells.png
	$(PYTHON_EXE) layout/elaramp_opamp.py build/layout/elaramp_opamp.gds --png doc/elaramp_opamp.png

# datasheet plots into doc/, from a signoff run's folder or from signoff sim --out folders
# (RUN="build/a build/b"); matplotlib is needed here only, so CI does not install it
RUN ?= build/signoff/elaramp

.PHONY: plots plot-deps

plot-deps: deps
	$(PYTHON) -c "import matplotlib" 2>/dev/null || $(PYTHON) -m pip install --quiet matplotlib

plots: plot-deps
	$(PYTHON) doc/plots.py $(RUN)
