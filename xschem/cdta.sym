v {xschem version=3.4.5 file_version=1.2
* =============================================================================
* cdta.sym : symbol of the CDTA cell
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
L 4 -130 -260 130 -260 {}
L 4 130 -260 130 240 {}
L 4 130 240 -130 240 {}
L 4 -130 240 -130 -260 {}
B 5 -152.5 -242.5 -147.5 -237.5 {name=vdd dir=inout}
L 4 -150 -240 -130 -240 {}
T {vdd} -125 -246 0 0 0.2 0.2 {}
B 5 -152.5 -202.5 -147.5 -197.5 {name=vss dir=inout}
L 4 -150 -200 -130 -200 {}
T {vss} -125 -206 0 0 0.2 0.2 {}
B 5 -152.5 -162.5 -147.5 -157.5 {name=vcm dir=in}
L 4 -150 -160 -130 -160 {}
T {vcm} -125 -166 0 0 0.2 0.2 {}
B 5 -152.5 -122.5 -147.5 -117.5 {name=settle dir=in}
L 4 -150 -120 -130 -120 {}
T {settle} -125 -126 0 0 0.2 0.2 {}
B 5 -152.5 -82.5 -147.5 -77.5 {name=iota dir=inout}
L 4 -150 -80 -130 -80 {}
T {iota} -125 -86 0 0 0.2 0.2 {}
B 5 -152.5 -42.5 -147.5 -37.5 {name=s1 dir=in}
L 4 -150 -40 -130 -40 {}
T {s1} -125 -46 0 0 0.2 0.2 {}
B 5 -152.5 -2.5 -147.5 2.5 {name=s2 dir=in}
L 4 -150 0 -130 0 {}
T {s2} -125 -6 0 0 0.2 0.2 {}
B 5 -152.5 37.5 -147.5 42.5 {name=s4 dir=in}
L 4 -150 40 -130 40 {}
T {s4} -125 34 0 0 0.2 0.2 {}
B 5 -152.5 77.5 -147.5 82.5 {name=icdp dir=inout}
L 4 -150 80 -130 80 {}
T {icdp} -125 74 0 0 0.2 0.2 {}
B 5 -152.5 117.5 -147.5 122.5 {name=icdn dir=inout}
L 4 -150 120 -130 120 {}
T {icdn} -125 114 0 0 0.2 0.2 {}
B 5 -152.5 157.5 -147.5 162.5 {name=p dir=inout}
L 4 -150 160 -130 160 {}
T {p} -125 154 0 0 0.2 0.2 {}
B 5 -152.5 197.5 -147.5 202.5 {name=n dir=inout}
L 4 -150 200 -130 200 {}
T {n} -125 194 0 0 0.2 0.2 {}
B 5 147.5 -242.5 152.5 -237.5 {name=z dir=inout}
L 4 130 -240 150 -240 {}
T {z} 125 -246 0 1 0.2 0.2 {}
B 5 147.5 -202.5 152.5 -197.5 {name=xa dir=inout}
L 4 130 -200 150 -200 {}
T {xa} 125 -206 0 1 0.2 0.2 {}
B 5 147.5 -162.5 152.5 -157.5 {name=xb dir=inout}
L 4 130 -160 150 -160 {}
T {xb} 125 -166 0 1 0.2 0.2 {}
T {@symname} -40 200 0 0 0.3 0.3 {}
T {@name} 135 -280 0 0 0.2 0.2 {}
