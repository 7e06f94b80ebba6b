v {xschem version=3.4.5 file_version=1.2
* =============================================================================
* bias.sym : bias cell with enable, 4-bit trim and settle output
* =============================================================================
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -100 80 -100 {}
L 4 -80 120 80 120 {}
L 4 -80 -100 -80 120 {}
L 4 80 -100 80 120 {}
L 4 0 -120 0 -100 {}
L 4 0 120 0 140 {}
B 5 -2.5 -122.5 2.5 -117.5 {name=vdd dir=inout}
B 5 -2.5 137.5 2.5 142.5 {name=vss dir=inout}
T {vdd} 5 -115 0 0 0.15 0.15 {}
T {vss} 5 122 0 0 0.15 0.15 {}
L 4 -100 -80 -80 -80 {}
B 5 -102.5 -82.5 -97.5 -77.5 {name=en dir=in}
T {en} -75 -86 0 0 0.15 0.15 {}
L 4 -100 -60 -80 -60 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=trim0 dir=in}
T {trim0} -75 -66 0 0 0.15 0.15 {}
L 4 -100 -40 -80 -40 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=trim1 dir=in}
T {trim1} -75 -46 0 0 0.15 0.15 {}
L 4 -100 -20 -80 -20 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=trim2 dir=in}
T {trim2} -75 -26 0 0 0.15 0.15 {}
L 4 -100 0 -80 0 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=trim3 dir=in}
T {trim3} -75 -6 0 0 0.15 0.15 {}
L 4 80 -80 100 -80 {}
B 5 97.5 -82.5 102.5 -77.5 {name=iota1 dir=out}
T {iota1} 75 -86 0 1 0.15 0.15 {}
L 4 80 -60 100 -60 {}
B 5 97.5 -62.5 102.5 -57.5 {name=iota2 dir=out}
T {iota2} 75 -66 0 1 0.15 0.15 {}
L 4 80 -40 100 -40 {}
B 5 97.5 -42.5 102.5 -37.5 {name=iota3 dir=out}
T {iota3} 75 -46 0 1 0.15 0.15 {}
L 4 80 -20 100 -20 {}
B 5 97.5 -22.5 102.5 -17.5 {name=iota4 dir=out}
T {iota4} 75 -26 0 1 0.15 0.15 {}
L 4 80 0 100 0 {}
B 5 97.5 -2.5 102.5 2.5 {name=icdn1 dir=out}
T {icdn1} 75 -6 0 1 0.15 0.15 {}
L 4 80 20 100 20 {}
B 5 97.5 17.5 102.5 22.5 {name=icdp2 dir=out}
T {icdp2} 75 14 0 1 0.15 0.15 {}
L 4 80 40 100 40 {}
B 5 97.5 37.5 102.5 42.5 {name=icdp3 dir=out}
T {icdp3} 75 34 0 1 0.15 0.15 {}
L 4 80 60 100 60 {}
B 5 97.5 57.5 102.5 62.5 {name=icdp4 dir=out}
T {icdp4} 75 54 0 1 0.15 0.15 {}
L 4 80 80 100 80 {}
B 5 97.5 77.5 102.5 82.5 {name=ibuf dir=out}
T {ibuf} 75 74 0 1 0.15 0.15 {}
L 4 80 100 100 100 {}
B 5 97.5 97.5 102.5 102.5 {name=settle dir=out}
T {settle} 75 94 0 1 0.15 0.15 {}
T {@symname} -30 -10 0 0 0.2 0.2 {}
T {@name} 85 -120 0 0 0.2 0.2 {}
