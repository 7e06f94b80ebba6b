* Jorpass -3 dB corner at all 16 trim codes, 27 C
* =============================================================================
* trim.sp : trim law, all 16 codes at 27 C
* =============================================================================

.include filter.inc
vsource src 0 dc {vdd/2} ac 1

.control
set dut = "xdut."
.endc

* The filter at the run's own temperature first: a dead or railed filter
* prints nothing, and the run is seen to start at its corner's temperature.
* A run at 27 C (tt and its mismatch samples) has its first check at code 0
* below, at the same temperature, so it takes no separate operating point.
.control
if $temp ne 27
  op
.include point_check.inc
  destroy all
end
.endc

* ---------------------------------------------------------------------------
* All codes at 27 C
* ---------------------------------------------------------------------------
.control
setplot const
let meas_temp   = 27
let trial_count = 16
let fc_code     = vector(16) * 0 - 1
let job_codes   = vector(16)
.endc

.include fc_engine.inc

.control
let step_pct       = 100 * (fc_code[1,15] / fc_code[0,14] - 1)
let step_max_pct   = vecmax(step_pct)
let step_min_pct   = vecmin(step_pct)
let fc_lowest_khz  = vecmin(fc_code) / 1e3
let fc_highest_khz = vecmax(fc_code) / 1e3
let fc_code_khz    = fc_code / 1e3
print fc_code_khz
print step_max_pct step_min_pct fc_lowest_khz fc_highest_khz
.endc
