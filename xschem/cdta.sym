v {xschem version=3.4.5 file_version=1.2
* ==============================================================================
* cdta.sym : symbol of the CDTA cell
* ==============================================================================
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -130 -150 130 -150 {}
L 4 130 -150 130 170 {}
L 4 130 170 -130 170 {}
L 4 -130 170 -130 -150 {}
B 5 -152.5 -142.5 -147.5 -137.5 {name=vdd dir=inout}
L 4 -150 -140 -130 -140 {}
T {vdd} -125 -146 0 0 0.2 0.2 {}
B 5 -152.5 -102.5 -147.5 -97.5 {name=vss dir=inout}
L 4 -150 -100 -130 -100 {}
T {vss} -125 -106 0 0 0.2 0.2 {}
B 5 -152.5 -62.5 -147.5 -57.5 {name=vcm dir=in}
L 4 -150 -60 -130 -60 {}
T {vcm} -125 -66 0 0 0.2 0.2 {}
B 5 -152.5 -22.5 -147.5 -17.5 {name=iota dir=inout}
L 4 -150 -20 -130 -20 {}
T {iota} -125 -26 0 0 0.2 0.2 {}
B 5 -152.5 17.5 -147.5 22.5 {name=icdp dir=inout}
L 4 -150 20 -130 20 {}
T {icdp} -125 14 0 0 0.2 0.2 {}
B 5 -152.5 57.5 -147.5 62.5 {name=icdn dir=inout}
L 4 -150 60 -130 60 {}
T {icdn} -125 54 0 0 0.2 0.2 {}
B 5 -152.5 97.5 -147.5 102.5 {name=p dir=in}
L 4 -150 100 -130 100 {}
T {p} -125 94 0 0 0.2 0.2 {}
B 5 -152.5 137.5 -147.5 142.5 {name=n dir=in}
L 4 -150 140 -130 140 {}
T {n} -125 134 0 0 0.2 0.2 {}
B 5 147.5 -142.5 152.5 -137.5 {name=z dir=out}
L 4 130 -140 150 -140 {}
T {z} 125 -146 0 1 0.2 0.2 {}
B 5 147.5 -102.5 152.5 -97.5 {name=xa dir=out}
L 4 130 -100 150 -100 {}
T {xa} 125 -106 0 1 0.2 0.2 {}
B 5 147.5 -62.5 152.5 -57.5 {name=xb dir=out}
L 4 130 -60 150 -60 {}
T {xb} 125 -66 0 1 0.2 0.2 {}
T {@symname} -40 120 0 0 0.3 0.3 {}
T {@name} 135 -170 0 0 0.2 0.2 {}
