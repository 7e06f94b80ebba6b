* Jorpass THD of a 300 kHz tone at 100 and 200 mVpp output
* =============================================================================
* thd.sp : THD of a 300 kHz tone at 100 and 200 mVpp output, trimmed
* =============================================================================
* The source amplitude is set from the small-signal gain at 300 kHz so that
* the output swing is the one named. THD comes from ngspice's fourier over the
* last period of a 20-period run, with harmonics up to the ninth. The swing
* printed is the fundamental's, peak to peak. The time step is at most 33 ns,
* 100 a period: at tt this gives -50.39 dBc at 100 mVpp against -50.36 dBc
* with 10 ns steps (both runs on the second-cut schematic).
*
* The two swings are parameters (thd_low_vpp, thd_high_vpp) so that other
* levels can be run with signoff sim --at. The figure names keep the default
* levels and then hold the low and high tone's THD.

.include filter.inc
vsource src 0 dc {vdd/2} ac 1 sin({vdd/2} 0 300k)

.param thd_low_vpp  = 0.1
.param thd_high_vpp = 0.2
.csparam thd_low_vpp  = {thd_low_vpp}
.csparam thd_high_vpp = {thd_high_vpp}

.include trim_search.inc

.control
set fourgridsize = 1000
ac lin 1 300k 300k
.include point_check.inc
let gain_300k = abs(v(out)/v(src))
setplot const
let gain_300k = ac1.gain_300k
let out_vpp   = vector(2)
let out_vpp[0] = thd_low_vpp
let out_vpp[1] = thd_high_vpp
let thd_dbc   = vector(2)
destroy all

let tone = 0
while tone lt 2
  let amplitude = out_vpp[tone] / 2 / gain_300k
  let offset    = @vdd[dc] / 2
  alter @vsource[sin] = [ $&offset $&amplitude 300k ]
  tran 10n 66.67u 0 33n
  fourier 300k v(out)

  * every fourier call numbers its vectors anew: fourier11, fourier21, ...
  let call = const.tone + 1
  set call = "$&call"
  let swing_vpp = 2 * fourier{$call}1[1][1]
  let thd_pct   = thd{$call}1
  setplot const
  let thd_dbc[tone] = 20 * log10(tran1.thd_pct / 100)
  let swing = tran1.swing_vpp
  print swing
  destroy all
  let tone = tone + 1
end

let thd_100mvpp_dbc = thd_dbc[0]
let thd_200mvpp_dbc = thd_dbc[1]
print thd_100mvpp_dbc thd_200mvpp_dbc
.endc
