* =============================================================================
* trim_search.inc : trim code pick at 27 C, then the run temperature
* =============================================================================
* Successive approximation on fc aimed at 101 kHz, with a final nearest-code
* step. Leaves the circuit at the picked code and at the run's temperature,
* with pick, fc_pick_27 and run_temp in const.

.control
if $?dut = 0
  set dut = "xdut."
end

* Run temperature
* run_temp is preset below absolute zero, because a failed op leaves the let
* below without a value and the search would then run at 27 C unnoticed.
setplot const
let run_temp = -1e9
op
setplot const
let run_temp = op1.v(tmon)
destroy all
if run_temp lt -273.15
  echo "trim search failed: the op gave no run temperature at node tmon"
  quit 1
end

let meas_temp = 27

let fc_mode     = 1
let trial_count = 6
let target      = 101e3
let pick        = 0
let fc_code     = vector(16) * 0 - 1
let job_codes   = vector(16)
let bit_size    = vector(4)
let bit_size[0] = 8
let bit_size[1] = 4
let bit_size[2] = 2
let bit_size[3] = 1
.endc

.include fc_engine.inc

.control
if pick lt 15
  if abs(ln(fc_code[pick + 1]/target)) lt abs(ln(fc_code[pick]/target))
    let pick = pick + 1
  end
end
let fc_pick_27 = fc_code[pick]
let meas_temp = run_temp
let code_set  = pick
.include set_code.inc
print pick fc_pick_27
.endc
