* Jorpass buffer loop gain in place, into 1 pF and 100 kohm
* =============================================================================
* buffer_loop.sp : buffer phase margin in place in the filter, trimmed
* =============================================================================
* The buffer is a unity-gain follower with its feedback inside the cell. For
* a follower that answers only its differential input, the loop gain is
* A = H/(1 - H) with H = v(out)/v(z1), so it is read without opening the loop.

.include filter.inc
vsource src 0 dc {vdd/2} ac 1

.include trim_search.inc

.control
ac dec 50 100k 1g
.include point_check.inc
let closed = v(out) / v(xdut.z1)
let loop   = closed / (1 - closed)
let mag    = abs(loop)
let phase  = cph(loop) * 180 / pi
let points = length(mag)
let k      = 0
while k lt points - 1 and mag[k] ge 1
  let k = k + 1
end
if k = 0 or mag[k] ge 1
  echo "buffer loop: no unity-gain crossing between 100 kHz and 1 GHz"
  quit 1
end
let share             = ln(mag[k - 1]) / (ln(mag[k - 1]) - ln(mag[k]))
let phase_cross       = phase[k - 1] + share * (phase[k] - phase[k - 1])
let phase_margin_deg  = 180 + phase_cross
let ugf_mhz           = real(frequency[k - 1]) * (real(frequency[k]) / real(frequency[k - 1])) ^ share / 1e6
let dc_gain_db        = db(mag[0])
print dc_gain_db ugf_mhz
print phase_margin_deg
.endc
