# =============================================================================
# Makefile : netlists, tests and sign-off of Jorpass
# =============================================================================

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS    := bias cdta buffer
NETLISTS := $(CELLS:%=build/netlist/%.spice)

.PHONY: all netlists layout typical check clean

all: netlists layout

netlists: $(NETLISTS)

# xschem comments out the top .subckt line, so it is restored for plain ngspice
build/netlist/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p build/netlist $(HOME)/.xschem
	cd xschem && xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' \
	    -o $(CURDIR)/build/netlist $*.sch > $(CURDIR)/build/netlist/$*.log 2>&1
	@test -s $@ || { cat build/netlist/$*.log; echo "xschem wrote no netlist for $*"; exit 1; }
	sed -i -e 's/^\*\*\.subckt /.subckt /' -e 's/^\*\*\.ends/.ends/' $@

# Drawn cdta cell, written as .mag and .gds by Magic's sky130 generators
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: build/layout/cdta.gds

build/layout/cdta.gds: layout/cdta.tcl
	@mkdir -p build/layout
	rm -f build/layout/cdta.gds build/layout/cdta.mag
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/cdta.tcl > build/layout/cdta.log 2>&1 \
	    || { tail -20 build/layout/cdta.log; exit 1; }
	@test -s $@ || { tail -20 build/layout/cdta.log; echo "magic wrote no layout for cdta"; exit 1; }

# Main benches at the typical corner, without mismatch samples. Every bench
# runs, and the target fails at the end if a row was missed or a run failed.
TYPICAL := function ac fc noise thd supply buffer_loop conveyor_loop startup

typical: netlists
	@status=0; for bench in $(TYPICAL); do \
	    signoff sim signoff/jorpass.toml $$bench --corner tt --samples 0 --out build/typical/$$bench || status=1; \
	done; exit $$status

# Tests and the whole sign-off, as CI runs them
check:
	.ci/run

clean:
	rm -rf build
