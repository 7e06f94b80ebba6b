* Jorpass THD of a 300 kHz tone at 100 and 200 mVpp output
* =============================================================================
* thd.sp : THD of a 300 kHz tone at 100 and 200 mVpp output, trimmed
* =============================================================================
* The source amplitude is set from the small-signal gain at 300 kHz so that
* the output swing is the one named. THD comes from ngspice's fourier over the
* last period of a 14-period run, with harmonics up to the ninth. The swing
* printed is the fundamental's, peak to peak. The time step is at most 50 ns,
* 67 a period. At tt on the extracted cell, code 8, the 100 and 200 mVpp
* tones read -46.456 and -37.775 dBc, against -46.420 and -37.736 with 14
* periods at 33 ns and -46.426 and -37.743 with 20 periods at 33 ns (design
* notes 7.28).
*
* The two swings are parameters (thd_low_vpp, thd_high_vpp) so that other
* levels can be run with signoff sim --at. The figure names keep the default
* levels and then hold the low and high tone's THD. A mismatch sample (the
* kit's MC_MM_SWITCH on) runs the low tone alone and prints thd_100mvpp_dbc
* alone: only that figure has a row with samples, and the high tone's row is
* a stretch row judged at the corners.

.include filter.inc
vsource src 0 dc {vdd/2} ac 1 sin({vdd/2} 0 300k)

.param thd_low_vpp  = 0.1
.param thd_high_vpp = 0.2
.csparam thd_low_vpp  = {thd_low_vpp}
.csparam thd_high_vpp = {thd_high_vpp}
.csparam thd_mismatch = {MC_MM_SWITCH}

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
let tones     = 2
if thd_mismatch ne 0
  let tones = 1
end
destroy all

let tone = 0
while tone lt tones
  let amplitude = out_vpp[tone] / 2 / gain_300k
  let offset    = @vdd[dc] / 2
  alter @vsource[sin] = [ $&offset $&amplitude 300k ]
  tran 10n 46.67u 0 50n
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
print thd_100mvpp_dbc
if tones gt 1
  let thd_200mvpp_dbc = thd_dbc[1]
  print thd_200mvpp_dbc
end
.endc
