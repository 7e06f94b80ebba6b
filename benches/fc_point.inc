* =============================================================================
* fc_point.inc : -3 dB corner of the filter at trim code code_try
* =============================================================================
* Commands for inside a control block, with fc_code (the cache at this
* temperature, -1 where unknown), meas_temp and step_count in const. The fc
* is the -3 dB point against the gain at 1 MHz, on a sweep of 100 points a
* decade (2.3% apart): the root of the parabola in log frequency through the
* two points that bracket it and the next one. On a fourth-order Butterworth
* high-pass that errs by at most 1.1e-6 of fc at 100 points a decade, where a
* straight line errs by 2.7e-4 (and by 2.7e-6 at the 1000 points a decade
* this bench once swept, at ten times the AC points). The plot is destroyed
* afterwards, so the one in use is always ac1.

if fc_code[code_try] lt 0
  let code_set   = code_try
  let step_count = step_count + 1
.include set_code.inc

  * Crossing on a sweep of 100 points a decade
  ac dec 100 50k 1meg
.include point_check.inc
  let gain   = db(v(out)/v(in))
  let points = length(gain)
  let g_thr  = gain[points - 1] - 3.0103
  let k      = 0
  while k lt points - 1 and gain[k] lt g_thr
    let k = k + 1
  end
  let ok_bracket = k gt 0 and gain[k] ge g_thr
  let f_cross = 0
  if ok_bracket
    * Straight line between the bracketing points, in log frequency
    let share  = (g_thr - gain[k - 1]) / (gain[k] - gain[k - 1])
    let x_low  = ln(real(frequency[k - 1]))
    let x_high = ln(real(frequency[k]))
    let x_root = x_low + share * (x_high - x_low)
    * Parabola through the bracket and the next point (the one below where
    * the bracket ends the sweep), in Newton form; three Newton steps from
    * the straight line's root. A root outside the bracket keeps the line.
    let i0 = k - 1
    if i0 + 2 gt points - 1
      let i0 = points - 3
    end
    let x0 = ln(real(frequency[i0]))
    let x1 = ln(real(frequency[i0 + 1]))
    let x2 = ln(real(frequency[i0 + 2]))
    let y0 = gain[i0] - g_thr
    let y1 = gain[i0 + 1] - g_thr
    let y2 = gain[i0 + 2] - g_thr
    let d1 = (y1 - y0) / (x1 - x0)
    let d2 = ((y2 - y1) / (x2 - x1) - d1) / (x2 - x0)
    let x_try = x_root
    let newton = 0
    while newton lt 3
      let p_try = y0 + d1 * (x_try - x0) + d2 * (x_try - x0) * (x_try - x1)
      let x_try = x_try - p_try / (d1 + d2 * (2 * x_try - x0 - x1))
      let newton = newton + 1
    end
    if x_try ge x_low and x_try le x_high
      let x_root = x_try
    end
    let f_cross = exp(x_root)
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
