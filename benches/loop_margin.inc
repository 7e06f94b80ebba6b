* =============================================================================
* loop_margin.inc : phase margin of loops from their return ratios
* =============================================================================
* Needs loop_count and the return ratios follow_0 to follow_<loop_count - 1>
* (G = T/(1 + T), complex, on one rising sweep) in the current plot. Sets
* margin (degrees, one entry a loop) and phase_margin_deg, the smallest. A
* loop with no unity-gain crossing in its sweep ends the run with quit 1, so
* no figure is printed.

.control
let loops = 0
let loops = loop_count
if loops lt 1
  echo "loop margin: no loops given"
  quit 1
end

let margin = vector(loops)
let index  = 0
while index lt loops
  * A missing return ratio must fail, and a failed let keeps the old value,
  * so follow is cleared first.
  let follow = 0
  let follow = follow_$&index
  let loop   = follow / (1 - follow)
  let mag    = abs(loop)
  let phase  = ph(loop) * 180 / pi
  let points = length(mag)

  * First point below unity gain
  let found = 0
  if points gt 1
    let k = 0
    while k lt points - 1 and mag[k] ge 1
      let k = k + 1
    end
    let found = k gt 0 and mag[k] lt 1
  end
  if found eq 0
    echo "loop margin: no unity-gain crossing in the sweep of loop $&index"
    quit 1
  end

  * Phase at the crossing, interpolated in ln|T| and wrapped
  let share       = ln(mag[k - 1]) / (ln(mag[k - 1]) - ln(mag[k]))
  let phase_cross = phase[k - 1] + share * (phase[k] - phase[k - 1])
  if phase_cross gt 0
    let phase_cross = phase_cross - 360
  end
  let margin[index] = 180 + phase_cross
  let index = index + 1
end
let phase_margin_deg = vecmin(margin)
.endc
