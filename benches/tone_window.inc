* =============================================================================
* tone_window.inc : tone gain and mean offsets over one time window
* =============================================================================
* Needs win_from, win_to and tone in the current transient plot, a whole
* number of tone periods long. Sets win_gain_db (out over in at the tone) and
* win_offset_mv (the largest mean of z1 to z4 and out from vcm). dut is the
* path to the filter's cells. A measure that fails leaves both at -1e9.

.control
let win_gain_db   = -1e9
let win_offset_mv = -1e9
let in_sin  = v(in)  * sin(2 * pi * tone * time)
let in_cos  = v(in)  * cos(2 * pi * tone * time)
let out_sin = v(out) * sin(2 * pi * tone * time)
let out_cos = v(out) * cos(2 * pi * tone * time)
let from_s = win_from
let to_s   = win_to
let win_ok = 1
let run_end = time[length(time) - 1]
if to_s gt run_end or from_s ge to_s or from_s lt 0
  let win_ok = 0
end
if win_ok eq 1
  foreach part in_sin in_cos out_sin out_cos
    let w_$part = -1e9
    meas tran w_$part integ $part from=$&from_s to=$&to_s > /dev/null
    if w_$part eq -1e9
      let win_ok = 0
    end
  end
  foreach node z1 z2 z3 z4
    let m_$node = -1e9
    meas tran m_$node avg v({$dut}$node) from=$&from_s to=$&to_s > /dev/null
    if m_$node eq -1e9
      let win_ok = 0
    end
  end
  foreach node out vcm
    let m_$node = -1e9
    meas tran m_$node avg v($node) from=$&from_s to=$&to_s > /dev/null
    if m_$node eq -1e9
      let win_ok = 0
    end
  end
end
if win_ok eq 1
  let win_gain_db = 10 * log10((w_out_sin^2 + w_out_cos^2) / (w_in_sin^2 + w_in_cos^2))
  let win_offset_mv = 0
  foreach node z1 z2 z3 z4 out
    let offset_now = 1000 * abs(m_$node - m_vcm)
    if offset_now gt win_offset_mv
      let win_offset_mv = offset_now
    end
  end
end
.endc
