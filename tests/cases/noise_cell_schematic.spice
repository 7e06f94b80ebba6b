* Seven devices of a cdta in the schematic's names, unlabelled nets as netN
.subckt cdta vdd vss vcm settle iota s1 s2 s4 icdp icdn p n z xa xb
XMN1 z vcm net1 vss sky130_fd_pr__nfet_01v8_lvt L=1 W=5 nf=1 m=1
XMAK1 xa vcn net2 vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=2 nf=1 m=1
XRAN1 vss net2 vss sky130_fd_pr__res_high_po W=0.35 L=320 mult=1 m=1
XMBK1 xb vcn net3 vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=2 nf=1 m=1
XRBN1 vss net3 vss sky130_fd_pr__res_high_po W=0.35 L=320 mult=1 m=1
XMGMS fm ng vss vss sky130_fd_pr__nfet_01v8 L=20 W=1 nf=1 m=1
XMR1 iota iota vdd vdd sky130_fd_pr__pfet_01v8 L=8 W=1 nf=1 m=1
.ends
