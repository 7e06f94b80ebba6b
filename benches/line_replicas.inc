* =============================================================================
* line_replicas.inc : top-level replicas of the cells' bias-line devices
* =============================================================================
* For benches that place the filter's blocks at their top level. The
* extracted cdta names its devices X0, X1 and so on, so the filtered lines
* are read through a replica of each line device: MR4 (tail line), MCS (sink
* line) and the active conveyor's MN6 or MP6. Each replica copies its
* device's gate voltage through a controlled source, which loads no node of
* the cell, and its drain voltage likewise where the drain is a labelled net
* (vcn for MR4, vcp for MCS); the conveyor sinks sit on vcm instead, as
* their drains are not labelled. The currents are read as i(vtail1) to
* i(vtail4), i(vsink1) to i(vsink4) and i(vconv1) to i(vconv4). A replica
* draws a mismatch of its own, so these benches run without samples.

* Device forms as in the cdta schematic: MR4 W 1 L 8 m 4, MCS W 1 L 20 m 3,
* MN6 and MP6 W 1.5 L 20 m 3.
.subckt line_pfet d g s b w=1 l=8 copies=4
xm  d g s b sky130_fd_pr__pfet_01v8 L={l} W={w} nf=1 ad={w*0.29} as={w*0.29}
+   pd={2*(w + 0.29)} ps={2*(w + 0.29)} nrd={0.29/w} nrs={0.29/w} sa=0 sb=0 sd=0
+   mult={copies} m={copies}
.ends
.subckt line_nfet d g s b w=1 l=20 copies=3
xm  d g s b sky130_fd_pr__nfet_01v8 L={l} W={w} nf=1 ad={w*0.29} as={w*0.29}
+   pd={2*(w + 0.29)} ps={2*(w + 0.29)} nrd={0.29/w} nrs={0.29/w} sa=0 sb=0 sd=0
+   mult={copies} m={copies}
.ends

*       copy    of
etg1    tg1  0  x1.tg   0  1
etg2    tg2  0  x2.tg   0  1
etg3    tg3  0  x3.tg   0  1
etg4    tg4  0  x4.tg   0  1
evcn1   vcn1 0  x1.vcn  0  1
evcn2   vcn2 0  x2.vcn  0  1
evcn3   vcn3 0  x3.vcn  0  1
evcn4   vcn4 0  x4.vcn  0  1
eng1    ng1  0  x1.ng   0  1
eng2    ng2  0  x2.ng   0  1
eng3    ng3  0  x3.ng   0  1
eng4    ng4  0  x4.ng   0  1
evcp1   vcp1 0  x1.vcp  0  1
evcp2   vcp2 0  x2.vcp  0  1
evcp3   vcp3 0  x3.vcp  0  1
evcp4   vcp4 0  x4.vcp  0  1
ecb1    cb1  0  x1.cbn  0  1
ecb2    cb2  0  x2.cbp  0  1
ecb3    cb3  0  x3.cbp  0  1
ecb4    cb4  0  x4.cbp  0  1

*       sense        supply
vtail1  vdd   st1    0
vtail2  vdd   st2    0
vtail3  vdd   st3    0
vtail4  vdd   st4    0
vsink1  ss1   vss    0
vsink2  ss2   vss    0
vsink3  ss3   vss    0
vsink4  ss4   vss    0
vconv1  sc1   vss    0
vconv2  sc2   vss    0
vconv3  sc3   vss    0
vconv4  sc4   vss    0

*       d     g    s    b
xtail1  vcn1  tg1  st1  vdd  line_pfet
xtail2  vcn2  tg2  st2  vdd  line_pfet
xtail3  vcn3  tg3  st3  vdd  line_pfet
xtail4  vcn4  tg4  st4  vdd  line_pfet
xsink1  vcp1  ng1  ss1  vss  line_nfet
xsink2  vcp2  ng2  ss2  vss  line_nfet
xsink3  vcp3  ng3  ss3  vss  line_nfet
xsink4  vcp4  ng4  ss4  vss  line_nfet
xconv1  vcm   cb1  sc1  vss  line_nfet w=1.5
xconv2  vcm   cb2  sc2  vss  line_nfet w=1.5
xconv3  vcm   cb3  sc3  vss  line_nfet w=1.5
xconv4  vcm   cb4  sc4  vss  line_nfet w=1.5
