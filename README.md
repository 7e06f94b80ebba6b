# Jorpass

Jorpass is a SKY130 hard block for the receive path of a wearable bioimpedance chip: a fourth-order Butterworth high-pass gm-C filter with a 100 kHz corner, which passes the 250 kHz to 1 MHz carriers and strips ECG, motion artefacts and electrode drift. It runs from 1.7 to 1.9 V over 0 to 85 C.

The filter is a frequency-dependent voltage divider built by non-cascade synthesis. A series MIM capacitor C0 feeds the divider node z1, and a synthetic third-order admittance of four CDTA cells and three grounded MIM capacitors shunts it to ground. A unity-gain two-stage buffer senses z1 and drives `out`. A weak-inversion beta-multiplier reference biases every cell through a 4-bit ratio trim, so each gm tracks the inverse of the poly resistance.

```
            C0 (15.7 pF)
   in ──────||──────┬───────────────────────────── buffer ──── out
                    │ z1                              (1 pF, 100 kohm)
                 ┌──┴──┐ n1  <── xb1, xb2, xb3, xa4, xb4
                 │cell1│ xa1 ──> p2 ┌─────┐ xa2 ──> p3 ┌─────┐ xa3 ──> p4 ┌─────┐
                 └─────┘            │cell2│            │cell3│            │cell4│
                                    └──┬──┘            └──┬──┘            └──┬──┘
                                       z2 ═ 32.0 pF       z3 ═ 39.0 pF       z4 ═ 31.2 pF
   bias (trim3..trim0, en) ──> iota1..4 (7, 7, 5, 1 units), conveyor and buffer currents
```

## 1 Results

The table below gives the state of the first cut on transistors. Every figure comes from the schematic netlists (no cell is drawn yet, and the model is not built), made by `signoff run signoff/jorpass.toml` with the bench named. The tt column is the typical corner (1.8 V, 27 C; for the fc rows the worse of 0 and 85 C), and the worst corner is taken over tt, ss_cold (1.7 V, 0 C, slow, resistors and MIM high) and ff_hot (1.9 V, 85 C, fast, resistors and MIM low). Rows not met stand in `signoff/pending` with their reason, and the design notes say why.

| figure | limit | tt | worst corner | corner of the worst | bench |
|---|---|---|---|---|---|
| -3 dB corner error, trimmed at 27 C, 0 to 85 C | at most 8 % | 12.7 % | 19.3 % | ss_cold temp=85 | fc |
| -3 dB corner error at mid-scale (stretch) | at most 15 % | 15.6 % | 34.6 % | ss_cold temp=85 | fc |
| largest trim step, 27 C | at most 4 % | 3.53 % | 3.53 % | tt | trim |
| smallest trim step, 27 C | at least 0 % | 3.24 % | 2.97 % | ss_cold | trim |
| lowest corner over the codes, 27 C | at most 100 kHz | 74.5 kHz | 98.4 kHz | ff_hot | trim |
| highest corner over the codes, 27 C | at least 100 kHz | 122 kHz | 94.1 kHz | ss_cold | trim |
| gain at 500 kHz | -1 to +1 dB | 0.324 dB | 0.362 dB | ss_cold | ac |
| attenuation at 25 kHz | at least 42 dB | 50.1 dB | 44.5 dB | ff_hot | ac |
| output noise, 100 kHz to 1 MHz | at most 150 uVrms | 228 uVrms | 266 uVrms | ff_hot | noise |
| THD, 300 kHz, 100 mVpp | at most -40 dBc | -43.5 dBc | -42.1 dBc | ss_cold | thd |
| THD, 300 kHz, 200 mVpp (stretch) | at most -40 dBc | -34.5 dBc | -33.9 dBc | ss_cold | thd |
| supply current | at most 500 uA | 325 uA | 325 uA | tt | supply |
| carrier gain, 500 kHz, interferer present | -1 to +1 dB | 0.347 dB | 0.391 dB | ss_cold | function |
| rejection of a 10 kHz interferer | at least 42 dB | 79.6 dB | 73.8 dB | ff_hot | function |
| buffer phase margin | at least 60 deg | 82 deg | 71.9 deg | ff_hot | buffer_loop |
| worst conveyor phase margin, in place | at least 45 deg | 65.4 deg | 65.4 deg | tt | conveyor_loop |
| bias start-up, worst of three enables | at most 20 us | 2.43 us | 2.68 us | ss_cold | startup |
| gm R spread, 0 to 85 C (project row) | at most 1 % | 17.2 % | 17.2 % | tt | gm_tracking |
| fc error with mismatch, 10 samples | at most 8 % | 0.25 to 2.0 % in 9 samples | | sample 3 refused by the operating point check (z4 454 mV off vcm) | fc |
| trim steps with mismatch, 10 samples | 0 to 4 % | 3.05 to 3.66 % in 9 samples | | sample 3 refused | trim |
| THD at 100 mVpp with mismatch, 10 samples | at most -40 dBc | -40.5 to -44.2 dBc in 9 samples | | sample 3 refused | thd |
| model against transistors | 0.5 dB, 1 dB at 50 kHz | not built | | | model |

At tt the noise bench splits the output noise by where it enters: 82, 79, 49 and 23 uVrms through z1 to z4, 154 uVrms from the transconductor cores (whose noise reaches two z nodes), 108 uVrms from the bias and 17 uVrms from the buffer, with 11% of the power in flicker noise. The response departs from a Butterworth response at its own corner by 0.35 dB at most between 100 kHz and 1 MHz (ac bench, `shape_db`).

## 2 Using it

The project needs the `signoff` command, the SKY130 kit under `$PDK_ROOT` (sky130A), ngspice, xschem, Magic, Netgen, KLayout, Icarus Verilog, Verilator, OpenROAD, GNU make, patch and Python 3. `signoff` is the project's sign-off: its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

Two commands do all set-up on a fresh machine:

| command | what it does |
|---------|--------------|
| `make typical` | netlists the cells with xschem and runs the main benches at tt, without mismatch samples; it fails at the end while a row is missed (fc_trimmed and noise at tt) |
| `make check` (or `.ci/run`) | checks the tools, installs the Python test packages, netlists the cells, runs the tests and `signoff run` whole on each configuration in `signoff/`, and prints `signoff/pending` |

The locked corners and rows are copied from the specification's lock with `rsync -rl --exclude pending ../shared/lock/ .` and checked with `signoff lock`.

## 3 Contents

| path | content |
|------|---------|
| `xschem/bias.sch`, `cdta.sch`, `buffer.sch` | leaf cells with their symbols |
| `spice/jorpass.spice`, `spice/jorpass_core.spice` | the filter, hand-written |
| `benches/` | ngspice testbenches, one per row group, and their shared includes |
| `benches/noise_groups.py` | sums the noise contributions by z node (with tests) |
| `signoff/jorpass.toml` | sign-off configuration; `jorpass.limits.toml` is the locked copy |
| `signoff/pending` | every row, cell and fault not met or not built yet |
| `tests/` | tests, their cases and the planted faults |
| `doc/design_review.rst` | the review findings and the test or run that covers each |
| `doc/design_notes.rst` | design failures met on the way, with cause and fix |
