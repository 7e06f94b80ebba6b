* Operating point check read after an ac
* =============================================================================
* point_check_known.sp : known node offsets and levels read after an ac
* =============================================================================
* z1 to z4 and out sit +55, -30, +10, -20 and +40 mV from vcm, settle and
* hold are low, and the reference device carries 1.03 uA forced through it
* as a diode. A capacitor in place of rleak leaves the op without a DC
* solution. The values are read after an ac, whose node vectors are
* small-signal, and must equal those of op_check_known.sp.

.param settle_level = 0
.param hold_level   = 0

* ---------------------------------------------------------------------------
* Supplies, nodes and reference
* ---------------------------------------------------------------------------
vdd   vdd  0    1.8
vcm   vcm  0    0.9
vz1   z1   0    0.955 ac 1
vz2   z2   0    0.870
vz3   z3   0    0.910
vz4   z4   0    0.880
vout  out  0    0.940 ac 1
xbias vdd  bias
.include ../../tests/cases/point_stand_in.inc

* Leakage node
ileak 0    leak 1u
rleak leak 0    100k

.control
set dut = ""
ac lin 1 1k 1k
.include ../../benches/point_check.inc
let figure = 1
print figure
.endc
.end
