* Operating point check on known node voltages
* =============================================================================
* op_check_known.sp : known node offsets and reference for op_check.inc
* =============================================================================
* z1 to z4 and out sit +55, -30, +10, -20 and +40 mV from vcm, and the
* reference device carries 1.03 uA forced through it as a diode. The device
* stands in for the PDK's pfet, so the include reads the same path. A
* capacitor in place of rleak leaves the op without a DC solution.

.model pmos_stand_in pmos level=1 vto=-0.5 kp=50u

.subckt sky130_fd_pr__pfet_01v8 d g s b
msky130_fd_pr__pfet_01v8 d g s b pmos_stand_in w=1u l=1u
.ends

.subckt bias vdd
xmref ref  ref  vdd  vdd  sky130_fd_pr__pfet_01v8
iref  ref  0    1.03u
.ends

* ---------------------------------------------------------------------------
* Supplies, nodes and reference
* ---------------------------------------------------------------------------
vdd   vdd  0    1.8
vvcm  vcm  0    0.9
vz1   z1   0    0.955
vz2   z2   0    0.870
vz3   z3   0    0.910
vz4   z4   0    0.880
vout  out  0    0.940
xbias vdd  bias

* Leakage node
ileak 0    leak 1u
rleak leak 0    100k

.control
set dut = ""
.endc
.include ../../benches/op_check.inc
.control
let figure = 1
print figure
.endc
.end
