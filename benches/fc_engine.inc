* =============================================================================
* fc_engine.inc : -3 dB corner of the filter at a list of trim codes
* =============================================================================
* Needs in const: fc_mode (1 search, 0 list), job_codes, trial_count, fc_code
* (cache at this temperature, -1 where unknown), target, bit_size, pick and
* meas_temp. reset brings back the deck's .temp, so meas_temp is set again
* after every reset.
* Search mode tries pick plus each bit in turn, then pick and pick + 1.
* Each fc is the -3 dB point against the gain at 1 MHz, bracketed on a sweep of
* 100 points a decade and bisected in log frequency to 0.005%. Plots are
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
  * Bracket on a sweep, then bisection
  * ---------------------------------------------------------------------------
  if fc_code[code_try] lt 0
    alterparam code = $&code_try
    reset
    option temp=$&meas_temp
    ac dec 100 10k 1meg
    let gain   = db(v(out)/v(in))
    let points = length(gain)
    let g_thr  = gain[points - 1] - 3.0103
    let k      = 0
    while k lt points - 1 and gain[k] lt g_thr
      let k = k + 1
    end
    let ok_bracket = k gt 0 and gain[k] ge g_thr
    let f_lo = real(frequency[k - ok_bracket])
    let f_hi = real(frequency[k])
    setplot const
    let f_lo       = ac1.f_lo
    let f_hi       = ac1.f_hi
    let g_thr      = ac1.g_thr
    let ok_bracket = ac1.ok_bracket
    destroy all

    if ok_bracket
      let step = 0
      while step lt 9
        let f_mid = sqrt(f_lo * f_hi)
        ac lin 1 $&f_mid $&f_mid
        let g_mid = db(v(out)/v(in))
        let f_run = real(frequency)
        setplot const
        if ac1.g_mid lt g_thr
          let f_lo = ac1.f_run
        else
          let f_hi = ac1.f_run
        end
        destroy all
        let step = step + 1
      end
      let fc_code[code_try] = sqrt(f_lo * f_hi)
    else
      echo "fc search: no -3 dB point between 10 kHz and 1 MHz at code $&code_try"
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
