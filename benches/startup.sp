* Jorpass bias start-up
* =============================================================================
* startup.sp : bias start-up, supply ramp then three enables
* =============================================================================

.param ramp = 10u
.param edge = 100n

* -----------------------------------------------------------------------------
* Supply, enable and trim
* -----------------------------------------------------------------------------
vdd vdd 0 pwl(0 0 {ramp} {vdd})
ven en_src 0 pwl(0 0 {ramp} {vdd}
+                50u {vdd}   {50u + edge} 0
+                90u 0       {90u + edge} {vdd}
+                130u {vdd}  {130u + edge} 0
+                170u 0      {170u + edge} {vdd})
ren en_src en 1k

xbias vdd 0 en 0 0 0 vdd iota1 iota2 iota3 iota4 icdn1 icdp2 icdp3 icdp4 ibuf bias

* -----------------------------------------------------------------------------
* Loads as in the next stages
* -----------------------------------------------------------------------------
xl1 iota1 iota1 vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=4 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xl2 iota2 iota2 vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=4 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xl3 iota3 iota3 vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=4 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xl4 iota4 iota4 vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=4 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xl5 icdn1 icdn1 0 0 sky130_fd_pr__nfet_01v8 W=4 L=20 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xl6 icdp2 icdp2 0 0 sky130_fd_pr__nfet_01v8 W=4 L=20 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xl7 icdp3 icdp3 0 0 sky130_fd_pr__nfet_01v8 W=4 L=20 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xl8 icdp4 icdp4 0 0 sky130_fd_pr__nfet_01v8 W=4 L=20 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xl9 ibuf ibuf 0 0 sky130_fd_pr__nfet_01v8_lvt W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

.control
* The run starts unpowered with uic, because the operating point with every
* source at 0 V does not converge at ss_cold.
save @m.xbias.xmref.msky130_fd_pr__pfet_01v8[id]
tran 10n 210u 0 20n uic

* -----------------------------------------------------------------------------
* Reference current at the end of the first enable
* -----------------------------------------------------------------------------
let iref = @m.xbias.xmref.msky130_fd_pr__pfet_01v8[id]
let iref_typ = 1.03e-6
let iref_end = -1
meas tran iref_end find iref at=49.9u > /dev/null
if iref_end gt 0
  let iref_ua = iref_end * 1e6
  echo "iref_ua = $&iref_ua"
end

* -----------------------------------------------------------------------------
* Settling of each enable
* -----------------------------------------------------------------------------
* A phase that ends outside the 5% band is charged its whole length, so a
* reference that fails to restart reads as a large settle_us. Measure
* results go to /dev/null, so only settle_us and iref_ua are printed.
let settle = -1
if iref_end ge 0.5 * iref_typ
  let deviation = abs(iref / iref_end - 1)
  let start = vector(3)
  let start[0] = 9u
  let start[1] = 90u
  let start[2] = 170u
  let settle = 0
  let phase = 0
  while phase lt 3
    let t_edge = start[phase]
    let t_end = t_edge + 39.9u
    if phase = 0
      let t_end = 49.9u
      let t_from = 0
    else
      let t_from = t_edge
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
    if taken lt 0
      let taken = 0
    end
    if taken gt settle
      let settle = taken
    end
    let phase = phase + 1
  end
end
if settle ge 0
  let settle_us = settle * 1e6
  echo "settle_us = $&settle_us"
end
.endc

.end
