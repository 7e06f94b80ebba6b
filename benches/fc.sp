* Jorpass -3 dB corner, trimmed and untrimmed
* =============================================================================
* fc.sp : -3 dB corner, trimmed at 27 C and measured at the run temperature
* =============================================================================

.include filter.inc
vsource src 0 dc {vdd/2} ac 1

.include trim_search.inc

* ---------------------------------------------------------------------------
* Picked code and mid-scale code at the run temperature
* ---------------------------------------------------------------------------
* At 27 C (the mismatch samples) the search has already measured both codes
* at the run temperature, so its cache stands and no code is run twice.
.control
setplot const
let trial_count = 2
if run_temp ne 27
  let fc_code   = vector(16) * 0 - 1
end
let job_codes   = vector(2)
let job_codes[0] = pick
let job_codes[1] = 8
.endc

.include fc_engine.inc

.control
let fc_khz              = fc_code[pick] / 1e3
let untrimmed_khz       = fc_code[8] / 1e3
let error_pct           = 100 * abs(fc_code[pick] / 100e3 - 1)
let untrimmed_error_pct = 100 * abs(fc_code[8] / 100e3 - 1)
let trim_code           = pick
print trim_code fc_khz error_pct untrimmed_khz untrimmed_error_pct
.endc
