* =============================================================================
* jorpass_core.spice : cells, capacitors and wire loads of the filter
* =============================================================================
* Hand-written. Included inside .subckt jorpass, or at the top level of a
* testbench that probes the cell pins. Cell pins: vdd vss vcm iota icdp icdn p
* n z xa xb. A conveyor with its bias pin on vss is off, and its input is left
* open.

* ---------------------------------------------------------------------------
* Bias and trim
* ---------------------------------------------------------------------------
xbias vdd vss en trim0 trim1 trim2 trim3 iota1 iota2 iota3 iota4
+     icdn1 icdp2 icdp3 icdp4 ibuf bias

* ---------------------------------------------------------------------------
* CDTA cells
* ---------------------------------------------------------------------------
*         supplies    vcm  iota   icdp   icdn   p      n      z   xa  xb
x1    vdd vss     vcm  iota1  vss    icdn1  p1_nc  n1     z1  p2  n1  cdta
x2    vdd vss     vcm  iota2  icdp2  vss    p2     n2_nc  z2  p3  n1  cdta
x3    vdd vss     vcm  iota3  icdp3  vss    p3     n3_nc  z3  p4  n1  cdta
x4    vdd vss     vcm  iota4  icdp4  vss    p4     n4_nc  z4  n1  n1  cdta

* ---------------------------------------------------------------------------
* Output buffer
* ---------------------------------------------------------------------------
xbuffer vdd vss ibuf z1 out buffer

* ---------------------------------------------------------------------------
* Capacitors
* ---------------------------------------------------------------------------
* C = 2 fF/um2 (W + 0.15)(L + 0.15) at the nominal corner. C0 + Cp = 16 pF,
* with Cp = 0.26 pF the fixed capacitance on z1 (cell 1 z pin 0.18, buffer
* input 0.03, wiring 0.05). Top plate first, so the bottom plates are on in
* and vss and never load z1.
xc0   z1  in   sky130_fd_pr__cap_mim_m3_1 W=88.56  L=88.56 
xc2   z2  vss  sky130_fd_pr__cap_mim_m3_1 W=126.34 L=126.34
xc3   z3  vss  sky130_fd_pr__cap_mim_m3_1 W=139.49 L=139.49
xc4   z4  vss  sky130_fd_pr__cap_mim_m3_1 W=124.75 L=124.75

* ---------------------------------------------------------------------------
* Estimated wire loads
* ---------------------------------------------------------------------------
cw_z1  z1  vss 50f
cw_z2  z2  vss 30f
cw_z3  z3  vss 30f
cw_z4  z4  vss 30f
cw_n1  n1  vss 50f
cw_p2  p2  vss 30f
cw_p3  p3  vss 30f
cw_p4  p4  vss 30f
cw_out out vss 20f
