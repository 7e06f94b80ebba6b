* =============================================================================
* fc_engine.inc : -3 dB corner of the filter at a list of trim codes
* =============================================================================
* Needs in const: fc_mode (1 search, 0 list), job_codes, trial_count, fc_code
* (cache at this temperature, -1 where unknown), target, bit_size, pick and
* meas_temp.
* Search mode tries pick plus each bit in turn, then pick and pick + 1.
* Each fc is the -3 dB point against the gain at 1 MHz, interpolated in log
* frequency on a sweep of 1000 points a decade (0.23% apart). The gain is
* smooth there, so the interpolation errs by far less than 0.01%. A bisection
* would need an AC analysis, and so an operating point, for every step, and
* the operating point of the whole filter does not always converge. Plots are
* destroyed after each analysis, so the one in use is always ac1.

.control
let trial = 0
while trial lt trial_count

  * ---------------------------------------------------------------------------
  * Code to try
  * ---------------------------------------------------------------------------
  if fc_mode = 1
    if trial lt 4
      let code_try = pick + bit_size[trial]
    else
      let code_try = pick + trial - 4
    end
  else
    let code_try = job_codes[trial]
  end
  if code_try gt 15
    let code_try = 15
  end

  * ---------------------------------------------------------------------------
  * Crossing on a dense sweep
  * ---------------------------------------------------------------------------
  if fc_code[code_try] lt 0
    let code_set = code_try
.include set_code.inc
    ac dec 1000 50k 1meg
    let gain   = db(v(out)/v(in))
    let points = length(gain)
    let g_thr  = gain[points - 1] - 3.0103
    let k      = 0
    while k lt points - 1 and gain[k] lt g_thr
      let k = k + 1
    end
    let ok_bracket = k gt 0 and gain[k] ge g_thr
    if ok_bracket
      let share = (g_thr - gain[k - 1]) / (gain[k] - gain[k - 1])
      let f_cross = real(frequency[k - 1]) * (real(frequency[k]) / real(frequency[k - 1])) ^ share
    else
      let f_cross = 0
    end
    setplot const
    if ac1.ok_bracket
      let fc_code[code_try] = ac1.f_cross
      destroy all
    else
      echo "fc search: no -3 dB point between 50 kHz and 1 MHz at code $&code_try"
      quit 1
    end
  end

  * ---------------------------------------------------------------------------
  * Successive approximation keeps a bit that leaves fc at or below target
  * ---------------------------------------------------------------------------
  if fc_mode = 1 and trial lt 4
    if fc_code[code_try] le target
      let pick = code_try
    end
  end
  let trial = trial + 1
end
.endc
