v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 -1200 0 0 {name=p1 lab=clk}
C {ipin.sym} -600 -1160 0 0 {name=p2 lab=clkb}
C {opin.sym} -600 -1120 0 0 {name=p3 lab=i}
C {opin.sym} -600 -1080 0 0 {name=p4 lab=ib}
C {opin.sym} -600 -1040 0 0 {name=p5 lab=q}
C {opin.sym} -600 -1000 0 0 {name=p6 lab=qb}
C {iopin.sym} -600 -960 0 0 {name=p7 lab=vdd}
C {iopin.sym} -600 -920 0 0 {name=p8 lab=vss}
T {MASTER LATCH} 0 -100 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=Mtnm l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=clkb}
C {lab_pin.sym} 20 -30 0 1 {name=l2 lab=m}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=sn}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {pass gate, n and p open together} 60 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 120 0 0 {name=Mtpm l=0.13u w=2.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 120 0 0 {name=l5 lab=clk}
C {lab_pin.sym} 20 90 0 1 {name=l6 lab=sn}
C {lab_pin.sym} 20 150 0 1 {name=l7 lab=m}
C {lab_pin.sym} 20 120 0 1 {name=l8 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=Mtnmb l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 0 0 0 {name=l9 lab=clkb}
C {lab_pin.sym} 320 -30 0 1 {name=l10 lab=mb}
C {lab_pin.sym} 320 30 0 1 {name=l11 lab=sbn}
C {lab_pin.sym} 320 0 0 1 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 120 0 0 {name=Mtpmb l=0.13u w=2.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 120 0 0 {name=l13 lab=clk}
C {lab_pin.sym} 320 90 0 1 {name=l14 lab=sbn}
C {lab_pin.sym} 320 150 0 1 {name=l15 lab=mb}
C {lab_pin.sym} 320 120 0 1 {name=l16 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=Mpkeepm l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 0 0 0 {name=l17 lab=m}
C {lab_pin.sym} 620 -30 0 1 {name=l18 lab=vdd}
C {lab_pin.sym} 620 30 0 1 {name=l19 lab=mb}
C {lab_pin.sym} 620 0 0 1 {name=l20 lab=vdd}
T {weak keeper, the pass gates overdrive it} 660 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 120 0 0 {name=Mnkeepm l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 120 0 0 {name=l21 lab=m}
C {lab_pin.sym} 620 90 0 1 {name=l22 lab=mb}
C {lab_pin.sym} 620 150 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 620 120 0 1 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 0 0 0 {name=Mpkeepmb l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 880 0 0 0 {name=l25 lab=mb}
C {lab_pin.sym} 920 -30 0 1 {name=l26 lab=vdd}
C {lab_pin.sym} 920 30 0 1 {name=l27 lab=m}
C {lab_pin.sym} 920 0 0 1 {name=l28 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 120 0 0 {name=Mnkeepmb l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 880 120 0 0 {name=l29 lab=mb}
C {lab_pin.sym} 920 90 0 1 {name=l30 lab=m}
C {lab_pin.sym} 920 150 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 920 120 0 1 {name=l32 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=Mpbufm l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 0 0 0 {name=l33 lab=m}
C {lab_pin.sym} 1220 -30 0 1 {name=l34 lab=vdd}
C {lab_pin.sym} 1220 30 0 1 {name=l35 lab=mn}
C {lab_pin.sym} 1220 0 0 1 {name=l36 lab=vdd}
T {feeds the other latch and an output} 1260 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 120 0 0 {name=Mnbufm l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 120 0 0 {name=l37 lab=m}
C {lab_pin.sym} 1220 90 0 1 {name=l38 lab=mn}
C {lab_pin.sym} 1220 150 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 1220 120 0 1 {name=l40 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 0 0 0 {name=Mpbufmb l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 0 0 0 {name=l41 lab=mb}
C {lab_pin.sym} 1520 -30 0 1 {name=l42 lab=vdd}
C {lab_pin.sym} 1520 30 0 1 {name=l43 lab=mbn}
C {lab_pin.sym} 1520 0 0 1 {name=l44 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 120 0 0 {name=Mnbufmb l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 120 0 0 {name=l45 lab=mb}
C {lab_pin.sym} 1520 90 0 1 {name=l46 lab=mbn}
C {lab_pin.sym} 1520 150 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 1520 120 0 1 {name=l48 lab=vss}
T {SLAVE LATCH} 0 900 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1000 0 0 {name=Mtns l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 1000 0 0 {name=l49 lab=clk}
C {lab_pin.sym} 20 970 0 1 {name=l50 lab=s}
C {lab_pin.sym} 20 1030 0 1 {name=l51 lab=mbn}
C {lab_pin.sym} 20 1000 0 1 {name=l52 lab=vss}
T {pass gate, n and p open together} 60 990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1120 0 0 {name=Mtps l=0.13u w=2.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 1120 0 0 {name=l53 lab=clkb}
C {lab_pin.sym} 20 1090 0 1 {name=l54 lab=mbn}
C {lab_pin.sym} 20 1150 0 1 {name=l55 lab=s}
C {lab_pin.sym} 20 1120 0 1 {name=l56 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1000 0 0 {name=Mtnsb l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 1000 0 0 {name=l57 lab=clk}
C {lab_pin.sym} 320 970 0 1 {name=l58 lab=sb}
C {lab_pin.sym} 320 1030 0 1 {name=l59 lab=mn}
C {lab_pin.sym} 320 1000 0 1 {name=l60 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1120 0 0 {name=Mtpsb l=0.13u w=2.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 1120 0 0 {name=l61 lab=clkb}
C {lab_pin.sym} 320 1090 0 1 {name=l62 lab=mn}
C {lab_pin.sym} 320 1150 0 1 {name=l63 lab=sb}
C {lab_pin.sym} 320 1120 0 1 {name=l64 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1000 0 0 {name=Mpkeeps l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 1000 0 0 {name=l65 lab=s}
C {lab_pin.sym} 620 970 0 1 {name=l66 lab=vdd}
C {lab_pin.sym} 620 1030 0 1 {name=l67 lab=sb}
C {lab_pin.sym} 620 1000 0 1 {name=l68 lab=vdd}
T {weak keeper, the pass gates overdrive it} 660 990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1120 0 0 {name=Mnkeeps l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 1120 0 0 {name=l69 lab=s}
C {lab_pin.sym} 620 1090 0 1 {name=l70 lab=sb}
C {lab_pin.sym} 620 1150 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 620 1120 0 1 {name=l72 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1000 0 0 {name=Mpkeepsb l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 880 1000 0 0 {name=l73 lab=sb}
C {lab_pin.sym} 920 970 0 1 {name=l74 lab=vdd}
C {lab_pin.sym} 920 1030 0 1 {name=l75 lab=s}
C {lab_pin.sym} 920 1000 0 1 {name=l76 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1120 0 0 {name=Mnkeepsb l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 880 1120 0 0 {name=l77 lab=sb}
C {lab_pin.sym} 920 1090 0 1 {name=l78 lab=s}
C {lab_pin.sym} 920 1150 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 920 1120 0 1 {name=l80 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1000 0 0 {name=Mpbufs l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 1000 0 0 {name=l81 lab=s}
C {lab_pin.sym} 1220 970 0 1 {name=l82 lab=vdd}
C {lab_pin.sym} 1220 1030 0 1 {name=l83 lab=sn}
C {lab_pin.sym} 1220 1000 0 1 {name=l84 lab=vdd}
T {feeds the other latch and an output} 1260 990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1120 0 0 {name=Mnbufs l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 1120 0 0 {name=l85 lab=s}
C {lab_pin.sym} 1220 1090 0 1 {name=l86 lab=sn}
C {lab_pin.sym} 1220 1150 0 1 {name=l87 lab=vss}
C {lab_pin.sym} 1220 1120 0 1 {name=l88 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1000 0 0 {name=Mpbufsb l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 1000 0 0 {name=l89 lab=sb}
C {lab_pin.sym} 1520 970 0 1 {name=l90 lab=vdd}
C {lab_pin.sym} 1520 1030 0 1 {name=l91 lab=sbn}
C {lab_pin.sym} 1520 1000 0 1 {name=l92 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1120 0 0 {name=Mnbufsb l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 1120 0 0 {name=l93 lab=sb}
C {lab_pin.sym} 1520 1090 0 1 {name=l94 lab=sbn}
C {lab_pin.sym} 1520 1150 0 1 {name=l95 lab=vss}
C {lab_pin.sym} 1520 1120 0 1 {name=l96 lab=vss}
T {OUTPUTS} 0 1800 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1900 0 0 {name=Mpouti l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 1900 0 0 {name=l97 lab=mn}
C {lab_pin.sym} 20 1870 0 1 {name=l98 lab=vdd}
C {lab_pin.sym} 20 1930 0 1 {name=l99 lab=i}
C {lab_pin.sym} 20 1900 0 1 {name=l100 lab=vdd}
T {matched, all four equally loaded} 60 1890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2020 0 0 {name=Mnouti l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 2020 0 0 {name=l101 lab=mn}
C {lab_pin.sym} 20 1990 0 1 {name=l102 lab=i}
C {lab_pin.sym} 20 2050 0 1 {name=l103 lab=vss}
C {lab_pin.sym} 20 2020 0 1 {name=l104 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1900 0 0 {name=Mpoutib l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 1900 0 0 {name=l105 lab=mbn}
C {lab_pin.sym} 320 1870 0 1 {name=l106 lab=vdd}
C {lab_pin.sym} 320 1930 0 1 {name=l107 lab=ib}
C {lab_pin.sym} 320 1900 0 1 {name=l108 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 2020 0 0 {name=Mnoutib l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 2020 0 0 {name=l109 lab=mbn}
C {lab_pin.sym} 320 1990 0 1 {name=l110 lab=ib}
C {lab_pin.sym} 320 2050 0 1 {name=l111 lab=vss}
C {lab_pin.sym} 320 2020 0 1 {name=l112 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1900 0 0 {name=Mpoutq l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 1900 0 0 {name=l113 lab=sn}
C {lab_pin.sym} 620 1870 0 1 {name=l114 lab=vdd}
C {lab_pin.sym} 620 1930 0 1 {name=l115 lab=q}
C {lab_pin.sym} 620 1900 0 1 {name=l116 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 2020 0 0 {name=Mnoutq l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 2020 0 0 {name=l117 lab=sn}
C {lab_pin.sym} 620 1990 0 1 {name=l118 lab=q}
C {lab_pin.sym} 620 2050 0 1 {name=l119 lab=vss}
C {lab_pin.sym} 620 2020 0 1 {name=l120 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1900 0 0 {name=Mpoutqb l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 880 1900 0 0 {name=l121 lab=sbn}
C {lab_pin.sym} 920 1870 0 1 {name=l122 lab=vdd}
C {lab_pin.sym} 920 1930 0 1 {name=l123 lab=qb}
C {lab_pin.sym} 920 1900 0 1 {name=l124 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 2020 0 0 {name=Mnoutqb l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 880 2020 0 0 {name=l125 lab=sbn}
C {lab_pin.sym} 920 1990 0 1 {name=l126 lab=qb}
C {lab_pin.sym} 920 2050 0 1 {name=l127 lab=vss}
C {lab_pin.sym} 920 2020 0 1 {name=l128 lab=vss}
T {WIRE LOAD ESTIMATES} 0 2300 0 0 0.4 0.4 {}
C {capa.sym} 0 2400 0 0 {name=Cwi m=1 value=15f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 0 2370 0 0 {name=l129 lab=i}
C {lab_pin.sym} 0 2430 0 0 {name=l130 lab=vss}
T {route to the phase generator} 30 2390 0 0 0.2 0.2 {}
C {capa.sym} 300 2400 0 0 {name=Cwib m=1 value=15f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 300 2370 0 0 {name=l131 lab=ib}
C {lab_pin.sym} 300 2430 0 0 {name=l132 lab=vss}
C {capa.sym} 600 2400 0 0 {name=Cwq m=1 value=15f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 600 2370 0 0 {name=l133 lab=q}
C {lab_pin.sym} 600 2430 0 0 {name=l134 lab=vss}
C {capa.sym} 900 2400 0 0 {name=Cwqb m=1 value=15f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 900 2370 0 0 {name=l135 lab=qb}
C {lab_pin.sym} 900 2430 0 0 {name=l136 lab=vss}
