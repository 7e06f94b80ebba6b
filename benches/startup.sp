* Jorpass bias start-up, loaded by the filter's cells
* =============================================================================
* startup.sp : start-up of the reference and every filtered cell current
* =============================================================================
* The filter's blocks are placed at this deck's top level. The supply ramps
* up with en high, then en is toggled three times. In every phase the
* reference current and, in each cell, the slice tail, the follower sink and
* the active conveyor's bias current (all behind the bias-line filters) must
* come within 5% of their values at the end of the first enable and stay
* there. The figure is the longest time from an en edge over all of them.

.param ramp = 10u
.param edge = 100n
.param code = 8

* -----------------------------------------------------------------------------
* Supply, references, enable and trim
* -----------------------------------------------------------------------------
vdd    vdd    0   pwl(0 0 {ramp} {vdd})
vvss   vss    0   0
vcm    vcm    0   pwl(0 0 {ramp} {vdd/2})
ven    en_s   0   pwl(0 0 {ramp} {vdd}
+                     50u {vdd}   {50u + edge} 0
+                     90u 0       {90u + edge} {vdd}
+                     130u {vdd}  {130u + edge} 0
+                     170u 0      {170u + edge} {vdd})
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

.control
set probes = ( @m.xbias.xmref.msky130_fd_pr__pfet_01v8[id]
+ @m.x1.xmgta1.msky130_fd_pr__pfet_01v8[id] @m.x2.xmgta1.msky130_fd_pr__pfet_01v8[id]
+ @m.x3.xmgta1.msky130_fd_pr__pfet_01v8[id] @m.x4.xmgta1.msky130_fd_pr__pfet_01v8[id]
+ @m.x1.xmgsa1.msky130_fd_pr__nfet_01v8[id] @m.x2.xmgsa1.msky130_fd_pr__nfet_01v8[id]
+ @m.x3.xmgsa1.msky130_fd_pr__nfet_01v8[id] @m.x4.xmgsa1.msky130_fd_pr__nfet_01v8[id]
+ @m.x1.xmn6.msky130_fd_pr__nfet_01v8[id] @m.x2.xmp6.msky130_fd_pr__nfet_01v8[id]
+ @m.x3.xmp6.msky130_fd_pr__nfet_01v8[id] @m.x4.xmp6.msky130_fd_pr__nfet_01v8[id] )
.endc

.control
save $probes
tran 10n 210u 0 20n uic

* -----------------------------------------------------------------------------
* Settling of each probe in each enable
* -----------------------------------------------------------------------------
* Design currents at tt, 27 C, code 8, in the order of the probes. A value
* at the end of the first enable below half the design current, or a
* phase that ends outside the 5% band, is charged the whole phase, so a dead
* or restart-less bias reads as a large settle_us. The first phase starts
* where the supply ramp ends. Measure results go to /dev/null.
let typical = vector(13) * 0
let typical[0] = 1.03e-6
let index = 1
while index lt 5
  let typical[index] = 0.52e-6
  let typical[index + 4] = 1.28e-6
  let typical[index + 8] = 2.99e-6
  let index = index + 1
end
let start = vector(3)
let start[0] = 9u
let start[1] = 90u
let start[2] = 170u
let settle = 0
let index = 0
foreach probe $probes
  let current = abs($probe)
  let value_end = -1
  meas tran value_end find current at=49.9u > /dev/null
  if value_end lt 0.5 * typical[index]
    let settle = 39.9u
  else
    let deviation = abs(current / value_end - 1)
    let phase = 0
    while phase lt 3
      let t_edge = start[phase]
      let t_end = t_edge + 39.9u
      let t_from = t_edge
      if phase eq 0
        let t_end = 49.9u
        let t_from = 0
      end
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
meas tran iref_end find @m.xbias.xmref.msky130_fd_pr__pfet_01v8[id] at=49.9u > /dev/null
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
