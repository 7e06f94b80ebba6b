* =============================================================================
* op_check.inc : operating point check before any figure
* =============================================================================
* A dead, railed or unsettled filter must print nothing, so the run stops
* here unless z1 to z4 and out lie within 60 mV of vcm and the reference
* current is above half its typical design value. A failed op stops it too.
* dut is the path to the filter's cells (xdut. or empty where they sit at the
* top level).

.control

* Every figure is preset to a failing value in const before the op. A failed
* op, a missing node or a missing device leaves its let below without a value,
* and an if on an undefined vector counts as false and would let the run go on.
setplot const
let iref      = 0
let dz1_mv    = 1e9
let dz2_mv    = 1e9
let dz3_mv    = 1e9
let dz4_mv    = 1e9
let dout_mv   = 1e9
let worst_mv  = 1e9

op
let iref_typ  = 1.03e-6
let iref      = abs(@m.{$dut}xbias.xmref.msky130_fd_pr__pfet_01v8[id])
let dz1_mv    = 1000 * (v({$dut}z1) - v(vcm))
let dz2_mv    = 1000 * (v({$dut}z2) - v(vcm))
let dz3_mv    = 1000 * (v({$dut}z3) - v(vcm))
let dz4_mv    = 1000 * (v({$dut}z4) - v(vcm))
let dout_mv   = 1000 * (v(out) - v(vcm))
let worst_mv  = abs(dz1_mv)
if abs(dz2_mv) gt worst_mv
  let worst_mv = abs(dz2_mv)
end
if abs(dz3_mv) gt worst_mv
  let worst_mv = abs(dz3_mv)
end
if abs(dz4_mv) gt worst_mv
  let worst_mv = abs(dz4_mv)
end
if abs(dout_mv) gt worst_mv
  let worst_mv = abs(dout_mv)
end
let iref_ua   = 1e6 * iref
echo "operating point: z1 $&dz1_mv z2 $&dz2_mv z3 $&dz3_mv z4 $&dz4_mv out $&dout_mv mV, reference $&iref_ua uA"

* The passing case is the one tested, so a condition that cannot be
* evaluated stops the run as well.
if worst_mv le 60 and iref ge iref_typ / 2
  destroy all
else
  echo "operating point check failed: no figure is printed"
  quit 1
end
.endc
