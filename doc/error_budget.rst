=====================
Jorpass error budget
=====================

The output noise and the spread of the -3 dB corner of Jorpass are split
here over the four CDTA cells, the bias, the MIM capacitors and the buffer.
The noise split comes from transistor runs of the noise bench. The cutoff
split moves the parameters of the real-number model by the spreads that
block runs give and reads the corner's change from the model. The runs
made for this budget used the cdta schematic in all four cells, on commit
9a90aad, and the model ran on the model bench's parameter files (section
2.1). Figures of other runs name their own commit.

1 Noise
=======

1.1 Split by block
------------------

The noise bench integrates the output noise from 100 kHz to 1 MHz with
.noise, buffer and load included, at the trimmed code.
``benches/noise_groups.py`` sums each device's contribution by block, and
by function inside each cell. A cell's figure below is the root sum of
squares of its function groups. The table gives the split at ff_hot, the
worst corner, from ``signoff sim signoff/jorpass.toml noise --corner ff_hot
--schematic --samples 0`` (code 0), with tt (code 8) beside it from the same
command at tt.

=======================  ==============  ============  ==============
Block                    ff_hot (uVrms)  ff_hot power  tt (uVrms)
=======================  ==============  ============  ==============
cell 1 (7 slices)        81.4            29.6 %        65.7
cell 2 (7 slices)        83.1            30.8 %        67.4
cell 3 (5 slices)        63.3            17.9 %        51.6
cell 4 (2 slices)        67.0            20.0 %        54.8
bias                     3.8             0.07 %        3.3
MIM capacitors           0               0             0
buffer                   18.7            1.56 %        17.2
top level and load       4.1             0.08 %        3.7
root sum of squares      149.66                        121.82
whole filter (.noise)    149.66                        121.82
=======================  ==============  ============  ==============

The root sum of squares of the groups agrees with the whole-filter figure
to better than 0.001 % at both corners, so the groups hold every noise
source of the deck. The MIM capacitors add no noise, because the PDK models
``sky130_fd_pr__cap_mim_m3_1`` as a plain capacitor with no series
resistance. The top-level group holds every device outside the cells, the
bias and the buffer: the z-node hold switches with their gate logic, and the
testbench's 100 kohm load and enable resistor. Flicker noise is 3.8 % of the
power at ff_hot and 4.2 % at tt.

The next table splits each cell at ff_hot by function (uVrms), as
``noise_groups.py`` prints it.

==============  ======  ======  ======  ======
Function        cell 1  cell 2  cell 3  cell 4
==============  ======  ======  ======  ======
gm slices       54.6    54.8    46.3    54.3
followers       36.6    37.0    30.7    36.4
conveyors       47.7    50.2    30.2    14.6
line filters    3.6     2.9     1.7     0.9
diodes          3.2     2.7     1.6     1.5
other           1.1     0.7     0.5     0.5
==============  ======  ======  ======  ======

At ff_hot the whole filter reads 149.66 uVrms against the specification's
150 uVrms. The cells take 98.3 % of the power, so margin can come only
from the cells themselves or from scaling every capacitor and gm together
(architecture, section 5). On the extracted cdta the same bench reads
157.9 uVrms (signoff sim noise at ff_hot on 5340e1c, not rerun here).

2 Cutoff spread
===============

2.1 Method
----------

``doc/cutoff_budget.py`` moves one group of model parameters at a time by a
given fraction and measures the -3 dB corner against the gain at 1 MHz on
the model in Icarus. The groups are each cell's two transconductances, the
bias (every transconductance at once), the four MIM capacitors (C0, C2 to
C4) and the buffer's pole. The moves are applied to the parameter files
that the model bench wrote from its block runs at each corner and its trim
code (``signoff sim signoff/jorpass.toml model --schematic`` on commit
4386304; model corners 101.99 kHz at tt, 103.59 kHz at ss_cold, 0 C, and
99.54 kHz at ff_hot, 85 C). The model's sensitivities, not its absolute
corner, enter the budget, and the corner at 27 C comes from the
whole-filter benches.

The spread of each group was taken as follows.

==============  ======================================  =====================
Group           Spread applied                          Source
==============  ======================================  =====================
cell k          gm R of the cell's slice count (7, 7,   a copy of the
                5 and 1 slice for cells 1 to 4) at the  gm_tracking deck that
                corner's trim code, from 27 C to 0 or   also prints its gm
                85 C, or from tt, 27 C, code 8 for the  and R values, at tt,
                untrimmed case                          ss_cold and ff_hot
bias            1/R of the reference resistor copy      the same runs
                (res_high_po), the same steps
MIM             none over temperature, +11.7 % at       the PDK's area and
                ss_cold and -11.2 % at ff_hot (C0;      edge terms at the
                +11.6 % and -11.1 % for C4)             drawn plate sizes
buffer pole     -20 %                                   estimate; the model
                                                        bench reads 12.4,
                                                        10.0 and 14.8 MHz
                                                        at the corners
==============  ======================================  =====================

The copy of the gm_tracking deck is the project's bench with one print
added, run in ngspice outside signoff with each corner's models. Its worst
gm R spread over the codes reads 5.38 % at tt, 4.82 % at ss_cold and 5.79 %
at ff_hot, the figures of the CI run on 48cdee6 at tt and ff_hot. The gm of a cell is
its gm R times 1/R, so the cell and bias moves together give the cell's gm.
The PDK's MIM model has no temperature coefficient, so the capacitors add
nothing to the trimmed spread. The trim code was picked at 27 C by the
whole-filter benches: 8 at tt (101.86 kHz, signoff sim trim), 15 at ss_cold
(101.31 kHz, the trim search of signoff sim thd) and 0 at ff_hot
(99.31 kHz, the trim search of signoff sim noise).

2.2 Trimmed
-----------

The table gives the corner's change from its value at 27 C at the picked
code, in percent, for each group alone. "All groups" moves every group at
once. The estimate combines it with the corner at 27 C to give the error
from 100 kHz, and the last row gives the whole-filter figure where a run
measured it.

===================  =====  =====  =======  =======  ======  ======
Contribution (%)     tt     tt     ss_cold  ss_cold  ff_hot  ff_hot
                     0 C    85 C   0 C      85 C     0 C     85 C
===================  =====  =====  =======  =======  ======  ======
cell 1               -0.70  +1.67  +0.53    -0.57    -1.52   +3.17
cell 2               -0.79  +1.77  +0.61    -0.67    -1.72   +3.17
cell 3               +0.29  -0.55  -0.18    +0.22    +0.70   -0.92
cell 4               +0.32  -0.71  -0.25    +0.28    +0.69   -1.28
bias                 +1.29  -3.22  +1.29    -3.21    +1.29   -3.22
MIM capacitors       0      0      0        0        0       0
buffer pole          -0.08  -0.08  -0.12    -0.12    -0.06   -0.06
all groups           +0.28  -1.30  +1.87    -4.05    -0.77   +0.31
corner at 27 C       +1.86  +1.86  +1.31    +1.31    -0.69   -0.69
estimated error      +2.15  +0.54  +3.20    -2.80    -1.45   -0.38
whole filter         2.26          3.51                      -0.45
===================  =====  =====  =======  =======  ======  ======

The whole-filter figures are the fc bench's worst at tt (2.26 %, the
worse of 0 and 85 C, entered under 0 C where the estimate is larger) and at
ss_cold, 0 C (3.51 %, the worst corner) in the CI run on 48cdee6, and the
corner at ff_hot, 85 C (99.55 kHz) from a copy of the ac bench's deck with
a sweep from 10 kHz to 1 MHz added, run in ngspice outside signoff. The
estimate stays within 0.31 percentage points of every one. A higher gm in
cell 1 or 2 raises the corner and a higher gm in cell 3 or 4 lowers it, so
a drift common to the cells partly cancels. The drift of the reference
resistor and the gm R drift of the cells nearly cancel at ff_hot, 85 C and
add at ss_cold, 85 C.

2.3 Untrimmed
-------------

At the mid-scale code the corner moves with the process as well. The table
gives each group's change from tt, 27 C, code 8, and the estimate of the
error from 100 kHz with the corner of 101.86 kHz at tt.

===================  =======  =======  ======  ======
Contribution (%)     ss_cold  ss_cold  ff_hot  ff_hot
                     0 C      85 C     0 C     85 C
===================  =======  =======  ======  ======
cell 1               -0.36    +1.42    -0.79   +1.94
cell 2               -0.41    +1.51    -0.90   +2.04
cell 3               +0.14    -0.48    +0.34   -0.62
cell 4               +0.15    -0.61    +0.36   -0.81
bias                 -10.47   -14.45   +18.05  +12.80
MIM capacitors       -10.12   -10.12   +12.08  +12.08
buffer pole          -0.08    -0.08    -0.08   -0.08
all groups           -19.99   -21.83   +30.83  +29.32
estimated error      -18.5    -20.4    +33.3   +31.7
whole filter                           34.2
===================  =======  =======  ======  ======

The whole-filter figure is the fc bench's worst untrimmed error, at ff_hot,
0 C, in the CI run on 48cdee6. The estimate reads 0.9 percentage points
below it. The
reference resistor and the MIM capacitors together set the untrimmed
spread, and the trim must cover it.

3 Totals
========

The totals below are those that the datasheet quotes.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Figure
     - Estimate
     - Whole filter
   * - output noise at ff_hot, root sum of the blocks
     - 149.66 uVrms
     - 149.66 uVrms
   * - trimmed corner error, worst over 0 to 85 C
     - 3.20 % (ss_cold, 0 C)
     - 3.51 % (ss_cold, 0 C)
   * - untrimmed corner error, worst over 0 to 85 C
     - 33.3 % (ff_hot, 0 C)
     - 34.2 % (ff_hot, 0 C)

The noise split is measured. The cutoff split is an estimate. Its spreads
come from block runs of the cell and the bias (schematic, three corners),
the PDK's MIM corners and an assumed buffer pole move, and its
sensitivities from the model on the model bench's block-run parameters.
Cell 4 runs 2 slices, and its gm R spread is taken from the 1-slice runs
of the gm tracking bench, which runs 1, 5 and 7 slices.
