* Jorpass block runs for the model: cells, buffer and z nodes in place
* =============================================================================
* model_blocks.sp : gm, conductances and capacitances for the model
* =============================================================================
* The filter's cells, buffer and capacitors are placed at this deck's top
* level with every load they have in the filter. Each z node is held at vcm
* by a source, and each conveyor input is held in AC by 1 F to a source, so
* at DC it finds its own level with the x outputs' currents flowing into it.
* The loops are then open and every pin current is read with .probe. The trim
* code comes in model_code, which the bench sets from its trim search on the
* whole filter.

.include supplies.inc
.include ../spice/jorpass_core.spice
.include ../spice/jorpass_nodesets.inc

vvss  vss    0  0
vin   in     0  dc {vdd/2}
vz1   z1     0  dc {vdd/2} ac 0
vz2   z2     0  dc {vdd/2} ac 0
vz3   z3     0  dc {vdd/2} ac 0
vz4   z4     0  dc {vdd/2} ac 0
chn1  n1     hn1  1
chp2  p2     hp2  1
chp3  p3     hp3  1
chp4  p4     hp4  1
vhn1  hn1    0  dc 0 ac 0
vhp2  hp2    0  dc 0 ac 0
vhp3  hp3    0  dc 0 ac 0
vhp4  hp4    0  dc 0 ac 0

* Conveyor inputs, z pins and x outputs of the cells, buffer input
.probe i(x1,12) i(x2,11) i(x3,11) i(x4,11) i(x1,13) i(x2,13) i(x3,13) i(x4,13)
.probe i(x1,14) i(x1,15) i(x2,14) i(x2,15) i(x3,14) i(x3,15) i(x4,14) i(x4,15)
.probe i(xbuffer,4)

.control
set dut = ""
let code_set  = model_code
let meas_temp = $temp
.include set_code.inc

* ---------------------------------------------------------------------------
* Operating point
* ---------------------------------------------------------------------------
op
.include point_check.inc
let dn1_mv = 1000 * (v(n1) - v(vcm))
let dp2_mv = 1000 * (v(p2) - v(vcm))
let dp3_mv = 1000 * (v(p3) - v(vcm))
let dp4_mv = 1000 * (v(p4) - v(vcm))
echo "conveyor inputs: n1 $&dn1_mv p2 $&dp2_mv p3 $&dp3_mv p4 $&dp4_mv mV from vcm"
if abs(dn1_mv) gt 100 or abs(dp2_mv) gt 100 or abs(dp3_mv) gt 100 or abs(dp4_mv) gt 100
  echo "operating point check failed: a conveyor input is more than 100 mV from vcm"
  quit 1
end

* MIM values of this run's corner and sample, as placed
let mim_c0 = @c.xc0.c1[capacitance]
let mim_c2 = @c.xc2.c1[capacitance]
let mim_c3 = @c.xc3.c1[capacitance]
let mim_c4 = @c.xc4.c1[capacitance]
print mim_c0 mim_c2 mim_c3 mim_c4
destroy all

* ---------------------------------------------------------------------------
* z nodes driven
* ---------------------------------------------------------------------------
alter @vz1[acmag] = 1
alter @vz2[acmag] = 1
alter @vz3[acmag] = 1
alter @vz4[acmag] = 1
ac dec 20 1k 1meg
.include point_check.inc
set wr_singlescale
set wr_vecnames
wrdata model_z.txt v(z1) v(z2) v(z3) v(z4) v(out) i(vz1) i(vz2) i(vz3) i(vz4) i(vin) i(xbuffer:inp) i(x1:xa) i(x1:xb) i(x2:xa) i(x2:xb) i(x3:xa) i(x3:xb) i(x4:xa) i(x4:xb)
destroy all
alter @vz1[acmag] = 0
alter @vz2[acmag] = 0
alter @vz3[acmag] = 0
alter @vz4[acmag] = 0

* ---------------------------------------------------------------------------
* Conveyor inputs driven
* ---------------------------------------------------------------------------
alter @vhn1[acmag] = 1
alter @vhp2[acmag] = 1
alter @vhp3[acmag] = 1
alter @vhp4[acmag] = 1
ac dec 20 1k 1meg
.include point_check.inc
wrdata model_x.txt v(n1) v(p2) v(p3) v(p4) i(x1:n) i(x2:p) i(x3:p) i(x4:p) i(x1:z) i(x2:z) i(x3:z) i(x4:z) i(x1:xa) i(x1:xb) i(x2:xa) i(x2:xb) i(x3:xa) i(x3:xb) i(x4:xa) i(x4:xb)
destroy all
echo "model blocks: done"
.endc
