* Jorpass z noise current of one loaded cell
* =============================================================================
* cell_noise.sp : z noise current of one loaded cell, in pA/rtHz
* =============================================================================
* The cell is wired as cell 1 of the filter: its n conveyor biased, xb fed
* back into n, z on 16.6 pF, xa into the biased p input of a second cell. The
* noise voltage at z is divided by the z transimpedance, taken from an AC
* test current, so the figure is the current entering z from the n conveyor
* and the xb output. The operating point starts from spice/
* cell_noise_nodesets.inc (make bench-nodesets), and the first one is written
* to operating_point.raw in the run folder, from which those start values are
* written. keepopinfo renumbers the noise plots, so the spectrum is read from
* the current plot.

.include supplies.inc
.include ../spice/cell_noise_nodesets.inc
vvss    vss   0    0
vout    out   0    0
xbias   vdd vss en trim0 trim1 trim2 trim3 iota1 iota2 iota3 iota4
+       icdn1 icdp2 icdp3 icdp4 ibuf settle bias
xcell   vdd vss vcm settle iota1 vdd vdd vdd vss icdn1 p_nc xb z xa xb cdta
xc0     z     vss  sky130_fd_pr__cap_mim_m3_1 W=91.06 L=91.06
xnext   vdd vss vcm settle iota2 vdd vdd vdd icdp2 vss xa n2_nc z2 x2a x2b cdta
xc2     z2    vss  sky130_fd_pr__cap_mim_m3_1 W=128.95 L=128.95
xrz2    z2    vcm  vss sky130_fd_pr__res_high_po W=2 L=200
vx2a    x2a   vcm  0
vx2b    x2b   vcm  0
itest   0     z    dc 0 ac 0
vquiet  quiet 0    dc 0 ac 1
rquiet  quiet 0    1k
xbload  vdd vss ibuf vcm b_out buffer
cbload  b_out 0    1p
rbload  b_out 0    100k

.control
let freqs = vector(2)
let freqs[0] = 100e3
let freqs[1] = 1e6
let z_pa  = vector(2)
let step  = 0
option keepopinfo
set filetype = ascii
while step lt 2
  let f_now = freqs[step]
  alter @itest[acmag] = 1
  ac lin 1 $&f_now $&f_now
  let z_ohm = abs(v(z))
  if step = 0
    setplot op1
    write operating_point.raw
  end
  alter @itest[acmag] = 0
  noise v(z) vquiet lin 1 $&f_now $&f_now
  let vn = onoise_spectrum
  set noise_plot = $curplot
  setplot const
  let z_pa[step] = 1e12 * {$noise_plot}.vn / ac1.z_ohm
  destroy all
  let step = step + 1
end
let z_100k_pa = z_pa[0]
let z_1meg_pa = z_pa[1]
print z_100k_pa z_1meg_pa
.endc
