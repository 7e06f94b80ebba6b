=====================
Jorpass design notes
=====================

Each failure met while the first cut was designed is kept here with its
cause and its fix, by block.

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

3 Buffer
========

3.1 Low loop gain
   The loop gain was only 10 dB, with 14 mV between output and input,
   because the pfet_01v8 load at L 4 um needed about 1.05 V of Vsg and
   pushed the input device into triode. The load and second stage are
   pfet_01v8_lvt.

3.2 Phase margin at ff_hot
   With the lvt load at W/L 20/4 the margin was 60.6 deg at ff_hot, because
   the mirror pole (about 11 MHz) sat near the 8 MHz unity-gain frequency.
   The load is now W/L 10/2, an exception to the device-length rule that the
   noise budget allows, since the input pair dominates the buffer noise.

3.3 Nulling resistor against two corners
   No single nulling resistor held both 65 deg at ff_hot and a flat gain to
   1 MHz at ss_cold, where res_high_po is high. The unity-gain frequency was
   raised to 12 MHz (CC from 3.2 to 2.3 pF, second stage doubled), with RZ
   of L 26 um.

4 Testbenches
=============

4.1 Transient operating point
   With the planned init line 'optran 0 0 0 100n 10u 0', every operating
   point came from a 10 us transient from power-up, and the first runs had
   z nodes up to 0.4 V from vcm. That line turns off Newton, gmin and source
   stepping. The project uses 'optran 1 1 1 0 10u 0', whose zero step
   deselects the transient fallback.

4.2 Comparison operators in control blocks
   In nested control blocks, ngspice read 'a > 0' as an output redirection
   to a file named 0, and a loop test silently used a truncated expression.
   Every comparison in the benches uses gt, lt, ge and le.

4.3 Fourier vector names
   ngspice numbers the vectors of each fourier call anew (fourier11, then
   fourier21), so a loop that read fourier11 on its second pass failed. The
   thd bench builds the name from its pass count.

4.4 Analysis temperature after reset
   The trim search runs at 27 C by 'option temp', but every 'reset' brings
   back the deck's .temp, so the first searches ran at the corner's
   temperature. The temperature is set again after every reset.
