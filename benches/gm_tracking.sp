* Jorpass transconductance times reference resistance over temperature
* =============================================================================
* gm_tracking.sp : gm R over 0 to 85 C at 1, 5, 7 slices and three codes
* =============================================================================
* The bias feeds one cdta as cell 1 is fed. z is held at vcm with a small AC
* drive and xa is read into a source at vcm. R is a copy of the reference
* resistor (res_high_po, W 2 um, L 670.4 um) read with 1.03 uA, the current
* it carries in the bias. gm R must not move with temperature, since the trim
* is set once at 27 C. The spread is taken at every slice count and trim code
* and the worst is printed. One AC analysis gives both: the kit's resistor
* has no voltage coefficient, so its AC drive reads the same R as its DC
* voltage, and an op of its own would double the operating points.
* Each point starts from its own solution (spice/gm_tracking_nodesets.inc,
* make bench-nodesets), picked by the parameters slices, code and point_temp.
* They are set by alterparam and reset before each analysis, and the slice
* pins are altered after the reset, which reads the netlist again; code sets
* the trim pins through supplies.inc. With write_points = 1 (make
* bench-nodesets) each point writes its operating point to
* op_SLICES_CODE_TEMP.raw in the run folder, from which the start values are
* written; the 27 files take about 14 MB a corner, so other runs write none.

.include supplies.inc
.param slices       = 7
.param point_temp   = 27
.param write_points = 0
.csparam write_points = {write_points}
.include ../spice/gm_tracking_nodesets.inc
vvss    vss   0    0
xbias   vdd vss en trim0 trim1 trim2 trim3 iota1 iota2 iota3 iota4
+       icdn1 icdp2 icdp3 icdp4 ibuf settle bias
vs1     s1    0    {vdd}
vs2     s2    0    {vdd}
vs4     s4    0    {vdd}
xcell   vdd vss vcm settle iota1 s1 s2 s4 vss vss p_nc n_nc z xa xb cdta
vz      z     0    dc {vdd/2} ac 1
vxa     xa    vcm  0
vxb     xb    vcm  0
vout    out   0    0

* Loads of the unused bias outputs
xload2  vdd vss vcm settle iota2 vdd vdd vdd vss vss p2_nc n2_nc z2 x2a x2b cdta
xload3  vdd vss vcm settle iota3 vdd vss vdd vss vss p3_nc n3_nc z3 x3a x3b cdta
xload4  vdd vss vcm settle iota4 vdd vss vss vss vss p4_nc n4_nc z4 x4a x4b cdta
vz2     z2    vcm  0
vz3     z3    vcm  0
vz4     z4    vcm  0
vx2a    x2a   vcm  0
vx2b    x2b   vcm  0
vx3a    x3a   vcm  0
vx3b    x3b   vcm  0
vx4a    x4a   vcm  0
vx4b    x4b   vcm  0

xrcopy  rtop  0    vss sky130_fd_pr__res_high_po W=2 L=670.4
iread   0     rtop dc 1.03u ac 1

.control
* Slice pins as vdd multiples, for 7, 5 and 1 slices, and the trim codes
let s1_of   = vector(3)
let s2_of   = vector(3)
let s4_of   = vector(3)
let count   = vector(3)
let s1_of[0] = 1
let s2_of[0] = 1
let s4_of[0] = 1
let count[0] = 7
let s1_of[1] = 1
let s2_of[1] = 0
let s4_of[1] = 1
let count[1] = 5
let s1_of[2] = 1
let s2_of[2] = 0
let s4_of[2] = 0
let count[2] = 1
let codes    = vector(3)
let codes[0] = 0
let codes[1] = 8
let codes[2] = 15
let temps    = vector(3)
let temps[0] = 0
let temps[1] = 27
let temps[2] = 85

let supply    = @vdd[dc]
let gm_values = vector(27)
let r_values  = vector(27)
let gm_nom    = vector(9)
let case      = 0
let slice     = 0
set filetype = ascii
while slice lt 3
  let count_now = count[slice]
  let code_index = 0
  while code_index lt 3
    let code_now = codes[code_index]
    let step = 0
    while step lt 3
      let t_now = temps[step]
      alterparam slices = $&count_now
      alterparam code = $&code_now
      alterparam point_temp = $&t_now
      reset
      alter @vs1[dc] = s1_of[slice] * supply
      alter @vs2[dc] = s2_of[slice] * supply
      alter @vs4[dc] = s4_of[slice] * supply
      option keepopinfo
      option temp=$&t_now
      ac lin 1 1k 1k
      let gm_now = abs(i(vxa))
      let r_now  = real(v(rtop))
      if write_points = 1
        setplot op1
        write op_{$&count_now}_{$&code_now}_{$&t_now}.raw
      end
      setplot const
      let entry = 3 * case + step
      let gm_values[entry] = ac1.gm_now
      let r_values[entry]  = ac1.r_now
      if step = 1
        let gm_nom[case] = ac1.gm_now / count[slice]
      end
      destroy all
      let step = step + 1
    end
    let case = case + 1
    let code_index = code_index + 1
  end
  let slice = slice + 1
end
let temps_per_case = 3
.endc
.include spread.inc
.control
* Cases in the order 7, 5, 1 slices, each at codes 0, 8, 15
let spread_7 = vecmax(spreads[0,2])
let spread_5 = vecmax(spreads[3,5])
let spread_1 = vecmax(spreads[6,8])
let gm_slice_code8_us = 1e6 * gm_nom[1]
print spread_7 spread_5 spread_1
print gm_slice_code8_us
print spread_pct
.endc
