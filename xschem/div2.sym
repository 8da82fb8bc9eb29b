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
L 4 -120 100 120 100 {}
L 4 -120 -100 -120 100 {}
L 4 120 -100 120 100 {}
L 4 -140 -80 -120 -80 {}
T {clk} -115 -86 0 0 0.15 0.15 {}
B 5 -142.5 -82.5 -137.5 -77.5 {name=clk dir=in}
L 4 -140 -60 -120 -60 {}
T {clkb} -115 -66 0 0 0.15 0.15 {}
B 5 -142.5 -62.5 -137.5 -57.5 {name=clkb dir=in}
L 4 120 -80 140 -80 {}
T {i} 115 -86 0 1 0.15 0.15 {}
B 5 137.5 -82.5 142.5 -77.5 {name=i dir=out}
L 4 120 -60 140 -60 {}
T {ib} 115 -66 0 1 0.15 0.15 {}
B 5 137.5 -62.5 142.5 -57.5 {name=ib dir=out}
L 4 120 -40 140 -40 {}
T {q} 115 -46 0 1 0.15 0.15 {}
B 5 137.5 -42.5 142.5 -37.5 {name=q dir=out}
L 4 120 -20 140 -20 {}
T {qb} 115 -26 0 1 0.15 0.15 {}
B 5 137.5 -22.5 142.5 -17.5 {name=qb dir=out}
L 4 0 -120 0 -100 {}
T {vdd} 5 -98 0 0 0.15 0.15 {}
B 5 -2.5 -122.5 2.5 -117.5 {name=vdd dir=inout}
L 4 0 100 0 120 {}
T {vss} 5 84 0 0 0.15 0.15 {}
B 5 -2.5 117.5 2.5 122.5 {name=vss dir=inout}
T {@symname} -40 -140 0 0 0.25 0.25 {}
T {@name} 60 -140 0 0 0.2 0.2 {}
