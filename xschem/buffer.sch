v {xschem version=3.4.5 file_version=1.2
* =============================================================================
* buffer.sch : unity-gain output buffer
* =============================================================================
}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=MB L=2 W=10 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l1 sig_type=std_logic lab=ibuf}
C {lab_pin.sym} -20 400 0 0 {name=l2 sig_type=std_logic lab=ibuf}
C {lab_pin.sym} 20 430 0 1 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 400 0 1 {name=l4 sig_type=std_logic lab=vss}
T {10 uA diode, Vov 0.12 V} 60 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 400 0 0 {name=MT L=2 W=10 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 370 0 1 {name=l5 sig_type=std_logic lab=tail}
C {lab_pin.sym} 280 400 0 0 {name=l6 sig_type=std_logic lab=ibuf}
C {lab_pin.sym} 320 430 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 400 0 1 {name=l8 sig_type=std_logic lab=vss}
T {20 uA tail, headroom at 0.75 V input} 360 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 400 0 0 {name=M7 L=2 W=10 nf=1 mult=3 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 370 0 1 {name=l9 sig_type=std_logic lab=out}
C {lab_pin.sym} 1280 400 0 0 {name=l10 sig_type=std_logic lab=ibuf}
C {lab_pin.sym} 1320 430 0 1 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1320 400 0 1 {name=l12 sig_type=std_logic lab=vss}
T {30 uA sink, load takes 9 uA more} 1360 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 200 0 0 {name=M1 L=1 W=20 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 170 0 1 {name=l13 sig_type=std_logic lab=first}
C {lab_pin.sym} 580 200 0 0 {name=l14 sig_type=std_logic lab=inp}
C {lab_pin.sym} 620 230 0 1 {name=l15 sig_type=std_logic lab=tail}
C {lab_pin.sym} 620 200 0 1 {name=l16 sig_type=std_logic lab=vss}
T {weak inversion, gm 200 uS sets the noise} 660 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 200 0 0 {name=M2 L=1 W=20 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 170 0 1 {name=l17 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 880 200 0 0 {name=l18 sig_type=std_logic lab=out}
C {lab_pin.sym} 920 230 0 1 {name=l19 sig_type=std_logic lab=tail}
C {lab_pin.sym} 920 200 0 1 {name=l20 sig_type=std_logic lab=vss}
T {follower feedback input} 960 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 0 0 0 {name=M4 L=2 W=10 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 30 0 1 {name=l21 sig_type=std_logic lab=first}
C {lab_pin.sym} 580 0 0 0 {name=l22 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 620 -30 0 1 {name=l23 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 0 0 1 {name=l24 sig_type=std_logic lab=vdd}
T {LVT for headroom at 1.7 V} 660 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 0 0 0 {name=M3 L=2 W=10 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 30 0 1 {name=l25 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 880 0 0 0 {name=l26 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 920 -30 0 1 {name=l27 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 0 0 1 {name=l28 sig_type=std_logic lab=vdd}
T {L 2u, L 4u cost 10 deg at ff_hot} 960 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 0 0 0 {name=M6 L=1 W=32 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1320 30 0 1 {name=l29 sig_type=std_logic lab=out}
C {lab_pin.sym} 1280 0 0 0 {name=l30 sig_type=std_logic lab=first}
C {lab_pin.sym} 1320 -30 0 1 {name=l31 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1320 0 0 1 {name=l32 sig_type=std_logic lab=vdd}
T {40 uA, gm 350 uS sets p2} 1360 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1150 200 0 0 {name=RZ W=2 L=26 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1150 170 0 1 {name=l33 sig_type=std_logic lab=first}
C {lab_pin.sym} 1150 230 0 1 {name=l34 sig_type=std_logic lab=zero}
C {lab_pin.sym} 1130 200 0 0 {name=l35 sig_type=std_logic lab=vss}
T {4.3 kohm, zero near p2} 1210 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1150 400 0 0 {name=CC model=cap_mim_m3_1 W=34 L=34 MF=1 spiceprefix=X}
C {lab_pin.sym} 1150 370 0 1 {name=l36 sig_type=std_logic lab=zero}
C {lab_pin.sym} 1150 430 0 1 {name=l37 sig_type=std_logic lab=out}
T {2.3 pF for 12 MHz ugf, bottom plate on out} 1210 420 0 0 0.2 0.2 {}
C {iopin.sym} -300 -100 0 0 {name=p1 lab=vdd}
C {iopin.sym} -300 -60 0 0 {name=p2 lab=vss}
C {ipin.sym} -300 -20 0 0 {name=p3 lab=ibuf}
C {ipin.sym} -300 20 0 0 {name=p4 lab=inp}
C {opin.sym} -300 60 0 0 {name=p5 lab=out}
