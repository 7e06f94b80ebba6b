* Spread measurement on known gm and R values
* =============================================================================
* spread_known.sp : known gm R spreads for spread.inc
* =============================================================================
* Three cases at three temperatures. gm R runs 1.0, 1.05, 1.1 in the first
* case (10 %), 1.0, 1.01, 1.02 in the second (2 %) and 0.3, 0.303, 0.3 in the
* last (1 %). R moves in the first two cases, so it must be multiplied in.

* ngspice -b exits with 1 when no analysis is run, so a dummy op is run
vdummy dummy 0 1
rdummy dummy 0 1k

.control
set num_threads=1
op
compose gm_values values 20e-6 20e-6   22e-6  10e-6 10e-6  10e-6  30e-6 30.3e-6 30e-6
compose r_values  values 50e3  52.5e3  50e3   100e3 101e3  102e3  10e3  10e3    10e3
let temps_per_case = 3
.endc
.include ../../benches/spread.inc
.control
let spread_first = spreads[0]
let spread_mid   = spreads[1]
let spread_last  = spreads[2]
print spread_first spread_mid spread_last
print spread_pct
.endc
.end
