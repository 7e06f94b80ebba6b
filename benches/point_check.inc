* =============================================================================
* point_check.inc : operating point check right after an analysis
* =============================================================================
* Commands for inside a control block, read straight after an op, ac, noise
* or settled tran, whose plot must still be the current one. A dead, railed,
* held or unsettled filter must print nothing, so the run stops here unless
* z1 to z4 and out lie within 60 mV of vcm, the reference current is above
* half its typical design value, and settle and hold are low. dut is the path
* to the filter's cells (xdut. or empty where they sit at the top level).
*
* Every value is read from device operating values, which an ac or noise
* analysis leaves at its own operating point, while its node vectors are
* small-signal. The hold devices xh1 to xh4 run from z1..z4 to vcm, xhin from
* hold to vss, xhnn2 has settle on its gate, and the buffer's pair sees z1 -
* out across its two gates. The models have rdsmod = 0, and the only series
* resistance is that of the pair's contacts (0.015 ohm), so each difference
* is the node voltages' to well under a microvolt.

* A failed analysis makes no plot, and the device values would then be those
* of an earlier point.
strcmp point_plot_const $curplot const
if $point_plot_const = 0
  echo "operating point check failed: the analysis made no plot"
  quit 1
end
set point_plot = $curplot

* Every value is preset to a failing one in const. A missing device leaves
* its let below without a value, and the name then falls through to const.
setplot const
let iref      = 0
let dz1_mv    = 1e9
let dz2_mv    = 1e9
let dz3_mv    = 1e9
let dz4_mv    = 1e9
let dout_mv   = 1e9
let worst_mv  = 1e9
let settle_mv = 1e9
let hold_mv   = 1e9
let low_mv    = 0
setplot $point_plot

* Operating values
let iref_typ  = 1.03e-6
let low_mv    = 100 * @vdd[dc]
let iref      = abs(@m.{$dut}xbias.xmref.msky130_fd_pr__pfet_01v8[id])
let dz1_mv    = 1000 * @m.{$dut}xh1.msky130_fd_pr__nfet_01v8[vds]
let dz2_mv    = 1000 * @m.{$dut}xh2.msky130_fd_pr__nfet_01v8[vds]
let dz3_mv    = 1000 * @m.{$dut}xh3.msky130_fd_pr__nfet_01v8[vds]
let dz4_mv    = 1000 * @m.{$dut}xh4.msky130_fd_pr__nfet_01v8[vds]
let pair_mv   = 1000 * (@m.{$dut}xbuffer.xm1.msky130_fd_pr__nfet_01v8_lvt[vgs] - @m.{$dut}xbuffer.xm2.msky130_fd_pr__nfet_01v8_lvt[vgs])
let dout_mv   = dz1_mv - pair_mv
let settle_mv = 1000 * @m.{$dut}xhnn2.msky130_fd_pr__nfet_01v8[vgs]
let hold_mv   = 1000 * @m.{$dut}xhin.msky130_fd_pr__nfet_01v8[vds]

* Worst offset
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
echo "operating point: z1 $&dz1_mv z2 $&dz2_mv z3 $&dz3_mv z4 $&dz4_mv out $&dout_mv mV, reference $&iref_ua uA, settle $&settle_mv hold $&hold_mv mV"

* Logic low is below a tenth of vdd. The passing case is the one tested, so
* a condition that cannot be evaluated stops the run as well.
if worst_mv le 60 and iref ge iref_typ / 2 and settle_mv lt low_mv and hold_mv lt low_mv
  let point_checks = 1
else
  echo "operating point check failed: no figure is printed"
  quit 1
end
