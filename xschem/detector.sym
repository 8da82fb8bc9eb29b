v {xschem version=3.4.7 file_version=1.2}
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
T {rf} -115 -46 0 0 0.15 0.15 {}
B 5 -142.5 -42.5 -137.5 -37.5 {name=rf dir=in}
L 4 -140 -20 -120 -20 {}
T {en} -115 -26 0 0 0.15 0.15 {}
B 5 -142.5 -22.5 -137.5 -17.5 {name=en dir=in}
L 4 120 -40 140 -40 {}
T {out} 115 -46 0 1 0.15 0.15 {}
B 5 137.5 -42.5 142.5 -37.5 {name=out dir=out}
L 4 0 -80 0 -60 {}
T {vdd} 5 -58 0 0 0.15 0.15 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=vdd dir=inout}
L 4 0 60 0 80 {}
T {vss} 5 44 0 0 0.15 0.15 {}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout}
T {@symname} -40 -100 0 0 0.25 0.25 {}
T {@name} 60 -100 0 0 0.2 0.2 {}
