v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -120 -60 120 -60 {}
L 4 -120 60 120 60 {}
L 4 -120 -60 -120 60 {}
L 4 120 -60 120 60 {}
L 4 -140 -40 -120 -40 {}
L 4 -140 -20 -120 -20 {}
L 4 -140 0 -120 0 {}
L 4 -140 20 -120 20 {}
L 4 -140 40 -120 40 {}
L 4 120 0 140 0 {}
B 5 -142.5 -42.5 -137.5 -37.5 {name=vdd dir=inout}
B 5 -142.5 -22.5 -137.5 -17.5 {name=vss dir=inout}
B 5 -142.5 -2.5 -137.5 2.5 {name=en dir=in}
B 5 -142.5 17.5 -137.5 22.5 {name=outp dir=in}
B 5 -142.5 37.5 -137.5 42.5 {name=outn dir=in}
B 5 137.5 -2.5 142.5 2.5 {name=div dir=out}
T {vdd} -115 -46 0 0 0.2 0.2 {}
T {vss} -115 -26 0 0 0.2 0.2 {}
T {en} -115 -6 0 0 0.2 0.2 {}
T {outp} -115 14 0 0 0.2 0.2 {}
T {outn} -115 34 0 0 0.2 0.2 {}
T {div} 115 -6 0 1 0.2 0.2 {}
T {@symname} -40 -10 0 0 0.3 0.3 {}
T {@name} -120 -80 0 0 0.2 0.2 {}
