* =============================================================================
* point_stand_in.inc : stand-ins for the devices that point_check.inc reads
* =============================================================================
* Level-1 devices under the PDK's subcircuit and device names, placed at the
* top level (dut empty). The case gives vdd, vcm, z1 to z4, out, xbias and
* the levels settle_level and hold_level.

.model nmos_stand_in nmos level=1 vto=0.5  kp=50u
.model pmos_stand_in pmos level=1 vto=-0.5 kp=50u

.subckt sky130_fd_pr__nfet_01v8 d g s b
msky130_fd_pr__nfet_01v8 d g s b nmos_stand_in w=1u l=1u
.ends

.subckt sky130_fd_pr__nfet_01v8_lvt d g s b
msky130_fd_pr__nfet_01v8_lvt d g s b nmos_stand_in w=1u l=1u
.ends

.subckt sky130_fd_pr__pfet_01v8 d g s b
msky130_fd_pr__pfet_01v8 d g s b pmos_stand_in w=1u l=1u
.ends

* ---------------------------------------------------------------------------
* Reference, forced through its diode
* ---------------------------------------------------------------------------
.subckt bias vdd
xmref ref  ref  vdd  vdd  sky130_fd_pr__pfet_01v8
iref  ref  0    1.03u
.ends

* ---------------------------------------------------------------------------
* Buffer pair, gates on z1 and out
* ---------------------------------------------------------------------------
.subckt buffer vdd inp out
xm1   vdd    inp  tail 0 sky130_fd_pr__nfet_01v8_lvt
xm2   vdd    out  tail 0 sky130_fd_pr__nfet_01v8_lvt
vtail tail   0    0.3
.ends

xbuffer vdd  z1   out  buffer

* ---------------------------------------------------------------------------
* Hold devices and logic
* ---------------------------------------------------------------------------
vsettle settle 0  {settle_level}
vhold   hold   0  {hold_level}
vhb     hb     0  1.8
xhnn2   hb     settle 0   0 sky130_fd_pr__nfet_01v8
xhin    hold   hb     0   0 sky130_fd_pr__nfet_01v8
xh1     z1     hold   vcm 0 sky130_fd_pr__nfet_01v8
xh2     z2     hold   vcm 0 sky130_fd_pr__nfet_01v8
xh3     z3     hold   vcm 0 sky130_fd_pr__nfet_01v8
xh4     z4     hold   vcm 0 sky130_fd_pr__nfet_01v8
