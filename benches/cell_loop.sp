* Jorpass conveyor loop gain of one cell, each input loaded as n1
* =============================================================================
* cell_loop.sp : phase margin of both conveyor loops of one cdta
* =============================================================================
* One cdta (xdut, seven slices) has both conveyors biased from the bias cell
* as in the filter, and its z held at vcm. Each conveyor input carries the
* load of the filter's n1: five cascoded x outputs and 50 fF of wiring. The
* first output is the cell's own (xb on n, as cell 1 has it in the filter,
* and xa on p), then those of cells with 7, 5, 2 and 2 slices on n and with
* 7, 5, 1 and 1 slices on p. Its z held at vcm, the cell's own outputs load
* the inputs and carry no signal. An AC test current i_t enters one input at
* a time. The z output copies the current of the follower's shunt device, so
* G = +-i_z/i_t = T/(1 + T) and the loop gain is T = G/(1 - G). For the p
* conveyor G also holds the pole of the inverting mirror, which makes the
* figure pessimistic there.
* The operating points start from spice/cell_loop_nodesets.inc (make
* bench-nodesets), where each took true gmin stepping before (design notes
* 7.28), and the first one is written to operating_point.raw in the run
* folder, from which those start values are written.

.include supplies.inc
.include ../spice/cell_loop_nodesets.inc
vvss    vss   0    0
vout    out   0    0
xbias   vdd vss en trim0 trim1 trim2 trim3 iota1 iota2 iota3 iota4
+       icdn1 icdp2 icdp3 icdp4 ibuf settle bias

* -----------------------------------------------------------------------------
* Cell under test
* -----------------------------------------------------------------------------
xdut    vdd vss vcm settle iota1 vdd vdd vdd icdp2 icdn1 p n z p  n  cdta
vz      z     vcm  0
cw_n    n     vss  50f
cw_p    p     vss  50f
itest_n 0     n    dc 0 ac 0
itest_p 0     p    dc 0 ac 0
.probe i(xdut,13)

* -----------------------------------------------------------------------------
* Loads: x outputs of cells with 7, 5, 2 and 1 slices, z held at vcm
* -----------------------------------------------------------------------------
* The 1-slice cell xl4 has no bias output left, so it takes one unit from an
* ideal sink; it only lends its outputs' capacitance and conductance.
*       supplies vcm settle iota   s1  s2  s4  icdp icdn p     n     z    xa  xb
xl1     vdd vss  vcm settle iota2  vdd vdd vdd vss  vss  l1_p  l1_n  vcm  p   n   cdta
xl2     vdd vss  vcm settle iota3  vdd vss vdd vss  vss  l2_p  l2_n  vcm  p   n   cdta
xl3     vdd vss  vcm settle iota4  vss vdd vss vss  vss  l3_p  l3_n  vcm  n   n   cdta
xl4     vdd vss  vcm settle iota_l vdd vss vss vss  vss  l4_p  l4_n  vcm  p   p   cdta
iiota_l iota_l 0   0.65u
vicdp3  icdp3 0    0
vicdp4  icdp4 0    0
vibuf   ibuf  0    0

.control
* Each sweep solves its own operating point; keepopinfo keeps the first one
* (op1), which is checked and written before any figure: the reference
* alive and both inputs near vcm
option keepopinfo
let side = 0
while side lt 2
  if side = 0
    alter @itest_n[acmag] = 1
    alter @itest_p[acmag] = 0
  else
    alter @itest_n[acmag] = 0
    alter @itest_p[acmag] = 1
  end
  ac dec 50 1meg 1g
  if const.side = 0
    setplot op1
    let iref_typ = 1.03e-6
    let iref     = abs(@m.xbias.xmref.msky130_fd_pr__pfet_01v8[id])
    let dn_mv    = 1000 * (v(n) - v(vcm))
    let dp_mv    = 1000 * (v(p) - v(vcm))
    let iref_ua  = 1e6 * iref
    echo "operating point: n $&dn_mv p $&dp_mv mV from vcm, reference $&iref_ua uA"
    if abs(dn_mv) gt 100 or abs(dp_mv) gt 100 or iref lt iref_typ / 2
      echo "operating point check failed: no figure is printed"
      quit 1
    end
    set filetype = ascii
    write operating_point.raw
    setplot ac1
  end

  * The n conveyor inverts, the p conveyor does not
  if const.side = 0
    let follow = i(xdut:z)
  else
    let follow = -i(xdut:z)
  end
  setplot const
  let follow_$&side = ac1.follow
  destroy all
  let side = side + 1
end
let loop_count = 2
.endc
.include loop_margin.inc
.control
let n_deg = margin[0]
let p_deg = margin[1]
print n_deg p_deg
print phase_margin_deg
.endc
