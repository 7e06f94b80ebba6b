=====================
Jorpass design review
=====================

1 Findings
==========

The plan was reviewed before design by reviewers who had no part in it, by
reading and calculation. A second reading of the plan and the specification
added cases A1 and A2, and cases B1 and B2 were found while the first-cut
benches were written. Cases R12 to R16 come from the second review, after
the first cut, and the second cut of the cells (design notes, section 7),
which is the design in the tree, answers most of them. Cases R17 to R21
come from the third review, of the second cut and its drawn cell; R18 and
R19 are answered, R21 in part, and R17 and R20 are open. The table below
gives each finding with its failing case, its severity, the fix and the
test or run that covers it. A run named here is a bench of
``signoff/jorpass.toml`` in a CI run on the schematic netlists (``-D
cdta_layout=``, up to commit 3b2ef73) unless it names the CI run on
f200652, the first on the extracted cdta, or another run; "not run yet"
means what it says.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - Noise at z2 to z4 was left out of the budget, and cells 2 to 4 carry
       conveyors and x outputs too. The white total reached 140 to 173 uVrms
       at ff_hot against the 150 uVrms limit.
     - serious
     - C0' of 16 pF with every capacitor and gm scaled, unused conveyors
       unbiased through their own bias pins, D = 2.5, a budget per z node.
     - ``noise`` prints the output noise, the part entering each z node and
       the part of each function in each cell (filters, diodes, slices,
       followers, conveyors). It reads 123 uVrms at tt, 106 uVrms at ss_cold
       and 150.8 uVrms at ff_hot, so the row is still pending by 0.6%.
       ``cell_noise`` prints the z noise of one loaded cell, 2.36 pA/rtHz at
       100 kHz at tt.
   * - R2
     - The kit's NMOS flicker noise exceeds thermal noise at 100 kHz below
       L = 20 um, which would take the total over the limit.
     - serious
     - Every device whose noise reaches a z node is a PMOS with L of at
       least 4 um or an NMOS with L of at least 20 um.
     - ``noise`` prints ``flicker_pct`` at every corner (4.5% of the noise
       power at tt).
   * - R3
     - A strong-inversion reference gives gm proportional to 1/(u R^2 T), an
       untrimmed spread of 2.15 that no 4-bit trim spans.
     - serious
     - Weak-inversion PMOS beta multiplier on res_high_po with the cells'
       device type and source-to-bulk bias, so gm tracks 1/R.
     - ``gm_tracking`` prints the worst spread of gm times R of a cell fed
       by the bias over 0, 27 and 85 C, at 1, 5 and 7 slices and codes 0, 8
       and 15, at every corner: 2.91% at tt, 2.09% at ss_cold and 3.71% at
       ff_hot against 1% (first cut 17%). fc_trimmed is met (4.6% at
       ss_cold 85 C), but the case holds in a smaller form. The
       fc_untrimmed against 1/(RC) comparison is not run yet.
   * - R4
     - Trim steps of 3.74% to 3.80% leave 0.2% for mismatch at the 7 to 8
       carry.
     - serious
     - Strong-inversion trim units of at least 40 um2, one cascoded mirror,
       fc found by bisection to 0.01%.
     - ``trim`` at every corner and with 10 mismatch samples at tt: steps of
       3.22% to 3.94%, every sample met. ``make trim-mismatch`` runs 300
       samples at tt and judges the mean plus 3 sigma of the largest step;
       it has been run on the first cut only (section 2).
   * - R5
     - A start-up that kicks once and never re-arms reads 0 us when settling
       is measured to its own final value, and a dead filter passes
       one-sided rows.
     - serious
     - Settling is measured to the value at the end of the first enable,
       with no figure below half the typical current. Every filter bench
       checks its operating point before it prints.
     - ``startup`` at every corner, loaded by the filter's cells and
       reading the reference and every cell's tail, sink and conveyor lines
       (10.7, 11.9 and 14.3 us at tt, ss_cold and ff_hot), and the planted
       fault ``tests/faults/startup_no_rearm.patch``, which fails
       bias_startup at every corner (39.9, 39.9 and 23.7 us). The
       whole-filter run with en toggled 0, 1, 0, 1 is the ``en_toggle``
       bench (rows restart_offset and restart_gain, see R15).
   * - R6
     - A failed operating point silently becomes the state 10 us after
       power-up, with z nodes hundreds of mV off and a healthy reference.
     - serious
     - Operating point check in every filter bench (``op_check.inc``). See
       B1 for the optran line.
     - The project's init now takes the state 100 us after power-up, only
       after the DC methods fail (B1, design notes 7.12), and
       ``point_check.inc`` judges every operating point that yields a
       figure (R19). ``tests/test_optran.py`` runs a deck with no DC solution under
       that line (DC methods first, then the node at 100 us) and under a
       zero step (an error and no figure). ``tests/test_op_check.py``
       requires ``op_check.inc`` and ``point_check.inc`` to stop the run on
       a failed op (DC methods alone), a node off vcm, a missing node or a
       missing reference device, and ``tests/test_trim_search.py`` requires
       ``trim_search.inc`` to stop it when an op fails or the deck sets no
       run temperature.
   * - R7
     - Offsets collect at z4, 154 mV at 3 sigma with eight biased conveyors.
     - moderate
     - Unused conveyors unbiased, conveyor mirrors matched to 0.5%.
     - ``op_check.inc`` prints z1 to z4 minus vcm in every run. ``make
       offsets`` (100 samples at tt, mid-scale code) gave z4 a mean of
       -8.2 mV and a sigma of 31.7 mV on the second cut, so the mean size
       plus 3 sigma was 103 mV against 50 mV (109 mV on the first cut).
       Once the draws changed, one of the 10 CI samples read 71.8 mV and
       was refused. Cell 4 now runs two slices with C4 doubled, which
       halves the offset (sigma 18.7 mV over 10 samples of signoff sim
       offsets at tt, design notes 7.14); ``make offsets`` has not been
       rerun, and the case holds until it is.
   * - R8
     - Cp shifts every coefficient, moving the untrimmed corner by 3.4%.
     - moderate
     - C0 sized so that C0 + Cp = 16 pF.
     - ``fc`` prints the untrimmed corner at every corner at 0 and 85 C.
       The mid-scale check at 27 C before trim is not run yet.
   * - R9
     - The conveyor on n1 carries five x outputs and about 145 fF, against
       40 fF at a p input, so a lone-cell margin is misleading.
     - moderate
     - The loop gain of all four active conveyors is measured in place.
     - ``conveyor_loop`` at every corner, printing n1 and each p input
       apart: 59.8 to 66.2 deg, n1 the worst. ``cell_loop`` in
       ``signoff/cdta.toml`` loads a lone drawn cell as n1: 50.2 deg at tt on
       the extracted cell.
   * - R10
     - The MIM edge term and an uncascoded trim mirror eat the span margin.
     - moderate
     - MIM plates of at least 30 um, res_high_po of at least 2 um width,
       cascoded trim mirror.
     - ``trim`` at every corner: highest corner 100.4 kHz at ss_cold and
       lowest 99.3 kHz at ff_hot, both met, with about 0.5% to spare once the
       capacitors were scaled to centre the range (design notes 7.9).
   * - R11
     - A degeneration factor of 4 puts the x output noise at its floor.
     - moderate
     - D = 2.5.
     - ``thd`` at every corner: -45.8 to -53.2 dBc at 100 mVpp, -34.8 to
       -43.4 dBc at 200 mVpp (stretch, missed at ss_cold). ``noise`` as for
       R1.
   * - R12
     - The model leaves out the cells' delay. At 25 ns per cell the
       transistors sit 0.54 dB above a delay-free model near 112 kHz.
     - serious
     - The model (``model/jorpass.sv``) takes each output's gm with its
       excess phase, each conveyor's current gain and lag, Cp and the fixed
       capacitance on z2 to z4, and the corner's MIM values, all from block
       runs at the corner's trim code (``benches/model_bench.py``).
     - ``tests/test_model.py::test_cell_delay``: 25 ns at every output lifts
       112 kHz by 0.544 dB against the delay-free model. ``model`` bench:
       0.041 to 0.045 dB from 100 kHz to 1 MHz and at most 0.047 dB at 50
       kHz at tt, ss_cold and ff_hot on the schematic in the CI run on
       3b2ef73 (design notes 7.23), and 0.083 to 0.150 dB and at most 0.064
       dB with the extracted cdta (signoff sim model on ffdc303).
   * - R13
     - A bias-line filter of 3 Mohm into 5 pF adds more noise at 100 kHz
       than the diode it hides.
     - serious
     - The filter's own noise counts (R C^2 of about 10 Mohm pF^2 or more).
     - Triode NMOS filters of 0.1 to 0.3 Mohm into the mirror gates (R C^2
       near 17 Mohm pF^2 on the tail and conveyor lines, the 23 pF of sink
       gates on the sink line). ``noise`` prints each cell's filters: 5.3
       uVrms at ff_hot for all four cells together, and 5.2 uVrms for the
       reference diodes they hide.
   * - R14
     - Scaling every capacitor and gm by k breaks the current limit when
       the cells take 330 uA.
     - serious
     - Cells within 260 uA at tt; ``supply`` prints k_max.
     - ``supply`` prints the current of each block and k_max: 1.59 on the
       first cut at tt (212 uA of cells), 1.95 on the second cut (283 uA in
       all).
   * - R15
     - Filtered bias lines settle in tens of microseconds, unseen by a start-up
       bench on the bias alone, and the en toggle run had no time limit.
     - serious
     - Bypass switches on settle, a start-up bench loaded by the cells, and
       an en toggle run judged 20 us after each enable.
     - ``startup`` loads the bias with the whole filter (14.2 us worst in
       the CI run on 5340e1c). ``en_toggle`` (project rows
       restart_offset and restart_gain) read 28.8 mV and 0.059 dB worst with
       the z nodes held at vcm while en was low; with cell 4 on two slices
       that hold left 0.18 dB, and the hold now also acts while settle is
       high (design notes 7.15). A supply ramp with en already high is the
       ``power_up`` bench (R19).
   * - R16
     - One leaf at 7:7:5:1 currents cannot match densities in every cell.
     - serious
     - Seven unit slices in groups of 1, 2 and 4 selected by s1, s2, s4.
     - ``gm_tracking`` at every corner over 1, 5 and 7 slices and codes 0,
       8 and 15 (R3): 4.82% to 5.79% in the CI run on 5340e1c (2.09% to
       3.71% before the finger counts of design notes 7.11), the row
       pending. Cell 4 now runs two slices (design notes 7.14), a count the
       bench does not cover.
   * - R17
     - vcm is an input to every cell, since C2 to C4 return to vss while the
       cells compare their z nodes against vcm: its gain to out peaks at
       5.87 near 126 kHz at ff_hot, and every bench feeds vcm from an ideal
       source.
     - serious
     - The filter made insensitive to its reference, benches fed through a
       real reference with its noise, which the noise row counts.
     - Not built yet (signoff/pending, vcm_reference).
   * - R18
     - ``cell_loop`` left the cell's own xa and xb unconnected, a fifth of
       the n1 load, and ``conveyor_loop`` has run only on the schematic.
     - serious
     - The cell's own outputs on its inputs, as in the filter.
     - ``cell_loop`` now puts the cell's own xb on n, as cell 1 loads n1,
       and its xa on p. On the extracted cell (signoff/cdta.toml, CI run)
       the margin reads 47.5 deg at tt, 47.5 at ss_cold and 63.1 at ff_hot,
       against 50.2, 50.3 and 63.3 without them, so the row is met at
       every corner. ``conveyor_loop`` runs in CI on the extracted cell
       since f200652: 51.1 deg on n1 at tt and ss_cold and 65.7 at
       ff_hot.
   * - R19
     - The trim bench took 16 figures from operating points that nothing
       checked, the search steps of every bench were unchecked, and the
       transient operating point is a power-up with en high that was never
       simulated.
     - serious
     - Every operating point that yields a figure is checked, and the
       power-up with en high is a bench.
     - ``point_check.inc`` reads z1 to z4 and out against vcm, the
       reference current and the settle and hold gates from device values
       after every analysis that yields a figure: each search step, each of
       the trim bench's 16 codes and each bench's own analyses, and
       ``op_check.inc`` before the function bench's transient.
       ``tests/test_op_check.py`` requires both to stop on a node off vcm,
       a low reference, settle or hold high, a failed op or a missing
       device, and the values read after an ac to equal the known answer.
       ``power_up`` ramps the supply with en tied high (project row
       power_up_settle, 20 us): 6.2, 15.7 and 6.0 us at tt, ss_cold and
       ff_hot in the CI run, and 9.8, 17.5 and 6.7 us on the extracted
       cell (capacitors under 0.5 fF dropped, signoff sim on d038457).
       Every operating point now starts from generated start values
       (``spice/*_nodesets.inc``, design notes 7.25 and 7.27), and in the
       CI run on 157be12 on the extracted cell no point took the transient
       operating point; Newton converged at every point but the two of the
       fc run at ff_hot and 0 C, where true gmin stepping stood in
       (signoff/pending, dc_operating_point).
       ``tests/test_nodesets.py`` holds the start values' generator to
       known operating points.
   * - R20
     - The x-output mirrors are not in common centroid, and all seven slice
       columns face the same way, so a gradient adds with one sign over the
       23 outputs on n1.
     - serious
     - Each mirror device and its source resistor split into fingers in
       common-centroid order with dummies, neighbouring slices mirrored.
     - Not built yet (signoff/pending, centroid_mirrors).
   * - R21
     - CI judges the schematic, which passes rows that the drawn cell fails
       (the highest trim corner at ss_cold and the noise at ff_hot).
     - serious
     - CI on the extracted cdta; the schematic in the extraction's device
       form, wire loads from the drawn cell's pins, the capacitors centred
       on the extracted netlist.
     - In part. CI runs the filter on the extracted cdta in all four
       positions, with no override, since the operating points start from
       generated start values (design notes 7.25); the CI run on 157be12
       misses the two rows that the drawn cell fails, which stand in
       signoff/pending (noise, trim_span_high), and took 2851 s (design
       notes 7.27). The device form, the wire loads and the centring are
       not done.
   * - A1
     - NMOS mirrors of L = 20 um in the signal path put poles near 2 MHz in
       every loop of the filter. The response then peaks by about 1.5 dB at
       150 kHz, which trim and the single-point rows hide.
     - moderate
     - Long NMOS devices only as fixed current sources in the transconductor
       (one-sided folded output into PMOS mirrors). The ac bench's
       ``shape_db`` (``benches/shape.inc``) holds the response within 1 dB
       of Butterworth at its own fc between 100 kHz and 1 MHz.
     - Project row ac_shape, at most 1 dB (``tests/test_shape.py``): 0.18 to
       0.38 dB on the schematic, and the planted bias ratio fault reads 5.0
       to 7.8 dB. The p conveyor's inverting mirror is still an NMOS of L 8
       um in the signal path (23 ns).
   * - A2
     - No configuration covers the drawn cell, so the rows could pass on its
       schematic alone.
     - moderate
     - A configuration of kind analog for the drawn cdta, and the extracted
       netlist in all four positions of every filter deck.
     - ``layout/cdta.tcl`` and ``signoff/cdta.toml``: DRC clean, LVS match,
       the planted missing body tie caught by LVS, and ``cell_loop`` on the
       extracted cell. ``signoff/jorpass.toml`` gives the cdta its layout
       key and its extracted netlist with parallel units merged
       (``layout/extract.tcl``). The first filter runs on it found the
       schematic's single fingers 10% off the drawn cell (design notes
       7.11). CI runs the filter on the extracted cell since commit
       f200652 (R21).
   * - B1
     - The planned init line ``optran 0 0 0 100n 10u 0`` skips Newton, gmin
       and source stepping and always takes the transient operating point.
       On the first bench runs every z node was off by up to 0.4 V.
     - serious
     - ``optran 1 1 1 100n 100u 0`` keeps the three DC methods first and
       takes the state 100 us after power-up only when all three fail
       (design notes 7.12); 10 us had left the z nodes unsettled, and the
       start-up rows now bound the state at 100 us.
     - ``tests/test_optran.py`` runs a node with no DC path under the
       project's line (DC methods, then 100 V at 100 us), under a zero step
       (the run stops) and under ngspice's default.
   * - B2
     - Newton, gmin and source stepping fail on the whole filter at some trim
       codes and temperatures, so a bench stops without figures.
     - moderate
     - rshunt of 10 Gohm and pivrel of 1e-2 in [spice] options, one
       operating point per trim code in the fc search (design notes 5.5).
     - With the finger counts of the drawn cell the DC methods failed at
       ff_hot on 14 of the 16 trim codes; the transient operating point
       after them (B1) gave trim steps as smooth as the DC points (3.63 to
       3.69%). Newton fails at every point of the whole filter, and true
       gmin stepping takes about 3000 iterations (design notes 7.17); the
       points of the CI run that took the transient operating point are
       listed in signoff/pending (dc_operating_point).
       ``tests/test_op_check.py`` and ``tests/test_trim_search.py`` run
       their failed cases with the DC methods alone and require the include
       to stop the run.
   * - C1
     - The datasheet's step table, power-up rows and ``in`` omitted their
       conditions: linear model, 10 us supply ramp, 1 kohm source.
     - minor
     - Conditions named in datasheet and README.
     - None; no bench runs a large step, slow ramp or larger source.

2 Runs outside CI
=================

The runs below are make targets, too long for CI, run on a machine shared
with other simulations. ``make offsets`` and the block part of ``make
crossings`` were run on both cuts, but not since the schematic took the drawn
finger counts (design notes 7.11) and cell 4 two slices (7.14); the fc part
of ``make crossings`` and ``make trim-mismatch`` on the first cut only.
``make drawn`` was run in part, before cell 4 took two slices; it is gone,
as CI runs the filter on the extracted cell since commit f200652.
Each line names the target that made its figures.

.. list-table::
   :header-rows: 1
   :widths: 18 40 42

   * - Target
     - Run
     - Result
   * - ``make offsets``
     - Operating point of 100 mismatch samples at tt, mid-scale code (R7).
     - Second cut: every sample converges. z1 to z3 and out: mean size plus
       3 sigma of 17 to 20 mV. z4: mean -8.2 mV, sigma 31.7 mV, mean size
       plus 3 sigma 103 mV against 50 mV, worst sample 92 mV (sample 85).
       Not met. First cut: z4 109 mV (mean -9.4 mV, sigma 33.3 mV), worst
       sample -125 mV.
   * - ``make drawn``
     - Not run to the end: a filter deck on the extracted cell, parallel
       units merged, takes two to three times as long as on the schematic.
       Run in part on commit 454d179 (finger counts as drawn, trim law
       45/60, cell 4 on one slice, hold on en alone), by signoff sim on the
       extracted cell at tt, ss_cold and ff_hot without mismatch samples.
     - fc: trimmed error 1.36% at tt (0 C), 2.38% at ff_hot (85 C) and 4.02%
       at ss_cold (85 C), met. trim: highest corner 100.26 kHz at ss_cold,
       lowest 98.71 kHz at ff_hot, steps 3.22 to 3.78%, met. ac at tt: gain
       +0.27 dB at 500 kHz, 49.5 dB at 25 kHz, 0.45 dB from Butterworth,
       met. The corner reads 1.4 to 1.5% below the schematic (tt and
       ss_cold). The other benches were stopped unfinished. On commit
       5340e1c (cell 4 on two slices, hold on en and settle), signoff sim
       of trim and noise at ss_cold and ff_hot and of ac, fc and en_toggle
       at tt on the extracted cell: the highest corner at ss_cold is 99.49
       kHz against at least 100 (not met; 101.31 kHz on the schematic), and
       the noise at ff_hot 157.9 uVrms against 150 (not met; code 1, where
       the schematic picks code 0 and reads 149.7), 109.6 uVrms at
       ss_cold. The lowest corner at ff_hot is 97.77 kHz and the steps 3.22
       to 3.80%, met. At tt: gain +0.27 dB, 49.7 dB at 25 kHz, trimmed
       error 1.36%, restart 3.6 mV and 0.090 dB, all met. On commit
       5f1acdf a whole signoff run on the extracted cell was stopped after
       its fc runs, which took about 10 minutes each with eight decks at a
       time: trimmed error 0.50 to 4.73% (worst ss_cold, 85 C), met, and
       untrimmed up to 31.8% (ff_hot, 0 C); every operating point of those
       runs converged by gmin stepping (design notes 7.20).
   * - ``make trim-mismatch``
     - Trim bench on 300 mismatch samples at tt (R4).
     - 276 of 300 samples give a figure. The largest step has a mean of
       3.38% and a sigma of 0.21%, so the mean plus 3 sigma is 4.02%
       against 3.95%, and the worst sample reads 3.72%. The other 24
       samples are refused by the operating point check (z nodes off vcm,
       R7). Not met.
   * - ``make crossings``
     - startup, buffer_loop and gm_tracking at ss_hot (1.7 V, 85 C),
       ff_cold (1.9 V, 0 C), ff_hot_low_supply (1.7 V, 85 C), and ss_cold
       and ff_hot with the passives at the opposite extreme.
     - Second cut: startup 8.6 to 19.6 us (worst ff_hot_low_supply), met
       everywhere. buffer_loop 71.2 to 85.3 deg at four points; at
       ff_hot_passives_high the whole filter's operating point fails (B2),
       so no figure. gm_tracking 2.1% to 3.7%, and 10.6% at
       ss_cold_passives_low, missed everywhere. First cut: startup 8.2 to
       11.4 us, buffer_loop the same, gm_tracking 15.2% to 18.8%.
   * - ``make crossings``
     - fc bench (trim code picked at 27 C) over vdd 1.7, 1.8, 1.9 V, 0, 27
       and 85 C and tt, ss, ff, with typical passives.
     - 25 of 27 points give a figure. Trimmed error 0.5% to 2.3% at 27 C,
       3.8% to 6.5% at 0 C and 11.1% to 13.7% at 85 C (worst ff, 1.7 V),
       so fc_trimmed is missed at 85 C at every process and supply, from
       the gm R drift of the first cut. At ss, 0 C, 1.8 and 1.9 V the
       whole filter's operating point fails (B2), so no figure.
