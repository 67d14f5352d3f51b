CELLS := beta_bias dco_core divider edge_counter tdc retimer watchdog_divider output_buffer
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
PYTHON ?= python3
CONFIG := signoff/taimen.toml

NETLISTS := $(CELLS:%=build/cells/%.spice)
RTL := $(wildcard rtl/*.sv)
COSIM := build/logic/taimen_cosim.vvp

.PHONY: all build netlists logic loop loop-step test check clean

all: build loop

build: netlists logic

netlists: $(NETLISTS)

# xschem exits without a netlist when HOME has no .xschem
build/cells/%.spice: cells/%.sch
	@mkdir -p $(HOME)/.xschem build/cells
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o build/cells -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "netlist of $* has no subcircuit"; rm -f $@; exit 1; }

# schematics from their scripts
.PHONY: schematics
schematics:
	@for cell in $(CELLS); do $(PYTHON) cells/draw/$$cell.py || exit 1; done

logic: $(COSIM)

$(COSIM): $(RTL)
	@mkdir -p build/logic
	iverilog -g2012 -o $@ -s taimen_cosim $(RTL)

# MAIN JOB
loop: build
	signoff sim $(CONFIG) loop --corner tt

# the loop with the 0.1% reference step 60 cycles after the close, 220 cycles in all
loop-step: build
	TAIMEN_LOOP_CYCLES=220 signoff sim $(CONFIG) loop --corner tt --out build/signoff/loop_step

test: build
	$(PYTHON) -m pytest -q tests

check: test
	signoff run $(CONFIG)

clean:
	rm -rf build
