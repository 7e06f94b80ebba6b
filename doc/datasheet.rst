==================
Jorpass datasheet
==================

SKY130 fourth-order Butterworth high-pass gm-C filter, 100 kHz corner,
1.8 V.

1 Description
=============

Jorpass is a hard block for the receive path of a wearable bioimpedance
chip. It passes the 250 kHz to 1 MHz carriers and strips ECG, motion
artefacts and electrode drift, with its -3 dB corner trimmed to 100 kHz.

The filter is a frequency-dependent voltage divider built by non-cascade
synthesis. The series MIM capacitor C0 runs from ``in`` to the divider node
z1. From z1 to ground a synthetic third-order admittance of four CDTA cells
and the grounded MIM capacitors C2 to C4 gives the response
s^4/(s^4 + 2.6131 s^3 + 3.4142 s^2 + 2.6131 s + 1). Every cell is the same
drawn cdta (seven unit transconductor slices in groups of 1, 2 and 4, of
which 7, 7, 5 and 2 are selected in cells 1 to 4). A two-stage unity-gain
buffer senses z1 and drives ``out``. One bias block, a weak-inversion beta
multiplier on res_high_po, feeds every cell through a 4-bit ratio trim, so
each gm tracks the inverse of the poly resistance. While ``en`` is low, and
until the bias reports that its filtered lines have settled, z1 to z4 are
held at ``vcm``.

The block diagram below shows the signal path and the bias.

.. code-block:: text

               C0 (16.4 pF)
      in ──────||──────┬──────────────────────────────── buffer ──── out
                       │ z1                                  (1 pF, 100 kohm)
                    ┌──┴───┐ n1 <── xb1, xb2, xb3, xa4, xb4
                    │cell 1│ xa1 ─> ┌──────┐ xa2 ─> ┌──────┐ xa3 ─> ┌──────┐
                    │7 sl. │        │cell 2│        │cell 3│        │cell 4│
                    └──────┘        │7 sl. │        │5 sl. │        │2 sl. │
                                    └──┬───┘        └──┬───┘        └──┬───┘
                                       z2 ═ 33.3 pF    z3 ═ 40.6 pF    z4 ═ 65.0 pF
      bias (trim3..trim0, en) ─> cell tails, conveyor and buffer currents
                              └> settle ─> every cell (bias-line filter bypass)
      en, settle ─> hold: z1 to z4 to vcm

2 Pins
======

The block has the ten pins below, in the order of the ``jorpass``
subcircuit.

=============  ==============  ==============================================
Pin            Type            Description
=============  ==============  ==============================================
vdd, vss       supply          1.7 to 1.9 V, ground
in             analog input    bottom plate of C0, any DC level within the
                               supplies; drive it from a low impedance, as
                               the shunt admittance loads it across the
                               passband and a larger source lowers the
                               passband gain and the corner seen from the
                               source
out            analog output   buffered z1 at vcm, into 1 pF and 100 kohm
vcm            analog input    mid-supply reference (vdd/2), supplied from
                               outside the block
en             digital input   bias enable, active high
trim3..trim0   digital inputs  trim code, static CMOS levels, mid-scale 1000
=============  ==============  ==============================================

3 Operating conditions
======================

The figures of section 4 are measured within the conditions below.

====================  ====================================================
Condition             Value
====================  ====================================================
Supply                1.7 to 1.9 V
Temperature           0 to 85 C
Load on out           1 pF and 100 kohm to vss
Source at in          1 kohm, as in every whole-filter bench but
                      startup, which drives in from a voltage source
vcm                   vdd/2
Trim code             picked at 27 C, held static
====================  ====================================================

The gains and corners of section 4 are taken from ``in`` to ``out``, so
they leave out the division at the source; the output noise includes the
1 kohm.

The corners of the tables are the three below. Resistors and MIM
capacitors move together in the PDK, so the slow corner has both high and
the fast corner both low.

=========  =======  ======  ===========  ============  ===========
Corner     Process  Supply  Temperature  res_high_po   MIM
=========  =======  ======  ===========  ============  ===========
tt         tt       1.8 V   27 C         typical       typical
ss_cold    ss       1.7 V   0 C          high          high
ff_hot     ff       1.9 V   85 C         low           low
=========  =======  ======  ===========  ============  ===========

4 Electrical characteristics
============================

The figures below come from ``signoff run signoff/jorpass.toml -D
cdta_layout= -D cdta_extracted=`` as CI ran it on commit 3b2ef73 (the cdta
schematic in all four cells), unless the run column names another. CI has
run the filter on the extracted cdta since commit f200652; the README's
results table gives the figures of such a run (commit 157be12), and this
datasheet, its curves and its budget have not been redrawn from it. The tt
column gives the typical corner, and for the fc rows the worse of 0 and
85 C at it. The worst column is the worst of tt, ss_cold and ff_hot, with
its corner. The CI run's table gives those two columns only, so the third
corner of each row is not listed here. Rows marked extracted ran the filter
with the drawn cdta in all four positions. The model rows compare the
real-number model, built from the model bench's block runs, with the
whole filter on the cdta schematic in the same CI run.

.. list-table::
   :header-rows: 1
   :widths: 30 14 10 12 13 10 11

   * - Figure
     - Limit
     - tt
     - Worst
     - Worst at
     - Source
     - Run
   * - -3 dB corner error, trimmed at 27 C, 0 to 85 C
     - at most 8 %
     - 2.26 %
     - 3.51 %
     - ss_cold, 0 C
     - schematic
     - CI
   * - -3 dB corner error at mid-scale (stretch)
     - at most 15 %
     - 2.26 %
     - 34.2 %
     - ff_hot, 0 C
     - schematic
     - CI
   * - largest trim step, 27 C
     - at most 4 %
     - 3.78 %
     - 3.83 %
     - ff_hot
     - schematic
     - CI
   * - smallest trim step, 27 C
     - at least 0 %
     - 3.66 %
     - 3.26 %
     - ss_cold
     - schematic
     - CI
   * - lowest corner over the codes, 27 C
     - at most 100 kHz
     - 75.9 kHz
     - 99.3 kHz
     - ff_hot
     - schematic
     - CI
   * - highest corner over the codes, 27 C
     - at least 100 kHz
     - 131.3 kHz
     - 101.3 kHz
     - ss_cold
     - schematic
     - CI
   * - gain at 500 kHz
     - -1 to +1 dB
     - -0.043 dB
     - -0.043 dB
     - tt
     - schematic
     - CI
   * - attenuation at 25 kHz
     - at least 42 dB
     - 49.6 dB
     - 48.6 dB
     - ff_hot
     - schematic
     - CI
   * - output noise, 100 kHz to 1 MHz, from .noise
     - at most 150 uVrms
     - 121.8 uVrms
     - 149.7 uVrms
     - ff_hot
     - schematic
     - CI
   * - THD, 300 kHz, 100 mVpp
     - at most -40 dBc
     - -50.0 dBc
     - -45.8 dBc
     - ss_cold
     - schematic
     - CI
   * - THD, 300 kHz, 200 mVpp (stretch)
     - at most -40 dBc
     - -39.7 dBc
     - -31.2 dBc
     - ss_cold
     - schematic
     - CI
   * - supply current
     - at most 500 uA
     - 288 uA
     -
     - tt only
     - schematic
     - CI
   * - carrier gain, 500 kHz, 10 kHz interferer present
     - -1 to +1 dB
     - -0.029 dB
     - -0.029 dB
     - tt
     - schematic
     - CI
   * - rejection of a 10 kHz interferer
     - at least 42 dB
     - 80.8 dB
     - 79.8 dB
     - ff_hot
     - schematic
     - CI
   * - buffer phase margin
     - at least 60 deg
     - 82.0 deg
     - 71.9 deg
     - ff_hot
     - schematic
     - CI
   * - worst conveyor phase margin, in place
     - at least 45 deg
     - 59.8 deg
     - 59.8 deg
     - tt
     - schematic
     - CI
   * - bias start-up loaded by the cells, worst of three enables
     - at most 20 us
     - 10.9 us
     - 14.2 us
     - ff_hot
     - schematic
     - CI
   * - power-up with en tied high, 10 us supply ramp, lines and z nodes
       settled
     - at most 20 us
     - 6.2 us
     - 15.7 us
     - ss_cold
     - schematic
     - CI
   * - z1 to z4 and out from vcm, 20 us after each enable
     - at most 60 mV
     - 3.9 mV
     - 6.0 mV
     - ss_cold
     - schematic
     - CI
   * - 500 kHz gain shift, 20 us after each enable
     - at most 0.1 dB
     - 0.038 dB
     - 0.038 dB
     - tt
     - schematic
     - CI
   * - gm R spread, 0 to 85 C, 1, 5 and 7 slices, codes 0, 8, 15
     - at most 1 %
     - 5.38 %
     - 5.79 % (not met)
     - ff_hot
     - schematic
     - CI
   * - z noise of one loaded cell at 100 kHz (stretch)
     - at most 2.4 pA/rtHz
     - 2.40 pA/rtHz
     - 2.80 pA/rtHz
     - ff_hot
     - schematic
     - CI
   * - fc error with mismatch, 10 samples, tt
     - at most 8 %
     - 0.09 to 2.78 %
     -
     -
     - schematic
     - CI
   * - trim steps with mismatch, 10 samples, tt
     - 0 to 4 %
     - 3.52 to 3.83 %
     -
     -
     - schematic
     - CI
   * - THD at 100 mVpp with mismatch, 10 samples, tt
     - at most -40 dBc
     - -50.7 to -46.2 dBc
     -
     -
     - schematic
     - CI
   * - lone-cell conveyor phase margin (``signoff/cdta.toml``)
     - at least 45 deg
     - 47.5 deg
     - 47.5 deg
     - ss_cold
     - extracted
     - CI
   * - -3 dB corner error, trimmed at 27 C, 0 to 85 C
     - at most 8 %
     - 1.35 %
     - 4.71 %
     - ss_cold, 85 C
     - extracted
     - KLU run on 25313e2 (design notes 7.22)
   * - -3 dB corner error at mid-scale (stretch)
     - at most 15 %
     - 1.35 %
     - 31.8 %
     - ff_hot, 0 C
     - extracted
     - the same run
   * - largest trim step, 27 C
     - at most 4 %
     - 3.76 %
     - 3.81 %
     - ff_hot
     - extracted
     - the same run
   * - smallest trim step, 27 C
     - at least 0 %
     - 3.64 %
     - 3.19 %
     - ss_cold
     - extracted
     - the same run
   * - highest corner over the codes, 27 C
     - at least 100 kHz
     - 128.8 kHz
     - 99.56 kHz (not met)
     - ss_cold
     - extracted
     - the same run
   * - lowest corner over the codes, 27 C
     - at most 100 kHz
     - 74.8 kHz
     - 97.8 kHz
     - ff_hot
     - extracted
     - the same run
   * - output noise, 100 kHz to 1 MHz, from .noise
     - at most 150 uVrms
     - 127.1 uVrms
     - 157.9 uVrms (not met)
     - ff_hot
     - extracted
     - the same run
   * - gain at 500 kHz
     - -1 to +1 dB
     - +0.27 dB
     - +0.33 dB
     - ff_hot
     - extracted
     - the same run
   * - attenuation at 25 kHz
     - at least 42 dB
     - 49.7 dB
     - 49.7 dB
     - tt
     - extracted
     - the same run
   * - model against transistors, 100 kHz to 1 MHz
     - at most 0.5 dB
     - 0.087 dB
     - 0.150 dB
     - ff_hot
     - model against extracted
     - signoff sim model on ffdc303
   * - model against transistors at 50 kHz
     - at most 1 dB
     - 0.062 dB
     - 0.064 dB
     - ss_cold
     - model against extracted
     - the same run
   * - power-up with en tied high, 10 us supply ramp
     - at most 20 us
     - 9.8 us
     - 17.5 us
     - ss_cold
     - extracted, capacitors under 0.5 fF dropped
     - signoff sim power_up on d038457
   * - model against transistors, 100 kHz to 1 MHz
     - at most 0.5 dB
     - 0.041 dB
     - 0.045 dB
     - ss_cold
     - model against schematic
     - CI
   * - model against transistors at 50 kHz
     - at most 1 dB
     - 0.038 dB
     - 0.047 dB
     - ff_hot
     - model against schematic
     - CI
   * - model's shape against Butterworth at its own fc (project row)
     - at most 1 dB
     - 0.21 dB
     - 0.36 dB
     - ss_cold
     - model
     - CI

The start-up latch fires on a fast supply edge or on ``en`` rising, so with
a supply ramp slower than the power-up rows' 10 us and ``en`` tied high the
reference starts late (a 1 ms ramp at ss_cold, run outside the benches,
missed the 20 us row), and ``en`` should be raised after the supply has
settled, the case that the bias start-up row times.

The dynamic range below is the output swing at which the THD of the
300 kHz tone reaches -40 dBc, against the output noise from 100 kHz to
1 MHz that .noise gives, at each corner on the cdta schematic. The swing is
the fundamental's measured swing, interpolated in log swing between the two
levels that bracket -40 dBc.

==========  ===============  =============  =============
Corner      Swing at         Output noise   Dynamic range
            -40 dBc (mVpp)   (uVrms)        (dB)
==========  ===============  =============  =============
tt          200.4            121.8          55.3
ss_cold     149.3            104.8          54.0
ff_hot      240.0            149.7          55.1
==========  ===============  =============  =============

The ss_cold and ff_hot rows were made by ``make model-dynamic-range
THD_CORNER=ss_cold THD_LEVELS="0.1,0.2 0.13,0.16"`` and ``make
model-dynamic-range THD_CORNER=ff_hot THD_LEVELS="0.1,0.2 0.15,0.25"`` on
commit 9a90aad. The tt row comes from the same commands run by hand at tt
(signoff sim thd with thd_low_vpp and thd_high_vpp at 0.1 and 0.2, 0.15 and
0.25, and 0.18 and 0.22 V, then signoff sim noise, and
``doc/dynamic_range.py`` on their folders). Every figure of the table comes
from the transistor testbenches. The real-number model does not yet serve
the dynamic-range record, as its parameters from block runs do not exist.

5 Typical curves
================

The curves are drawn by ``doc/plots.py`` (``make plots``), which reads a
CI run's folder, the model bench's output and the runs of ``make
thd-levels``. The PNGs in ``doc/`` were drawn by it from the runs named
under each. Every transistor run used the cdta schematic.

5.1 Magnitude response
----------------------

The magnitude response at tt, ss_cold and ff_hot at the trimmed code is
shown against a Butterworth response at each panel's own -3 dB corner.

.. image:: magnitude.png

The transistor curves are the model bench's whole-filter response (50 kHz
and 100 kHz to 1 MHz, ``build/model/filter_CORNER.txt``) in the CI run on
commit 3b2ef73, at codes 8, 15 and 0 picked at 27 C, and the model curves
are ``make model-sweeps`` on that run's parameter files. The lower panels
show each response against a Butterworth response at its own corner.

5.2 Output noise density
------------------------

The output noise density at tt and ff_hot is the spectrum of the noise
bench's .noise, trimmed, from 100 kHz to 1 MHz.

.. image:: noise.png

The curves come from the noise bench at tt (121.8 uVrms) and at ff_hot
(149.7 uVrms) in the CI run on commit 3b2ef73.

5.3 THD against output swing
----------------------------

THD of the 300 kHz tone at tt, ss_cold and ff_hot rises with the output
swing as shown below.

.. image:: thd_levels.png

The points come from the thd runs of the dynamic range in section 4.

5.4 Trim curve
--------------

The -3 dB corner at 27 C at each trim code at tt is shown below.

.. image:: trim.png

The curve comes from the trim bench at tt in the CI run on commit 3b2ef73
(steps of 3.66 to 3.78%).

5.5 Model sweeps and step response
----------------------------------

The real-number model (``model/jorpass.sv``) runs on the parameter files
that the model bench writes from its block runs at each corner's trim code.
Its magnitude from 20 kHz to 1 MHz (``make model-sweeps``) gives the
figures below.

==========  ====  ==========  ===========  =========  =========  =========
Corner      Code  -3 dB       Attenuation  Gain at    Gain at    Gain at
                  (kHz)       25 kHz (dB)  250 kHz    500 kHz    1 MHz
==========  ====  ==========  ===========  =========  =========  =========
tt          8     102.01      49.60        -0.011     -0.059     -0.093
ss_cold     15    103.62      50.60        +0.020     -0.066     -0.119
ff_hot      0     99.56       48.62        -0.022     -0.064     -0.089
==========  ====  ==========  ===========  =========  =========  =========

Its response to a 0.5 V step at ``in`` and to three periods of a 10 kHz
burst of 1 Vpp (``make model-step``) is given below. The model is linear,
so its step figures hold for small steps only: on transistors a 0.5 V step
at ``in`` drives cell 1's transconductor out of its linear range, and a
transient run of the whole filter on the extracted cdta, outside the
benches, was seen to overshoot and settle markedly more than the table
gives. Overshoot is counted past vcm in percent of the step, settling to 1%
of the step (or of the burst's peak at the output), and the rejection in
the burst's last period.

==========  ==========  ========  =========  ========  ==========
Corner      Overshoot   Settling  Peak at    Burst     Settling
            (%)         (us)      z1 (mV)    (dB)      after (us)
==========  ==========  ========  =========  ========  ==========
tt          35.20       17.94     483.3      81.51     9.52
ss_cold     35.45       17.52     478.5      82.52     9.29
ff_hot      35.13       18.42     483.4      80.54     9.87
==========  ==========  ========  =========  ========  ==========

A small step's overshoot is that of a fourth-order Butterworth high-pass
(the ideal divider gives 33.5%). Both tables come from the parameter files
that the model bench wrote in the CI run on commit 3b2ef73, with ``make
model-sweeps`` and ``make model-step`` run on them (the same figures as on
those of ``signoff sim`` on commit 4386304).

6 Trim
======

The 4-bit code on trim3..trim0 sets the ratio of every cell's tail current
to the reference current as (45 + code)/(60 - code), so the -3 dB corner
moves by a nearly constant ratio per code. The code is picked once per
part at 27 C: the code whose corner lies nearest 101 kHz in log frequency.
101 kHz centres the drift of the reference resistor over 0 to 85 C. Every
bench picks it the same way (``benches/trim_search.inc``), by the trim law
from a measurement at mid-scale and then by measured neighbours. The runs
of section 5 picked code 8 at tt, 15 at ss_cold and 0 at ff_hot, so the two
extreme corners sit at the ends of the range.

The table below gives the corner at 27 C at each code at tt, from the run
of section 5.4.

====  ==========  ============  ========
Code  trim3..0    Corner (kHz)  Step (%)
====  ==========  ============  ========
0     0000        75.91
1     0001        78.78         3.78
2     0010        81.75         3.77
3     0011        84.82         3.76
4     0100        87.99         3.74
5     0101        91.28         3.74
6     0110        94.68         3.73
7     0111        98.21         3.73
8     1000        101.86        3.71
9     1001        105.64        3.71
10    1010        109.56        3.71
11    1011        113.62        3.71
12    1100        117.81        3.69
13    1101        122.16        3.69
14    1110        126.65        3.68
15    1111        131.29        3.66
====  ==========  ============  ========

The span from code 0 to code 15 covers the untrimmed spread at 27 C
between ss_cold and ff_hot, with the margins given in section 4 (lowest
corner at ff_hot and highest at ss_cold).

7 Error budget
==============

The noise and cutoff budgets are split by block in ``doc/error_budget.rst``.
Their totals are given below.

.. list-table::
   :header-rows: 1
   :widths: 46 27 27

   * - Figure
     - Budget total
     - Whole filter
   * - output noise at ff_hot, 100 kHz to 1 MHz
     - 149.66 uVrms, 98.3 % of the power in the four cells
     - 149.66 uVrms
   * - trimmed corner error, worst over 0 to 85 C
     - 3.20 % (ss_cold, 0 C), estimate
     - 3.51 % (ss_cold, 0 C)
   * - untrimmed corner error, worst over 0 to 85 C
     - 33.3 % (ff_hot, 0 C), estimate
     - 34.2 % (ff_hot, 0 C)

The noise split is measured by the noise bench. The cutoff split is an
estimate from the model's sensitivities and the spreads of block runs.

8 Drawn cell
============

The cdta is drawn by ``layout/cdta.tcl`` (350 um by 485 um) and is used in
all four cell positions. DRC, LVS and the lone-cell conveyor loop on its
extraction are judged by ``signoff/cdta.toml`` in CI. The picture is
rendered from its GDS by ``layout/cdta_png.py``.

.. image:: cdta_layout.png
   :width: 50 %

9 Figures not met
=================

The figures below are not met yet. The binding rows stand in
``signoff/pending`` with their reason, and the design notes give the
attempts. The stretch rows gate nothing, and every run prints them.

.. list-table::
   :header-rows: 1
   :widths: 36 16 24 24

   * - Figure
     - Limit
     - Best figure
     - Run
   * - gm R spread over 0 to 85 C (project row)
     - at most 1 %
     - 4.82 % at ss_cold, 5.38 % at tt
     - CI run on 5340e1c (ss_cold), on 3b2ef73 (tt)
   * - highest corner over the codes, 27 C, extracted cdta
     - at least 100 kHz
     - 99.56 kHz at ss_cold
     - KLU run on 25313e2
   * - output noise, 100 kHz to 1 MHz, extracted cdta
     - at most 150 uVrms
     - 157.9 uVrms at ff_hot
     - KLU run on 25313e2 (noise on SPARSE)
   * - THD at 200 mVpp (stretch)
     - at most -40 dBc
     - -39.7 dBc at tt, -31.2 dBc at ss_cold
     - CI run on 3b2ef73
   * - -3 dB corner error at mid-scale (stretch)
     - at most 15 %
     - 31.8 % at ff_hot, 0 C (extracted)
     - KLU run on 25313e2

The filter is signed off in CI on the cdta schematic, because a whole run
on the extracted cell would take about two hours. Besides the rows above,
``signoff/pending`` lists the work not done yet: the vcm gain to ``out``,
the common-centroid x-output mirrors, and the runs outside CI not repeated
on the second cut (crossings, offsets over 100 samples, trim over 300
samples).
