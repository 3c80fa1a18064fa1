PYTHON ?= python3
CONFIG := signoff/noatally.toml
CORNER ?= tt

.PHONY: setup count test signoff bench cases clean

setup:
	$(PYTHON) -m pip install --quiet --no-cache-dir -r requirements.txt

# MAIN JOB
count: setup build/burst.vvp
	signoff sim $(CONFIG) count --corner $(CORNER)

test: setup
	$(PYTHON) -m pytest -q tests

# ONE BENCH AT ONE CORNER, e.g. make bench BENCH=hold CORNER=ff_hot
bench: setup build/burst.vvp
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

signoff: setup build/burst.vvp
	signoff run $(CONFIG)

cases:
	$(PYTHON) tests/cases/make_cases.py

clean:
	rm -rf build

# CO-SIMULATED LOGIC
build/burst.vvp: rtl/burst.sv
	mkdir -p build
	iverilog -g2012 -s burst_cosim -o $@ $<
