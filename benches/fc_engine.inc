* =============================================================================
* fc_engine.inc : -3 dB corner of the filter at a list of trim codes
* =============================================================================
* Needs in const: job_codes, trial_count, fc_code (cache at this temperature,
* -1 where unknown) and meas_temp. Each code's operating point is checked.

.control
setplot const
let step_count = 0
let trial      = 0
while trial lt trial_count
  let code_try = job_codes[trial]
.include fc_point.inc
  let trial = trial + 1
end
.endc
