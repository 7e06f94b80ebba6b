* =============================================================================
* jorpass_core.spice : cells, capacitors and wire loads of the filter
* =============================================================================
* Hand-written. Included inside .subckt jorpass, or at the top level of a
* testbench that probes the cell pins. Cell pins: vdd vss vcm settle iota s1 s2
* s4 icdp icdn p n z xa xb. A conveyor with its bias pin on vss is off, and its
* input is left open. A slice-group pin on vdd selects its slices (1, 2 or 4).

* ---------------------------------------------------------------------------
* Bias and trim
* ---------------------------------------------------------------------------
xbias vdd vss en trim0 trim1 trim2 trim3 iota1 iota2 iota3 iota4
+     icdn1 icdp2 icdp3 icdp4 ibuf settle bias

* ---------------------------------------------------------------------------
* CDTA cells
* ---------------------------------------------------------------------------
* Cells 1 to 4 run 7, 7, 5 and 2 slices. Cell 4 has twice the g4 of one
* slice beside twice the C4, which keeps the response and halves the z4
* offset that the DC loop sets across 2 g4 (design notes 7.14).
*     supplies vcm settle iota   s1  s2  s4  icdp   icdn   p      n      z   xa  xb
x1    vdd vss  vcm settle iota1  vdd vdd vdd vss    icdn1  p1_nc  n1     z1  p2  n1  cdta
x2    vdd vss  vcm settle iota2  vdd vdd vdd icdp2  vss    p2     n2_nc  z2  p3  n1  cdta
x3    vdd vss  vcm settle iota3  vdd vss vdd icdp3  vss    p3     n3_nc  z3  p4  n1  cdta
x4    vdd vss  vcm settle iota4  vss vdd vss icdp4  vss    p4     n4_nc  z4  n1  n1  cdta

* ---------------------------------------------------------------------------
* Output buffer
* ---------------------------------------------------------------------------
xbuffer vdd vss ibuf z1 out buffer

* ---------------------------------------------------------------------------
* Capacitors
* ---------------------------------------------------------------------------
* C = 2 fF/um2 (W + 0.15)(L + 0.15) at the nominal corner. C0 + Cp = 16.64
* pF, with Cp = 0.21 pF the fixed capacitance on z1 (cell 1 z pin 0.13
* between 100 and 300 kHz, buffer input 0.03, wiring 0.05). All four are
* 1.040 times the Butterworth values for 16 pF (C4 twice that, beside the
* 2-slice cell 4), which puts 100 kHz inside the trim range at ss_cold
* (highest code) and at ff_hot (lowest code) both on the schematic and on
* the extracted cell, whose corner reads about 1.5% lower (design notes 7.9
* and 7.11). Top plate first, so the bottom plates are on in and vss and
* never load z1.
xc0   z1  in   sky130_fd_pr__cap_mim_m3_1 W=90.50  L=90.50
xc2   z2  vss  sky130_fd_pr__cap_mim_m3_1 W=128.95 L=128.95
xc3   z3  vss  sky130_fd_pr__cap_mim_m3_1 W=142.37 L=142.37
xc4   z4  vss  sky130_fd_pr__cap_mim_m3_1 W=180.11 L=180.11

* ---------------------------------------------------------------------------
* z node hold
* ---------------------------------------------------------------------------
* While en is low, and while the bias's settle output is high, every z node
* is held at vcm. Without it the nodes drift while the filter is off, then
* slew back one after another through the x outputs for over 40 us after the
* next enable, disturbing the sink and tail lines through their mirror gates.
* Held through settle as well, the z nodes start from vcm once the bias lines
* are settled and filtered, and the restart rows read 6 mV and 0.03 dB at
* worst, where a hold on en alone left the 2-slice cell 4 ringing 0.18 dB
* off 20 us after an enable (design notes 7.15). A PMOS beside each NMOS (an
* n-well diode on each z node) stopped the operating point from converging
* at ff_hot. L 0.5 um keeps the off leakage well under the offset budget at
* ff_hot.
xhinvp  enb      en       vdd  vdd  sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1
+        ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xhinvn  enb      en       vss  vss  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1
+        ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* hold = enb or settle: hb = nor(enb, settle), hold = not(hb); minimum-size
* logic, as it only drives the four hold gates
xhnp1   hmid     enb      vdd  vdd  sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1
+        ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xhnp2   hb       settle   hmid vdd  sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1
+        ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xhnn1   hb       enb      vss  vss  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1
+        ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhnn2   hb       settle   vss  vss  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1
+        ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhip    hold     hb       vdd  vdd  sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1
+        ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xhin    hold     hb       vss  vss  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1
+        ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xh1     z1       hold     vcm  vss  sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1
+        ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xh2     z2       hold     vcm  vss  sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1
+        ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xh3     z3       hold     vcm  vss  sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1
+        ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xh4     z4       hold     vcm  vss  sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1
+        ad=0.1218 as=0.1218 pd=1.42 ps=1.42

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
