# Jorpass

Jorpass is a SKY130 hard block for the receive path of a wearable bioimpedance chip: a fourth-order Butterworth high-pass gm-C filter with a 100 kHz corner, which passes the 250 kHz to 1 MHz carriers and strips ECG, motion artefacts and electrode drift. It runs from 1.7 to 1.9 V over 0 to 85 C.

The filter is a frequency-dependent voltage divider built by non-cascade synthesis. A series MIM capacitor C0 feeds the divider node z1, and a synthetic third-order admittance of four CDTA cells and three grounded MIM capacitors shunts it to ground. A unity-gain two-stage buffer senses z1 and drives `out`. A weak-inversion beta-multiplier reference biases every cell through a 4-bit ratio trim, so each gm tracks the inverse of the poly resistance.

```
            C0 (15.0 pF)
   in ──────||──────┬───────────────────────────── buffer ──── out
                    │ z1                              (1 pF, 100 kohm)
                 ┌──┴──┐ n1  <── xb1, xb2, xb3, xa4, xb4
                 │cell1│ xa1 ──> p2 ┌─────┐ xa2 ──> p3 ┌─────┐ xa3 ──> p4 ┌─────┐
                 │7 sl.│            │cell2│            │cell3│            │cell4│
                 └─────┘            │7 sl.│            │5 sl.│            │1 sl.│
                                    └──┬──┘            └──┬──┘            └──┬──┘
                                       z2 ═ 30.4 pF       z3 ═ 37.1 pF       z4 ═ 29.7 pF
   bias (trim3..trim0, en) ──> iota1..4, conveyor and buffer currents
                          └──> settle ──> every cell (bias-line filter bypass)
   en, power-on delay ──> hold: z1..z4 to vcm while en is low and after power-up
```

## 1 Results

The table below gives the state of the first cut on transistors, which is the design in the tree. Every figure comes from the schematic netlists (no drawn cell is in the filter yet, and the model is not built). The run column names what made it: `signoff run signoff/jorpass.toml` whole (as CI runs it), or a make target of section 2. The tt column is the typical corner (1.8 V, 27 C; for the fc rows the worse of 0 and 85 C), and the worst corner is taken over tt, ss_cold (1.7 V, 0 C, slow, resistors and MIM high) and ff_hot (1.9 V, 85 C, fast, resistors and MIM low). Rows not met stand in `signoff/pending` with their reason, and the design notes say why.

| figure | limit | tt | worst corner | corner of the worst | bench | source | run |
|---|---|---|---|---|---|---|---|
| -3 dB corner error, trimmed at 27 C, 0 to 85 C | at most 8 % | 12.7 % | 19.3 % | ss_cold temp=85 | fc | schematic | signoff run |
| -3 dB corner error at mid-scale (stretch) | at most 15 % | 15.6 % | 34.6 % | ss_cold temp=85 | fc | schematic | signoff run |
| largest trim step, 27 C | at most 4 % | 3.53 % | 3.53 % | tt | trim | schematic | signoff run |
| smallest trim step, 27 C | at least 0 % | 3.24 % | 2.97 % | ss_cold | trim | schematic | signoff run |
| lowest corner over the codes, 27 C | at most 100 kHz | 74.5 kHz | 98.4 kHz | ff_hot | trim | schematic | signoff run |
| highest corner over the codes, 27 C | at least 100 kHz | 122 kHz | 94.1 kHz | ss_cold | trim | schematic | signoff run |
| gain at 500 kHz | -1 to +1 dB | 0.324 dB | 0.362 dB | ss_cold | ac | schematic | signoff run |
| attenuation at 25 kHz | at least 42 dB | 50.1 dB | 44.5 dB | ff_hot | ac | schematic | signoff run |
| output noise, 100 kHz to 1 MHz | at most 150 uVrms | 228 uVrms | 266 uVrms | ff_hot | noise | schematic | signoff run |
| THD, 300 kHz, 100 mVpp | at most -40 dBc | -43.5 dBc | -42.1 dBc | ss_cold | thd | schematic | signoff run |
| THD, 300 kHz, 200 mVpp (stretch) | at most -40 dBc | -34.5 dBc | -33.9 dBc | ss_cold | thd | schematic | signoff run |
| supply current | at most 500 uA | 325 uA | 325 uA | tt | supply | schematic | signoff run |
| carrier gain, 500 kHz, interferer present | -1 to +1 dB | 0.347 dB | 0.391 dB | ss_cold | function | schematic | signoff run |
| rejection of a 10 kHz interferer | at least 42 dB | 79.6 dB | 73.8 dB | ff_hot | function | schematic | signoff run |
| buffer phase margin | at least 60 deg | 82 deg | 71.9 deg | ff_hot | buffer_loop | schematic | signoff run |
| worst conveyor phase margin, in place | at least 45 deg | 65.4 deg | 65.4 deg | tt | conveyor_loop | schematic | signoff run |
| gm R spread, 0 to 85 C (project row) | at most 1 % | 17.2 % | 17.2 % | tt | gm_tracking | schematic | signoff run |
| fc error with mismatch, 10 samples | at most 8 % | 0.25 to 2.0 % in 9 samples |  | sample 3 refused by the operating point check (z4 454 mV off vcm) | fc | schematic | signoff run |
| trim steps with mismatch, 10 samples | 0 to 4 % | 3.05 to 3.66 % in 9 samples |  | sample 3 refused | trim | schematic | signoff run |
| THD at 100 mVpp with mismatch, 10 samples | at most -40 dBc | -40.5 to -44.2 dBc in 9 samples |  | sample 3 refused | thd | schematic | signoff run |
| bias start-up loaded by the cells, worst of three enables | at most 20 us | 9.50 us | 11.0 us | ss_cold | startup | schematic | signoff run |
| z1 to z4 and out from vcm, 20 us after each enable (project row) | at most 60 mV | 683 mV | 683 mV | tt | en_toggle | schematic | signoff run |
| 500 kHz gain shift, 20 us after each enable (project row) | at most 0.1 dB | 0.98 dB | 3.32 dB | ss_cold | en_toggle | schematic | signoff run |
| z4 offset, mismatch, 100 samples, mid-scale code (project run) | mean size plus 3 sigma at most 50 mV | 109 mV | | | offsets | schematic | make offsets |
| largest trim step, mismatch, 300 samples (project run) | mean plus 3 sigma below 3.95 % | 4.02 % in 276 samples, 24 refused | | | trim | schematic | make trim-mismatch |
| model against transistors | 0.5 dB, 1 dB at 50 kHz | not built |  |  | model | model | none |

A second cut of the cells (seven-slice cdta with filtered bias lines, the ratio trim of strong-inversion units with a settle timer in the bias, and the cdta drawn by `layout/cdta.tcl`, DRC clean and LVS matched) is kept in the history under the commit "Second cut of the cells" and taken out of the tree by the commit after it. A whole `signoff run` of its schematics (with the settle timer three times longer) read 118.5 uVrms of noise at tt and 101 uVrms at ss_cold, a trimmed corner error of 2.5% at tt and 8.7% at ss_cold 85 C, and -50.4 dBc of THD at 100 mVpp at tt, and gave no figure at ff_hot. Its filtered bias lines still slew when settle falls after the first enable, and the z node hold switches added to the filter stop its operating point from converging at ff_hot (design notes 7.5 and 7.6), so it does not yet replace the first cut.

At tt the noise bench splits the output noise by where it enters: 82, 79, 49 and 23 uVrms through z1 to z4, 154 uVrms from the transconductor cores (whose noise reaches two z nodes), 108 uVrms from the bias and 17 uVrms from the buffer, with 11% of the power in flicker noise. The response departs from a Butterworth response at its own corner by 0.35 dB at most between 100 kHz and 1 MHz (ac bench, `shape_db`).

## 2 Using it

The project needs the `signoff` command, the SKY130 kit under `$PDK_ROOT` (sky130A), ngspice, xschem, Magic, Netgen, KLayout, Icarus Verilog, Verilator, OpenROAD, GNU make, patch and Python 3. `signoff` is the project's sign-off: its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

Two commands do all set-up on a fresh machine:

| command | what it does |
|---------|--------------|
| `make typical` | netlists the cells with xschem and runs the main benches at tt, without mismatch samples; it fails at the end while a row is missed (fc_trimmed and noise at tt) |
| `make check` (or `.ci/run`) | checks the tools, installs the Python test packages, netlists the cells, draws the cdta, runs the tests and `signoff run` whole on each configuration in `signoff/` (the filter on the cdta schematic, `-D cdta_layout=`), and prints `signoff/pending` |

Runs too long for CI are make targets. Each goes on through a missed row and fails at the end, and its results are recorded in `doc/design_review.rst`.

| command | what it does |
|---------|--------------|
| `make offsets` | operating point of 100 mismatch samples at tt, z1 to z4 and out minus vcm, with z4's mean size plus 3 sigma held to 50 mV |
| `make trim-mismatch` | trim bench on 300 mismatch samples at tt, with the mean plus 3 sigma of the largest step held to 3.95% |
| `make crossings` | start-up, buffer loop and gm tracking at the crossings of the ranges (`benches/crossings.toml`), and the fc bench over vdd 1.7, 1.8, 1.9 V, 0, 27, 85 C and tt, ss, ff |
| `make en-toggle` | the restart bench at tt, ss_cold and ff_hot |
| `make drawn` | `signoff run` on the filter with the extracted cdta in all four positions, which takes about four times as long as on the schematic |

`SIM_JOBS` sets the number of simulations at a time (8 by default).

The locked corners and rows are copied from the specification's lock with `rsync -rl --exclude pending ../shared/lock/ .` and checked with `signoff lock`.

## 3 Contents

| path | content |
|------|---------|
| `xschem/bias.sch`, `cdta.sch`, `buffer.sch` | leaf cells with their symbols |
| `xschem/cdta_gen.py`, `cdta_draw.py` | write `cdta.sch` from its device table (seven regular slices) and draw it |
| `xschem/bias_trim_array.py` | writes the trim unit array of `bias.sch` (with tests) |
| `layout/cdta.tcl` | Magic script that draws the cdta (`make layout`); `layout/cdta_png.py` renders `doc/cdta_layout.png` |
| `spice/jorpass.spice`, `spice/jorpass_core.spice` | the filter, hand-written |
| `benches/` | ngspice testbenches, one per row group, and their shared includes |
| `benches/noise_groups.py` | sums the noise contributions by z node and by device function (with tests) |
| `benches/tone_window.inc` | tone gain and mean offsets over a time window, used by the restart bench (with tests) |
| `benches/loop_margin.inc` | phase margin of loops from their return ratios, used by the conveyor loop benches (with tests) |
| `benches/spread.inc` | worst spread of gm R over temperature, used by the gm tracking bench (with tests) |
| `benches/sample_stats.py` | mean, sigma and worst sample of a figure over mismatch samples (with tests) |
| `benches/crossings.toml` | the corners at the crossings of the ranges, for `make crossings` |
| `signoff/jorpass.toml` | sign-off configuration of the filter; `jorpass.limits.toml` is the locked copy |
| `signoff/cdta.toml` | sign-off configuration of the drawn cdta (DRC, LVS, the lone-cell loop on the extracted cell); `cdta.limits.toml` is the locked copy |
| `signoff/pending` | every row, cell and fault not met or not built yet |
| `tests/` | tests, their cases and the planted faults |
| `doc/design_review.rst` | the review findings and the test or run that covers each |
| `doc/design_notes.rst` | design failures met on the way, with cause and fix |
