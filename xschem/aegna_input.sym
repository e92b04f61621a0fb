v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -120 -80 120 -80 {}
L 4 120 -80 120 80 {}
L 4 120 80 -120 80 {}
L 4 -120 80 -120 -80 {}
L 4 -140 -60 -120 -60 {}
L 4 120 -60 140 -60 {}
L 4 120 -20 140 -20 {}
L 4 -140 -20 -120 -20 {}
L 4 -140 20 -120 20 {}
L 4 -140 60 -120 60 {}
L 4 0 -100 0 -80 {}
L 4 0 80 0 100 {}
B 5 -142.5 -62.5 -137.5 -57.5 {name=e dir=in}
B 5 137.5 -62.5 142.5 -57.5 {name=g dir=inout}
B 5 137.5 -22.5 142.5 -17.5 {name=o dir=inout}
B 5 -142.5 -22.5 -137.5 -17.5 {name=vps dir=in}
B 5 -142.5 17.5 -137.5 22.5 {name=rst dir=in}
B 5 -142.5 57.5 -137.5 62.5 {name=rst_b dir=in}
B 5 -2.5 -102.5 2.5 -97.5 {name=vdd dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=vss dir=inout}
T {e} -115 -67 0 0 0.2 0.2 {}
T {g} 115 -67 0 1 0.2 0.2 {}
T {o} 115 -27 0 1 0.2 0.2 {}
T {vps} -115 -27 0 0 0.2 0.2 {}
T {rst} -115 13 0 0 0.2 0.2 {}
T {rst_b} -115 53 0 0 0.2 0.2 {}
T {vdd} 5 -78 0 0 0.2 0.2 {}
T {vss} 5 62 0 0 0.2 0.2 {}
T {@symname} -60 -8 0 0 0.25 0.25 {}
T {@name} 125 -100 0 0 0.2 0.2 {}
