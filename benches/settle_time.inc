* =============================================================================
* settle_time.inc : longest settling time of transient probes
* =============================================================================
* Needs, in the transient plot: the probe list settle_probes, the vector
* settle_typical (one entry a probe) and settle_from (seconds). The window
* ends at the last point of the run. A probe with a typical value above 0 is
* a current, judged against 5% of its own last value; a last value below
* half the typical one charges the whole window, so a dead line fails. A
* probe with a typical value of 0 is a difference (a node against vcm)
* judged against 60 mV, and one that ends outside that band also charges the
* whole window. Sets settle_time, the longest time from settle_from until
* each probe is back in its band for good, or -1 when a probe can't be read,
* and echoes each probe's time. No meas is used, because signoff fails a run
* whose log holds a meas that found nothing.

.control
let settle_rel_band = 0.05
let settle_abs_band = 60m
let settle_last = length(time) - 1
let settle_step = vector(length(time))
let settle_to = time[settle_last]
let settle_time = 0
let settle_window = settle_to - settle_from
let index = 0
let count = length(settle_typical)

foreach probe $settle_probes
  if index ge count
    echo "settle time: more probes than typical values"
    let settle_time = -1
    break
  end
  let typical_value = settle_typical[index]

  * Deviation in units of its band
  let taken = -1
  let value_end = 0
  let dead = 0
  let signal = 0
  if typical_value gt 0
    let signal = abs($probe)
    let value_end = signal[settle_last]
    if value_end lt 0.5 * typical_value
      let dead = 1
    else
      let deviation = abs(signal / value_end - 1) / settle_rel_band
    end
  else
    let signal = $probe
    let value_end = signal[settle_last]
    let deviation = abs(signal) / settle_abs_band
  end
  if length(signal) ne length(time)
    echo "settle time: probe $&index ($probe) is not in the transient"
    let settle_time = -1
    break
  end

  * Last point outside the band in the window, -1 for none, and the time
  * where the probe comes back in, interpolated to its next point
  if dead
    let taken = settle_window
  else
    let outside = (deviation ge 1) * (time ge settle_from)
    let last_out = vecmax(outside * (settle_step + 1)) - 1
    if last_out lt 0
      let taken = 0
    end
    if last_out ge settle_last
      let taken = settle_window
    end
    if last_out ge 0 and last_out lt settle_last
      let dev_out = deviation[last_out]
      let dev_in = deviation[last_out + 1]
      let t_out = time[last_out]
      let t_in = time[last_out + 1]
      let taken = t_out + (t_in - t_out) * (dev_out - 1) / (dev_out - dev_in) - settle_from
    end
  end
  if taken lt 0
    echo "settle time: probe $&index can't be judged"
    let settle_time = -1
    break
  end

  let taken_us = taken * 1e6
  let end_value = value_end
  echo "probe $&index: $probe settles in $&taken_us us, ends at $&end_value"
  if taken gt settle_time
    let settle_time = taken
  end
  let index = index + 1
end

if settle_time ge 0 and index ne count
  echo "settle time: $&index probes against $&count typical values"
  let settle_time = -1
end
.endc
