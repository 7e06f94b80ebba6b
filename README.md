# Jorpass

Jorpass is a SKY130 hard block for the receive path of a wearable bioimpedance chip: a fourth-order Butterworth high-pass gm-C filter with a 100 kHz corner, which passes the 250 kHz to 1 MHz carriers and strips ECG, motion artefacts and electrode drift. It runs from 1.7 to 1.9 V over 0 to 85 C.

The filter is a frequency-dependent voltage divider built by non-cascade synthesis. A series MIM capacitor C0 feeds the divider node z1, and a synthetic third-order admittance of four CDTA cells and three grounded MIM capacitors shunts it to ground. A unity-gain two-stage buffer senses z1 and drives `out`. A weak-inversion beta-multiplier reference biases every cell through a 4-bit ratio trim, so each gm tracks the inverse of the poly resistance. Each cell's transconductor is made of seven unit slices in groups of 1, 2 and 4 (7, 7, 5 and 2 slices in cells 1 to 4; cell 4 and C4 are twice the 1-slice design, which halves the z4 offset), and every bias line enters a cell through a low-pass filter, bypassed while the bias's settle output is high. The cdta is drawn (`layout/cdta.tcl`, 350 um by 485 um), and its schematic gives each device the finger count that the layout draws.

```
            C0 (16.4 pF)
   in ──────||──────┬───────────────────────────── buffer ──── out
                    │ z1                              (1 pF, 100 kohm)
                 ┌──┴──┐ n1  <── xb1, xb2, xb3, xa4, xb4
                 │cell1│ xa1 ──> p2 ┌─────┐ xa2 ──> p3 ┌─────┐ xa3 ──> p4 ┌─────┐
                 │7 sl.│            │cell2│            │cell3│            │cell4│
                 └─────┘            │7 sl.│            │5 sl.│            │2 sl.│
                                    └──┬──┘            └──┬──┘            └──┬──┘
                                       z2 ═ 33.3 pF       z3 ═ 40.6 pF       z4 ═ 65.0 pF
   bias (trim3..trim0, en) ──> iota1..4, conveyor and buffer currents
                          └──> settle ──> every cell (bias-line filter bypass)
   en ──> hold: z1..z4 to vcm while en is low
```

## 1 Results

The table below gives the second cut on transistors, which is the design in the tree: a cdta of seven unit slices with filtered bias lines and the finger counts of its layout, cells of 7, 7, 5 and 2 slices, a bias with a 45/60 ratio trim and a settle timer, and a z node hold on en and settle. The figures marked "signoff run" come from `signoff run signoff/jorpass.toml` as CI ran it on commit 157be12 (2851 s on 8 cores) on the extracted cdta (parallel units merged, capacitors under 0.1 fF dropped) in all four positions, with the bias and the buffer as schematics, and the model rows from the model bench in the same run. Every operating point there starts from generated start values (`spice/*_nodesets.inc`, design notes 7.25 and 7.27). The drawn cdta is judged on its own by `signoff/cdta.toml` in the same CI run, which ended SIGNOFF PASS for the cdta and SIGNOFF OPEN for the filter, every failed row being in `signoff/pending`. The thd and function benches have since been cut in run time (design notes 7.28): in the CI run on 6d88db7 (4519 s on 8 cores) their figures moved by at most 0.04 dB (0.15 dB for the 200 mVpp tone at ss_cold), and the other figures of the table read the same to its digits. The tt column is the typical corner (1.8 V, 27 C; for the fc rows the worse of 0 and 85 C), and the worst corner is taken over tt, ss_cold (1.7 V, 0 C, slow, resistors and MIM high) and ff_hot (1.9 V, 85 C, fast, resistors and MIM low). Rows not met stand in `signoff/pending` with their reason, and the design notes say why. `doc/datasheet.rst` gives the figures of the CI run on the cdta schematic (commit 3b2ef73) with the curves, the trim codes and the error budget (`doc/error_budget.rst`); it has not been redrawn from the extracted run.

| figure | limit | tt | worst corner | corner of the worst | bench | source | run |
|---|---|---|---|---|---|---|---|
| -3 dB corner error, trimmed at 27 C, 0 to 85 C | at most 8 % | 1.31 % | 4.68 % | ss_cold temp=85 | fc | extracted | signoff run |
| -3 dB corner error at mid-scale (stretch) | at most 15 % | 1.31 % | 31.9 % | ff_hot temp=0 | fc | extracted | signoff run |
| largest trim step, 27 C | at most 4 % | 3.72 % | 3.80 % | ff_hot | trim | extracted | signoff run |
| smallest trim step, 27 C | at least 0 % | 3.66 % | 3.22 % | ss_cold | trim | extracted | signoff run |
| lowest corner over the codes, 27 C | at most 100 kHz | 74.8 kHz | 97.8 kHz | ff_hot | trim | extracted | signoff run |
| highest corner over the codes, 27 C | at least 100 kHz | 128.9 kHz | 99.54 kHz (not met) | ss_cold | trim | extracted | signoff run |
| gain at 500 kHz | -1 to +1 dB | +0.26 dB | +0.32 dB | ff_hot | ac | extracted | signoff run |
| attenuation at 25 kHz | at least 42 dB | 49.7 dB | 49.7 dB | tt | ac | extracted | signoff run |
| output noise, 100 kHz to 1 MHz | at most 150 uVrms | 126.9 uVrms | 157.7 uVrms (not met) | ff_hot | noise | extracted | signoff run |
| THD, 300 kHz, 100 mVpp | at most -40 dBc | -46.4 dBc | -44.1 dBc | ss_cold | thd | extracted | signoff run |
| THD, 300 kHz, 200 mVpp (stretch) | at most -40 dBc | -37.7 dBc | -31.2 dBc | ss_cold | thd | extracted | signoff run |
| supply current | at most 500 uA | 288 uA | 288 uA | tt | supply | extracted | signoff run |
| carrier gain, 500 kHz, interferer present | -1 to +1 dB | +0.26 dB | +0.33 dB | ff_hot | function | extracted | signoff run |
| rejection of a 10 kHz interferer | at least 42 dB | 80.9 dB | 80.9 dB | tt | function | extracted | signoff run |
| buffer phase margin | at least 60 deg | 82.0 deg | 71.9 deg | ff_hot | buffer_loop | extracted | signoff run |
| worst conveyor phase margin, in place | at least 45 deg | 51.3 deg | 51.3 deg | tt | conveyor_loop | extracted | signoff run |
| gm R spread, 0 to 85 C, 1, 5 and 7 slices, codes 0, 8, 15 (project row) | at most 1 % | 5.42 % | 5.79 % (not met) | ff_hot | gm_tracking | extracted | signoff run |
| fc error with mismatch, 10 samples | at most 8 % | 0.20 to 2.79 % |  |  | fc | extracted | signoff run |
| trim steps with mismatch, 10 samples | 0 to 4 % | 3.43 to 3.83 % |  |  | trim | extracted | signoff run |
| THD at 100 mVpp with mismatch, 10 samples | at most -40 dBc | -47.5 to -42.7 dBc |  |  | thd | extracted | signoff run |
| bias start-up loaded by the cells, worst of three enables | at most 20 us | 13.7 us | 18.6 us | ss_cold | startup | extracted | signoff run |
| power-up with en tied high, 10 us supply ramp, lines and z nodes settled (project row) | at most 20 us | 9.9 us | 17.5 us | ss_cold | power_up | extracted | signoff run |
| z1 to z4 and out from vcm, 20 us after each enable (project row) | at most 60 mV | 7.2 mV | 10.4 mV | ss_cold | en_toggle | extracted | signoff run |
| 500 kHz gain shift, 20 us after each enable (project row) | at most 0.1 dB | 0.109 dB (not met) | 0.264 dB (not met) | ss_cold | en_toggle | extracted | signoff run |
| shape against Butterworth at its own fc, 100 kHz to 1 MHz (project row) | at most 1 dB | 0.45 dB | 0.61 dB | ss_cold | ac | extracted | signoff run |
| model against transistors, 100 kHz to 1 MHz | at most 0.5 dB | 0.087 dB | 0.149 dB | ff_hot | model | model against extracted | signoff run |
| model against transistors at 50 kHz | at most 1 dB | 0.063 dB | 0.063 dB | tt | model | model against extracted | signoff run |
| model's shape against Butterworth at its own fc (project row) | at most 1 dB | 0.42 dB | 0.58 dB | ss_cold | model | model | signoff run |
| z noise of one loaded cell at 100 kHz (stretch) | at most 2.4 pA/rtHz | 2.40 | 2.80 | ff_hot | cell_noise | extracted | signoff run |
| lone-cell conveyor phase margin, own outputs on its inputs (signoff/cdta.toml) | at least 45 deg | 47.5 deg | 47.5 deg | ss_cold | cell_loop | extracted | signoff run |
| z4 offset, mismatch, 10 samples, mid-scale code | mean size plus 3 sigma at most 50 mV (100 samples) | sigma 18.7 mV, worst -26.9 mV | | | offsets | schematic | signoff sim offsets --samples 10, 2-slice cell 4 with the hold on en (commit 4649b2c) |

Every bench of the table that runs the whole filter, but startup, drives `in` through 1 kohm, and the gains and corners are taken from `in` to `out`, so they leave out the division at the source; `in` needs a low-impedance source (datasheet sections 2 and 3).

With a supply ramp slower than the power-up row's 10 us and en tied high the reference starts late, so en should be raised after the supply has settled (datasheet section 4). For any run of a slow ramp, the `[spice]` option `rshunt=1e10` of `signoff/jorpass.toml` (10 Gohm from every node to ground) itself holds the reference in its zero-current state while its currents are below a nanoampere, so a power-up deck should run without the shunts.

The planted start-up fault (`tests/faults/startup_no_rearm.patch`) fails bias_startup at every corner in the CI run on 157be12 (26.0 to 39.9 us). The planted bias ratio fault (`tests/faults/bias_iota3_ratio.patch`, cell 3's tail reference mirror 1.5 times too wide) fails model_shape through the model bench (5.8 to 8.9 dB) and ac_shape through the ac bench (6.0 to 9.3 dB), while the model still follows the transistors within 0.43 dB. The planted layout fault (`tests/faults/cdta_missing_body_tie.patch`) fails LVS of the drawn cdta. Every operating point that yields a figure is checked by `benches/point_check.inc` (z1 to z4 and out within 60 mV of vcm, the reference current, settle and hold low). In the CI run no point took ngspice's transient operating point, and Newton converged from the start values at every point but the two of the fc run at ff_hot and 0 C, where true gmin stepping stood in (`signoff/pending`, dc_operating_point). The runs of section 2 are recorded in `doc/design_review.rst`: `make offsets`, `make crossings` and `make trim-mismatch` have not been rerun since the finger counts and the 2-slice cell 4.

At ff_hot on the extracted cdta (CI run on 157be12) the noise bench splits the output noise by z node: 57.0 uVrms from z1, 51.8 from z2, 31.4 from z3 and 15.1 from z4, 131.7 uVrms from the four cells in all, 2.6 from the bias, 18.7 from the buffer and 4.3 from the bench, with 3.8% of the power in flicker noise; by function, the gm slices of cells 1 and 2 give 56.6 and 57.3 uVrms, their conveyors 49.9 and 53.3 and their pair-gate followers 38.5 and 39.2 (benches/noise_groups.py, which matches the extracted devices to the schematic's).

## 2 Using it

The project needs the `signoff` command, the SKY130 kit under `$PDK_ROOT` (sky130A), ngspice, xschem, Magic, Netgen, KLayout, Icarus Verilog, Verilator, OpenROAD, GNU make, patch and Python 3. `signoff` is the project's sign-off: its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

Two commands do all set-up on a fresh machine:

| command | what it does |
|---------|--------------|
| `make typical` | netlists the cells with xschem, draws and extracts the cdta, and runs the main benches at tt on the extracted cdta side by side, without mismatch samples; it fails at the end if a row is missed |
| `make check` (or `.ci/run`) | checks the tools, installs the Python test packages, netlists the cells, draws and extracts the cdta, runs the tests and `signoff run` whole on each configuration in `signoff/` (the filter with the extracted cdta in all four positions), and prints `signoff/pending` |

Runs too long for CI are make targets. Each goes on through a missed row and fails at the end, and its results are recorded in `doc/design_review.rst`. `make offsets`, `make trim-mismatch` and `make crossings` run the filter on the cdta schematic, where Newton fails even from the start values and each operating point takes source stepping, about 50 s at tt (design notes 7.25).

| command | what it does |
|---------|--------------|
| `make offsets` | operating point of 100 mismatch samples at tt, z1 to z4 and out minus vcm, with z4's mean size plus 3 sigma held to 50 mV |
| `make trim-mismatch` | trim bench on 300 mismatch samples at tt, with the mean plus 3 sigma of the largest step held to 3.95% |
| `make crossings` | start-up, buffer loop and gm tracking at the crossings of the ranges (`benches/crossings.toml`), and the fc bench over vdd 1.7, 1.8, 1.9 V, 0, 27, 85 C and tt, ss, ff |
| `make en-toggle` | the restart bench at tt, ss_cold and ff_hot |
| `make nodesets` | the offsets bench's operating points on the extracted cdta at each corner's supply and 0, 27 and 85 C, and from them `spice/jorpass_nodesets.inc`, the start values of every operating point (`benches/nodesets.py`); rerun after any change of the cells, the layout or the filter |
| `make bench-nodesets` | the gm_tracking bench's 27 operating points and the cell_noise and cell_loop benches' at each corner, and from them `spice/gm_tracking_nodesets.inc`, `spice/cell_noise_nodesets.inc` and `spice/cell_loop_nodesets.inc`, the start values of those benches, which place the cells at their own top level; rerun with `make nodesets` |
| `make model-sweeps` | the real-number model's magnitude from 20 kHz to 1 MHz on each corner's parameter file in `build/model/` (written by the model bench), with the -3 dB corner, the 25 kHz attenuation and the gain at 250 kHz, 500 kHz and 1 MHz |
| `make model-step` | the model's response to a 0.5 V input step (overshoot, settling to 1%) and to a 10 kHz burst of 1 Vpp; the model is linear, so the step figures hold for small steps only (datasheet section 5.5) |
| `make thd-levels`, `make model-dynamic-range` | the thd bench at rising output swings, and the dynamic range from the swing at -40 dBc THD against the noise bench's .noise (`THD_CORNER`, `THD_LEVELS`) |
| `make plots` | the datasheet's curves in `doc/` from a CI run's folder, the model bench's files and the thd-levels runs |

`SIM_JOBS` sets the number of simulations at a time (8 by default).

The locked corners and rows are copied from the specification's lock with `rsync -rl --exclude pending ../shared/lock/ .` and checked with `signoff lock`.

## 3 Contents

| path | content |
|------|---------|
| `xschem/bias.sch`, `cdta.sch`, `buffer.sch` | leaf cells with their symbols |
| `xschem/cdta_gen.py`, `cdta_draw.py` | write `cdta.sch` from its device table (seven regular slices) and draw it, each net named as the layout labels it |
| `xschem/bias_trim_array.py` | writes the trim unit array of `bias.sch` (with tests) |
| `layout/cdta.tcl` | Magic script that draws the cdta (`make layout`); `layout/extract.tcl` writes its extracted netlist with parallel units merged; `layout/cdta_png.py` renders `doc/cdta_layout.png` |
| `spice/jorpass.spice`, `spice/jorpass_core.spice` | the filter, hand-written |
| `spice/jorpass_nodesets.inc` | start values of the operating point, generated by `benches/nodesets.py` (`make nodesets`, with tests) from the offsets bench's solutions on the extracted cdta |
| `spice/gm_tracking_nodesets.inc`, `spice/cell_noise_nodesets.inc`, `spice/cell_loop_nodesets.inc` | start values of the three benches that place the cells at their own top level, generated by `benches/nodesets.py` (`make bench-nodesets`) from those benches' own solutions |
| `benches/` | ngspice testbenches, one per row group, and their shared includes |
| `benches/trim_search.inc`, `fc_point.inc`, `set_code.inc` | trim code pick at 27 C from the trim law, the -3 dB corner at one code, and the trim pins set without a reset (with tests) |
| `benches/point_check.inc`, `op_check.inc` | operating point check after every analysis that yields a figure, from device values, and before a transient (with tests) |
| `benches/line_replicas.inc`, `settle_time.inc` | top-level replicas that read the cells' bias lines on either netlist, and the settling time of the power-up bench (with tests) |
| `benches/noise_groups.py` | sums the noise contributions by z node and by device function, on the schematic or the extracted cdta, whose devices it matches to the schematic's (with tests) |
| `benches/tone_window.inc` | tone gain and mean offsets over a time window, used by the restart bench (with tests) |
| `benches/loop_margin.inc` | phase margin of loops from their return ratios, used by the conveyor loop benches (with tests) |
| `benches/spread.inc` | worst spread of gm R over temperature, used by the gm tracking bench (with tests) |
| `benches/uic_solver.inc` | KLU solver for the decks that start from uic with no operating point (startup, en_toggle, power_up) |
| `benches/sample_stats.py` | mean, sigma and worst sample of a figure over mismatch samples (with tests) |
| `benches/crossings.toml` | the corners at the crossings of the ranges, for `make crossings` |
| `benches/model_bench.py`, `model_params.py`, `model_blocks.sp`, `model_filter.sp` | the model bench: trim pick and whole-filter response, block runs of the cells and the buffer in place, the parameters fitted from them, and the model against the transistors (with tests) |
| `model/jorpass.sv` | real-number SystemVerilog model of the divider, one integrator a z node, run in Icarus by `model/run_model.py`; `model/measure.py`, `sweeps.py` and `step_response.py` take its figures (with tests) |
| `signoff/jorpass.toml` | sign-off configuration of the filter; `jorpass.limits.toml` is the locked copy |
| `signoff/cdta.toml` | sign-off configuration of the drawn cdta (DRC, LVS, the lone-cell loop on the extracted cell); `cdta.limits.toml` is the locked copy |
| `signoff/pending` | every row, cell and fault not met or not built yet |
| `tests/` | tests, their cases and the planted faults |
| `doc/datasheet.rst` | the datasheet: pins, conditions, results, curves (`doc/plots.py`, `make plots`), trim and the totals of `doc/error_budget.rst` |
| `doc/design_review.rst` | the review findings and the test or run that covers each |
| `doc/design_notes.rst` | design failures met on the way, with cause and fix |
