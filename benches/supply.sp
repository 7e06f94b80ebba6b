* Jorpass supply current, enabled and idle
* =============================================================================
* supply.sp : supply current by block, enabled and idle, from a transient
* =============================================================================
* The filter's blocks are placed at this deck's top level, so the current
* into each block's vdd pin can be probed. k_max is the largest common scale
* of every capacitor and cell current that keeps the total within 450 uA.

.include supplies.inc
.include ../spice/jorpass_core.spice
.include ../spice/jorpass_nodesets.inc

vvss    vss  0    0
vsource src  0    dc {vdd/2} ac 1
rsource src  in   1k
.probe i(xbias,1) i(x1,1) i(x2,1) i(x3,1) i(x4,1) i(xbuffer,1)

.control
set dut = ""
.endc
.include trim_search.inc

.control
tran 50n 20u 0 50n
.include point_check.inc
meas tran idd_avg    avg i(vdd)          from=10u to=20u
meas tran bias_avg   avg i(xbias:vdd)    from=10u to=20u
meas tran cell1_avg  avg i(x1:vdd)       from=10u to=20u
meas tran cell2_avg  avg i(x2:vdd)       from=10u to=20u
meas tran cell3_avg  avg i(x3:vdd)       from=10u to=20u
meas tran cell4_avg  avg i(x4:vdd)       from=10u to=20u
meas tran buffer_avg avg i(xbuffer:vdd)  from=10u to=20u
let idd_ua    = -1e6 * idd_avg
let bias_ua   = 1e6 * bias_avg
let cells_ua  = 1e6 * (cell1_avg + cell2_avg + cell3_avg + cell4_avg)
let buffer_ua = 1e6 * buffer_avg
let k_max     = (450 - bias_ua - buffer_ua) / cells_ua
print idd_ua bias_ua cells_ua buffer_ua k_max
.endc
