* Jorpass power-up with en tied high
* =============================================================================
* power_up.sp : bias lines and z nodes settling after a supply ramp, en high
* =============================================================================
* The filter's blocks are placed at this deck's top level, as in startup.sp.
* The supply and vcm ramp up from 0 in 10 us with en tied to the supply, so
* the bias starts while the z hold acts through settle alone. The figure is
* the longest time from the end of the ramp until the reference current and
* every cell's tail, sink and conveyor bias lines stay within 5% of their
* values at the end of the run, and z1 to z4 and out within 60 mV of vcm.
*
* The lines are read as in startup.sp, at MR4 (tail), MCS (sink) and the
* active conveyor's MN6 or MP6, but through a replica of each device at the
* top level, because the extracted cdta names its devices X0, X1 and so on.
* Each replica copies its device's gate voltage through an ideal controlled
* source, which loads no node of the cell, and its drain voltage likewise
* where the drain is a labelled net (vcn for MR4, vcp for MCS). The conveyor
* sinks sit on vcm instead, as their drains are not labelled. On the
* schematic at tt the replica currents differ from those of the devices by
* at most 0.7% from 7 us after the ramp on. A replica would draw a mismatch
* of its own, so the bench is run without samples.

.param ramp = 10u
.param code = 8

* -----------------------------------------------------------------------------
* Supply, references, enable and trim
* -----------------------------------------------------------------------------
vdd    vdd    0   pwl(0 0 {ramp} {vdd})
vvss   vss    0   0
vcm    vcm    0   pwl(0 0 {ramp} {vdd/2})
rten   vdd    en  1k
vtrim0 trim0  0   0
vtrim1 trim1  0   0
vtrim2 trim2  0   0
vtrim3 trim3  0   pwl(0 0 {ramp} {vdd})
vbase  src    0   pwl(0 0 {ramp} {vdd/2})
rsource src   in  1k

* -----------------------------------------------------------------------------
* Filter and load
* -----------------------------------------------------------------------------
.include ../spice/jorpass_core.spice
cload  out    0   1p
rload  out    0   100k

* -----------------------------------------------------------------------------
* Replicas of the line devices
* -----------------------------------------------------------------------------
* Device forms as in the cdta schematic: MR4 W 1 L 8 m 4, MCS W 1 L 20 m 3,
* MN6 and MP6 W 1.5 L 20 m 3.
.subckt line_pfet d g s b w=1 l=8 copies=4
xm  d g s b sky130_fd_pr__pfet_01v8 L={l} W={w} nf=1 ad={w*0.29} as={w*0.29}
+   pd={2*(w + 0.29)} ps={2*(w + 0.29)} nrd={0.29/w} nrs={0.29/w} sa=0 sb=0 sd=0
+   mult={copies} m={copies}
.ends
.subckt line_nfet d g s b w=1 l=20 copies=3
xm  d g s b sky130_fd_pr__nfet_01v8 L={l} W={w} nf=1 ad={w*0.29} as={w*0.29}
+   pd={2*(w + 0.29)} ps={2*(w + 0.29)} nrd={0.29/w} nrs={0.29/w} sa=0 sb=0 sd=0
+   mult={copies} m={copies}
.ends

*       copy    of
etg1    tg1  0  x1.tg   0  1
etg2    tg2  0  x2.tg   0  1
etg3    tg3  0  x3.tg   0  1
etg4    tg4  0  x4.tg   0  1
evcn1   vcn1 0  x1.vcn  0  1
evcn2   vcn2 0  x2.vcn  0  1
evcn3   vcn3 0  x3.vcn  0  1
evcn4   vcn4 0  x4.vcn  0  1
eng1    ng1  0  x1.ng   0  1
eng2    ng2  0  x2.ng   0  1
eng3    ng3  0  x3.ng   0  1
eng4    ng4  0  x4.ng   0  1
evcp1   vcp1 0  x1.vcp  0  1
evcp2   vcp2 0  x2.vcp  0  1
evcp3   vcp3 0  x3.vcp  0  1
evcp4   vcp4 0  x4.vcp  0  1
ecb1    cb1  0  x1.cbn  0  1
ecb2    cb2  0  x2.cbp  0  1
ecb3    cb3  0  x3.cbp  0  1
ecb4    cb4  0  x4.cbp  0  1

*       sense        supply
vtail1  vdd   st1    0
vtail2  vdd   st2    0
vtail3  vdd   st3    0
vtail4  vdd   st4    0
vsink1  ss1   vss    0
vsink2  ss2   vss    0
vsink3  ss3   vss    0
vsink4  ss4   vss    0
vconv1  sc1   vss    0
vconv2  sc2   vss    0
vconv3  sc3   vss    0
vconv4  sc4   vss    0

*       d     g    s    b
xtail1  vcn1  tg1  st1  vdd  line_pfet
xtail2  vcn2  tg2  st2  vdd  line_pfet
xtail3  vcn3  tg3  st3  vdd  line_pfet
xtail4  vcn4  tg4  st4  vdd  line_pfet
xsink1  vcp1  ng1  ss1  vss  line_nfet
xsink2  vcp2  ng2  ss2  vss  line_nfet
xsink3  vcp3  ng3  ss3  vss  line_nfet
xsink4  vcp4  ng4  ss4  vss  line_nfet
xconv1  vcm   cb1  sc1  vss  line_nfet w=1.5
xconv2  vcm   cb2  sc2  vss  line_nfet w=1.5
xconv3  vcm   cb3  sc3  vss  line_nfet w=1.5
xconv4  vcm   cb4  sc4  vss  line_nfet w=1.5

.control
set settle_probes = ( @m.xbias.xmref.msky130_fd_pr__pfet_01v8[id]
+ i(vtail1) i(vtail2) i(vtail3) i(vtail4) i(vsink1) i(vsink2) i(vsink3) i(vsink4)
+ i(vconv1) i(vconv2) i(vconv3) i(vconv4)
+ v(z1)-v(vcm) v(z2)-v(vcm) v(z3)-v(vcm) v(z4)-v(vcm) v(out)-v(vcm) )
save @m.xbias.xmref.msky130_fd_pr__pfet_01v8[id]
+ vtail1#branch vtail2#branch vtail3#branch vtail4#branch
+ vsink1#branch vsink2#branch vsink3#branch vsink4#branch
+ vconv1#branch vconv2#branch vconv3#branch vconv4#branch
+ z1 z2 z3 z4 out vcm settle vdd
* A 30 ns step limit keeps the run within 3 minutes at ff_hot on the
* schematic. The sink lines of the extracted cell creep into their band, so
* their times still move with the step limit (8.8, 9.4 and 10.1 us at tt for
* 20, 30 and 50 ns), while the figure there (z4) held at 9.8 us.
tran 10n 50u 0 30n uic

* -----------------------------------------------------------------------------
* Design values
* -----------------------------------------------------------------------------
* Design currents at tt, 27 C, code 8, in the order of the probes, as in
* startup.sp. The z nodes and out are judged against vcm (typical 0).
let settle_typical = vector(18) * 0
let settle_typical[0] = 1.03e-6
let index = 1
while index lt 5
  let settle_typical[index] = 0.52e-6
  let settle_typical[index + 4] = 0.49e-6
  let settle_typical[index + 8] = 2.99e-6
  let index = index + 1
end
let settle_from = 10u
.endc

.include settle_time.inc

.control
let settle_high = (v(settle) gt v(vdd) / 2) * time
let settle_end_us = vecmax(settle_high) * 1e6
echo "settle output last high at $&settle_end_us us"
let iref = abs(@m.xbias.xmref.msky130_fd_pr__pfet_01v8[id])
let iref_ua = iref[length(time) - 1] * 1e6
echo "iref_ua = $&iref_ua"
if settle_time ge 0
  let settle_us = settle_time * 1e6
  echo "settle_us = $&settle_us"
end
.endc

.end
