* Jorpass supply current, enabled and idle
* =============================================================================
* supply.sp : supply current, enabled and idle, from a transient
* =============================================================================

.include filter.inc
vsource src 0 dc {vdd/2} ac 1

.include trim_search.inc
.include op_check.inc

.control
tran 50n 20u 0 50n
meas tran idd_avg avg i(vdd) from=10u to=20u
let idd_ua = -1e6 * idd_avg
print idd_ua
.endc
