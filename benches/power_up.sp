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
* The lines are read as in startup.sp, through the top-level replicas of
* line_replicas.inc. On the schematic at tt the replica currents differ from
* those of the devices by at most 0.7% from 7 us after the ramp on.

.include uic_solver.inc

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

.include line_replicas.inc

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
