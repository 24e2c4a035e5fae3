v {xschem version=3.4.5 file_version=1.2
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -120 -120 120 -120 {}
L 4 120 -120 120 120 {}
L 4 120 120 -120 120 {}
L 4 -120 120 -120 -120 {}
L 4 0 -140 0 -120 {}
L 4 0 120 0 140 {}
L 4 -140 -60 -120 -60 {}
L 4 -140 -30 -120 -30 {}
L 4 -140 0 -120 0 {}
L 4 -140 30 -120 30 {}
L 4 -140 60 -120 60 {}
L 4 120 -45 140 -45 {}
L 4 120 -15 140 -15 {}
L 4 120 15 140 15 {}
L 4 120 45 140 45 {}
B 5 -2.5 -142.5 2.5 -137.5 {name=vdd dir=inout}
B 5 -2.5 137.5 2.5 142.5 {name=vss dir=inout}
B 5 -142.5 -62.5 -137.5 -57.5 {name=trim4 dir=in}
B 5 -142.5 -32.5 -137.5 -27.5 {name=trim3 dir=in}
B 5 -142.5 -2.5 -137.5 2.5 {name=trim2 dir=in}
B 5 -142.5 27.5 -137.5 32.5 {name=trim1 dir=in}
B 5 -142.5 57.5 -137.5 62.5 {name=trim0 dir=in}
B 5 137.5 -47.5 142.5 -42.5 {name=isrc0 dir=inout}
B 5 137.5 -17.5 142.5 -12.5 {name=isrc1 dir=inout}
B 5 137.5 12.5 142.5 17.5 {name=isnk0 dir=inout}
B 5 137.5 42.5 142.5 47.5 {name=isnk1 dir=inout}
T {vdd} -10 -115 0 0 0.2 0.2 {}
T {vss} -10 97.5 0 0 0.2 0.2 {}
T {trim4} -115 -66 0 0 0.2 0.2 {}
T {trim3} -115 -36 0 0 0.2 0.2 {}
T {trim2} -115 -6 0 0 0.2 0.2 {}
T {trim1} -115 24 0 0 0.2 0.2 {}
T {trim0} -115 54 0 0 0.2 0.2 {}
T {isrc0} 115 -51 0 1 0.2 0.2 {}
T {isrc1} 115 -21 0 1 0.2 0.2 {}
T {isnk0} 115 9 0 1 0.2 0.2 {}
T {isnk1} 115 39 0 1 0.2 0.2 {}
T {@symname} -40 -95 0 0 0.3 0.3 {}
T {@name} 125 -135 0 0 0.2 0.2 {}
