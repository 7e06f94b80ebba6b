# =============================================================================
# Makefile : netlists, tests and sign-off of Jorpass
# =============================================================================

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS    := bias cdta buffer
NETLISTS := $(CELLS:%=build/netlist/%.spice)

.PHONY: all netlists typical check clean

all: netlists

netlists: $(NETLISTS)

# xschem comments out the top .subckt line, so it is restored for plain ngspice
build/netlist/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p build/netlist $(HOME)/.xschem
	cd xschem && xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' \
	    -o $(CURDIR)/build/netlist $*.sch > $(CURDIR)/build/netlist/$*.log 2>&1
	@test -s $@ || { cat build/netlist/$*.log; echo "xschem wrote no netlist for $*"; exit 1; }
	sed -i -e 's/^\*\*\.subckt /.subckt /' -e 's/^\*\*\.ends/.ends/' $@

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
