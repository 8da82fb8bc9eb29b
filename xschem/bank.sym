v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -120 -340 120 -340 {}
L 4 -120 340 120 340 {}
L 4 -120 -340 -120 340 {}
L 4 120 -340 120 340 {}
L 4 120 -320 140 -320 {}
T {vx} 115 -326 0 1 0.15 0.15 {}
B 5 137.5 -322.5 142.5 -317.5 {name=vx dir=inout}
L 4 120 -300 140 -300 {}
T {rx} 115 -306 0 1 0.15 0.15 {}
B 5 137.5 -302.5 142.5 -297.5 {name=rx dir=inout}
L 4 -140 -320 -120 -320 {}
T {gin0} -115 -326 0 0 0.15 0.15 {}
B 5 -142.5 -322.5 -137.5 -317.5 {name=gin0 dir=in}
L 4 -140 -300 -120 -300 {}
T {gin1} -115 -306 0 0 0.15 0.15 {}
B 5 -142.5 -302.5 -137.5 -297.5 {name=gin1 dir=in}
L 4 -140 -280 -120 -280 {}
T {gin2} -115 -286 0 0 0.15 0.15 {}
B 5 -142.5 -282.5 -137.5 -277.5 {name=gin2 dir=in}
L 4 -140 -260 -120 -260 {}
T {gin3} -115 -266 0 0 0.15 0.15 {}
B 5 -142.5 -262.5 -137.5 -257.5 {name=gin3 dir=in}
L 4 -140 -240 -120 -240 {}
T {gin4} -115 -246 0 0 0.15 0.15 {}
B 5 -142.5 -242.5 -137.5 -237.5 {name=gin4 dir=in}
L 4 -140 -220 -120 -220 {}
T {gin5} -115 -226 0 0 0.15 0.15 {}
B 5 -142.5 -222.5 -137.5 -217.5 {name=gin5 dir=in}
L 4 -140 -200 -120 -200 {}
T {gin6} -115 -206 0 0 0.15 0.15 {}
B 5 -142.5 -202.5 -137.5 -197.5 {name=gin6 dir=in}
L 4 -140 -180 -120 -180 {}
T {gin7} -115 -186 0 0 0.15 0.15 {}
B 5 -142.5 -182.5 -137.5 -177.5 {name=gin7 dir=in}
L 4 -140 -160 -120 -160 {}
T {gout0} -115 -166 0 0 0.15 0.15 {}
B 5 -142.5 -162.5 -137.5 -157.5 {name=gout0 dir=in}
L 4 -140 -140 -120 -140 {}
T {gout1} -115 -146 0 0 0.15 0.15 {}
B 5 -142.5 -142.5 -137.5 -137.5 {name=gout1 dir=in}
L 4 -140 -120 -120 -120 {}
T {gout2} -115 -126 0 0 0.15 0.15 {}
B 5 -142.5 -122.5 -137.5 -117.5 {name=gout2 dir=in}
L 4 -140 -100 -120 -100 {}
T {gout3} -115 -106 0 0 0.15 0.15 {}
B 5 -142.5 -102.5 -137.5 -97.5 {name=gout3 dir=in}
L 4 -140 -80 -120 -80 {}
T {gout4} -115 -86 0 0 0.15 0.15 {}
B 5 -142.5 -82.5 -137.5 -77.5 {name=gout4 dir=in}
L 4 -140 -60 -120 -60 {}
T {gout5} -115 -66 0 0 0.15 0.15 {}
B 5 -142.5 -62.5 -137.5 -57.5 {name=gout5 dir=in}
L 4 -140 -40 -120 -40 {}
T {gout6} -115 -46 0 0 0.15 0.15 {}
B 5 -142.5 -42.5 -137.5 -37.5 {name=gout6 dir=in}
L 4 -140 -20 -120 -20 {}
T {gout7} -115 -26 0 0 0.15 0.15 {}
B 5 -142.5 -22.5 -137.5 -17.5 {name=gout7 dir=in}
L 4 0 -360 0 -340 {}
T {vdd} 5 -338 0 0 0.15 0.15 {}
B 5 -2.5 -362.5 2.5 -357.5 {name=vdd dir=inout}
L 4 0 340 0 360 {}
T {vss} 5 324 0 0 0.15 0.15 {}
B 5 -2.5 357.5 2.5 362.5 {name=vss dir=inout}
T {@symname} -40 -380 0 0 0.25 0.25 {}
T {@name} 60 -380 0 0 0.2 0.2 {}
