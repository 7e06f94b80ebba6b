* =============================================================================
* fc_point.inc : -3 dB corner of the filter at trim code code_try
* =============================================================================
* Commands for inside a control block, with fc_code (the cache at this
* temperature, -1 where unknown), meas_temp and step_count in const. The fc
* is the -3 dB point against the gain at 1 MHz, interpolated in log frequency
* on a sweep of 1000 points a decade (0.23% apart). The gain is smooth there,
* so the interpolation errs by far less than 0.01%. The plot is destroyed
* afterwards, so the one in use is always ac1.

if fc_code[code_try] lt 0
  let code_set   = code_try
  let step_count = step_count + 1
.include set_code.inc

  * Crossing on a dense sweep
  ac dec 1000 50k 1meg
.include point_check.inc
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
