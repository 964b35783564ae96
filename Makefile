# Betuwa build

SHELL     := /bin/bash
PDK_ROOT  ?= /opt/pdk
PDK       ?= sky130A
XSCHEMRC  := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
BUILD     := build
LEAVES    := squarer delay_line former_nand former_nor combiner
CORE_PARTS := delay_line former_nand former_nor combiner

XSCHEM_NETLISTS := $(LEAVES:%=$(BUILD)/xschem/%.spice)

.PHONY: all tools netlists layout budget sim check test signoff clean former trim crossings drift contributions layout_png control model plots datasheet

all: netlists layout control

netlists: $(BUILD)/spice/squarer.spice $(BUILD)/spice/pulse_core.spice $(BUILD)/spice/pulse_core_schematic.spice

# Netlist one xschem leaf as a subcircuit.
# A private HOME keeps parallel xschem runs apart, because each needs its own ~/.xschem.
$(BUILD)/xschem/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p $(BUILD)/xschem $(BUILD)/home/$*/.xschem
	HOME=$(abspath $(BUILD)/home/$*) xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set undo_type memory; set top_is_subckt 1' \
	  -o $(BUILD)/xschem -N $*.spice $< > $(BUILD)/xschem/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { echo "xschem wrote no subcircuit $* (see $(BUILD)/xschem/$*.log)"; exit 1; }

# Cell netlists that signoff simulates: each one holds its own leaves.
$(BUILD)/spice/squarer.spice: $(BUILD)/xschem/squarer.spice
	@mkdir -p $(BUILD)/spice
	tclsh scripts/cell_netlist.tcl $@ squarer squarer $^

$(BUILD)/spice/pulse_core.spice: spice/pulse_core.spice $(CORE_PARTS:%=$(BUILD)/xschem/%.spice)
	@mkdir -p $(BUILD)/spice
	tclsh scripts/cell_netlist.tcl $@ pulse_core pulse_core $(CORE_PARTS:%=$(BUILD)/xschem/%.spice) spice/pulse_core.spice

# The schematic copy keeps its wire loads and stays a schematic after the core is drawn.
$(BUILD)/spice/pulse_core_schematic.spice: spice/pulse_core.spice $(CORE_PARTS:%=$(BUILD)/xschem/%.spice)
	@mkdir -p $(BUILD)/spice
	tclsh scripts/cell_netlist.tcl $@ pulse_core pulse_core_schematic $(CORE_PARTS:%=$(BUILD)/xschem/%.spice) spice/pulse_core.spice

# Place and route tx_control and write its routed netlist
CONTROL_SOURCES := rtl/tx_control.sv $(wildcard flow/tx_control/*) scripts/control_flow.tcl
control: $(BUILD)/spice/tx_control.spice
$(BUILD)/spice/tx_control.spice: $(CONTROL_SOURCES)
	tclsh scripts/control_flow.tcl build

# Draw the core in Magic
MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc
layout: $(BUILD)/layout/pulse_core.gds
$(BUILD)/layout/pulse_core.gds: layout/pulse_core.tcl
	@mkdir -p $(BUILD)/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/pulse_core.tcl $(BUILD)/layout < /dev/null > $(BUILD)/layout/magic.log 2>&1 \
	  || { tail -20 $(BUILD)/layout/magic.log; exit 1; }
	@test -s $@ || { echo "magic wrote no $@ (see $(BUILD)/layout/magic.log)"; exit 1; }

# Picture the drawn core for the README
layout_png: tools layout
	magic -dnull -noconsole -rcfile $(MAGICRC) scripts/plot_layout.tcl $(BUILD)/layout/pulse_core.mag doc/pulse_core_layout.png < /dev/null > $(BUILD)/layout/plot.log 2>&1 \
	  || { tail -5 $(BUILD)/layout/plot.log; exit 1; }
	@test -s doc/pulse_core_layout.png || { echo "no doc/pulse_core_layout.png (see $(BUILD)/layout/plot.log)"; exit 1; }

# Install the plotting and Tcl packages that a fresh machine lacks.
tools:
	@command -v gnuplot >/dev/null && echo 'package require csv' | tclsh >/dev/null 2>&1 || { \
	  apt-get update -qq && DEBIAN_FRONTEND=noninteractive apt-get install -y -qq gnuplot-nox tcllib; }

# Sign-off runs that the budget, the plots and the datasheet tables read
SIGNOFF_RUN ?= $(BUILD)/signoff/betuwa
CROSSINGS_RUN ?= $(BUILD)/signoff/crossings

budget:
	tclsh budget/budget.tcl $(SIGNOFF_RUN)

# Draw the datasheet plots into doc/plots
plots: tools
	tclsh scripts/plot_datasheet.tcl $(SIGNOFF_RUN)

# Write the datasheet's figure, emission and power tables and its plots
datasheet: plots
	tclsh scripts/datasheet_table.tcl $(SIGNOFF_RUN)
	tclsh scripts/emission_table.tcl $(SIGNOFF_RUN)
	tclsh scripts/power_table.tcl $(SIGNOFF_RUN) $(CROSSINGS_RUN)

# Run the generator at typical, print its figures and plot its pulse.
SIM_RECORD := $(BUILD)/signoff/betuwa.sim.pulse/spec/pulse/tt_1v80_27c/record.raw
sim: tools netlists
	signoff sim signoff/betuwa.toml pulse --corner tt_1v80_27c --samples 0
	tclsh scripts/plot_pulse.tcl $(SIM_RECORD) doc/pulse_typical.png \
	  "Pulse at tt_1v80_27c, squarer schematic and extracted pulse_core, written by make sim (signoff sim pulse, scripts/plot_pulse.tcl)"

test:
	tclsh tests/run.tcl

# Sign off every configuration; SIGNOFF FAIL or ERROR stops the build.
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
signoff: netlists layout control
	@for config in $(CONFIGS); do \
	  echo "signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done

check: budget former test signoff

clean:
	rm -rf $(BUILD)

# Block benches outside signoff, at typical unless CORNER is given
CORNER ?= tt_1v80_27c
former: $(BUILD)/xschem/former_nand.spice $(BUILD)/xschem/former_nor.spice
	tclsh scripts/run_deck.tcl benches/former.sp $(CORNER) $^

# Cores for the runs below
JOBS ?= 2

# Search the trim code at the three corners and rewrite trim/codes.csv
trim: netlists layout
	tclsh scripts/trim_table.tcl $(JOBS)

# Run each block's shortest bench at the crossings and rewrite doc/crossings.rst
crossings: netlists layout
	tclsh scripts/crossings.tcl $(JOBS)

# Tabulate the mean step over supply and temperature at each corner's process and code
drift: netlists layout
	tclsh scripts/drift.tcl $(JOBS)

# Rank the delay-line devices by their share of the step mismatch
contributions: netlists
	tclsh scripts/contributions.tcl -jobs $(JOBS)

# Measure the model's parameters at the three corners and rewrite model/params
MODEL_RUN := $(BUILD)/signoff/betuwa.sim.model/spec/model
model: netlists layout control
	signoff sim signoff/betuwa.toml model --samples 0
	@mkdir -p model/params
	for corner in tt_1v80_27c ss_1v70_m20c ff_1v90_85c; do \
	  cp $(MODEL_RUN)/$$corner/$$corner.params model/params/ || exit 1; \
	done
