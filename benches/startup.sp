* Jorpass bias start-up, loaded by the filter's cells
* =============================================================================
* startup.sp : start-up of the reference and every filtered cell current
* =============================================================================
* The filter's blocks are placed at this deck's top level. The supply ramps
* up with en low, then en rises, falls, rises, falls and rises. In every
* enable the reference current and, in each cell, the current of the tail
* line, the sink line and the active conveyor's bias line (all behind the
* bias-line filters) must come within 5% of their values at the end of the
* first enable and stay there. The figure is the longest time from an en
* edge over all of them. The lines are read through the top-level replicas
* of line_replicas.inc (MR4 and MCS for the tail and sink lines, whose
* drains sit on the cascode replica diodes: a slice tail or follower sink
* would also read the z nodes, whose recovery the restart rows judge). A
* supply ramp with en already high is the power_up bench. The step limit
* stays at 20 ns: the extracted cell's sink lines creep into their band, and
* at tt they read 13.6, 14.8 and 18.7 us with limits of 20, 50 and 100 ns.

.include uic_solver.inc

.param ramp = 10u
.param edge = 100n
.param code = 8

* -----------------------------------------------------------------------------
* Supply, references, enable and trim
* -----------------------------------------------------------------------------
vdd    vdd    0   pwl(0 0 {ramp} {vdd})
vvss   vss    0   0
vcm    vcm    0   pwl(0 0 {ramp} {vdd/2})
ven    en_s   0   pwl(0 0        20u 0       {20u + edge} {vdd}
+                     60u {vdd}   {60u + edge} 0
+                     100u 0      {100u + edge} {vdd}
+                     140u {vdd}  {140u + edge} 0
+                     180u 0      {180u + edge} {vdd})
rten   en_s   en  1k
vtrim0 trim0  0   0
vtrim1 trim1  0   0
vtrim2 trim2  0   0
vtrim3 trim3  0   pwl(0 0 {ramp} {vdd})
vbase  in     0   pwl(0 0 {ramp} {vdd/2})

* -----------------------------------------------------------------------------
* Filter and load
* -----------------------------------------------------------------------------
.include ../spice/jorpass_core.spice
cload  out    0   1p
rload  out    0   100k

.include line_replicas.inc

.control
set probes = ( @m.xbias.xmref.msky130_fd_pr__pfet_01v8[id]
+ i(vtail1) i(vtail2) i(vtail3) i(vtail4) i(vsink1) i(vsink2) i(vsink3) i(vsink4)
+ i(vconv1) i(vconv2) i(vconv3) i(vconv4) )
.endc

.control
save @m.xbias.xmref.msky130_fd_pr__pfet_01v8[id]
+ vtail1#branch vtail2#branch vtail3#branch vtail4#branch
+ vsink1#branch vsink2#branch vsink3#branch vsink4#branch
+ vconv1#branch vconv2#branch vconv3#branch vconv4#branch
tran 10n 220u 0 20n uic

* -----------------------------------------------------------------------------
* Settling of each probe in each enable
* -----------------------------------------------------------------------------
* Design currents at tt, 27 C, code 8, in the order of the probes. A value
* at the end of the first enable below half the design current, or a
* phase that ends outside the 5% band, is charged the whole phase, so a dead
* or restart-less bias reads as a large settle_us. Measure results go to
* /dev/null.
let typical = vector(13) * 0
let typical[0] = 1.03e-6
let index = 1
while index lt 5
  let typical[index] = 0.52e-6
  let typical[index + 4] = 0.49e-6
  let typical[index + 8] = 2.99e-6
  let index = index + 1
end
let start = vector(3)
let start[0] = 20u
let start[1] = 100u
let start[2] = 180u
let settle = 0
let index = 0
foreach probe $probes
  let current = abs($probe)
  let value_end = -1
  meas tran value_end find current at=59.9u > /dev/null
  if value_end lt 0.5 * typical[index]
    let settle = 39.9u
  else
    let deviation = abs(current / value_end - 1)
    let phase = 0
    while phase lt 3
      let t_edge = start[phase]
      let t_end = t_edge + 39.9u
      let t_from = t_edge
      let dev_end = -1
      meas tran dev_end find deviation at=$&t_end > /dev/null
      let t_in = -1
      if dev_end ge 0
        if dev_end lt 0.05
          meas tran t_in when deviation=0.05 cross=last from=$&t_from to=$&t_end > /dev/null
        else
          let t_in = t_end
        end
      end
      if t_in lt 0
        let settle = -1
        break
      end
      let taken = t_in - t_edge
      let taken_us = taken * 1e6
      echo "probe $&index phase $&phase: $&taken_us us"
      if taken gt settle
        let settle = taken
      end
      let phase = phase + 1
    end
  end
  if settle lt 0
    break
  end
  let taken_us = settle * 1e6
  let end_ua = value_end * 1e6
  echo "probe $&index: $probe ends the first enable at $&end_ua uA, worst so far $&taken_us us"
  let index = index + 1
end

let iref_end = -1
meas tran iref_end find @m.xbias.xmref.msky130_fd_pr__pfet_01v8[id] at=59.9u > /dev/null
if iref_end gt 0
  let iref_ua = iref_end * 1e6
  echo "iref_ua = $&iref_ua"
end
if settle ge 0
  let settle_us = settle * 1e6
  echo "settle_us = $&settle_us"
end
.endc

.end
