* Tone window measurement on known signals
* =============================================================================
* tone_window_known.sp : known gain and offsets for tone_window.inc
* =============================================================================
* out is 0.5 times in at 500 kHz (-6.02 dB) with a phase shift and a third
* harmonic, z3 sits 45 mV below vcm and the other nodes closer.

vvcm vcm 0  0.9
vin  in  0  sin(0.9   0.1   500k)
vout out 0  sin(0.92  0.05  500k 0 0 40)
vh3  z1  out sin(0 0.01 1.5meg)
vz2  z2  0  sin(0.93  0.02  500k)
vz3  z3  0  sin(0.855 0.03  500k)
vz4  z4  0  0.91

.control
set dut = ""
tran 5n 24u 0 5n
let tone     = 500e3
let win_from = 4u
let win_to   = 14u
.endc
.include ../../benches/tone_window.inc
.control
print win_gain_db win_offset_mv
.endc
.end
