# =============================================================================
# Makefile : netlists, tests and sign-off of Jorpass
# =============================================================================

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS    := bias cdta buffer
NETLISTS := $(CELLS:%=build/netlist/%.spice)

.PHONY: all netlists layout typical offsets trim-mismatch crossings en-toggle model-sweeps model-step \
        thd-levels model-dynamic-range plots check clean nodesets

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

layout: build/layout/cdta.gds build/layout/cdta_merged.spice

build/layout/cdta.gds: layout/cdta.tcl
	@mkdir -p build/layout
	rm -f build/layout/cdta.gds build/layout/cdta.mag
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/cdta.tcl > build/layout/cdta.log 2>&1 \
	    || { tail -20 build/layout/cdta.log; exit 1; }
	@test -s $@ || { tail -20 build/layout/cdta.log; echo "magic wrote no layout for cdta"; exit 1; }

# Its extracted netlist with parallel units merged, for the filter decks
build/layout/cdta_merged.spice: build/layout/cdta.gds layout/extract.tcl
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/extract.tcl > build/layout/extract.log 2>&1 \
	    || { tail -20 build/layout/extract.log; exit 1; }
	@test -s $@ || { tail -20 build/layout/extract.log; echo "magic wrote no extracted netlist for cdta"; exit 1; }

# Start values of the operating point (spice/jorpass_nodesets.inc), from the
# offsets bench's solutions on the extracted cdta at each corner's supply and
# 0, 27 and 85 C: the value from the corner's own temperature, and no value
# where a node moves with temperature (design notes 7.25). Rerun after any
# change of the cells, the layout or the filter; the file is committed.
SOLVED := build/nodesets/spec/offsets

nodesets: netlists layout
	signoff sim signoff/jorpass.toml offsets --corner tt,ss_cold,ff_hot --at temp=0,27,85 --samples 0 \
	    -j $(SIM_JOBS) --out build/nodesets
	python3 benches/nodesets.py $(SOLVED)/tt_temp_27.0/operating_point.raw \
	    $(SOLVED)/ss_cold_temp_0.0/operating_point.raw $(SOLVED)/ff_hot_temp_85.0/operating_point.raw \
	    --spread $(foreach point,tt_temp_0.0 tt_temp_85.0 ss_cold_temp_27.0 ss_cold_temp_85.0 \
	                             ff_hot_temp_0.0 ff_hot_temp_27.0,$(SOLVED)/$(point)/operating_point.raw) \
	    > build/nodesets/jorpass_nodesets.inc
	mv build/nodesets/jorpass_nodesets.inc spice/jorpass_nodesets.inc

# Start values of the three benches that place the cells at their own top
# level (spice/gm_tracking_nodesets.inc, spice/cell_noise_nodesets.inc,
# spice/cell_loop_nodesets.inc), from the operating points that their runs
# write (gm_tracking only with write_points=1). gm_tracking gets the solution
# of each of its 27 points, which its parameters slices, code and point_temp
# pick, since the nets of its selected slices move by up to 0.28 V between
# them. cell_noise is solved at each corner's supply and 0, 27 and 85 C, and
# its value files are also passed as spread files, which compare equal to
# themselves. cell_loop, which signoff/cdta.toml runs at its three corners
# alone, is solved there and needs no spread files. Rerun whenever make
# nodesets is rerun.
GM_SOLVED    := build/bench_nodesets/gm_tracking/spec/gm_tracking
NOISE_SOLVED := build/bench_nodesets/cell_noise/spec/cell_noise
LOOP_SOLVED  := build/bench_nodesets/cell_loop/spec/cell_loop
GM_POINTS    := $(foreach slices,7 5 1,$(foreach code,0 8 15,$(foreach temp,0 27 85, \
                    --point 'slices == $(slices) && code == $(code) && point_temp == $(temp)' \
                    $(foreach corner,tt ss_cold ff_hot,$(GM_SOLVED)/$(corner)_write_points_1.0/op_$(slices)_$(code)_$(temp).raw))))

.PHONY: bench-nodesets
bench-nodesets: netlists layout
	signoff sim signoff/jorpass.toml gm_tracking --corner tt,ss_cold,ff_hot --at write_points=1 --samples 0 \
	    -j $(SIM_JOBS) --out build/bench_nodesets/gm_tracking
	python3 benches/nodesets.py $(GM_POINTS) \
	    --bench gm_tracking --prefix '' --cells xcell,xload2,xload3,xload4 --blocks xbias \
	    > build/bench_nodesets/gm_tracking_nodesets.inc
	signoff sim signoff/jorpass.toml cell_noise --corner tt,ss_cold,ff_hot --at temp=0,27,85 --samples 0 \
	    -j $(SIM_JOBS) --out build/bench_nodesets/cell_noise
	python3 benches/nodesets.py $(NOISE_SOLVED)/tt_temp_27.0/operating_point.raw \
	    $(NOISE_SOLVED)/ss_cold_temp_0.0/operating_point.raw $(NOISE_SOLVED)/ff_hot_temp_85.0/operating_point.raw \
	    --spread $(NOISE_SOLVED)/*/operating_point.raw \
	    --bench cell_noise --prefix '' --cells xcell,xnext --blocks xbias,xbload \
	    > build/bench_nodesets/cell_noise_nodesets.inc
	signoff sim signoff/cdta.toml cell_loop --corner tt,ss_cold,ff_hot --samples 0 \
	    -j $(SIM_JOBS) --out build/bench_nodesets/cell_loop
	python3 benches/nodesets.py $(LOOP_SOLVED)/tt/operating_point.raw \
	    $(LOOP_SOLVED)/ss_cold/operating_point.raw $(LOOP_SOLVED)/ff_hot/operating_point.raw \
	    --bench cell_loop --prefix '' --cells xdut,xl1,xl2,xl3,xl4 --blocks xbias \
	    > build/bench_nodesets/cell_loop_nodesets.inc
	mv build/bench_nodesets/gm_tracking_nodesets.inc build/bench_nodesets/cell_noise_nodesets.inc \
	    build/bench_nodesets/cell_loop_nodesets.inc spice/

# Main benches at the typical corner, without mismatch samples, on the
# extracted cdta as CI runs them, side by side. Every bench runs, and the
# target fails at the end if a row was missed or a run failed.
TYPICAL := function ac fc noise thd supply buffer_loop conveyor_loop startup

typical: netlists layout
	signoff sim signoff/jorpass.toml $(TYPICAL) --corner tt --samples 0 -j $(SIM_JOBS) --out build/typical

# -----------------------------------------------------------------------------
# Runs outside CI, recorded in the design review and notes
# -----------------------------------------------------------------------------
# Each run goes on through a missed row and fails at the end. The filter
# runs use the cdta schematic.
RUNS     := build/runs
SIM_JOBS ?= 8
BLOCKS   := startup buffer_loop gm_tracking
CROSSED  := ss_hot,ff_cold,ff_hot_low_supply,ss_cold_passives_low,ff_hot_passives_high

offsets: netlists
	signoff sim signoff/jorpass.toml offsets --schematic --corner tt --samples 100 -j $(SIM_JOBS) --out $(RUNS)/offsets
	@status=0; for node in dz1_mv dz2_mv dz3_mv dout_mv; do \
	    python3 benches/sample_stats.py $(RUNS)/offsets/spec/offsets $$node || status=1; \
	done; \
	python3 benches/sample_stats.py $(RUNS)/offsets/spec/offsets dz4_mv --max 50 || status=1; \
	exit $$status

trim-mismatch: netlists
	signoff sim signoff/jorpass.toml trim --schematic --corner tt --samples 300 -j $(SIM_JOBS) --out $(RUNS)/trim_mismatch; \
	status=$$?; \
	python3 benches/sample_stats.py $(RUNS)/trim_mismatch/spec/trim step_max_pct --max 3.95 || status=1; \
	exit $$status

crossings: netlists
	@status=0; \
	signoff sim benches/crossings.toml $(BLOCKS) --schematic --corner $(CROSSED) --samples 0 -j $(SIM_JOBS) \
	    --out $(RUNS)/crossings_blocks || status=1; \
	signoff sim benches/crossings.toml fc --schematic --corner tt_grid,ss_grid,ff_grid --samples 0 -j $(SIM_JOBS) \
	    --at vdd=1.7,1.8,1.9 --at temp=0,27,85 --out $(RUNS)/crossings_filter || status=1; \
	exit $$status

en-toggle: netlists
	signoff sim signoff/jorpass.toml en_toggle --schematic --corner tt,ss_cold,ff_hot --samples 0 -j $(SIM_JOBS) --out $(RUNS)/en_toggle

# Model runs on the corner parameter files of the model bench
# (build/model/params_CORNER.txt). Both fail when there is none.
model-sweeps:
	python3 model/sweeps.py build/model

model-step:
	python3 model/step_response.py build/model

# -----------------------------------------------------------------------------
# Datasheet curves and dynamic range
# -----------------------------------------------------------------------------
# The thd bench at pairs of output swings (low,high in Vpp) at one corner.
# A run that misses the 200 mVpp row at a larger swing is expected, so the
# runs' own verdicts are not used: dynamic_range.py reads every run's log
# and fails on one that printed no figures.
PYTHON      ?= build/venv/bin/python
THD_CORNER  ?= tt
THD_LEVELS  ?= 0.1,0.2 0.15,0.25 0.18,0.22
THD_CORNERS ?= $(THD_CORNER)
THD_RUNS    := $(RUNS)/thd_levels

thd-levels: netlists
	rm -rf $(THD_RUNS)/$(THD_CORNER)_*
	@for pair in $(THD_LEVELS); do \
	    low=$${pair%,*}; high=$${pair#*,}; \
	    signoff sim signoff/jorpass.toml thd --schematic --corner $(THD_CORNER) --samples 0 -j 1 \
	        --at thd_low_vpp=$$low --at thd_high_vpp=$$high --out $(THD_RUNS)/$(THD_CORNER)_$${low}_$${high}; \
	done; \
	python3 doc/dynamic_range.py --thd $(THD_RUNS) --corner $(THD_CORNER)

# Output noise from the noise bench's .noise at the same corner
model-dynamic-range: thd-levels
	signoff sim signoff/jorpass.toml noise --schematic --corner $(THD_CORNER) --samples 0 -j 1 \
	    --out $(RUNS)/noise_$(THD_CORNER); \
	status=$$?; \
	python3 doc/dynamic_range.py --thd $(THD_RUNS) --corner $(THD_CORNER) \
	    --noise $(RUNS)/noise_$(THD_CORNER)/spec/noise/$(THD_CORNER)/run.log || status=1; \
	exit $$status

# Curves of doc/*.png from a CI run (build/signoff/jorpass), the model bench
# and make model-sweeps (build/model), and make thd-levels
plots:
	$(PYTHON) doc/plots.py --model build/model --runs build/signoff/jorpass \
	    --thd $(THD_RUNS) --thd-corners $(THD_CORNERS)

# Tests and the whole sign-off, as CI runs them
check:
	.ci/run

clean:
	rm -rf build
