* Jorpass transconductance times reference resistance over temperature
* =============================================================================
* gm_tracking.sp : gm of a 7-unit cell times R of the reference resistor
* =============================================================================
* The bias feeds one cdta as cell 1 is fed, at the mid-scale code. z is held
* at vcm with a small AC drive and xa is read into a source at vcm. R is a
* copy of the reference resistor (res_high_po, W 2 um, L 670.4 um) read with
* 1.03 uA, the current it carries in the bias. gm R must not move with
* temperature or corner, since the trim is set once at 27 C.

.include supplies.inc
vvss    vss   0    0
xbias   vdd vss en trim0 trim1 trim2 trim3 iota1 iota2 iota3 iota4
+       icdn1 icdp2 icdp3 icdp4 ibuf bias
xcell   vdd vss vcm iota1 vss vss p_nc n_nc z xa xb cdta
vz      z     0    dc {vdd/2} ac 1
vxa     xa    vcm  0
vxb     xb    vcm  0
vout    out   0    0

* Loads of the unused bias outputs
xload2  vdd vss vcm iota2 vss vss p2_nc n2_nc z2 x2a x2b cdta
vz2     z2    vcm  0
vx2a    x2a   vcm  0
vx2b    x2b   vcm  0

xrcopy  rtop  0    vss sky130_fd_pr__res_high_po W=2 L=670.4
iread   0     rtop 1.03u

.control
let temps  = vector(3)
let temps[0] = 0
let temps[1] = 27
let temps[2] = 85
let gm_r   = vector(3)
let step   = 0
while step lt 3
  let t_now = temps[step]
  option temp=$&t_now
  op
  let r_now  = v(rtop) / 1.03e-6
  ac lin 1 1k 1k
  let gm_now = abs(i(vxa))
  setplot const
  let gm_r[step] = ac1.gm_now * op1.r_now
  destroy all
  let step = step + 1
end
let gm_r_0   = gm_r[0]
let gm_r_27  = gm_r[1]
let gm_r_85  = gm_r[2]
let spread_pct = 100 * (vecmax(gm_r) / vecmin(gm_r) - 1)
print gm_r_0 gm_r_27 gm_r_85
print spread_pct
.endc
