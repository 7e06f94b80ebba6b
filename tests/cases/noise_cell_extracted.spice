* The cells of a noise run, the cdta as Magic extracts it
* cdta
.subckt cdta vdd vss vcm settle iota s1 s2 s4 icdp icdn p n z xa xb
X0 kb vss vss sky130_fd_pr__res_high_po_0p35 l=319.98999
X1 kb vcn xb vss sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.5
X2 xa vcn ka vss sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.5
X3 ka vss vss sky130_fd_pr__res_high_po_0p35 l=319.98999
X4 vss vss vss sky130_fd_pr__res_high_po_0p35 l=29.35
X5 kn vcm z vss sky130_fd_pr__nfet_01v8_lvt ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=1
X6 fm ng vss vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=20
X7 iota iota vdd vdd sky130_fd_pr__pfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1
+ l=8
C0 kb vss 0.5f
.ends
* bias
.subckt bias vdd vss en
XMBN a en vss vss sky130_fd_pr__nfet_01v8 L=1 W=1
.ends
