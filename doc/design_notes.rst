=====================
Jorpass design notes
=====================

Each failure met while the cells were designed is kept here with its cause
and its fix, by block. Sections 1 to 6 belong to the first cut and section 7
to the second cut, which is the design in the tree (seven-slice cdta, ratio
trim and settle timer in the bias, drawn cdta).

1 Transconductor (cdta)
=======================

1.1 Pair out of headroom
   A pfet_01v8 pair with its gate on z put its sources near 1.85 V, above
   the supply. The |Vth| of about 1 V and the flat gm/Id region at a Vsg of
   0.85 to 1.0 V leave no room. Both pair gates are now driven through NMOS
   source followers with bulk tied to source (MG1, MG2), which shift them
   down by about 0.5 V. These NMOS need an isolated p-well in the layout.

1.2 lvt pair not proportional
   A pfet_01v8_lvt pair moved its gm/Id by 4 to 5% over 0.75 to 1.3 times
   the nominal current, because the lvt model has no flat weak-inversion
   region at usable current densities. The pair is pfet_01v8 on its gm/Id
   plateau (about 17.4 per volt, 20 to 60 nA per square), which is also the
   reference's device.

1.3 Gm too low
   With the tail at twice the iota current, Gm came out at 3.5 uS/uA,
   because the slope factor of pfet_01v8 in this model is about 2.2 rather
   than the 1.34 assumed in the plan. Each tail half now carries 1.4 times
   the iota current.

1.4 Gm not proportional to current
   Gm/I fell by 3.4% at 1.3 times the current and rose by 13% at one unit,
   because the triode degeneration's gate sat at the pair gate level and
   the degeneration factor rose with current. The degeneration gate is now
   driven from a follower at a lower current density.

1.5 Even-order distortion
   With the degeneration gate tied to the vcm side only, HD2 was 8.3% at
   +/-50 mV. A split follower (MG15 on z, MG17 on vcm) puts that gate at the
   midpoint of the two inputs, and HD2 fell to 0.9%.

1.6 Slow Gm and a heavy z node
   Long followers (L 2 um) and the degeneration gate area gave 30 to 45 ns
   of Gm delay and 730 fF at z. The pair, degeneration and followers are
   now L 0.5 um, at the cost of about 1 pA/rtHz of flicker noise each at x.

1.7 Output mirror in triode
   Gm was 8% low and the x output resistance 54 Mohm, because the output
   cascode gate was set too high (0.8 V). A longer diode (L 16 um) now sets
   the cascode gate.

1.8 Noisy NMOS reference
   A one-unit NMOS reference mirrored up tenfold gave 3.8 pA/rtHz at x. A
   five-unit reference gives 3.1 pA/rtHz.

2 Conveyors (cdta)
==================

2.1 p conveyor gain low
   The p conveyor's gain was 0.945, because the inverting mirror output sat
   near triode under a vcm-gated cascode. A matching cascode on the diode
   side (MP19) brought it to 0.995.

2.2 Follower in triode at ff_hot
   The input node X sat 188 mV above vcm at ff_hot, because the lvt shunt
   device put node A above X. The shunt and copy devices are now pfet_01v8
   W 14 um, L 4 um, and the follower is W 10 um to centre X.

2.3 Offset current at z
   The n conveyor put a systematic 100 nA into z, because the follower's
   sink and the z sink ran at different drain voltages. A cascode on the
   follower's sink fixed it but had to go for headroom after 2.2, so the
   offset is back at 68 nA. It is open.

2.4 Inverting mirror length
   An L of 20 um in the p conveyor's inverting mirror gave 75 ns of delay
   (-26.5 deg at 1 MHz). L 8 um gives 23 ns, with 0.3 pA/rtHz more noise.
   The mirror is L 8 um, an exception to the device-length rule.

3 Bias
======

3.1 Slow restart
   A restart took 12.7 us, because the start-up kick went into ng and the
   10 pF of gate on g was slewed by 0.2 uA. The kick now pulls g down
   directly.

3.2 Early release at ss_cold
   Start-up took 32 us at ss_cold, where a g - ng threshold read "running"
   at 0.5 nA. The release is now a current comparison in a latch, and the
   zero-state detector only sets the latch.

3.3 Kick stuck on
   The reference stuck at 6.3 uA with the kick on, because Msz drained ng
   into x while x was held low. Msz now drives its own node z with a weak
   pull-up, and Mset sets the latch from z.

3.4 Trim gain law
   The gain law erred by 0.9% at code 15, because the diode sides of the
   47:15 stage and of the iota mirror saw a drain voltage that moved with
   the code while the outputs were cascoded. Both diodes are now
   low-voltage cascoded, and the worst error over 16 codes is 0.04%.

3.5 Cascodes in triode and scaling
   The iota cascode sat in triode (0.51 V pin, 0.48 V source), and ibuf was
   2.6% low because the cascode widths did not scale with the unit count.
   The iota outputs have their own lvt cascode bias (nci), the units are
   2.5 um wide, and every cascode scales with its output.

3.6 Second zero state
   The reference collapsed after the kick at tt and ss_cold, because the
   cascode bias nc came from the bus that passes through the cascoded
   device, a loop with its own zero state. At ff_hot, code 15 and 85 C a
   false state with 12 pA appeared when nc came from g. nc is now copied
   from pc, which comes from ng.

3.7 Reference not proportional to temperature
   The reference current times R rises 8.5% from 0 to 85 C while the
   absolute temperature rises 31%, because gm/Id times Vt of pfet_01v8 in
   this kit moves with current density and temperature. gm times R stays
   flat only where the pair device runs near 7.4 nA per square, the
   geometric mean of the densities of Mref and Mk. The cdta pair runs near
   34 nA per square, so the trimmed corner falls by 11% at 85 C (fc bench,
   tt, temp 85) and gm times R spreads by 17% (gm_tracking bench). Open:
   the pair density or the reference must change.

3.8 Planted fault at ff_hot
   The first planted fault (Msz gate on vss) still re-armed, because the en
   edge coupled through Mzp and pulled z below ground. The fault now ties
   the gate of Mset to vdd. At ff_hot the faulty reference still restarts
   from leakage in 10.9 us, so the fault is caught at tt and ss_cold only.

4 Buffer
========

4.1 Low loop gain
   The loop gain was only 10 dB, with 14 mV between output and input,
   because the pfet_01v8 load at L 4 um needed about 1.05 V of Vsg and
   pushed the input device into triode. The load and second stage are
   pfet_01v8_lvt.

4.2 Phase margin at ff_hot
   With the lvt load at W/L 20/4 the margin was 60.6 deg at ff_hot, because
   the mirror pole (about 11 MHz) sat near the 8 MHz unity-gain frequency.
   The load is now W/L 10/2, an exception to the device-length rule that the
   noise budget allows, since the input pair dominates the buffer noise.

4.3 Nulling resistor against two corners
   No single nulling resistor held both 65 deg at ff_hot and a flat gain to
   1 MHz at ss_cold, where res_high_po is high. The unity-gain frequency was
   raised to 12 MHz (CC from 3.2 to 2.3 pF, second stage doubled), with RZ
   of L 26 um.

5 Testbenches
=============

5.1 Transient operating point
   With the planned init line 'optran 0 0 0 100n 10u 0', every operating
   point came from a 10 us transient from power-up, and the first runs had
   z nodes up to 0.4 V from vcm. That line turns off Newton, gmin and source
   stepping. The project uses 'optran 1 1 1 0 10u 0', whose zero step
   deselects the transient fallback.

5.2 Comparison operators in control blocks
   In nested control blocks, ngspice read 'a > 0' as an output redirection
   to a file named 0, and a loop test silently used a truncated expression.
   Every comparison in the benches uses gt, lt, ge and le.

5.3 Fourier vector names
   ngspice numbers the vectors of each fourier call anew (fourier11, then
   fourier21), so a loop that read fourier11 on its second pass failed. The
   thd bench builds the name from its pass count.

5.4 Analysis temperature after reset
   The trim search runs at 27 C by 'option temp', but every 'reset' brings
   back the deck's .temp, so the first searches ran at the corner's
   temperature. The temperature is set again after every reset.

5.5 Operating point of the whole filter
   Each cell and the bias converge alone, but Newton, gmin and source
   stepping failed on the whole filter for some trim codes, temperatures and
   corners. The DC loop through the four cells has a gain near 1e12, and the
   solution, when found, is unique (the same reference current from every
   start tried). rshunt of 10 Gohm on every node and a pivot threshold
   (pivrel) of 1e-2 made every operating point of the sign-off run converge.
   Nodesets on the reference nodes mended some points and broke others, so
   none is used. A long transient operating point converged everywhere but
   gave trim steps from 2.4% to 4.2% where the DC solution gives 3.2% to
   3.5%, so the transient fallback stays off. The fc search takes one
   operating point per code (a dense sweep in place of a bisection), which
   leaves fewer points to fail. A search at 27 C inside a deck made for
   85 C still fails on about a quarter of the codes in a stand-alone
   operating point test, so the margin is thin.

5.6 Probe table of the start-up bench
   The first loaded start-up run charged every cell current the whole
   phase (39.9 us), because 'vector(9)' in the control language counts
   0 to 8 rather than giving zeros, so the half-typical check compared each
   current with 0.5 A and more. The table of design currents now starts
   from 'vector(9) * 0'. The same slip voided the first loaded start-up
   figures of the second cut, so 7.5 rests on the node voltages of its
   filtered lines instead.

6 Filter
========

6.1 Noise over the limit
   The output noise is 228 uVrms at tt and 266 uVrms at ff_hot (noise
   bench), against 150 uVrms. At tt the transconductor cores give
   154 uVrms and the bias 108 uVrms. The bias share is the noise of the
   conveyor bias currents, which the conveyors pass straight into the z
   nodes. The single-sided transconductor output doubles the current per
   uS, and the slope factor of about 2.2 of pfet_01v8 raises it again.
   Open.

6.2 Offset at z4 with mismatch
   In mismatch sample 3 at tt, z4 sits 454 mV below vcm and the operating
   point check refuses the run (fc, trim and thd benches). Offsets of the
   conveyors and x outputs collect at z4 as the review predicted. Open.

6.3 Trim span at ss_cold
   The highest corner at ss_cold is 94.1 kHz against 100 kHz (trim bench),
   partly because Gm/I of the cell falls at high current (-1.6% at 1.3 times the
   current at tt, -3.5% at ss_cold) and compresses the upper codes. Open.

6.4 Slow first enable
   With en low during the supply ramp, z2 to z4 sit near 0.2 V when en
   rises. They then slew up one after another, each through the x outputs
   of the cell before it into 32 to 39 pF, and z4 is still 0.24 V below
   vcm 40 us after the edge (en_toggle bench at tt: 683 mV at 20 us after
   the first enable, 12 mV after the second, whose nodes had no time to
   drift). The recovery needs each z node held at vcm while settle is high.
   The hold tried on the second cut broke the operating point at ff_hot
   (7.6). Open.

7 Second cut
============

7.1 Resistor degeneration broke the trim
   With poly degeneration from a common tail, Gm grew only as the cube root
   of the tail current, and the 16 codes spanned 90.8 to 101.1 kHz. Split
   tails with triode-PMOS degeneration, gated from a follower at the mean of
   z and vcm, give Gm proportional to current (slice Gm 3.757 uS at tt).

7.2 Triode degeneration drifted with temperature
   With its gates at the exact mean of the pair gates, gm R spread 7.9% over
   0 to 85 C, because the slope factor of pfet_01v8 falls from 2.28 to 1.88.
   Running the midpoint follower denser gives a near-PTAT step on those
   gates and 1.98% at tt (2.5% at ss_cold, 2.8% at ff_hot). Still open
   against the 1% project row.

7.3 Cascodes and conveyor loops
   Low-voltage cascodes with gates on vcm went into triode at ff_hot, so
   replica lines vcn and vcp now bias them. Cascodes of W 24 um put 0.5 pF on
   n1 (21 slice outputs) and the lone-cell loop had 37 deg. W 2 um gives
   60 deg on the schematic and 50 deg on the extracted cell.

7.4 Trim and settle timer in the bias
   Strong-inversion units of 44 um2 gave 0.5% mismatch, and 63 um2 (three
   L 20 um devices in series) give 0.3%. lvt cascodes keep the unit drains
   at 0.55 V, so the law follows (47 + code)/(62 - code) within 0.07% and
   spans 1.739. The settle timer ramp first ran from the kicked reference
   gate and fell 0.7 us after each enable; it now runs from pb through a
   switch opened by a replica comparator.

7.5 Filtered lines too slow at start-up
   With the bias loaded by four cells, each cell's tail line (about 15 pF of
   filter and mirror gates) was charged by the 0.65 uA iota current, and the
   sink line behind it (about 34 pF) by 0.65 uA through the NMOS reference.
   The lines were still slewing when settle fell 5.5 us after en, and the
   start-up bench read 40.8 us at tt. A settle timer three times longer did
   not help while the lines slewed. The noise bench showed that no line
   device adds more than 1.2 uVrms at the output, so the line capacitors
   were cut: the tail line gate capacitor went from 3 to 1 unit and became
   an NMOS to vss, which holds tg near its working value through the supply
   ramp, the sink line lost its capacitor (its 131 sink gates are 23 pF),
   and the conveyor lines kept 2 of 3 units. The NMOS reference now runs
   from 20 tail units into 16 sink units (2.6 uA, same density), and the
   settle timer capacitor is three times larger (W 30 um). The start-up
   bench reads each line at a device whose drain sits on a replica diode
   (MR4, MCS), because a slice tail or follower sink also reads the z nodes.
   It then gives 10.7, 11.9 and 14.3 us at tt, ss_cold and ff_hot (signoff
   sim startup at each corner, schematic).

7.6 Operating point and the z node hold
   Without a hold the z nodes drift while en is low and slew back one after
   another for over 40 us after the next enable, and the sink and tail
   lines, coupled to them through their mirror gates, leave their 5% band
   for as long. A transmission gate from each z node to vcm, closed while
   settle is high, fixed that but stopped the whole filter's operating point
   from converging at ff_hot in every filter bench. Fresh operating points at
   ff_hot, ss_cold and tt 85 C, codes 0, 8 and 15, converged at all nine
   points without a hold. With transmission gates on en they failed at
   ff_hot at all three codes, and with the NMOS alone they converged at all
   nine, so the PMOS of each gate (an n-well diode on the z node) was the
   cause. With NMOS only, gates on settle still failed in source stepping at
   ff, 27 C (the timer's state is open until the bias has converged), and
   gates on en combined with a power-on delay failed at ff_hot, 85 C.
   Nodesets on the reference, other gmin and source stepping and a weak
   pull-up on the timer did not help. The hold is now one NMOS per z node,
   on while en is low. It does not act when the supply ramps with en already
   high (signoff/pending). With the transmission gates, a fresh operating
   point at ss_cold, code 8, converged with 400 Newton iterations before
   gmin stepping (itl1) and failed with 100, so itl1 is 400.

7.7 Run time
   The cell has 328 devices, and a filter bench takes about four times as
   long as with the first cut. Most of the time goes to the operating points
   of the trim search (2 min 43 s of 4 min 43 s in the thd deck at tt), each
   of which needs true gmin stepping, so sparser sweeps save little (200
   points a decade instead of 1000 saved 7%). KLU converged to a state with
   no corner at all, and gmin stepping in ten fixed steps failed where the
   default passed. The THD deck now steps at most 33 ns (100 points a
   period, -50.39 against -50.36 dBc at tt). The extracted cell has each
   unit as its own device (744 against 327) and 4890 capacitors, and a
   filter deck on it takes about four times as long again (7.13 merges the
   parallel units). A whole CI run on the schematic took 49 and 54 minutes
   on 8 cores, against 30, and the start-up, function and thd decks 3.5 to
   5.5 minutes each at one corner with eight runs at a time, against 3
   (signoff/pending). Open.

7.8 Layout wiring on the conveyor inputs
   The first drawn cell put 111 to 121 fF on p and n and up to 320 fF on xa
   and xb, and the lone-cell loop fell from 60 to 44 deg. Conveyors beside
   the pins, signal tracks alone and spaced spines brought it to 50 deg.
   Magic counts the bends of a snaked res_high_po, so its segment length is
   fitted to the extraction.

7.9 Trim range off centre
   The first whole run of the second cut read a highest corner of 95.7 kHz
   at ss_cold (code 15) and a lowest of 94.6 kHz at ff_hot (code 0), so the
   range sat 5% low and the trimmed corner at ss_cold 85 C was 9.1% off.
   The two rows leave a window of 4.5% to 5.7% for a shift, because the
   span (1.72 in fc) only just covers the process spread (1.68 at code 8).
   Every capacitor was scaled by 1/1.051, the window's centre, which keeps
   the Butterworth ratios and moved the corners to 100.4 kHz at ss_cold and
   99.4 kHz at ff_hot, and the trimmed error at ss_cold 85 C to 4.6% (signoff
   sim trim and fc at each corner, schematic). ff_hot now picks code 0, and
   its noise reads 150.8 uVrms against 150 in the CI run. With the
   transmission-gate hold of 7.6 the same bench had read 138.9 uVrms at the
   same code (99.37 kHz at 27 C), and with the NMOS hold and with no hold at
   all it reads 150.8 uVrms, with reference currents of 1.214 and 1.230 uA.
   The cause of that difference is not known. Shifting the corners with the
   reference resistor instead (L 637.9 um, capacitors as before) read 146.0
   uVrms at ff_hot but left a lowest corner of 100.1 kHz there, because the
   range then only just spans the process spread (a window of 0.03%). Open:
   the scaling of section 5 of the architecture (every capacitor and gm by
   k, k_max 1.95) would take the noise down by the square root of k.

7.10 Noise by the reference resistor and the capacitors together
   With the single-finger schematic of 7.11, the reference resistor was cut
   by a factor e^-rho and every capacitor raised to keep the range centred,
   so that gm and the capacitors grow together (architecture section 5).
   signoff sim noise at ff_hot and trim at ss_cold, schematic: rho 0.02 read
   149.0 uVrms with corners of 99.75 kHz (ff_hot, code 0) and 100.45 kHz
   (ss_cold, code 15); rho 0.03 read 148.0 uVrms with 99.90 and 100.40 kHz;
   rho 0.04 read 147.0 uVrms but a lowest corner of 100.09 kHz at ff_hot.
   gm rises faster with the reference current at ff_hot than at ss_cold, so
   each 1% of shift costs about 0.2% of the window between the two corners.
   rho 0.03 with the capacitors 1.5% larger in size read 147.9 uVrms. The
   finger counts of 7.11 superseded this: the resistor is back at L 670.4 um.

7.11 Finger counts of the drawn cell
   The filter on the extracted cell read fc 110.3 kHz at tt, code 8, where
   the schematic read 101.8 kHz, and 111.8 kHz with every extracted
   capacitor removed, so the cause was in the devices. The schematic had
   single fingers (nf 1) where the layout draws the MOS degeneration as two
   fingers of 2.8 um, the pair as four of 7.5 um, the shunts, level shifts
   and inverting mirrors as two, and the output cascodes as four. The kit's
   models are binned on the width of one finger: at Vgs -1 V and Vds -0.1 V,
   tt, a W 5.6 um L 0.5 um pfet conducts 1.81 uA as one finger, 2.35 uA as
   two (nf 2) and 2.25 uA as two devices of 2.8 um. The schematic now gives
   each device the finger count that the layout draws (cdta_gen.py), and LVS
   still matches. gm rose by about 10% at every corner, and the trim steps
   fell to 3.63 to 3.69% at ff_hot, so the range no longer spanned the
   process spread: the lowest corner at ff_hot (110.5 kHz) lay above the
   highest at ss_cold (109.8 kHz). The law (46 + code)/(61 - code) gave
   steps of 3.70 to 3.75% at ff_hot and corners of 99.84 kHz at ff_hot
   (code 0) and 100.80 kHz at ss_cold (code 15) on the schematic, but the
   filter on the extracted cell read 1.4% below the schematic at tt, code 8
   (100.30 against 101.72 kHz), which that window of 1% cannot hold. The
   law is now (45 + code)/(60 - code), span 1.778 in current, and every
   capacitor is 1.040 times the Butterworth value for 16 pF. On the
   schematic the corners are 99.88 kHz at ff_hot (code 0) and 101.79 kHz at
   ss_cold (code 15), the steps 3.26 to 3.82%, the trimmed error 4.1% at
   worst (ss_cold, 0 C) and the noise at ff_hot 142.1 uVrms (signoff sim
   trim, fc and noise, schematic). gm R at tt spreads 5.3% over 0 to 85 C,
   against 2.9% before.

7.12 Operating point with the drawn finger counts
   With the finger counts of 7.11, Newton, gmin and source stepping failed
   at ff_hot on 14 of the 16 codes of the trim bench, and at code 8, 27 C in
   the noise bench. The transient operating point after the DC methods
   (optran 1 1 1 100n 100u 0) takes the state 100 us after the supplies
   step on, which the start-up rows bound (bias within 20 us, z nodes within
   20 us of an enable). The trim bench at ff_hot with 14 transient points
   read steps of 3.63 to 3.69%, as smooth as the DC points, where on the
   first cut a transient operating point had given steps of 2.4 to 4.2%
   (5.5). A node with no DC path now gives a figure after 100 us
   (tests/test_optran.py); op_check.inc still judges each bench's final
   operating point. In the CI run on commit 5340e1c signoff noted the
   transient operating point at 18 points: 7 in the trim bench, 3 in the
   conveyor loop bench and one in each of ac, buffer_loop, noise, thd and
   the two fc runs at ss_cold, and 2 in the conveyor loop bench at ff_hot.
   Which of those were final operating points was not read; each final one
   passed op_check.inc. Open: the DC methods alone should converge.

7.13 Extracted netlist read time
   Magic's netlist of the cell has each unit as its own device (744), and
   ngspice read a filter deck on it in 70 s against 14 s on the schematic,
   since every device is an instance of the kit's binned subcircuit.
   layout/extract.tcl writes the same extraction with parallel units merged
   (395 devices, the same 11.8 pF of capacitance), which reads like the
   schematic. An operating point takes 58 s against 30 s on the schematic,
   37 s with the capacitors under 0.5 fF dropped (97% of the capacitance
   kept) and 41 s with none, so the 5150 coupling capacitors in the matrix
   cost the rest; all are kept.

7.14 z4 offset refused a mismatch sample
   After the trim array lost four units (7.11), every mismatch draw after it
   in the netlist changed, and in the CI run sample 7 put z4 71.8 mV from
   vcm at tt, so op_check.inc refused it and the fc, trim and thd mismatch
   rows gave no figure. z4 carries the offset currents at n1 divided by 2
   g4, and make offsets had already read a sigma of 31.7 mV there (R7).
   Cell 4 now runs two slices beside a C4 twice as large, which leaves every
   coefficient of the response as it was and halves the offset: over the 10
   samples of signoff sim offsets at tt, z4 spreads from -26.9 to 24.4 mV
   (sigma 18.7 mV), and sample 7 reads -21.0 mV. The extra slice adds its
   noise at n1: 149.7 uVrms at ff_hot against 142.1 before (signoff sim
   noise, schematic), so the noise row is met by 0.3 uVrms.

7.15 Restart with the 2-slice cell 4
   With cell 4 on two slices (7.14) the restart bench at ss_cold read a
   gain 0.18 dB off 20 us after the first enable (limit 0.1 dB). In 4 us
   windows, z1 sat 167 mV from vcm 6 us after the enable, while the lines
   were bypassed, and z4 swung to -130 mV when settle fell 11 us after it;
   the ringing reached into the 40 to 50 us window. A settle timer of W 20
   or 15 um (two thirds or half) opened the bypass before the lines had
   settled: 25.7 and 31.1 us of start-up at ss_cold and restart gains of
   0.54 and 4.1 dB. The z hold now acts while en is low or settle is high
   (a NOR of enb and settle, then an inverter, in jorpass_core.spice), so
   the z nodes start from vcm once the lines are settled and filtered: the
   restart rows read 3.9, 6.0 and 3.9 mV and 0.038, 0.029 and 0.002 dB at
   tt, ss_cold and ff_hot, start-up 11.9 us at ss_cold and noise 149.7
   uVrms at ff_hot (signoff sim, schematic). A hold on settle had stopped
   the operating point from converging in source stepping (7.6); with the
   finger counts of 7.11 and the transient operating point of 7.12, the fc,
   noise, start-up and restart benches converge by the DC methods at every
   point tried.

7.16 The extracted filter misses two rows
   On commit 5340e1c the filter on the extracted cell (signoff sim trim and
   noise at ss_cold and ff_hot) reads a highest corner of 99.49 kHz at
   ss_cold and 157.9 uVrms of noise at ff_hot, where the schematic reads
   101.31 kHz and 149.7 uVrms. The extracted corner sits 1.5% below the
   schematic, and the 2-slice cell 4 of 7.14 moved the schematic's range
   down by 0.5%, so the window of 7.11 no longer holds both netlists. At
   ff_hot the extracted filter picks code 1 (101.5 kHz at 27 C) where the
   schematic picks code 0, and its response lies 0.45 dB from Butterworth
   against 0.21 dB on the schematic (ac at tt), so more of the cells' noise
   is peaked near the corner. Open: the capacitors want about 0.5% less
   for the range, and the noise wants the conveyor input loads of the
   drawn cell (7.8) cut or every capacitor and gm scaled up.

7.17 Newton fails on the whole filter
   On the extracted cell and on the schematic, at tt, ss_cold and ff_hot
   (offsets bench, code 8), Newton fails after its 400 iterations, dynamic
   gmin stepping fails and true gmin stepping converges, in 2500 to 3200
   iterations of about 10 ms each on the extracted cell: 25 to 30 s at tt,
   up to 75 s at ss_cold. Cut-down decks, run with Newton alone at tt,
   showed four causes. Cascoded diodes whose gate is taken above the
   cascode (the slices' da, db and pd, the p conveyor's dp, the bias's pt,
   ni and g) fail from 0 V and converge in 22 to 68 iterations with
   nodesets on those nodes. The buffer's loop needs nodesets on first and
   out, and the DC loop through the z nodes one on z1. The unselected
   slices of cells 3 and 4 have their pair sources, degeneration midpoint,
   mirror diodes and follower sources on leakage alone, and once n1, p4
   and the z nodes are free they stop Newton even with every nodeset
   above: with every slice selected the loop converges in 200 iterations.
   Nodesets on the floating nodes make it worse (every DC method failed
   with 669 and 874 nodes set), 1 Gohm ties to vss on them helped at tt
   only, and switches that hold fa, fb and pd at vdd and sa, sb, da and db
   at vss in an unselected slice, tried in a copy of the extracted netlist,
   still left Newton diverging from the nodesets at all three corners, with
   nodes of the selected slices at hundreds of volts. gminsteps 10 and
   noopiter made it fail at tt. None of these is in the tree: every
   operating point still comes from true gmin stepping, or from the
   transient operating point where that fails too, and point_check.inc
   judges each one. Dropping the extracted capacitors under 0.5 fF (97.0%
   of the capacitance kept) took an operating point at tt from 51 s to
   30 s, but at ss_cold every DC method then failed at codes 8 and 15 and
   the transient operating point stood in (13631 and 16362 iterations, 260
   to 300 s), where the whole extraction converges by dynamic gmin stepping
   (2460 and 2646 iterations), so every capacitance is kept. Open
   (signoff/pending, dc_operating_point): a defined idle state for an
   unselected slice with the nodesets above, or a cell with no unselected
   slices.

7.18 Start-up probes on the extracted cell
   The start-up bench read each bias line at a device of the cell
   (@m.x1.xmr4 and the like), which the extracted netlist does not have, so
   it printed no figure there. It now reads them through top-level
   replicas (benches/line_replicas.inc), as the power_up bench does. On the
   extracted cell at tt the sink lines creep into their 5% band, and the
   figure moves with the step limit: 13.6, 14.8 and 18.7 us with limits of
   20, 50 and 100 ns (10.7 us on the schematic with 100 ns), so the 20 ns
   limit stays, at 6.7 minutes for the run.

7.19 Trim search beyond the range
   The first search from the trim law stopped the run when the aim of
   101 kHz lay above code 15 or below code 0. The extracted cell's highest
   corner at ss_cold is 99.49 kHz, so every searching bench would have
   printed nothing there, where a successive approximation takes code 15.
   The search now takes the end code in that case, and
   tests/test_trim_search.py requires the successive approximation's pick
   for an aim beyond either end.

7.20 Run time on the extracted cell
   Each filter bench on the extracted cell spends nearly all its time in
   operating points by true gmin stepping (7.17), 50 to 75 s each with one
   deck running and about two minutes with eight. The trim search now
   measures code 8, the code that the trim law predicts and a neighbour
   where needed, and a code change alters the trim sources without a
   reset, so the netlist is not read again; point_check.inc reads each
   point from device values after its own analysis, so no extra op is
   taken for it. The table below gives the operating points of each bench
   at one corner, counted from the runs' logs, and its time on the
   extracted cell on commit 90c60c3 (tt, signoff sim, one deck at a time
   beside other simulations, unless marked).

   ============= ============== ============= ===============================
   bench         points before  points after  time before, extracted
   ============= ============== ============= ===============================
   fc            7 a condition  3 a condition 7.7 min (0 and 85 C together)
   trim          17             16            16.0 min at ss_cold (4 at once)
   ac            10             6             9.9 min (4 at once)
   noise         7              3             11.1 min at ff_hot (4 at once)
   thd           9              5             12.3 min
   function      7              4             12.1 min
   supply        7              3             7.0 min
   buffer_loop   7              3             6.8 min
   conveyor_loop 10             6             10.3 min (4 at once)
   gm_tracking   54             27            over 30 min, stopped
   startup       0              0             14.7 min, no figure (7.18)
   en_toggle     0              0             11.7 min
   power_up      (new)          0             2.3 min at tt, 6.1 at ff_hot
   ============= ============== ============= ===============================

   The power_up times were taken on the extraction with the capacitors
   under 0.5 fF dropped (7.17). gm_tracking reads R from the same AC
   analysis as gm, as the kit's
   resistor has no voltage coefficient (5.38% at tt on the schematic, as
   before). On the extracted cell with eight decks at a time (a CI run
   stopped after its fc runs), each fc run took about 10 minutes, with 3
   to 5 operating points, and the trim bench at tt had measured 6 of its
   16 codes after 11.7 minutes. At that rate the whole run, with its 10
   mismatch samples of the fc, trim and thd benches, would take about two
   hours against the 120-minute landing limit, so CI still runs the filter
   on the cdta schematic (signoff/pending, cdta_extracted). On the
   schematic the whole of .ci/run took 44.2 minutes on a clean clone of
   commit 48cdee6 (42.5 before), with the new power_up bench and the trim
   bench's check at its run's temperature added. Open: operating points by
   Newton (7.17).

7.21 Trim bench seen at 27 C only
   With the search's first op at the run's temperature gone (7.19 and the
   trim law), every analysis of the trim bench ran at 27 C, and signoff
   refused its runs at ss_cold and ff_hot ("the deck ran at 27 C, not 0
   C"), so the four trim rows gave no value there in a CI run on commit
   8d91cbf. The bench now checks the filter's operating point at its run's
   own temperature first (op_check.inc), as it did before, and the rows read
   again at every corner in the CI run on 48cdee6.

7.22 KLU solver on the extracted filter
   An operating point of the extracted filter at tt (offsets deck, code 8,
   alone) spends 23.3 s of its 36.5 s of analysis factoring the matrix:
   9442 equations, 2915 Newton iterations, 8 ms a factorisation with
   SPARSE. ngspice's KLU factors the same matrix in 1.3 ms. Looser
   tolerances change nothing (abstol 1e-11 to 1e-9 and reltol 1e-2 give
   the same 2779 iterations), and a nodeset on every node at the solution,
   to 6 digits, still leaves Newton diverging, so the iterations are not
   the convergence test's but a divergence. With KLU the DC methods
   converge at ss_cold (dynamic gmin stepping) and ff_hot (true gmin
   stepping), and the trim bench at ss_cold took 12.5 minutes against 34.5
   with SPARSE, its 16 codes within 0.1% of SPARSE's (99.56 against 99.49
   kHz at code 15, the spread that reltol allows the z nodes). At tt every
   DC method fails with KLU and the transient operating point stands in,
   at 10000 to 16000 iterations: with pivrel 1e-3, 2e-2, 0.1 and 1,
   gminfactor 3 and 30, itl1 100, itl2 100, gmin 2e-12 and rshunt 1.2e10.
   pivrel 0.5 (source stepping), gmin 1e-11 and rshunt 8e9 (true gmin
   stepping) converge, in 7777 to 9443 iterations, and rshunt 8e9 moves z4
   by 0.4 mV. A signoff run on the extracted cell with KLU at three decks
   at a time (commit 25313e2 with klu in the options and sparse in the noise
   decks, stopped after its fc, trim, ac and noise runs, whose figures the
   README's results table gives) took the transient operating point at 5 of
   the 6 fc points at tt, all 6 of the ac bench's, 8 of the trim bench's 17
   and 4 of the ac bench's 7 at ss_cold.
   tt carries the ten mismatch samples of the fc, trim and thd benches, so
   KLU would save little there, ngspice has no noise analysis on KLU, and
   the solver cannot be changed inside a deck's control block (option
   sparse and reset leave KLU in place). SPARSE stays, and CI still runs
   the filter on the cdta schematic (signoff/pending, cdta_extracted and
   dc_operating_point).

7.23 Model without the conveyors' transfer
   The first model took each conveyor's input current to its z node with a
   gain of exactly one and no lag, and its z2 to z4 capacitance as the MIM
   values alone. Against the whole filter on the schematic (signoff sim
   model, commit 61b74da with a closed form of the same equations standing
   in for the Icarus run) it missed model_passband by 0.554 dB at tt and
   0.735 dB at ss_cold. The block runs show each conveyor passing 0.992 to
   0.997 of its input current with 12 to 14 ns of lag (14 to 17.5 ns on the
   extracted cell), which on z1 acts as about -0.34 pF, and 0.46 to 0.82
   pF of fixed capacitance on z2 to z4 beside the MIM capacitors. The model
   now takes a gain and a one-pole lag for each conveyor (an1, ap2 to ap4,
   tn1, tp2 to tp4) and the fixed capacitance on z2 to z4 (cp2 to cp4), all
   from the same block runs, and signoff sim model on commit 4386304 reads
   0.041, 0.045 and 0.042 dB over 100 kHz to 1 MHz and 0.038, 0.001 and
   0.047 dB at 50 kHz at tt, ss_cold and ff_hot.

7.24 A planted fault that printed no figure
   The planted bias ratio fault (tests/faults/bias_iota3_ratio.patch) first
   named passband_gain as the filter row that it must fail. The ac bench
   printed no figure when its shape departed from Butterworth by more than
   1 dB, and with the fault it departs by 5.0 to 7.8 dB, so the row read no
   value. signoff counts a fault as caught only where a row goes from pass
   to fail, and the CI run on commit cff1126 failed with "no item of
   spec:passband_gain went from pass to fail". The ac bench now prints its
   shape, judged by the project row ac_shape (at most 1 dB, 0.18 to 0.38 dB
   on the schematic), with the shape step in benches/shape.inc and its
   tests, and the fault names ac_shape. The passband and attenuation rows
   print at any shape, and ac_shape fails the run where the shape is off.

7.25 Start values for the operating point
   Newton failed at every operating point of the whole filter, and true gmin
   stepping took 2500 to 3200 iterations, 46 s at tt alone on the extracted
   cell (7.17, 7.22). Lone operating points of the offsets deck (code 8)
   found the cause. With a start value at every named node, set to the
   solution, Newton still diverged on the schematic; with z1 held by a
   source it converged in 9 iterations, and with 10 Mohm from each z node to
   vcm in 7 (100 Mohm: 152), so the DC loop through the z nodes amplifies
   whatever current a start point gets wrong. On the extracted netlist,
   start values at its 1300 named nets within 50 mV of the solution gave
   Newton in 11 to 13 iterations at tt, ss_cold and ff_hot, each from its
   own corner's values. From another corner's values, another temperature
   or code 15 it failed: the gates of the unselected slices' PMOS mirrors
   (pd, qd) and the nets of the conveyors that are off rest on leakage, pd
   at vdd - 0.41 V at ss_cold and vdd - 0.04 V at ff_hot, and nets such as
   cell 1's kq move by up to 0.19 V with temperature at one supply, so a
   start value on the wrong side turns devices on; the trim inverters'
   outputs follow the code.

   spice/jorpass_nodesets.inc (make nodesets, benches/nodesets.py) now
   gives start values inside the jorpass subcircuit, from the offsets
   bench's operating points on the extracted cdta at each corner's supply
   and 0, 27 and 85 C: the value from the corner's own temperature, chosen
   by the run's supply, and none for a net that moves by more than 0.15 V
   with temperature at its supply, nor for the trim inverters' outputs.
   ngspice spends time proportional to the netlist on each start value in
   every iteration that holds it (31 of 32 s at tt with 770 of them), so in
   a gm slice only the nets of its three cascoded diodes get one (da, db,
   pd, kc, qd): 290 in all. In lone runs with them Newton converged in 21 to
   39 iterations at tt (0 C code 15, 27 C code 8, 85 C code 0), ss (0 C
   codes 0 and 8, 27 C code 15, 85 C code 8) and ff (27 C code 0, 85 C codes
   8 and 15), and an operating point at tt alone takes 14 s against 46 s.
   At ff and 0 C Newton still fails and true gmin stepping stands in (the
   fc bench's run at ff_hot, 0 C, two points). The gm_tracking bench places
   one cell and its loads at its own top level, has no start values, and
   still takes true gmin stepping at each of its 27 points.

   The cdta schematic now names every net as the drawn cell's labels do
   (xschem/cdta_draw.py labels each net once; compared device by device
   with the netlist before: the same 327 devices on the same 219 nets, 170
   of them renamed from net1 and so on). On the schematic Newton fails even
   from start values at the solution, and source stepping converges, about
   50 s a point at tt, so the runs outside CI that use the schematic take
   longer than before, and make typical now runs its benches side by side
   on the extracted cell.
   Tried and not kept: 10 Mohm from each z node to vcm (Newton converged
   from the solution but not from a cold start, and from start values the
   extracted cell needs none), and a switch holding each unselected slice's
   pd at vdd, in a copy of the extracted netlist (the tt values then held at
   0 and 85 C but not at code 15 or at the other corners; the start values
   above converge without it).

   The table gives each bench's operating points at one corner (counted
   from the checks in the runs' logs) and its time on the extracted cell,
   before (7.20: signoff sim on 90c60c3, tt unless marked, at most four
   decks at a time) and in the CI run on commit f200652, eight decks at a
   time, at tt unless marked. That CI run took 9758 s, past the
   120-minute landing limit, and ended SIGNOFF FAIL on restart_gain (7.26)
   and on the planted start-up fault, whose run at ff_hot passed the
   startup bench's 30 minutes and so gave no value. 7.27 brought CI to
   2851 s, with the fault caught at every corner.

   ============= ============== ============= ================= =============
   bench         points before  points now    before            CI, f200652
   ============= ============== ============= ================= =============
   fc            3 a condition  3 (5 at ss,   7.7 min           2.0 to 2.2 min
                                ff)                             (6.5 at ff_hot
                                                                and 0 C)
   trim          16             17            16.0 min at       13.6 min (14.7
                                              ss_cold           at ss_cold)
   ac            6              6             9.9 min           3.1 min
   noise         3              3             11.1 min at       2.9 min at
                                              ff_hot            ff_hot
   thd           5              3             12.3 min          9.5 min
   function      4              3             12.1 min          14.8 min
   supply        3              3             7.0 min           3.5 min
   buffer_loop   3              3             6.8 min           2.1 min
   conveyor_loop 6              6             10.3 min          4.6 min
   gm_tracking   27             27            over 30 min,      36.0 min
                                              stopped
   startup       0              0             14.7 min          23.6 min
   en_toggle     0              0             11.7 min          11.6 min
   power_up      0              0             2.3 min           5.6 min
   ============= ============== ============= ================= =============

   The transients (startup, function, en_toggle, power_up) gain nothing and
   run longer with eight at a time; gm_tracking has no start values
   (it has since 7.27).

7.26 Restart gain on the extracted cell
   The en_toggle bench had run on the extracted cell only at tt (0.090 dB
   on 5340e1c). In the CI run on f200652, the first on the extracted cell
   at every corner, the 500 kHz gain 20 us after an enable sat 0.108 dB
   from the first enable's end at tt and 0.270 dB at ss_cold, against 0.1
   (0.008 dB at ff_hot; 0.038 dB at worst on the schematic), while the
   offsets read 4.5 to 10.3 mV against 60. The row was not yet in
   signoff/pending, so that run ended SIGNOFF FAIL on it alone.
   A run of the en_toggle deck at tt on the tree of 7.27, its waveforms
   read in windows of 10 us every 5 us by the bench's own gain measure,
   shows where the miss lies. After the first enable, which follows the
   supply ramp, the carrier gain is still rising: 0.235 dB below its value
   at the end of the enable 10 us after the edge, 0.109 dB at 20 us (the
   figure), 0.045 dB at 25 us and under 0.01 dB from 30 us on. After the
   second enable it overshoots by 0.058 dB at 10 us and 0.015 dB at 20 us.
   The reference current is flat from the first window on. The same deck
   run without the carrier, every node saved, names the nets still moving
   between 40 and 65 us (20 and 45 us after the first enable): cell 1's kq
   (0.83 to 0.58 V), the conveyors' vcp in cells 1 and 2 (0.98 to 0.87 V),
   the cascoded PMOS diodes qa, qb and qd of the selected slices in cells 1
   and 2 (1.44 to 1.35 V) and the mirror nets ma of cells 3 and 4 (0.14 to
   0.04 V). They sit below the 5% band of the bias lines that the startup
   bench judges, and the z node hold has already let go. Not yet fixed; the
   row stands in signoff/pending. Open.

7.27 Run time on the extracted cell, second cut
   The CI run on f200652 took 9758 s, and the landing run of the tree
   after it (e55a9ca) passed its 7200 s (7.25). Per run the time went to three things. An
   fc point's AC sweep of 1300 frequencies cost about 29 s at tt against
   8 to 28 s for its operating point, so a trim run of 17 points took 14
   minutes. The start values cost time in every Newton iteration in
   proportion to the matrix's entries, and the 5158 extracted capacitors
   add entries. The transients ran on SPARSE at about 24 ms an iteration.

   Three changes were made. The fc point now sweeps 100 frequencies a
   decade and takes the root of the parabola through the bracketing points
   and the next one in log frequency. On a fourth-order Butterworth
   high-pass that errs by at most 1.1e-6 of fc, against 2.7e-6 for the
   straight line on the old sweep, and tests/test_trim_search.py now holds
   the picked fc to 1e-5 of the known answer. layout/extract.tcl drops the
   capacitors under 0.1 fF (2770 of 5158, 1.1% of the 11.79 pF). Over the
   16 codes at tt (an operating point and a 131-point AC sweep each, five
   decks at a time) that took 394 s with every capacitor and 227 s without
   those, and the gain at 100 kHz moved by at most 0.009 dB. The three
   decks that start from uic with no operating point (startup, en_toggle,
   power_up) take KLU. 30 us of the startup deck at tt ran in 115 s against
   402 s on SPARSE, with the reference and tail currents equal to 6 digits.
   Decks with an operating point stay on SPARSE (7.22).

   The gm_tracking and cell_noise benches place the cells at their own top
   level and had no start values, so each point took true gmin stepping.
   benches/nodesets.py now also writes start values for such a bench (make
   bench-nodesets), from the operating points that the bench writes
   (gm_tracking only with write_points = 1).
   cell_noise gets one value a supply, as the filter does (183 nets, none
   for the 17 that move with temperature). For gm_tracking that rule drops
   159 nets, among them the selected slices' diode nets and the iota lines,
   which move by 0.17 to 0.28 V with code and temperature, and Newton then
   failed even at the point the values came from. Each of its 27 points
   therefore starts from its own solution, chosen by the parameters slices,
   code and point_temp, which the bench sets with alterparam and a reset
   before each analysis. Every point of both benches then converged by
   Newton in 17 to 31 iterations at tt, ss_cold and ff_hot (cell_noise at
   ff_hot and 0 C, which no row uses, still takes true gmin stepping). A
   gm_tracking run took 137 to 155 s against 551 to 823 s, three decks at a
   time, and its spread moved by at most 0.0008 percentage points (4.89652
   against 4.89735% at ss_cold); cell_noise at tt took 12 s against 75 s
   with z_100k_pa unchanged to 7 digits.

   The table compares single runs at tt (signoff sim on this tree, up to
   seven decks at a time) with the CI run on f200652 (eight at a time).

   ============= =============== ============== ===============================
   bench         CI, f200652     now            figure, CI and now
   ============= =============== ============== ===============================
   trim          13.6 min        3.8 min        fc_highest_khz 128.82, 128.89
   thd           9.5 min         5.2 min        thd_100mvpp_dbc -46.45, -46.43
   startup       23.6 min        5.4 min        settle_us 13.78, 13.70
   en_toggle     11.6 min        2.9 min        gain_shift_db 0.108, 0.108
   ============= =============== ============== ===============================

   The 16 trim codes moved up by 0.045 to 0.056%, from the dropped
   capacitors. A THD run of 10 tone periods in place of 20 took 3.0
   minutes against 5.2 and read -46.51 dBc against -46.43, so the tone is
   not yet settled at 10 periods and the bench keeps 20.

   .ci/run on a clean clone of 157be12 (empty HOME, 8 cores) then passed in
   2851 s against 9758 s on f200652: tests, layout and signoff/cdta.toml
   in about 6 minutes, the filter's spec check in 1914 s against 6592 s and
   its planted faults in 552 s against 2789 s, each of the three caught at
   every corner. The spec check's runs took 15040 s in all against 46225
   s. The table gives the longest run of each bench in both CI runs, eight
   at a time.

   ============= =============== ===============
   bench         CI, f200652     CI, 157be12
   ============= =============== ===============
   trim          23.0 min        7.4 min
   thd           15.1 min        5.8 min
   function      15.6 min        8.3 min
   startup       23.6 min        6.3 min
   gm_tracking   36.0 min        1.9 min
   en_toggle     11.6 min        2.6 min
   power_up      19.3 min        1.9 min
   fc            7.0 min         4.4 min
   ac            5.0 min         2.9 min
   ============= =============== ===============

   The longest runs are now function and trim. The figures moved little
   between the two CI runs, for example the noise at ff_hot from 157.92 to
   157.68 uVrms, the highest trim corner at ss_cold from 99.49 to 99.54 kHz
   and the worst conveyor margin from 51.09 to 51.34 deg.

7.28 Run time on two cores
   The landing run of the tree of 7.27 with only its documents changed
   (9f71fe9), on a machine of two cores, passed its 7200 s while the
   planted faults were still running: the filter's spec check had taken
   5194 s and signoff/cdta.toml's 829 s. .ci/run on a clean clone of
   cf7e1bd (the same benches, eight cores, a loaded machine) passed in 8594
   s, and its spec check's runs took 45833 s besides the model bench's
   (1648 s): trim 15683, thd 12006, fc 5139, function 3861, startup 2060
   and the other nine benches 7084. The three runs of signoff/cdta.toml's
   cell_loop took 489 to 915 s, each of their three operating points by
   true gmin stepping.

   Most of a run of the filter is its operating points. A lone one at tt,
   code 8, from spice/jorpass_nodesets.inc took 29 Newton iterations and
   23.9 s beside one other deck, 22.4 s of them loading the matrix: in
   every iteration of its first phase ngspice clears the row of each node
   with a start value across all 9442 equations. Tried on that point with
   start values at the solution: 290 values (the nodes of the file) took 29
   iterations, 870 (with every slice net and the 19 named cell nets without
   one) 10, 1111 (with the bias's unnamed nets too) 9 and all 1549 named
   nets 7. Values times iterations, which the load time follows, stayed
   between 8400 and 10900, and such values hold only at the point they came
   from; with 49 (top level, bias and buffer) or 24 (top level) Newton
   failed. With KLU and the file's start values every DC method failed and
   the transient operating point stood in (trim and thd at tt). So the
   operating points stay as in 7.25, and the analyses were cut instead:

   - cell_loop starts from spice/cell_loop_nodesets.inc (394 values, make
     bench-nodesets), and its two sweeps' own operating points serve, the
     first kept by keepopinfo and checked, so a run solves two where it
     solved three. The three runs took 197 to 206 s, against 277 to 293 s
     with the start values and three points (each set beside five to eight
     other decks), and the margins read 47.536, 47.485 and 63.105 deg at
     tt, ss_cold and ff_hot, as before to five digits.
   - thd runs 14 tone periods at a step of at most 50 ns in place of 20 at
     33 ns (933 such steps a tone against 2020). At tt the 100 and 200 mVpp
     tones read -46.456 and -37.775 dBc, against -46.426 and -37.743 in the
     CI run on cf7e1bd, -46.420 and -37.736 with 14 periods at 33 ns and
     -46.462 and -37.782 with 20 periods at 50 ns; at ss_cold -44.139 and
     -31.323 against -44.119 and -31.170. A mismatch sample runs the 100
     mVpp tone alone, the only one that a row with samples judges: the
     first two samples read -43.339 and -43.623 against -43.314 and
     -43.584.
   - function steps at most 40 ns in place of 20: at tt the carrier gain
     read 0.2582 dB and the rejection 80.934 dB, against 0.2584 and 80.936.
   - fc at 27 C (the mismatch samples) keeps the corners that the search
     measured at 27 C, where it measured both codes again: a run at tt and
     27 C measures two codes in place of four and reads the search's fc
     (100.1247 kHz).
   - trim at 27 C (tt and its samples) drops the operating point checked
     before its codes, whose first code is checked at the same temperature.

   The step limit of the startup deck stays at 20 ns (its header: 50 ns
   moved settle_us by 1.2 us at tt), and en_toggle keeps 20 ns, where its
   500 kHz carrier gain is the figure.

   .ci/run on a clean clone of 6d88db7 (eight cores, empty HOME) then
   passed in 4519 s: signoff/cdta.toml's spec check in 265 s against 937 s
   on cf7e1bd, the filter's spec check in 3075 s against 6100 s and its
   planted faults in 1064 s against 1420 s, each caught. The spec check's
   runs took 23913 s with the model bench's: trim 8393, thd 4302, fc 2271,
   startup 1755, function 1544, model 1135 and the other nine benches 4513.
   The machine was less loaded than for cf7e1bd: of the benches left as
   they were, startup took 1755 s against 2060, en_toggle 877 against 964
   and ac 534 against 1190, so the figures above compare runs of one day
   only where they name one. Every figure but those of thd and function
   read as on cf7e1bd to six digits, except in the three decks that start
   from uic, which were not changed and moved in the fourth or fifth digit
   (restart_gain at tt 0.10857 against 0.10850 dB, power_up at ff_hot
   6.7629 against 6.7631 us); thd moved by 0.02 to 0.04 dB (0.15 dB for the
   200 mVpp tone at ss_cold, -31.32 against -31.17) and function by at most
   0.02 dB. The run has not been repeated on two cores.
