# mustune-dco build

XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
SCHEMATICS := $(wildcard xschem/*.sch)
NETLISTS := $(patsubst xschem/%.sch,build/netlist/%.spice,$(SCHEMATICS))
RTL := rtl/mask_gen.sv rtl/counter.sv rtl/estimator.sv rtl/deviation.sv rtl/modulation.sv \
       rtl/dither.sv rtl/fraction_crossing.sv rtl/dco_logic.sv

.PHONY: all deps netlist cosim layout layout-picture flow run test signoff clean

all: netlist cosim layout

# Install the Python packages the measurements and tests import
deps:
	python3 -m pip install --quiet "numpy>=2" pytest

# Netlist leaf schematics
# Each run gets its own undo store, because xschem runs that start together can exit with no netlist.
netlist: $(NETLISTS)

build/netlist/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' -o $(CURDIR)/$(@D) $<
	@test -s $@

# Build the logic and its co-simulation top
cosim: build/cosim/dco_logic.vvp build/cosim/dco_cosim.vvp

build/cosim/dco_logic.vvp: $(RTL)
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ -s dco_logic $(RTL)

build/cosim/dco_cosim.vvp: $(RTL) rtl/dco_cosim.sv
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ -s dco_cosim $(RTL) rtl/dco_cosim.sv

# Draw the fine bank array
# The folder is emptied first, because Magic would reload a stale unit cell whose generated devices are gone.
layout: build/layout/fine_bank.gds

build/layout/fine_bank.gds: layout/fine_bank.tcl
	rm -rf $(@D)
	@mkdir -p $(@D)
	cd $(@D) && magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc $(CURDIR)/layout/fine_bank.tcl < /dev/null > fine_bank.log 2>&1
	@test -s $@

# Picture of the drawn array for the datasheet, with KLayout's Python module
layout-picture: build/layout/fine_bank.gds
	$(PYTHON_EXE) tools/layout_png.py $< doc/fine_bank_layout.png

# Place and route the logic with the stock OpenROAD flow at slow and fast
flow:
	flow/run_flow.sh

# Run the whole circuit through one estimation at typical, and the tank model beside it
# A mask of 4 REF cycles cannot resolve the step, so the summary takes the fine step that the
# transistors show and the model's estimate at 2^15 cycles, each named by its source.
SEQUENCE_RUN := build/signoff/dco.sim.sequence/spec/sequence/tt
MODEL_RUN := build/signoff/dco.sim.model/spec/model/tt

run: deps all
	@echo "Running one estimation sequence (MASK_CYCLES = 4, FINE_IN = 128) on the whole circuit at typical:"
	@echo "transistors with the extracted fine array, the logic in Icarus through d_cosim."
	@echo "The tank model's estimate at 2^15 REF cycles runs beside it on a second core, its log in build/run_model.log."
	@echo "This takes 15 to 30 minutes, the fine array's extraction included, and prints nothing until its figures."
	@mkdir -p build
	signoff sim -j 1 signoff/dco.toml model --corner tt > build/run_model.log 2>&1 & model=$$!; \
	signoff sim -j 1 signoff/dco.toml sequence --corner tt; sequence=$$?; \
	wait $$model || { echo "the model run failed, see build/run_model.log"; exit 1; }; \
	exit $$sequence
	python3 tools/run_summary.py $(SEQUENCE_RUN)/post.log $(MODEL_RUN)/command.log --cycles 4

test: deps all
	python3 -m pytest -q tests

signoff: deps all
	signoff run signoff/dco.toml
	signoff run signoff/fine_bank.toml

# Run the block benches once at the supply, temperature and process crossings outside CI
.PHONY: crossings
CROSSINGS_JOBS ?= 3

crossings: deps netlist layout
	signoff run crossings/dco_crossings.toml -j $(CROSSINGS_JOBS)

clean:
	rm -rf build
