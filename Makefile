# Ortrim build and test

XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
SCHEMATICS := $(wildcard xschem/*.sch)
NETLISTS := $(patsubst xschem/%.sch,build/xschem/%.spice,$(SCHEMATICS))
RTL := rtl/ortrim_cal.sv rtl/ortrim_cal_cosim.sv
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUTS := $(patsubst layout/%.tcl,build/layout/%.gds,$(wildcard layout/*.tcl))
CORNER ?= tt_027C_1v80
PYTHON_EXE ?= python3

.PHONY: all netlists rtl layout pictures sim sweep plots crossings test clean

all: netlists rtl layout

netlists: $(NETLISTS)

# netlist a leaf cell; xschem wants its own folder under HOME
build/xschem/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o $(@D) $< >$(@D)/$*.log 2>&1
	@test -s $@ || { echo "xschem wrote no netlist for $<, see $(@D)/$*.log"; exit 1; }

# draw a cell with the kit's device generators; Magic runs in build/layout
layout: $(LAYOUTS)

build/layout/%.gds: layout/%.tcl
	@mkdir -p $(@D)
	@rm -f $@
	cd $(@D) && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/$< >$*.log 2>&1 </dev/null
	@test -s $@ || { echo "magic wrote no layout for $<, see $(@D)/$*.log"; exit 1; }

# draw the layouts for the documents; CI does not redraw them
pictures: layout
	$(PYTHON_EXE) layout/picture.py $(patsubst layout/%.tcl,%,$(wildcard layout/*.tcl))

rtl: build/ortrim_cal_cosim.vvp

# compile the search for d_cosim, its wrapper as the only root
build/ortrim_cal_cosim.vvp: $(RTL)
	@mkdir -p $(@D)
	iverilog -g2012 -s ortrim_cal_cosim -o $@ $(RTL)

# run the nominal channel alone, without the mismatch samples
sim: all
	signoff sim signoff/ortrim.toml channel --corner $(CORNER) --samples 0

# record calibrations, the transfer and the tracking records on the model, from the last sign-off run; CI does not
SIGNOFF_RUN ?= build/signoff/ortrim
sweep:
	tclsh model/sweep.tcl $(SIGNOFF_RUN)

# draw the datasheet's curves from their benches and the last sign-off run; CI does not
plots: all
	command -v gnuplot >/dev/null || { apt-get update -qq && apt-get install -y --no-install-recommends gnuplot-nox; }
	tclsh doc/plots.tcl $(SIGNOFF_RUN)

# run the short benches once at the crossings of the specification's ranges; CI does not
crossings: all
	signoff sim signoff/crossings/ortrim_crossings.toml gain loop trim integrate settle iref booster \
		--samples 0 --out build/signoff/crossings \
		--corner ss_n40C_1v98,ff_125C_1v62,ff_n40C_1v98,ss_125C_1v62_rclow,ff_125C_1v98_rchigh

test: all
	tests/run.tcl
	@for config in $(CONFIGS); do echo "signoff run $$config"; signoff run $$config || exit 1; done
	@tclsh benches/bench_times.tcl $(patsubst signoff/%.toml,build/signoff/%,$(CONFIGS))
	@echo "open items (signoff/pending):"; cat signoff/pending

clean:
	rm -rf build spec
