# Voltage doubler build and checks

PYTHON ?= python3
CONFIG := signoff/doubler.toml
CORNER ?= tt

.PHONY: all rtl sim test check clean

all: rtl

# Compile the calibration search for d_cosim
rtl: build/cal_search.vvp

build/cal_search.vvp: rtl/cal_search.sv rtl/cal_search_cosim.sv
	@mkdir -p build
	iverilog -g2012 -o $@ $^

# Run the pump bench at one corner and one condition
# The configuration stops a whole-circuit run after 5 minutes to keep CI short, so this copy gives
# each run 90 minutes; the copy is generated into build/ and changes nothing else.
FCLK ?= 2e6
TARGET ?= 1.8
ILOAD ?= 1e-5

build/sim.toml: $(CONFIG)
	@mkdir -p build
	sed 's/^minutes = 5$$/minutes = 90/' $< > $@

sim: all build/sim.toml
	signoff sim build/sim.toml pump --corner $(CORNER) --samples 0 --at fclk=$(FCLK) --at target=$(TARGET) --at iload=$(ILOAD) --out build/sim

# Run the tests of the project's own code
test: all
	$(PYTHON) -m pytest -q tests

# Run what CI runs
check: test
	signoff run $(CONFIG)

clean:
	rm -rf build
