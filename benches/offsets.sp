* Jorpass z node and output offsets, mid-scale code
* =============================================================================
* offsets.sp : z1 to z4 and out minus vcm at the operating point
* =============================================================================
* Run with many mismatch samples at tt. Unlike the other decks it prints the
* offsets even when they are large, because their spread is the figure. It
* also writes the operating point to operating_point.raw in its run folder,
* from which benches/nodesets.py writes the start values of make nodesets
* (design notes 7.25).

.include filter.inc
vsource src 0 dc {vdd/2}

.control
op
set filetype = ascii
write operating_point.raw
let iref_ua = 1e6 * abs(@m.xdut.xbias.xmref.msky130_fd_pr__pfet_01v8[id])
if iref_ua gt 0.5 * 1.03
  let dz1_mv  = 1000 * (v(xdut.z1) - v(vcm))
  let dz2_mv  = 1000 * (v(xdut.z2) - v(vcm))
  let dz3_mv  = 1000 * (v(xdut.z3) - v(vcm))
  let dz4_mv  = 1000 * (v(xdut.z4) - v(vcm))
  let dout_mv = 1000 * (v(out) - v(vcm))
  print iref_ua dz1_mv dz2_mv dz3_mv dz4_mv dout_mv
else
  echo "offsets: reference current below half its typical value, no figure is printed"
end
.endc
.end
