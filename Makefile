# Voltage doubler build and checks

PYTHON ?= python3
CONFIG := signoff/doubler.toml
CORNER ?= tt

.PHONY: all rtl layout layout-check layout-png sim crossings test check clean

all: rtl layout

# Compile the calibration search for d_cosim
rtl: build/cal_search.vvp

build/cal_search.vvp: rtl/cal_search.sv rtl/cal_search_cosim.sv
	@mkdir -p build
	iverilog -g2012 -o $@ $^

# Draw the flying pair from the kit's device generators
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

layout: build/layout/flying_pair.gds

build/layout/flying_pair.gds: layout/flying_pair.tcl
	@mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) $< $@ > build/layout/magic.log 2>&1 || (tail -20 build/layout/magic.log; exit 1)
	@test -s $@ || (echo "no GDS written, see build/layout/magic.log"; exit 1)

# Check the drawn flying pair: own layout rules, then its sign-off configuration
layout-check: layout
	$(PYTHON) scripts/layout_rules.py build/layout/flying_pair.gds
	signoff run signoff/flying_pair.toml

# Redraw the picture of the flying pair in doc/
layout-png: layout
	$(PYTHON) scripts/layout_png.py build/layout/flying_pair.gds doc/flying_pair_layout.png

# Run the pump bench at one corner and one condition
FCLK ?= 2e6
TARGET ?= 1.8
ILOAD ?= 1e-5

sim: all
	signoff sim $(CONFIG) pump --corner $(CORNER) --samples 0 --at fclk=$(FCLK) --at target=$(TARGET) --at iload=$(ILOAD) --out build/sim

# Run the block benches at the crossings of the ranges, and the pump where headroom is tightest
# It runs outside CI; "Crossings of the operating ranges" under doc/ records its results.
crossings: all
	status=0; \
	signoff sim sweeps/crossings.toml loop bias_startup sequence --out build/crossings/blocks || status=$$?; \
	signoff sim sweeps/crossings.toml pump --corner ff_low_hot --samples 0 --at fclk=2e6 --at target=1.8 \
		--at iload=1e-5 --out build/crossings/pump || status=$$?; \
	exit $$status

# Run the tests of the project's own code
test: all
	$(PYTHON) -m pytest -q tests

# Run what CI runs
# The main configuration takes all cores but one. The flying pair's configuration, the skewed-process one
# and the least-need one run one after the other on the last core, so that no more simulations run than
# there are cores and each run's analysis time is close to its CPU time; their logs follow the main one.
# Every configuration runs even when another fails, and any failure sets the exit status.
CORES ?= $(shell nproc)
MAIN_JOBS := $(shell n=$(CORES); [ $$n -gt 1 ] && echo $$((n - 1)) || echo 1)

check: test
	$(PYTHON) scripts/layout_rules.py build/layout/flying_pair.gds
	status=0; \
	( s=0; \
	  signoff run -j 1 signoff/flying_pair.toml > build/flying_pair.log 2>&1 || s=1; \
	  signoff run -j 1 signoff/skew.toml > build/skew.log 2>&1 || s=1; \
	  signoff run -j 1 signoff/least_need.toml > build/least_need.log 2>&1 || s=1; \
	  exit $$s ) & side=$$!; \
	signoff run -j $(MAIN_JOBS) $(CONFIG) || status=$$?; \
	wait $$side || status=$$?; \
	cat build/flying_pair.log build/skew.log build/least_need.log; exit $$status

clean:
	rm -rf build
