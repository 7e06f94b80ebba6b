v {xschem version=3.4.5 file_version=1.2
* =============================================================================
* buffer.sym : unity-gain output buffer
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
L 4 -60 -60 -60 60 {}
L 4 -60 -60 60 0 {}
L 4 -60 60 60 0 {}
L 4 0 -80 0 -30 {}
L 4 0 30 0 80 {}
L 4 -80 -40 -60 -40 {}
L 4 -80 20 -60 20 {}
L 4 60 0 80 0 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=vdd dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout}
B 5 -82.5 -42.5 -77.5 -37.5 {name=ibuf dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=inp dir=in}
B 5 77.5 -2.5 82.5 2.5 {name=out dir=out}
T {vdd} 5 -75 0 0 0.15 0.15 {}
T {vss} 5 62 0 0 0.15 0.15 {}
T {ibuf} -55 -47 0 0 0.15 0.15 {}
T {inp} -55 13 0 0 0.15 0.15 {}
T {out} 40 -12 0 0 0.15 0.15 {}
T {@symname} -50 -8 0 0 0.2 0.2 {}
T {@name} 20 -60 0 0 0.2 0.2 {}
