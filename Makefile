CELLS := beta_bias dco_core divider edge_counter tdc retimer watchdog_divider output_buffer
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
PYTHON ?= python3
CONFIG := signoff/taimen.toml

NETLISTS := $(CELLS:%=build/cells/%.spice)
RTL := $(wildcard rtl/*.sv)
MODEL_SOURCES := $(wildcard model/*.sv)
COSIM := build/logic/taimen_cosim.vvp
MODEL := build/model/taimen_model.vvp
LOGIC_RTL := $(filter-out rtl/taimen_cosim.sv,$(RTL))

.PHONY: all build netlists logic model logic-bench loop test check clean

all: build loop

build: netlists logic model

netlists: $(NETLISTS)

# xschem exits without a netlist when HOME has no .xschem
build/cells/%.spice: cells/%.sch
	@mkdir -p $(HOME)/.xschem build/cells
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o build/cells -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "netlist of $* has no subcircuit"; rm -f $@; exit 1; }

logic: $(COSIM)

$(COSIM): $(RTL)
	@mkdir -p build/logic
	iverilog -g2012 -o $@ -s taimen_cosim $(RTL)

model: $(MODEL)

$(MODEL): $(MODEL_SOURCES) $(LOGIC_RTL)
	@mkdir -p build/model
	iverilog -g2012 -o $@ -s taimen_model $(MODEL_SOURCES) $(LOGIC_RTL)

# the logic around the model on synthetic tables, and the reset test (about 2 CPU minutes)
logic-bench: model
	signoff sim $(CONFIG) logic --corner tt

# MAIN JOB
loop: build
	signoff sim $(CONFIG) loop --corner tt

test: build
	$(PYTHON) -m pytest -q tests

# Thirty-two runs at once, in the rows' order: the 17 dco runs, the 9 model
# runs and the noise run, then the three loop runs, the longest, which run at
# raised priority, and the first two start-up runs. All 55 at once left 0.2 GB
# of the machine's 24 GB free ten minutes in, when each dco run saved every
# node (about 800 MB at its end, now under 300 MB). Each loop bench holds
# about 1 GB in its preset and starting runs. The shorter runs share what the
# loop runs leave, and their time-outs allow for it.
SIGNOFF_JOBS := 32

check: test
	signoff run -j $(SIGNOFF_JOBS) $(CONFIG)

clean:
	rm -rf build
