* Trim search on a known table of corners
* =============================================================================
* trim_search_known.sp : known pick and run temperature for trim_search.inc
* =============================================================================
* A first-order high-pass whose corner at each trim code is given by the
* table below, read from the trim pins. Against the gain at 1 MHz its -3 dB
* point lies about 1% below the corner. The table follows the trim law and
* puts codes 8 and 9 at 100.57 and 104.13 kHz, so the search picks 8. The
* testbench runs at 85 C and the search at 27 C. The leakage node's only DC
* path opens below 100 C, so a lower limit leaves every op without a DC
* solution.

.temp 85

.param settle_level = 0
.param hold_level   = 0

* ---------------------------------------------------------------------------
* Corner per code
* ---------------------------------------------------------------------------
.param corner_0 = 76.14k corner_1 = 78.98k corner_2 = 81.91k corner_3 = 84.93k
.param corner_4 = 88.05k corner_5 = 91.27k corner_6 = 94.60k corner_7 = 98.04k
.param corner_8 = 101.60k corner_9 = 105.28k corner_10 = 109.09k corner_11 = 113.04k
.param corner_12 = 117.13k corner_13 = 121.37k corner_14 = 125.77k corner_15 = 130.34k

* ---------------------------------------------------------------------------
* Supplies and trim pins at code 8
* ---------------------------------------------------------------------------
vdd    vdd    0   1.8
vcm    vcm    0   0.9
vtrim0 trim0  0   0
vtrim1 trim1  0   0
vtrim2 trim2  0   0
vtrim3 trim3  0   1.8
bcode  code   0   v = (v(trim0) + 2*v(trim1) + 4*v(trim2) + 8*v(trim3)) / v(vdd)
rcode  code   0   1meg

* ---------------------------------------------------------------------------
* High-pass, biased at vcm
* ---------------------------------------------------------------------------
vin    in     0   dc 0.9 ac 1
chp    in     out 1n
bhp    out    0   i = (v(out) - v(vcm)) * 2*3.14159265*1n * pwl(v(code),
+      0, corner_0, 1, corner_1, 2, corner_2, 3, corner_3, 4, corner_4, 5, corner_5,
+      6, corner_6, 7, corner_7, 8, corner_8, 9, corner_9, 10, corner_10, 11, corner_11,
+      12, corner_12, 13, corner_13, 14, corner_14, 15, corner_15)

* ---------------------------------------------------------------------------
* Checked nodes at vcm
* ---------------------------------------------------------------------------
vz1    z1     0   0.9
vz2    z2     0   0.9
vz3    z3     0   0.9
vz4    z4     0   0.9
xbias  vdd    bias
.include ../../tests/cases/point_stand_in.inc

* ---------------------------------------------------------------------------
* Leakage node
* ---------------------------------------------------------------------------
ileak  0      leak 1u
bleak  leak   0   i = temper < 100 ? v(leak) * 1e-5 : 0

.control
set dut = ""
.endc
.include ../../benches/trim_search.inc

* Code and temperature left by the search
.control
op
setplot const
let code_left = op1.v(code)
let temp_left = @rcode[temp]
print run_temp code_left temp_left
.endc
.end
