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
L 4 -140 -320 -120 -320 {}
T {i8} -115 -326 0 0 0.15 0.15 {}
B 5 -142.5 -322.5 -137.5 -317.5 {name=i8 dir=in}
L 4 -140 -300 -120 -300 {}
T {i8b} -115 -306 0 0 0.15 0.15 {}
B 5 -142.5 -302.5 -137.5 -297.5 {name=i8b dir=in}
L 4 -140 -280 -120 -280 {}
T {q8} -115 -286 0 0 0.15 0.15 {}
B 5 -142.5 -282.5 -137.5 -277.5 {name=q8 dir=in}
L 4 -140 -260 -120 -260 {}
T {q8b} -115 -266 0 0 0.15 0.15 {}
B 5 -142.5 -262.5 -137.5 -257.5 {name=q8b dir=in}
L 4 -140 -240 -120 -240 {}
T {i4} -115 -246 0 0 0.15 0.15 {}
B 5 -142.5 -242.5 -137.5 -237.5 {name=i4 dir=in}
L 4 -140 -220 -120 -220 {}
T {i4b} -115 -226 0 0 0.15 0.15 {}
B 5 -142.5 -222.5 -137.5 -217.5 {name=i4b dir=in}
L 4 -140 -200 -120 -200 {}
T {q4} -115 -206 0 0 0.15 0.15 {}
B 5 -142.5 -202.5 -137.5 -197.5 {name=q4 dir=in}
L 4 -140 -180 -120 -180 {}
T {q4b} -115 -186 0 0 0.15 0.15 {}
B 5 -142.5 -182.5 -137.5 -177.5 {name=q4b dir=in}
L 4 -140 -160 -120 -160 {}
T {run} -115 -166 0 0 0.15 0.15 {}
B 5 -142.5 -162.5 -137.5 -157.5 {name=run dir=in}
L 4 -140 -140 -120 -140 {}
T {stagger1} -115 -146 0 0 0.15 0.15 {}
B 5 -142.5 -142.5 -137.5 -137.5 {name=stagger1 dir=in}
L 4 -140 -120 -120 -120 {}
T {stagger0} -115 -126 0 0 0.15 0.15 {}
B 5 -142.5 -122.5 -137.5 -117.5 {name=stagger0 dir=in}
L 4 120 -320 140 -320 {}
T {pin0} 115 -326 0 1 0.15 0.15 {}
B 5 137.5 -322.5 142.5 -317.5 {name=pin0 dir=out}
L 4 120 -300 140 -300 {}
T {pin1} 115 -306 0 1 0.15 0.15 {}
B 5 137.5 -302.5 142.5 -297.5 {name=pin1 dir=out}
L 4 120 -280 140 -280 {}
T {pin2} 115 -286 0 1 0.15 0.15 {}
B 5 137.5 -282.5 142.5 -277.5 {name=pin2 dir=out}
L 4 120 -260 140 -260 {}
T {pin3} 115 -266 0 1 0.15 0.15 {}
B 5 137.5 -262.5 142.5 -257.5 {name=pin3 dir=out}
L 4 120 -240 140 -240 {}
T {pin4} 115 -246 0 1 0.15 0.15 {}
B 5 137.5 -242.5 142.5 -237.5 {name=pin4 dir=out}
L 4 120 -220 140 -220 {}
T {pin5} 115 -226 0 1 0.15 0.15 {}
B 5 137.5 -222.5 142.5 -217.5 {name=pin5 dir=out}
L 4 120 -200 140 -200 {}
T {pin6} 115 -206 0 1 0.15 0.15 {}
B 5 137.5 -202.5 142.5 -197.5 {name=pin6 dir=out}
L 4 120 -180 140 -180 {}
T {pin7} 115 -186 0 1 0.15 0.15 {}
B 5 137.5 -182.5 142.5 -177.5 {name=pin7 dir=out}
L 4 120 -160 140 -160 {}
T {pout0} 115 -166 0 1 0.15 0.15 {}
B 5 137.5 -162.5 142.5 -157.5 {name=pout0 dir=out}
L 4 120 -140 140 -140 {}
T {pout1} 115 -146 0 1 0.15 0.15 {}
B 5 137.5 -142.5 142.5 -137.5 {name=pout1 dir=out}
L 4 120 -120 140 -120 {}
T {pout2} 115 -126 0 1 0.15 0.15 {}
B 5 137.5 -122.5 142.5 -117.5 {name=pout2 dir=out}
L 4 120 -100 140 -100 {}
T {pout3} 115 -106 0 1 0.15 0.15 {}
B 5 137.5 -102.5 142.5 -97.5 {name=pout3 dir=out}
L 4 120 -80 140 -80 {}
T {pout4} 115 -86 0 1 0.15 0.15 {}
B 5 137.5 -82.5 142.5 -77.5 {name=pout4 dir=out}
L 4 120 -60 140 -60 {}
T {pout5} 115 -66 0 1 0.15 0.15 {}
B 5 137.5 -62.5 142.5 -57.5 {name=pout5 dir=out}
L 4 120 -40 140 -40 {}
T {pout6} 115 -46 0 1 0.15 0.15 {}
B 5 137.5 -42.5 142.5 -37.5 {name=pout6 dir=out}
L 4 120 -20 140 -20 {}
T {pout7} 115 -26 0 1 0.15 0.15 {}
B 5 137.5 -22.5 142.5 -17.5 {name=pout7 dir=out}
L 4 0 -360 0 -340 {}
T {vdd} 5 -338 0 0 0.15 0.15 {}
B 5 -2.5 -362.5 2.5 -357.5 {name=vdd dir=inout}
L 4 0 340 0 360 {}
T {vss} 5 324 0 0 0.15 0.15 {}
B 5 -2.5 357.5 2.5 362.5 {name=vss dir=inout}
T {@symname} -40 -380 0 0 0.25 0.25 {}
T {@name} 60 -380 0 0 0.2 0.2 {}
