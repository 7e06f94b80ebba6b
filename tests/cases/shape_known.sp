* Butterworth shape measurement on known responses
* =============================================================================
* shape_known.sp : known departures from Butterworth for shape.inc
* =============================================================================
* gain is a fourth-order Butterworth high-pass at 100 kHz with a flat loss of
* 0.4 dB, on the ac bench's sweep of 50 points a decade from 100 kHz to
* 1 MHz, so shape_db is zero. The tests swap in other responses.

* ngspice -b exits with 1 when no analysis is run, so a dummy op is run
vdummy dummy 0 1
rdummy dummy 0 1k

.control
set num_threads=1
op
setplot const
let fc_run = 100e3
setplot op1
let freq   = 100e3 * 10^(vector(51) / 50)
let known  = freq / 100e3
let gain   = 10 * log10(known^8 / (1 + known^8)) - 0.4
.include ../../benches/shape.inc
print shape_db
.endc
.end
