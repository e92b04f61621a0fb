v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -120 -100 120 -100 {}
L 4 120 -100 120 100 {}
L 4 120 100 -120 100 {}
L 4 -120 100 -120 -100 {}
L 4 -140 -80 -120 -80 {}
L 4 -140 -40 -120 -40 {}
L 4 -140 0 -120 0 {}
L 4 -140 40 -120 40 {}
L 4 -140 80 -120 80 {}
L 4 120 -80 140 -80 {}
L 4 120 -40 140 -40 {}
L 4 120 0 140 0 {}
L 4 0 -120 0 -100 {}
L 4 0 100 0 120 {}
B 5 -142.5 -82.5 -137.5 -77.5 {name=e dir=in}
B 5 137.5 -82.5 142.5 -77.5 {name=g dir=inout}
B 5 137.5 -42.5 142.5 -37.5 {name=o dir=inout}
B 5 -142.5 -42.5 -137.5 -37.5 {name=vcm dir=in}
B 5 -142.5 -2.5 -137.5 2.5 {name=vbn dir=in}
B 5 137.5 -2.5 142.5 2.5 {name=pd dir=in}
B 5 -142.5 37.5 -137.5 42.5 {name=rst dir=in}
B 5 -142.5 77.5 -137.5 82.5 {name=rst_b dir=in}
B 5 -2.5 -122.5 2.5 -117.5 {name=vdd dir=inout}
B 5 -2.5 117.5 2.5 122.5 {name=vss dir=inout}
T {e} -115 -87 0 0 0.2 0.2 {}
T {vcm} -115 -47 0 0 0.2 0.2 {}
T {vbn} -115 -7 0 0 0.2 0.2 {}
T {rst} -115 33 0 0 0.2 0.2 {}
T {rst_b} -115 73 0 0 0.2 0.2 {}
T {g} 115 -87 0 1 0.2 0.2 {}
T {o} 115 -47 0 1 0.2 0.2 {}
T {pd} 115 -7 0 1 0.2 0.2 {}
T {vdd} 5 -98 0 0 0.2 0.2 {}
T {vss} 5 82 0 0 0.2 0.2 {}
T {@symname} -60 -8 0 0 0.25 0.25 {}
T {@name} 125 -120 0 0 0.2 0.2 {}
