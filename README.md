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

The table below gives the second cut on transistors, which is the design in the tree: a cdta of seven unit slices with filtered bias lines and the finger counts of its layout, cells of 7, 7, 5 and 2 slices, a bias with a 45/60 ratio trim and a settle timer, and a z node hold on en and settle. The figures marked "signoff run" come from `signoff run signoff/jorpass.toml -D cdta_layout= -D cdta_extracted=` as CI ran it on commit 3b2ef73, on the schematic netlists, and the model rows from the model bench in the same run. The drawn cdta is judged on its own by `signoff/cdta.toml` in the same CI run. The filter on the extracted cell is not signed off by CI, because every operating point there takes true gmin stepping and a whole run would take about two hours (design notes 7.17, 7.20 and 7.22), and the rows marked extracted name the run that made them. The tt column is the typical corner (1.8 V, 27 C; for the fc rows the worse of 0 and 85 C), and the worst corner is taken over tt, ss_cold (1.7 V, 0 C, slow, resistors and MIM high) and ff_hot (1.9 V, 85 C, fast, resistors and MIM low). Rows not met stand in `signoff/pending` with their reason, and the design notes say why. `doc/datasheet.rst` gives the same figures with the curves, the trim codes and the error budget (`doc/error_budget.rst`).

| figure | limit | tt | worst corner | corner of the worst | bench | source | run |
|---|---|---|---|---|---|---|---|
| -3 dB corner error, trimmed at 27 C, 0 to 85 C | at most 8 % | 2.26 % | 3.51 % | ss_cold temp=0 | fc | schematic | signoff run |
| -3 dB corner error at mid-scale (stretch) | at most 15 % | 2.26 % | 34.2 % | ff_hot temp=0 | fc | schematic | signoff run |
| largest trim step, 27 C | at most 4 % | 3.78 % | 3.83 % | ff_hot | trim | schematic | signoff run |
| smallest trim step, 27 C | at least 0 % | 3.66 % | 3.26 % | ss_cold | trim | schematic | signoff run |
| lowest corner over the codes, 27 C | at most 100 kHz | 75.9 kHz | 99.3 kHz | ff_hot | trim | schematic | signoff run |
| highest corner over the codes, 27 C | at least 100 kHz | 131.3 kHz | 101.3 kHz | ss_cold | trim | schematic | signoff run |
| gain at 500 kHz | -1 to +1 dB | -0.043 dB | -0.043 dB | tt | ac | schematic | signoff run |
| attenuation at 25 kHz | at least 42 dB | 49.6 dB | 48.6 dB | ff_hot | ac | schematic | signoff run |
| output noise, 100 kHz to 1 MHz | at most 150 uVrms | 121.8 uVrms | 149.7 uVrms | ff_hot | noise | schematic | signoff run |
| THD, 300 kHz, 100 mVpp | at most -40 dBc | -50.0 dBc | -45.8 dBc | ss_cold | thd | schematic | signoff run |
| THD, 300 kHz, 200 mVpp (stretch) | at most -40 dBc | -39.7 dBc | -31.2 dBc | ss_cold | thd | schematic | signoff run |
| supply current | at most 500 uA | 288 uA | 288 uA | tt | supply | schematic | signoff run |
| carrier gain, 500 kHz, interferer present | -1 to +1 dB | -0.029 dB | -0.029 dB | tt | function | schematic | signoff run |
| rejection of a 10 kHz interferer | at least 42 dB | 80.8 dB | 79.8 dB | ff_hot | function | schematic | signoff run |
| buffer phase margin | at least 60 deg | 82.0 deg | 71.9 deg | ff_hot | buffer_loop | schematic | signoff run |
| worst conveyor phase margin, in place | at least 45 deg | 59.8 deg | 59.8 deg | tt | conveyor_loop | schematic | signoff run |
| gm R spread, 0 to 85 C, 1, 5 and 7 slices, codes 0, 8, 15 (project row) | at most 1 % | 5.38 % | 5.79 % (not met) | ff_hot | gm_tracking | schematic | signoff run |
| fc error with mismatch, 10 samples | at most 8 % | 0.09 to 2.78 % |  | sample 1 | fc | schematic | signoff run |
| trim steps with mismatch, 10 samples | 0 to 4 % | 3.52 to 3.83 % |  | sample 10 (largest) | trim | schematic | signoff run |
| THD at 100 mVpp with mismatch, 10 samples | at most -40 dBc | -50.7 to -46.2 dBc |  | sample 10 | thd | schematic | signoff run |
| bias start-up loaded by the cells, worst of three enables | at most 20 us | 10.9 us | 14.2 us | ff_hot | startup | schematic | signoff run |
| power-up with en tied high, lines and z nodes settled (project row) | at most 20 us | 6.2 us | 15.7 us | ss_cold | power_up | schematic | signoff run |
| z1 to z4 and out from vcm, 20 us after each enable (project row) | at most 60 mV | 3.9 mV | 6.0 mV | ss_cold | en_toggle | schematic | signoff run |
| 500 kHz gain shift, 20 us after each enable (project row) | at most 0.1 dB | 0.038 dB | 0.038 dB | tt | en_toggle | schematic | signoff run |
| shape against Butterworth at its own fc, 100 kHz to 1 MHz (project row) | at most 1 dB | 0.22 dB | 0.38 dB | ss_cold | ac | schematic | signoff run |
| model against transistors, 100 kHz to 1 MHz | at most 0.5 dB | 0.041 dB | 0.045 dB | ss_cold | model | model against schematic | signoff run |
| model against transistors at 50 kHz | at most 1 dB | 0.038 dB | 0.047 dB | ff_hot | model | model against schematic | signoff run |
| model's shape against Butterworth at its own fc (project row) | at most 1 dB | 0.21 dB | 0.36 dB | ss_cold | model | model | signoff run |
| z noise of one loaded cell at 100 kHz (stretch) | at most 2.4 pA/rtHz | 2.40 | 2.80 | ff_hot | cell_noise | schematic | signoff run |
| lone-cell conveyor phase margin, own outputs on its inputs (signoff/cdta.toml) | at least 45 deg | 47.5 deg | 47.5 deg | ss_cold | cell_loop | extracted | signoff run |
| z4 offset, mismatch, 10 samples, mid-scale code | mean size plus 3 sigma at most 50 mV (100 samples) | sigma 18.7 mV, worst -26.9 mV | | | offsets | schematic | signoff sim offsets --samples 10, 2-slice cell 4 with the hold on en (commit 4649b2c) |
| -3 dB corner error, trimmed at 27 C, 0 to 85 C | at most 8 % | 1.35 % | 4.71 % | ss_cold temp=85 | fc | extracted | KLU run on 25313e2, stopped (design notes 7.22) |
| -3 dB corner error at mid-scale (stretch) | at most 15 % | 1.35 % | 31.8 % | ff_hot temp=0 | fc | extracted | the same run |
| largest trim step, 27 C | at most 4 % | 3.76 % | 3.81 % | ff_hot | trim | extracted | the same run |
| smallest trim step, 27 C | at least 0 % | 3.64 % | 3.19 % | ss_cold | trim | extracted | the same run |
| lowest corner over the codes, 27 C | at most 100 kHz | 74.8 kHz | 97.8 kHz | ff_hot | trim | extracted | the same run |
| highest corner over the codes, 27 C | at least 100 kHz | 128.8 kHz | 99.56 kHz (not met) | ss_cold | trim | extracted | the same run |
| gain at 500 kHz | -1 to +1 dB | +0.27 dB | +0.33 dB | ff_hot | ac | extracted | the same run |
| attenuation at 25 kHz | at least 42 dB | 49.7 dB | 49.7 dB | tt | ac | extracted | the same run |
| output noise, 100 kHz to 1 MHz | at most 150 uVrms | 127.1 uVrms | 157.9 uVrms (not met) | ff_hot | noise | extracted | the same run (noise on SPARSE) |
| model against transistors, 100 kHz to 1 MHz | at most 0.5 dB | 0.087 dB | 0.150 dB | ff_hot | model | model against extracted | signoff sim model on ffdc303 |
| model against transistors at 50 kHz | at most 1 dB | 0.062 dB | 0.064 dB | ss_cold | model | model against extracted | the same run |
| restart offset and gain, 20 us after each enable (project rows) | 60 mV, 0.1 dB | 3.6 mV, 0.090 dB | | | en_toggle | extracted | signoff sim en_toggle on 5340e1c |
| power-up with en tied high (project row) | at most 20 us | 9.8 us | 17.5 us | ss_cold | power_up | extracted, capacitors under 0.5 fF dropped | signoff sim power_up on d038457 |

The planted start-up fault (`tests/faults/startup_no_rearm.patch`) fails bias_startup at every corner in the CI run (39.9 us at tt and ss_cold, 23.8 us at ff_hot). The planted bias ratio fault (`tests/faults/bias_iota3_ratio.patch`, cell 3's tail reference mirror 1.5 times too wide) fails model_shape through the model bench (4.9 to 7.7 dB) and ac_shape through the ac bench (5.0 to 7.8 dB), while the model still follows the transistors within 0.14 dB. The planted layout fault (`tests/faults/cdta_missing_body_tie.patch`) fails LVS of the drawn cdta. Every operating point that yields a figure is checked by `benches/point_check.inc` (z1 to z4 and out within 60 mV of vcm, the reference current, settle and hold low); in the CI run seven points (four trim codes of the trim bench at ss_cold, and three search points of the conveyor_loop bench at ff_hot and ss_cold) took ngspice's transient operating point after the DC methods failed, and each passed its check (`signoff/pending`, dc_operating_point). The runs of section 2 are recorded in `doc/design_review.rst`: `make offsets`, `make crossings` and `make trim-mismatch` have not been rerun since the finger counts and the 2-slice cell 4, and `make drawn` has not been run to the end.

At ff_hot the noise bench splits the output noise by function: 105 uVrms from the gm slices, 77 uVrms from the conveyors, 70 uVrms from the pair-gate followers and their sinks, 5.0 uVrms from the bias-line filters, 4.7 uVrms from the reference diodes, 3.8 uVrms from the bias and 18.7 uVrms from the buffer, with 3.8% of the power in flicker noise. On the extracted cell (capacitors under 0.5 fF dropped, signoff sim noise at ff_hot on d038457, 157.2 uVrms in all) the groups read 110, 81 and 75 uVrms for the slices, conveyors and followers, every kind about 6% above the schematic, and the reference diodes 9.0 uVrms, as the extracted MCS makes about 3.8 times the noise of the schematic's.

## 2 Using it

The project needs the `signoff` command, the SKY130 kit under `$PDK_ROOT` (sky130A), ngspice, xschem, Magic, Netgen, KLayout, Icarus Verilog, Verilator, OpenROAD, GNU make, patch and Python 3. `signoff` is the project's sign-off: its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

Two commands do all set-up on a fresh machine:

| command | what it does |
|---------|--------------|
| `make typical` | netlists the cells with xschem and runs the main benches at tt on the schematic, without mismatch samples; it fails at the end if a row is missed |
| `make check` (or `.ci/run`) | checks the tools, installs the Python test packages, netlists the cells, draws and extracts the cdta, runs the tests and `signoff run` whole on each configuration in `signoff/` (the filter on the cdta schematic, `-D cdta_layout= -D cdta_extracted=`), and prints `signoff/pending` |

Runs too long for CI are make targets. Each goes on through a missed row and fails at the end, and its results are recorded in `doc/design_review.rst`. They run the filter on the cdta schematic, except `make drawn`.

| command | what it does |
|---------|--------------|
| `make offsets` | operating point of 100 mismatch samples at tt, z1 to z4 and out minus vcm, with z4's mean size plus 3 sigma held to 50 mV |
| `make trim-mismatch` | trim bench on 300 mismatch samples at tt, with the mean plus 3 sigma of the largest step held to 3.95% |
| `make crossings` | start-up, buffer loop and gm tracking at the crossings of the ranges (`benches/crossings.toml`), and the fc bench over vdd 1.7, 1.8, 1.9 V, 0, 27, 85 C and tt, ss, ff |
| `make en-toggle` | the restart bench at tt, ss_cold and ff_hot |
| `make drawn` | `signoff run` on the filter with the extracted cdta (parallel units merged, `layout/extract.tcl`) in all four positions, which would take about two hours on 8 cores |
| `make model-sweeps` | the real-number model's magnitude from 20 kHz to 1 MHz on each corner's parameter file in `build/model/` (written by the model bench), with the -3 dB corner, the 25 kHz attenuation and the gain at 250 kHz, 500 kHz and 1 MHz |
| `make model-step` | the model's response to a 0.5 V input step (overshoot, settling to 1%) and to a 10 kHz burst of 1 Vpp |
| `make thd-levels`, `make model-dynamic-range` | the thd bench at rising output swings, and the dynamic range from the swing at -40 dBc THD against the noise bench's .noise (`THD_CORNER`, `THD_LEVELS`) |
| `make plots` | the datasheet's curves in `doc/` from a CI run's folder, the model bench's files and the thd-levels runs |

`SIM_JOBS` sets the number of simulations at a time (8 by default).

The locked corners and rows are copied from the specification's lock with `rsync -rl --exclude pending ../shared/lock/ .` and checked with `signoff lock`.

## 3 Contents

| path | content |
|------|---------|
| `xschem/bias.sch`, `cdta.sch`, `buffer.sch` | leaf cells with their symbols |
| `xschem/cdta_gen.py`, `cdta_draw.py` | write `cdta.sch` from its device table (seven regular slices) and draw it |
| `xschem/bias_trim_array.py` | writes the trim unit array of `bias.sch` (with tests) |
| `layout/cdta.tcl` | Magic script that draws the cdta (`make layout`); `layout/extract.tcl` writes its extracted netlist with parallel units merged; `layout/cdta_png.py` renders `doc/cdta_layout.png` |
| `spice/jorpass.spice`, `spice/jorpass_core.spice` | the filter, hand-written |
| `benches/` | ngspice testbenches, one per row group, and their shared includes |
| `benches/trim_search.inc`, `fc_point.inc`, `set_code.inc` | trim code pick at 27 C from the trim law, the -3 dB corner at one code, and the trim pins set without a reset (with tests) |
| `benches/point_check.inc`, `op_check.inc` | operating point check after every analysis that yields a figure, from device values, and before a transient (with tests) |
| `benches/line_replicas.inc`, `settle_time.inc` | top-level replicas that read the cells' bias lines on either netlist, and the settling time of the power-up bench (with tests) |
| `benches/noise_groups.py` | sums the noise contributions by z node and by device function, on the schematic or the extracted cdta, whose devices it matches to the schematic's (with tests) |
| `benches/tone_window.inc` | tone gain and mean offsets over a time window, used by the restart bench (with tests) |
| `benches/loop_margin.inc` | phase margin of loops from their return ratios, used by the conveyor loop benches (with tests) |
| `benches/spread.inc` | worst spread of gm R over temperature, used by the gm tracking bench (with tests) |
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
