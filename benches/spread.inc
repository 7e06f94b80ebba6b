* =============================================================================
* spread.inc : spread of gm R over temperature, worst case
* =============================================================================
* Needs temps_per_case (at least 2) and the vectors gm_values and r_values in
* the current plot, each holding the cases one after the other with
* temps_per_case entries each. Sets spreads (percent, 100 (max/min - 1) of
* gm R, one entry a case) and spread_pct, the largest. A gm or R not above
* zero, or vectors that do not hold a whole number of cases, end the run with
* quit 1, so no figure is printed.

.control
* Cleared first, so a missing input fails instead of keeping an old value
let per_case = 0
let per_case = temps_per_case
let gm_count = 0
let gm_count = length(gm_values)
let r_count  = -1
let r_count  = length(r_values)
let cases    = 0
if per_case ge 2
  let cases = floor(gm_count / per_case)
end
if cases lt 1 or r_count ne gm_count or cases * per_case ne gm_count
  echo "spread: gm_values and r_values do not hold whole cases"
  quit 1
end

let spreads    = vector(cases)
let case_index = 0
while case_index lt cases
  let gm_r       = vector(per_case)
  let temp_index = 0
  while temp_index lt per_case
    let entry = case_index * per_case + temp_index
    if gm_values[entry] gt 0 and r_values[entry] gt 0
      let gm_r[temp_index] = gm_values[entry] * r_values[entry]
    else
      echo "spread: gm or R not above zero in case $&case_index"
      quit 1
    end
    let temp_index = temp_index + 1
  end
  let spreads[case_index] = 100 * (vecmax(gm_r) / vecmin(gm_r) - 1)
  let case_index = case_index + 1
end
let spread_pct = vecmax(spreads)
.endc
