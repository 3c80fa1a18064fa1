PYTHON ?= python3
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
CONFIG := signoff/noatally.toml
CORNER ?= tt

.PHONY: setup count test signoff bench cases clean layout plot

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
