PYTHON ?= python3
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
CONFIG := signoff/noatally.toml
CORNER ?= tt

.PHONY: setup count test signoff bench cases clean crossings layout plot

setup:
	$(PYTHON) -m pip install --quiet --no-cache-dir -r requirements.txt

# MAIN JOB
count: setup layout build/burst.vvp
	signoff sim $(CONFIG) count --corner $(CORNER)

test: setup
	$(PYTHON) -m pytest -q tests

# ONE BENCH AT ONE CORNER, e.g. make bench BENCH=hold CORNER=ff_hot
bench: setup layout build/burst.vvp
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

signoff: setup layout build/burst.vvp
	signoff run $(CONFIG)
	signoff run signoff/pixel.toml

# CROSSINGS OF THE RANGES, outside CI
# One run of each block's shortest bench at each added corner, every log kept.
# A bench that misses a row or fails to run does not stop the others.
CROSSINGS := sweeps/crossings.toml
CROSSING_CORNERS := ss_cold_vdd_high ff_hot_vdd_low ss_cold_passives_low ff_hot_passives_high
CROSSING_BENCHES := rearm packet wake count

crossings: setup
	signoff validate $(CROSSINGS)
	rm -rf build/crossings
	mkdir -p build/crossings
	git describe --always --dirty --abbrev=12 > build/crossings/revision
	for corner in $(CROSSING_CORNERS); do \
	  for bench in $(CROSSING_BENCHES); do \
	    signoff sim $(CROSSINGS) $$bench --corner $$corner --samples 0 \
	      --out build/crossings/$$bench.$$corner > build/crossings/$$bench.$$corner.log 2>&1; \
	    echo "$$bench $$corner exit $$?" | tee -a build/crossings/status; \
	    grep -E "^($$bench |row )" build/crossings/$$bench.$$corner.log || true; \
	  done; \
	done

cases:
	$(PYTHON) tests/cases/make_cases.py

clean:
	rm -rf build

# LAYOUT
layout: build/gds/pixel.gds

build/gds/pixel.gds: layout/pixel.py
	$(KLAYOUT_PYTHON) layout/pixel.py

plot: build/gds/pixel.gds layout/plot.py
	$(KLAYOUT_PYTHON) layout/plot.py

# CO-SIMULATED LOGIC
build/burst.vvp: rtl/burst.sv
	mkdir -p build
	iverilog -g2012 -s burst_cosim -o $@ $<

# REAL-NUMBER MODEL
# Fit and agreement run at one corner, e.g. make model CORNER=ss_cold
.PHONY: model model-cases

model: setup layout
	signoff sim $(CONFIG) model --corner $(CORNER) --samples 0

model-cases:
	$(PYTHON) tests/cases/make_model_cases.py
