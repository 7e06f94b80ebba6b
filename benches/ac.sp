* Jorpass passband gain and attenuation, trimmed
* =============================================================================
* ac.sp : passband gain, attenuation and Butterworth shape, trimmed
* =============================================================================
* Gains are taken from the filter pin in to out. The attenuation at 25 kHz is
* counted from the gain at 500 kHz. shape_db is the largest departure of the
* response, normalised to its gain at 1 MHz, from a Butterworth response at
* the measured fc from 100 kHz to 1 MHz.

.include filter.inc
vsource src 0 dc {vdd/2} ac 1

.include trim_search.inc

* ---------------------------------------------------------------------------
* fc at the run temperature
* ---------------------------------------------------------------------------
.control
setplot const
let trial_count = 1
let fc_code     = vector(16) * 0 - 1
let job_codes   = vector(2) * 0 + pick
.endc

.include fc_engine.inc

.control
let fc_run = fc_code[pick]

* ---------------------------------------------------------------------------
* Shape against Butterworth
* ---------------------------------------------------------------------------
ac dec 50 100k 1meg
.include point_check.inc
let gain     = db(v(out)/v(in))
let freq     = real(frequency)
.include shape.inc
setplot const
let shape_db = ac1.shape_db
destroy all

* ---------------------------------------------------------------------------
* Single points
* ---------------------------------------------------------------------------
ac lin 1 500k 500k
.include point_check.inc
let gain_500k = db(v(out)/v(in))
ac lin 1 25k 25k
.include point_check.inc
let gain_25k  = db(v(out)/v(in))
setplot const
let gain_500k_db = ac1.gain_500k
let atten_25k_db = ac1.gain_500k - ac2.gain_25k
let fc_khz       = fc_run / 1e3
destroy all

print shape_db fc_khz
print gain_500k_db atten_25k_db
.endc
