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

.PHONY: all build netlists logic model logic-bench loop layout ring-cap dac-mismatch test check clean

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

# LAYOUT
# HEADER_L=0.7 draws the header and its diode at that length and the same W/L,
# in a folder of its own.
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
HEADER_L ?=
LAYOUT_DIR := build/layout$(if $(HEADER_L),/header_l$(HEADER_L))

layout:
	@mkdir -p $(LAYOUT_DIR)
	@rm -f $(LAYOUT_DIR)/*.mag $(LAYOUT_DIR)/dco_core.drc
	LAYOUT_DIR=$(LAYOUT_DIR) HEADER_L=$(HEADER_L) $(MAGIC) layout/dco_core.tcl > $(LAYOUT_DIR)/layout.log 2>&1
	@grep -q '^total ' $(LAYOUT_DIR)/dco_core.drc 2>/dev/null || { tail -5 $(LAYOUT_DIR)/layout.log; echo "layout: no DRC report"; exit 1; }
	@echo "DRC, full rules:"; cat $(LAYOUT_DIR)/dco_core.drc

# the ring nodes' load from a capacitance-only extraction
ring-cap: layout build/cells/dco_core.spice
	@rm -f $(LAYOUT_DIR)/dco_core_c.spice
	cd $(LAYOUT_DIR) && $(MAGIC) $(CURDIR)/layout/extract.tcl > extract.log 2>&1
	$(PYTHON) layout/ring_cap.py $(LAYOUT_DIR)/dco_core_c.spice build/cells/dco_core.spice

# fine DAC cell steps over 60 mismatch seeds at four conditions, two runs at a time
DAC_CONDITIONS := tt:27 ss:-40 ss:125 ff:-40

dac-mismatch: build/cells/beta_bias.spice build/cells/dco_core.spice
	@for condition in $(DAC_CONDITIONS); do \
	  corner=$${condition%%:*}; temp=$${condition##*:}; \
	  $(PYTHON) -m taimen.dac_mismatch --corner $$corner --temp $$temp --seeds 60 --jobs 2 \
	    --folder build/dac_mismatch/$${corner}_$$temp || exit 1; \
	done

test: build
	$(PYTHON) -m pytest -q tests

# No more simulations at once than the machine's eight cores. Runs start in
# the rows' order, so the three loop runs, the longest, come after the 17 dco
# runs, the 9 model runs and the noise run. Each loop bench keeps its two
# transistor runs side by side, and every other bench runs one simulation at
# a time: five runs at once, three of them loop runs, make eight simulations.
# bash's times gives the CPU of the shell, then of signoff and every run it
# started (in a pipe it would run in a subshell with no children).
SIGNOFF_JOBS := 5

check: test
	TAIMEN_WORKERS=1 TAIMEN_LOOP_WORKERS=2 bash -c 'signoff run -j $(SIGNOFF_JOBS) $(CONFIG); \
	  status=$$?; echo "CPU of the sign-off run (user, system), the shell and then every run:"; \
	  times; exit $$status'

clean:
	rm -rf build
