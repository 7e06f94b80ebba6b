* =============================================================================
* trim_search.inc : trim code pick at 27 C, then the run temperature
* =============================================================================
* The code whose fc at 27 C is nearest 101 kHz in log frequency, the same
* pick as a successive approximation with a final nearest-code step on a
* rising fc. Leaves the circuit at the picked code and at the run's
* temperature, with pick, fc_pick_27 and run_temp in const.

.control
if $?dut = 0
  set dut = "xdut."
end

* ---------------------------------------------------------------------------
* Run temperature
* ---------------------------------------------------------------------------
* ngspice holds the deck's .temp in the variable temp. It is read before the
* search moves the analysis temperature to 27 C.
if $?temp = 0
  echo "trim search failed: the deck sets no run temperature"
  quit 1
end
setplot const
let run_temp   = $temp
let meas_temp  = 27

let target     = 101e3
let step_limit = 5
let step_count = 0
let fc_code    = vector(16) * 0 - 1
let law        = (45 + vector(16)) / (60 - vector(16))

* ---------------------------------------------------------------------------
* Mid-scale code
* ---------------------------------------------------------------------------
let code_try = 8
.include fc_point.inc

* ---------------------------------------------------------------------------
* Code predicted by the trim law
* ---------------------------------------------------------------------------
let law_miss = abs(ln(fc_code[8] * law / law[8] / target))
let code_try = 0
let index    = 1
while index lt 16
  if law_miss[index] lt law_miss[code_try]
    let code_try = index
  end
  let index = index + 1
end

* ---------------------------------------------------------------------------
* Codes measured toward the aim until two neighbours bracket it
* ---------------------------------------------------------------------------
* low is the highest code at or below the aim, whose neighbour above lies
* above it; -1 where code 0 lies above the aim and 15 where code 15 lies at
* or below it, so the search takes the end code, as a successive
* approximation would.
let low     = -2
let settled = 0
while settled = 0
  if fc_code[code_try] lt 0
    if step_count ge step_limit
      echo "trim search failed: the aim is not bracketed after $&step_count codes"
      quit 1
    end
.include fc_point.inc
  end

  if fc_code[code_try] le target
    if code_try ge 15
      let low = 15
      let settled = 1
    else
      if fc_code[code_try + 1] gt target
        let low = code_try
        let settled = 1
      else
        let code_try = code_try + 1
      end
    end
  else
    if code_try le 0
      let low = -1
      let settled = 1
    else
      if fc_code[code_try - 1] ge 0 and fc_code[code_try - 1] le target
        let low = code_try - 1
        let settled = 1
      else
        let code_try = code_try - 1
      end
    end
  end
end

* ---------------------------------------------------------------------------
* Nearer of the two in log frequency
* ---------------------------------------------------------------------------
if low lt 0
  let pick = 0
  echo "trim search: code 0 lies above the aim"
else
  let pick = low
  if low ge 15
    echo "trim search: code 15 lies at or below the aim"
  else
    if abs(ln(fc_code[low + 1] / target)) lt abs(ln(fc_code[low] / target))
      let pick = low + 1
    end
  end
end
let fc_pick_27  = fc_code[pick]
let meas_temp   = run_temp
let code_set    = pick
.include set_code.inc
echo "trim search: $&step_count codes measured"
print pick fc_pick_27
.endc
