v {xschem version=3.4.5 file_version=1.2
* ==============================================================================
* cdta.sch : CDTA cell, two conveyors and a gm stage
* ==============================================================================
}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 40 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 80 0 0 {name=p3 lab=vcm}
C {iopin.sym} -400 120 0 0 {name=p4 lab=iota}
C {iopin.sym} -400 160 0 0 {name=p5 lab=icdp}
C {iopin.sym} -400 200 0 0 {name=p6 lab=icdn}
C {ipin.sym} -400 240 0 0 {name=p7 lab=p}
C {ipin.sym} -400 280 0 0 {name=p8 lab=n}
C {opin.sym} -400 320 0 0 {name=p9 lab=z}
C {opin.sym} -400 360 0 0 {name=p10 lab=xa}
C {opin.sym} -400 400 0 0 {name=p11 lab=xb}
T {---- shared bias ----} -40 -160 0 0 0.5 0.5 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=MS1
L=4
W=2
nf=1
mult=5
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 20 30 2 0 {name=l1 sig_type=std_logic lab=iota}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=iota}
C {lab_pin.sym} 20 -30 2 0 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 0 2 0 {name=l4 sig_type=std_logic lab=vdd}
T {lvt diode keeps the iota pin 0.8 V below vdd} -80 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 420 0 0 0 {name=MS2
L=4
W=2
nf=1
mult=5
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 440 30 2 0 {name=l5 sig_type=std_logic lab=nb}
C {lab_pin.sym} 400 0 0 0 {name=l6 sig_type=std_logic lab=iota}
C {lab_pin.sym} 440 -30 2 0 {name=l7 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 440 0 2 0 {name=l8 sig_type=std_logic lab=vdd}
T {1:1 copy of iota into the NMOS reference} 340 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 260 0 0 {name=MS3
L=20
W=2
nf=1
mult=5
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 230 2 0 {name=l9 sig_type=std_logic lab=nb}
C {lab_pin.sym} -20 260 0 0 {name=l10 sig_type=std_logic lab=nb}
C {lab_pin.sym} 20 290 2 0 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 260 2 0 {name=l12 sig_type=std_logic lab=vss}
T {L 20u: flicker reaches x through the sinks} -80 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 420 260 0 0 {name=MS4
L=16
W=1
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 440 290 2 0 {name=l13 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 400 260 0 0 {name=l14 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 440 230 2 0 {name=l15 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 440 260 2 0 {name=l16 sig_type=std_logic lab=vdd}
T {weak diode, L 16u: output cascode gates at 0.6 V} 340 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 520 0 0 {name=MS5
L=20
W=2
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 490 2 0 {name=l17 sig_type=std_logic lab=vcp}
C {lab_pin.sym} -20 520 0 0 {name=l18 sig_type=std_logic lab=nb}
C {lab_pin.sym} 20 550 2 0 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 520 2 0 {name=l20 sig_type=std_logic lab=vss}
T {1 unit: cascode bias current} -80 570 0 0 0.2 0.2 {}
T {---- transconductor ----} 960 -160 0 0 0.5 0.5 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 0 0 0 {name=MG1
L=0.5
W=25
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1020 -30 2 0 {name=l21 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 980 0 0 0 {name=l22 sig_type=std_logic lab=z}
C {lab_pin.sym} 1020 30 2 0 {name=l23 sig_type=std_logic lab=g5}
C {lab_pin.sym} 1020 0 2 0 {name=l24 sig_type=std_logic lab=g5}
T {bulk to source: shifts z down 0.5 V for the pair} 920 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1420 0 0 0 {name=MG2
L=0.5
W=25
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1440 -30 2 0 {name=l25 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1400 0 0 0 {name=l26 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1440 30 2 0 {name=l27 sig_type=std_logic lab=g6}
C {lab_pin.sym} 1440 0 2 0 {name=l28 sig_type=std_logic lab=g6}
T {same as MG1 on the vcm side} 1340 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 260 0 0 {name=MG3
L=20
W=2
nf=1
mult=2
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1020 230 2 0 {name=l29 sig_type=std_logic lab=g5}
C {lab_pin.sym} 980 260 0 0 {name=l30 sig_type=std_logic lab=nb}
C {lab_pin.sym} 1020 290 2 0 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 260 2 0 {name=l32 sig_type=std_logic lab=vss}
T {2 units, L 20u: noise on the pair gate} 920 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1420 260 0 0 {name=MG4
L=20
W=2
nf=1
mult=2
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1440 230 2 0 {name=l33 sig_type=std_logic lab=g6}
C {lab_pin.sym} 1400 260 0 0 {name=l34 sig_type=std_logic lab=nb}
C {lab_pin.sym} 1440 290 2 0 {name=l35 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1440 260 2 0 {name=l36 sig_type=std_logic lab=vss}
T {2 units, L 20u: noise on the pair gate} 1340 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 520 0 0 {name=MG5
L=0.5
W=9.5
nf=1
mult=10
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1020 550 2 0 {name=l37 sig_type=std_logic lab=f}
C {lab_pin.sym} 980 520 0 0 {name=l38 sig_type=std_logic lab=g5}
C {lab_pin.sym} 1020 490 2 0 {name=l39 sig_type=std_logic lab=s5}
C {lab_pin.sym} 1020 520 2 0 {name=l40 sig_type=std_logic lab=cs}
T {pfet_01v8 like the reference, 34 nA/sq on the gm/Id plateau} 920 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1420 520 0 0 {name=MG6
L=0.5
W=9.5
nf=1
mult=10
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1440 550 2 0 {name=l41 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1400 520 0 0 {name=l42 sig_type=std_logic lab=g6}
C {lab_pin.sym} 1440 490 2 0 {name=l43 sig_type=std_logic lab=s6}
C {lab_pin.sym} 1440 520 2 0 {name=l44 sig_type=std_logic lab=cs}
T {matched to MG5, bulk on the common source} 1340 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 780 0 0 {name=MG15
L=0.5
W=112.5
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1020 750 2 0 {name=l45 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 980 780 0 0 {name=l46 sig_type=std_logic lab=z}
C {lab_pin.sym} 1020 810 2 0 {name=l47 sig_type=std_logic lab=gr}
C {lab_pin.sym} 1020 780 2 0 {name=l48 sig_type=std_logic lab=gr}
T {gate-level follower, z half: flat gm/I over trim range} 920 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1420 780 0 0 {name=MG17
L=0.5
W=112.5
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1440 750 2 0 {name=l49 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1400 780 0 0 {name=l50 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1440 810 2 0 {name=l51 sig_type=std_logic lab=gr}
C {lab_pin.sym} 1440 780 2 0 {name=l52 sig_type=std_logic lab=gr}
T {gate-level follower, vcm half} 1340 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1040 0 0 {name=MG16
L=20
W=2
nf=1
mult=3
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1020 1010 2 0 {name=l53 sig_type=std_logic lab=gr}
C {lab_pin.sym} 980 1040 0 0 {name=l54 sig_type=std_logic lab=nb}
C {lab_pin.sym} 1020 1070 2 0 {name=l55 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 1040 2 0 {name=l56 sig_type=std_logic lab=vss}
T {3 units: degeneration gate pole above 10 MHz} 920 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1420 1040 0 0 {name=MG7
L=0.5
W=9.5
nf=1
mult=28
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1440 1070 2 0 {name=l57 sig_type=std_logic lab=cs}
C {lab_pin.sym} 1400 1040 0 0 {name=l58 sig_type=std_logic lab=gr}
C {lab_pin.sym} 1440 1010 2 0 {name=l59 sig_type=std_logic lab=s5}
C {lab_pin.sym} 1440 1040 2 0 {name=l60 sig_type=std_logic lab=cs}
T {triode half, D 2.4, W/L sets gm per iota uA} 1340 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 1300 0 0 {name=MG8
L=0.5
W=9.5
nf=1
mult=28
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1020 1330 2 0 {name=l61 sig_type=std_logic lab=cs}
C {lab_pin.sym} 980 1300 0 0 {name=l62 sig_type=std_logic lab=gr}
C {lab_pin.sym} 1020 1270 2 0 {name=l63 sig_type=std_logic lab=s6}
C {lab_pin.sym} 1020 1300 2 0 {name=l64 sig_type=std_logic lab=cs}
T {triode half, D 2.4, W/L sets gm per iota uA} 920 1350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1420 1300 0 0 {name=MG9
L=4
W=2
nf=1
mult=7
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1440 1330 2 0 {name=l65 sig_type=std_logic lab=s5}
C {lab_pin.sym} 1400 1300 0 0 {name=l66 sig_type=std_logic lab=iota}
C {lab_pin.sym} 1440 1270 2 0 {name=l67 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1440 1300 2 0 {name=l68 sig_type=std_logic lab=vdd}
T {7 units: tail 1.4x iota per side} 1340 1350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 1560 0 0 {name=MG10
L=4
W=2
nf=1
mult=7
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1020 1590 2 0 {name=l69 sig_type=std_logic lab=s6}
C {lab_pin.sym} 980 1560 0 0 {name=l70 sig_type=std_logic lab=iota}
C {lab_pin.sym} 1020 1530 2 0 {name=l71 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1020 1560 2 0 {name=l72 sig_type=std_logic lab=vdd}
T {7 units: tail 1.4x iota per side} 920 1610 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1420 1560 0 0 {name=MG11
L=20
W=2
nf=1
mult=10
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1440 1530 2 0 {name=l73 sig_type=std_logic lab=f}
C {lab_pin.sym} 1400 1560 0 0 {name=l74 sig_type=std_logic lab=nb}
C {lab_pin.sym} 1440 1590 2 0 {name=l75 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1440 1560 2 0 {name=l76 sig_type=std_logic lab=vss}
T {10 units, L 20u: tail/2 plus fold bias} 1340 1610 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 1820 0 0 {name=MG12
L=1
W=20
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1020 1790 2 0 {name=l77 sig_type=std_logic lab=df}
C {lab_pin.sym} 980 1820 0 0 {name=l78 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1020 1850 2 0 {name=l79 sig_type=std_logic lab=f}
C {lab_pin.sym} 1020 1820 2 0 {name=l80 sig_type=std_logic lab=vss}
T {lvt, gate on vcm: fold node at 0.39 V} 920 1870 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1420 1820 0 0 {name=MG13
L=4
W=0.7
nf=1
mult=3
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1440 1850 2 0 {name=l81 sig_type=std_logic lab=df}
C {lab_pin.sym} 1400 1820 0 0 {name=l82 sig_type=std_logic lab=df}
C {lab_pin.sym} 1440 1790 2 0 {name=l83 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1440 1820 2 0 {name=l84 sig_type=std_logic lab=vdd}
T {L 4u, Vov 0.4 V: mirror pole near 15 MHz} 1340 1870 0 0 0.2 0.2 {}
T {---- xa output ----} 1960 -160 0 0 0.5 0.5 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 0 0 0 {name=MA1
L=4
W=0.7
nf=1
mult=3
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 2020 30 2 0 {name=l85 sig_type=std_logic lab=cxa}
C {lab_pin.sym} 1980 0 0 0 {name=l86 sig_type=std_logic lab=df}
C {lab_pin.sym} 2020 -30 2 0 {name=l87 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2020 0 2 0 {name=l88 sig_type=std_logic lab=vdd}
T {copy of MG13} 1920 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2420 0 0 0 {name=MA2
L=1
W=20
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 2440 30 2 0 {name=l89 sig_type=std_logic lab=xa}
C {lab_pin.sym} 2400 0 0 0 {name=l90 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 2440 -30 2 0 {name=l91 sig_type=std_logic lab=cxa}
C {lab_pin.sym} 2440 0 2 0 {name=l92 sig_type=std_logic lab=vdd}
T {lvt cascode: 55 Mohm at xa} 2340 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 260 0 0 {name=MA3
L=20
W=2
nf=1
mult=3
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2020 230 2 0 {name=l93 sig_type=std_logic lab=kxa}
C {lab_pin.sym} 1980 260 0 0 {name=l94 sig_type=std_logic lab=nb}
C {lab_pin.sym} 2020 290 2 0 {name=l95 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2020 260 2 0 {name=l96 sig_type=std_logic lab=vss}
T {3 units, L 20u: removes the quiescent current} 1920 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2420 260 0 0 {name=MA4
L=1
W=20
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 2440 230 2 0 {name=l97 sig_type=std_logic lab=xa}
C {lab_pin.sym} 2400 260 0 0 {name=l98 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 2440 290 2 0 {name=l99 sig_type=std_logic lab=kxa}
C {lab_pin.sym} 2440 260 2 0 {name=l100 sig_type=std_logic lab=vss}
T {lvt cascode, gate on vcm} 2340 310 0 0 0.2 0.2 {}
T {---- xb output ----} 2960 -160 0 0 0.5 0.5 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3000 0 0 0 {name=MB1
L=4
W=0.7
nf=1
mult=3
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 3020 30 2 0 {name=l101 sig_type=std_logic lab=cxb}
C {lab_pin.sym} 2980 0 0 0 {name=l102 sig_type=std_logic lab=df}
C {lab_pin.sym} 3020 -30 2 0 {name=l103 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3020 0 2 0 {name=l104 sig_type=std_logic lab=vdd}
T {copy of MG13} 2920 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3420 0 0 0 {name=MB2
L=1
W=20
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 3440 30 2 0 {name=l105 sig_type=std_logic lab=xb}
C {lab_pin.sym} 3400 0 0 0 {name=l106 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 3440 -30 2 0 {name=l107 sig_type=std_logic lab=cxb}
C {lab_pin.sym} 3440 0 2 0 {name=l108 sig_type=std_logic lab=vdd}
T {lvt cascode: 55 Mohm at xb} 3340 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 260 0 0 {name=MB3
L=20
W=2
nf=1
mult=3
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 3020 230 2 0 {name=l109 sig_type=std_logic lab=kxb}
C {lab_pin.sym} 2980 260 0 0 {name=l110 sig_type=std_logic lab=nb}
C {lab_pin.sym} 3020 290 2 0 {name=l111 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3020 260 2 0 {name=l112 sig_type=std_logic lab=vss}
T {3 units, L 20u: removes the quiescent current} 2920 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3420 260 0 0 {name=MB4
L=1
W=20
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 3440 230 2 0 {name=l113 sig_type=std_logic lab=xb}
C {lab_pin.sym} 3400 260 0 0 {name=l114 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 3440 290 2 0 {name=l115 sig_type=std_logic lab=kxb}
C {lab_pin.sym} 3440 260 2 0 {name=l116 sig_type=std_logic lab=vss}
T {lvt cascode, gate on vcm} 3340 310 0 0 0.2 0.2 {}
T {---- n conveyor ----} 3960 -160 0 0 0.5 0.5 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4000 0 0 0 {name=MN1
L=1
W=10
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 4020 30 2 0 {name=l117 sig_type=std_logic lab=an}
C {lab_pin.sym} 3980 0 0 0 {name=l118 sig_type=std_logic lab=gn}
C {lab_pin.sym} 4020 -30 2 0 {name=l119 sig_type=std_logic lab=n}
C {lab_pin.sym} 4020 0 2 0 {name=l120 sig_type=std_logic lab=n}
T {lvt, own well, W 10u: input within 0.1 V of vcm at all corners} 3920 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4420 0 0 0 {name=MN2
L=4
W=14
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 4440 30 2 0 {name=l121 sig_type=std_logic lab=n}
C {lab_pin.sym} 4400 0 0 0 {name=l122 sig_type=std_logic lab=an}
C {lab_pin.sym} 4440 -30 2 0 {name=l123 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4440 0 2 0 {name=l124 sig_type=std_logic lab=vdd}
T {L 4u W 14u: Vsg 1.28 V keeps the follower saturated at ff_hot} 4340 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4000 260 0 0 {name=MN3
L=4
W=14
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 4020 290 2 0 {name=l125 sig_type=std_logic lab=cn}
C {lab_pin.sym} 3980 260 0 0 {name=l126 sig_type=std_logic lab=an}
C {lab_pin.sym} 4020 230 2 0 {name=l127 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4020 260 2 0 {name=l128 sig_type=std_logic lab=vdd}
T {1:1 copy of the shunt device} 3920 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4420 260 0 0 {name=MN5
L=20
W=10
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 4440 230 2 0 {name=l129 sig_type=std_logic lab=icdn}
C {lab_pin.sym} 4400 260 0 0 {name=l130 sig_type=std_logic lab=icdn}
C {lab_pin.sym} 4440 290 2 0 {name=l131 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4440 260 2 0 {name=l132 sig_type=std_logic lab=vss}
T {W 10u: pin at 0.87 V} 4340 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4000 520 0 0 {name=MN6
L=20
W=10
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 4020 490 2 0 {name=l133 sig_type=std_logic lab=an}
C {lab_pin.sym} 3980 520 0 0 {name=l134 sig_type=std_logic lab=icdn}
C {lab_pin.sym} 4020 550 2 0 {name=l135 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4020 520 2 0 {name=l136 sig_type=std_logic lab=vss}
T {L 20u: its noise reaches z} 3920 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4420 520 0 0 {name=MN9
L=1
W=10
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 4440 490 2 0 {name=l137 sig_type=std_logic lab=vn}
C {lab_pin.sym} 4400 520 0 0 {name=l138 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 4440 550 2 0 {name=l139 sig_type=std_logic lab=gn}
C {lab_pin.sym} 4440 520 2 0 {name=l140 sig_type=std_logic lab=vss}
T {level shift by one NMOS Vgs, 1.4 uA} 4340 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4000 780 0 0 {name=MN10
L=20
W=2
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 4020 750 2 0 {name=l141 sig_type=std_logic lab=gn}
C {lab_pin.sym} 3980 780 0 0 {name=l142 sig_type=std_logic lab=icdn}
C {lab_pin.sym} 4020 810 2 0 {name=l143 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4020 780 2 0 {name=l144 sig_type=std_logic lab=vss}
T {1/5 of the pin current} 3920 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4420 780 0 0 {name=MN11
L=20
W=1
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 4440 810 2 0 {name=l145 sig_type=std_logic lab=vn}
C {lab_pin.sym} 4400 780 0 0 {name=l146 sig_type=std_logic lab=vn}
C {lab_pin.sym} 4440 750 2 0 {name=l147 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4440 780 2 0 {name=l148 sig_type=std_logic lab=vdd}
T {weak diode, L 20u: cascode gate 1.4 V below vdd} 4340 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4000 1040 0 0 {name=MN4
L=1
W=20
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 4020 1070 2 0 {name=l149 sig_type=std_logic lab=z}
C {lab_pin.sym} 3980 1040 0 0 {name=l150 sig_type=std_logic lab=vn}
C {lab_pin.sym} 4020 1010 2 0 {name=l151 sig_type=std_logic lab=cn}
C {lab_pin.sym} 4020 1040 2 0 {name=l152 sig_type=std_logic lab=vdd}
T {lvt cascode: copy drain at 1.13 V} 3920 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4420 1040 0 0 {name=MN7
L=20
W=10
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 4440 1010 2 0 {name=l153 sig_type=std_logic lab=kn}
C {lab_pin.sym} 4400 1040 0 0 {name=l154 sig_type=std_logic lab=icdn}
C {lab_pin.sym} 4440 1070 2 0 {name=l155 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4440 1040 2 0 {name=l156 sig_type=std_logic lab=vss}
T {L 20u: z sink noise, matched to the follower sink} 4340 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4000 1300 0 0 {name=MN8
L=1
W=20
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 4020 1270 2 0 {name=l157 sig_type=std_logic lab=z}
C {lab_pin.sym} 3980 1300 0 0 {name=l158 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 4020 1330 2 0 {name=l159 sig_type=std_logic lab=kn}
C {lab_pin.sym} 4020 1300 2 0 {name=l160 sig_type=std_logic lab=vss}
T {lvt cascode: z above 40 Mohm} 3920 1350 0 0 0.2 0.2 {}
T {---- p conveyor ----} 4960 -160 0 0 0.5 0.5 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 5000 0 0 0 {name=MP1
L=1
W=10
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 5020 30 2 0 {name=l161 sig_type=std_logic lab=ap}
C {lab_pin.sym} 4980 0 0 0 {name=l162 sig_type=std_logic lab=gp}
C {lab_pin.sym} 5020 -30 2 0 {name=l163 sig_type=std_logic lab=p}
C {lab_pin.sym} 5020 0 2 0 {name=l164 sig_type=std_logic lab=p}
T {lvt, own well, W 10u: input within 0.1 V of vcm at all corners} 4920 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 5420 0 0 0 {name=MP2
L=4
W=14
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 5440 30 2 0 {name=l165 sig_type=std_logic lab=p}
C {lab_pin.sym} 5400 0 0 0 {name=l166 sig_type=std_logic lab=ap}
C {lab_pin.sym} 5440 -30 2 0 {name=l167 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 5440 0 2 0 {name=l168 sig_type=std_logic lab=vdd}
T {L 4u W 14u: Vsg 1.28 V keeps the follower saturated at ff_hot} 5340 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 5000 260 0 0 {name=MP3
L=4
W=14
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 5020 290 2 0 {name=l169 sig_type=std_logic lab=dp}
C {lab_pin.sym} 4980 260 0 0 {name=l170 sig_type=std_logic lab=ap}
C {lab_pin.sym} 5020 230 2 0 {name=l171 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 5020 260 2 0 {name=l172 sig_type=std_logic lab=vdd}
T {1:1 copy of the shunt device} 4920 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5420 260 0 0 {name=MP5
L=20
W=10
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 5440 230 2 0 {name=l173 sig_type=std_logic lab=icdp}
C {lab_pin.sym} 5400 260 0 0 {name=l174 sig_type=std_logic lab=icdp}
C {lab_pin.sym} 5440 290 2 0 {name=l175 sig_type=std_logic lab=vss}
C {lab_pin.sym} 5440 260 2 0 {name=l176 sig_type=std_logic lab=vss}
T {W 10u: pin at 0.87 V} 5340 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5000 520 0 0 {name=MP6
L=20
W=10
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 5020 490 2 0 {name=l177 sig_type=std_logic lab=ap}
C {lab_pin.sym} 4980 520 0 0 {name=l178 sig_type=std_logic lab=icdp}
C {lab_pin.sym} 5020 550 2 0 {name=l179 sig_type=std_logic lab=vss}
C {lab_pin.sym} 5020 520 2 0 {name=l180 sig_type=std_logic lab=vss}
T {L 20u: its noise reaches z} 4920 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5420 520 0 0 {name=MP9
L=1
W=10
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 5440 490 2 0 {name=l181 sig_type=std_logic lab=vp}
C {lab_pin.sym} 5400 520 0 0 {name=l182 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 5440 550 2 0 {name=l183 sig_type=std_logic lab=gp}
C {lab_pin.sym} 5440 520 2 0 {name=l184 sig_type=std_logic lab=vss}
T {level shift by one NMOS Vgs, 1.4 uA} 5340 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5000 780 0 0 {name=MP10
L=20
W=2
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 5020 750 2 0 {name=l185 sig_type=std_logic lab=gp}
C {lab_pin.sym} 4980 780 0 0 {name=l186 sig_type=std_logic lab=icdp}
C {lab_pin.sym} 5020 810 2 0 {name=l187 sig_type=std_logic lab=vss}
C {lab_pin.sym} 5020 780 2 0 {name=l188 sig_type=std_logic lab=vss}
T {1/5 of the pin current} 4920 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 5420 780 0 0 {name=MP11
L=20
W=1
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 5440 810 2 0 {name=l189 sig_type=std_logic lab=vp}
C {lab_pin.sym} 5400 780 0 0 {name=l190 sig_type=std_logic lab=vp}
C {lab_pin.sym} 5440 750 2 0 {name=l191 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 5440 780 2 0 {name=l192 sig_type=std_logic lab=vdd}
T {weak diode, L 20u: cascode gate 1.4 V below vdd} 5340 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5000 1040 0 0 {name=MP12
L=8
W=4
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 5020 1010 2 0 {name=l193 sig_type=std_logic lab=kd}
C {lab_pin.sym} 4980 1040 0 0 {name=l194 sig_type=std_logic lab=dp}
C {lab_pin.sym} 5020 1070 2 0 {name=l195 sig_type=std_logic lab=vss}
C {lab_pin.sym} 5020 1040 2 0 {name=l196 sig_type=std_logic lab=vss}
T {L 8u: mirror pole 7 MHz, 23 ns; L 20u gave 75 ns} 4920 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 5420 1040 0 0 {name=MP19
L=1
W=20
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 5440 1010 2 0 {name=l197 sig_type=std_logic lab=dp}
C {lab_pin.sym} 5400 1040 0 0 {name=l198 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 5440 1070 2 0 {name=l199 sig_type=std_logic lab=kd}
C {lab_pin.sym} 5440 1040 2 0 {name=l200 sig_type=std_logic lab=vss}
T {low-voltage cascode: diode and output at equal Vds} 5340 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5000 1300 0 0 {name=MP13
L=8
W=4
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 5020 1270 2 0 {name=l201 sig_type=std_logic lab=kp}
C {lab_pin.sym} 4980 1300 0 0 {name=l202 sig_type=std_logic lab=dp}
C {lab_pin.sym} 5020 1330 2 0 {name=l203 sig_type=std_logic lab=vss}
C {lab_pin.sym} 5020 1300 2 0 {name=l204 sig_type=std_logic lab=vss}
T {L 8u: flicker 1.0 pA at 100 kHz, accepted for delay} 4920 1350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 5420 1300 0 0 {name=MP14
L=1
W=20
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 5440 1270 2 0 {name=l205 sig_type=std_logic lab=z}
C {lab_pin.sym} 5400 1300 0 0 {name=l206 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 5440 1330 2 0 {name=l207 sig_type=std_logic lab=kp}
C {lab_pin.sym} 5440 1300 2 0 {name=l208 sig_type=std_logic lab=vss}
T {lvt cascode, gate on vcm} 5340 1350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5000 1560 0 0 {name=MP15
L=20
W=10
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 5020 1530 2 0 {name=l209 sig_type=std_logic lab=pb}
C {lab_pin.sym} 4980 1560 0 0 {name=l210 sig_type=std_logic lab=icdp}
C {lab_pin.sym} 5020 1590 2 0 {name=l211 sig_type=std_logic lab=vss}
C {lab_pin.sym} 5020 1560 2 0 {name=l212 sig_type=std_logic lab=vss}
T {L 20u: sets the fixed source} 4920 1610 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 5420 1560 0 0 {name=MP16
L=4
W=14
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 5440 1590 2 0 {name=l213 sig_type=std_logic lab=pb}
C {lab_pin.sym} 5400 1560 0 0 {name=l214 sig_type=std_logic lab=pb}
C {lab_pin.sym} 5440 1530 2 0 {name=l215 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 5440 1560 2 0 {name=l216 sig_type=std_logic lab=vdd}
T {copy of the shunt device, diode for the fixed source} 5340 1610 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 5000 1820 0 0 {name=MP17
L=4
W=14
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 5020 1850 2 0 {name=l217 sig_type=std_logic lab=kq}
C {lab_pin.sym} 4980 1820 0 0 {name=l218 sig_type=std_logic lab=pb}
C {lab_pin.sym} 5020 1790 2 0 {name=l219 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 5020 1820 2 0 {name=l220 sig_type=std_logic lab=vdd}
T {fixed source Ib into z} 4920 1870 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 5420 1820 0 0 {name=MP18
L=1
W=20
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 5440 1850 2 0 {name=l221 sig_type=std_logic lab=z}
C {lab_pin.sym} 5400 1820 0 0 {name=l222 sig_type=std_logic lab=vp}
C {lab_pin.sym} 5440 1790 2 0 {name=l223 sig_type=std_logic lab=kq}
C {lab_pin.sym} 5440 1820 2 0 {name=l224 sig_type=std_logic lab=vdd}
T {lvt cascode: z above 40 Mohm} 5340 1870 0 0 0.2 0.2 {}
