v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -40 60 -40 {}
L 4 -60 40 60 40 {}
L 4 -60 -40 -60 40 {}
L 4 60 -40 60 40 {}
L 4 0 -60 0 -40 {}
L 4 0 40 0 60 {}
L 4 -80 -20 -60 -20 {}
L 4 -80 20 -60 20 {}
L 4 60 0 80 0 {}
B 5 -2.5 -62.5 2.5 -57.5 {name=vdd dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=vss dir=inout}
B 5 -82.5 17.5 -77.5 22.5 {name=en dir=in}
B 5 -82.5 -22.5 -77.5 -17.5 {name=in dir=in}
B 5 77.5 -2.5 82.5 2.5 {name=out dir=out}
T {@symname} -30 -10 0 0 0.25 0.25 {}
T {@name} 65 -55 0 0 0.2 0.2 {}
T {vdd} 5 -57 0 0 0.15 0.15 {}
T {vss} 5 45 0 0 0.15 0.15 {}
T {in} -55 -27 0 0 0.15 0.15 {}
T {en} -55 13 0 0 0.15 0.15 {}
T {out} 30 -7 0 0 0.15 0.15 {}
