* Jorpass restart with en toggled 0, 1, 0, 1
* =============================================================================
* en_toggle.sp : whole filter recovery 20 us after each enable
* =============================================================================
* The supply ramps up with en low, then en rises, falls and rises again with
* a 500 kHz carrier of 100 mVpp at the output throughout. 20 us after each
* rising edge the mean of z1 to z4 and out must lie within 60 mV of vcm, and
* the carrier gain must be within 0.1 dB of its value at the end of the first
* enable. The code is mid-scale (trim3 high), because only the change of the
* gain counts.

.include uic_solver.inc

.param ramp = 10u
.param edge = 100n

* -----------------------------------------------------------------------------
* Supply, enable, trim and source
* -----------------------------------------------------------------------------
vdd    vdd    0   pwl(0 0 {ramp} {vdd})
vcm    vcm    0   pwl(0 0 {ramp} {vdd/2})
ven    en_s   0   pwl(0 0  20u 0  {20u + edge} {vdd}
+                     70u {vdd}  {70u + edge} 0
+                     90u 0      {90u + edge} {vdd})
rten   en_s   en  1k
vtrim0 trim0  0   0
vtrim1 trim1  0   0
vtrim2 trim2  0   0
vtrim3 trim3  0   pwl(0 0 {ramp} {vdd})

vbase   base  0   pwl(0 0 {ramp} {vdd/2})
vsource src   base sin(0 52m 500k)
rsource src   in  1k

* -----------------------------------------------------------------------------
* Filter and load
* -----------------------------------------------------------------------------
.include ../spice/jorpass.spice
xdut    vdd  0    in out vcm en trim0 trim1 trim2 trim3 jorpass
cload   out  0    1p
rload   out  0    100k

.control
set dut = "xdut."
save in out vcm xdut.z1 xdut.z2 xdut.z3 xdut.z4 @m.xdut.xbias.xmref.msky130_fd_pr__pfet_01v8[id]
tran 20n 120u 0 20n uic
let tone = 500e3

* -----------------------------------------------------------------------------
* Carrier gain at the end of the first enable
* -----------------------------------------------------------------------------
let win_from = 60u
let win_to   = 70u
.endc
.include tone_window.inc
.control
let gain_ref_db = win_gain_db
let iref_ua     = -1
meas tran iref_end avg @m.xdut.xbias.xmref.msky130_fd_pr__pfet_01v8[id] from=60u to=70u > /dev/null
let iref_ua = 1e6 * iref_end

* -----------------------------------------------------------------------------
* 20 us after each enable
* -----------------------------------------------------------------------------
let win_from = 40u
let win_to   = 50u
.endc
.include tone_window.inc
.control
let gain_first_db   = win_gain_db
let offset_first_mv = win_offset_mv
let win_from = 110u
let win_to   = 120u
.endc
.include tone_window.inc
.control
let gain_second_db   = win_gain_db
let offset_second_mv = win_offset_mv

if gain_ref_db gt -1e8 and gain_first_db gt -1e8 and gain_second_db gt -1e8 and iref_ua gt 0.5 * 1.03
  let offset_mv     = offset_first_mv
  if offset_second_mv gt offset_mv
    let offset_mv = offset_second_mv
  end
  let gain_shift_db = abs(gain_first_db - gain_ref_db)
  if abs(gain_second_db - gain_ref_db) gt gain_shift_db
    let gain_shift_db = abs(gain_second_db - gain_ref_db)
  end
  print iref_ua gain_ref_db offset_first_mv offset_second_mv
  print offset_mv gain_shift_db
else
  echo "en_toggle: a window measure failed, no figure is printed"
end
.endc

.end
