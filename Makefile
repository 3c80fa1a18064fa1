PYTHON ?= python3
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
CONFIG := signoff/noatally.toml
CORNER ?= tt

.PHONY: setup count test signoff bench cases clean crossings layout plot datasheet-sweeps plots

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
	signoff run signoff/array.toml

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

# DATASHEET, outside CI
# The plots read the run folders of the last `make signoff` and of the sweeps.
# Away from 27 C and 1.8 V a point misses the step row, which holds at tt only,
# and signoff sim then exits non-zero, so its status is not used here; the plot
# script fails instead on any point that left no waveform.
datasheet-sweeps: setup layout build/burst.vvp
	rm -rf build/datasheet
	-signoff sim $(CONFIG) packet --corner tt --samples 0 --at temp=-40,27,105 --out build/datasheet/temp
	-signoff sim $(CONFIG) packet --corner tt --samples 0 --at vdd=1.62,1.8,1.98 --out build/datasheet/vdd

plots:
	$(PYTHON) -m pip install --quiet --no-cache-dir -r requirements-doc.txt
	$(PYTHON) doc/plots.py

# BURST GENERATOR BENCHES
.PHONY: logic flow

logic:
	$(PYTHON) -m noatally.logic

flow:
	$(PYTHON) flow/run.py

# GAIN CALIBRATION, the array run outside CI
# A 64 by 64 array of the real-number model, calibrated as the tester does.
# The model's TICK_NS is raised to 20 ns, so that the run takes under three minutes
# on one core. COL is read only once settled, so the tick does not move the counts.
PIXEL_MODEL ?= rtl/pixel_model.sv
CALIBRATION_TICK_NS ?= 20

.PHONY: calibration-array calibration-cases

calibration-array: setup
	$(PYTHON) sweeps/calibration_array.py --model $(PIXEL_MODEL) --out build/calibration \
	  --rows 64 --columns 64 --tick-ns $(CALIBRATION_TICK_NS)

calibration-cases:
	$(PYTHON) tests/cases/make_calibration_cases.py

# REAL-NUMBER MODEL
# Fit and agreement run at one corner, e.g. make model CORNER=ss_cold
.PHONY: model model-cases

model: setup layout
	signoff sim $(CONFIG) model --corner $(CORNER) --samples 0

model-cases:
	$(PYTHON) tests/cases/make_model_cases.py

# ARRAY BENCH CASES
.PHONY: array-cases

array-cases:
	$(PYTHON) tests/cases/make_array_cases.py
