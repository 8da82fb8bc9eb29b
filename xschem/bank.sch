v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -800 0 0 {name=p1 lab=vx}
C {iopin.sym} -600 -760 0 0 {name=p2 lab=rx}
C {ipin.sym} -600 -720 0 0 {name=p3 lab=gin0}
C {ipin.sym} -600 -680 0 0 {name=p4 lab=gin1}
C {ipin.sym} -600 -640 0 0 {name=p5 lab=gin2}
C {ipin.sym} -600 -600 0 0 {name=p6 lab=gin3}
C {ipin.sym} -600 -560 0 0 {name=p7 lab=gin4}
C {ipin.sym} -600 -520 0 0 {name=p8 lab=gin5}
C {ipin.sym} -600 -480 0 0 {name=p9 lab=gin6}
C {ipin.sym} -600 -440 0 0 {name=p10 lab=gin7}
C {ipin.sym} -600 -400 0 0 {name=p11 lab=gout0}
C {ipin.sym} -600 -360 0 0 {name=p12 lab=gout1}
C {ipin.sym} -600 -320 0 0 {name=p13 lab=gout2}
C {ipin.sym} -600 -280 0 0 {name=p14 lab=gout3}
C {ipin.sym} -600 -240 0 0 {name=p15 lab=gout4}
C {ipin.sym} -600 -200 0 0 {name=p16 lab=gout5}
C {ipin.sym} -600 -160 0 0 {name=p17 lab=gout6}
C {ipin.sym} -600 -120 0 0 {name=p18 lab=gout7}
C {iopin.sym} -600 -80 0 0 {name=p19 lab=vdd}
C {iopin.sym} -600 -40 0 0 {name=p20 lab=vss}
T {LAST DRIVER STAGES} 0 -1000 0 0 0.4 0.4 {}
T {SWITCHES} 0 -200 0 0 0.4 0.4 {}
T {CAPACITORS} 0 500 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -900 0 0 {name=Mpin0 l=0.13u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -900 0 0 {name=l1 lab=gin0}
C {lab_pin.sym} 20 -930 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} 20 -870 0 1 {name=l3 lab=swin0}
C {lab_pin.sym} 20 -900 0 1 {name=l4 lab=vdd}
T {2:1 of the nmos for even edges} 60 -910 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -780 0 0 {name=Mnin0 l=0.13u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 -780 0 0 {name=l5 lab=gin0}
C {lab_pin.sym} 20 -810 0 1 {name=l6 lab=swin0}
C {lab_pin.sym} 20 -750 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 20 -780 0 1 {name=l8 lab=vss}
T {drives 0.25 pF of switch gate} 60 -790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -100 0 0 {name=Mswin0 l=0.13u w=150u ng=30 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 -100 0 0 {name=l9 lab=swin0}
C {lab_pin.sym} 20 -130 0 1 {name=l10 lab=rx}
C {lab_pin.sym} 20 -70 0 1 {name=l11 lab=path0}
C {lab_pin.sym} 20 -100 0 1 {name=l12 lab=vss}
T {Ron 4.2 ohm tt, 5 um fingers} 60 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -900 0 0 {name=Mpin1 l=0.13u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 -900 0 0 {name=l13 lab=gin1}
C {lab_pin.sym} 320 -930 0 1 {name=l14 lab=vdd}
C {lab_pin.sym} 320 -870 0 1 {name=l15 lab=swin1}
C {lab_pin.sym} 320 -900 0 1 {name=l16 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -780 0 0 {name=Mnin1 l=0.13u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 -780 0 0 {name=l17 lab=gin1}
C {lab_pin.sym} 320 -810 0 1 {name=l18 lab=swin1}
C {lab_pin.sym} 320 -750 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 320 -780 0 1 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -100 0 0 {name=Mswin1 l=0.13u w=150u ng=30 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 -100 0 0 {name=l21 lab=swin1}
C {lab_pin.sym} 320 -130 0 1 {name=l22 lab=rx}
C {lab_pin.sym} 320 -70 0 1 {name=l23 lab=path1}
C {lab_pin.sym} 320 -100 0 1 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -900 0 0 {name=Mpin2 l=0.13u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 -900 0 0 {name=l25 lab=gin2}
C {lab_pin.sym} 620 -930 0 1 {name=l26 lab=vdd}
C {lab_pin.sym} 620 -870 0 1 {name=l27 lab=swin2}
C {lab_pin.sym} 620 -900 0 1 {name=l28 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -780 0 0 {name=Mnin2 l=0.13u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 -780 0 0 {name=l29 lab=gin2}
C {lab_pin.sym} 620 -810 0 1 {name=l30 lab=swin2}
C {lab_pin.sym} 620 -750 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 620 -780 0 1 {name=l32 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -100 0 0 {name=Mswin2 l=0.13u w=150u ng=30 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 -100 0 0 {name=l33 lab=swin2}
C {lab_pin.sym} 620 -130 0 1 {name=l34 lab=rx}
C {lab_pin.sym} 620 -70 0 1 {name=l35 lab=path2}
C {lab_pin.sym} 620 -100 0 1 {name=l36 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -900 0 0 {name=Mpin3 l=0.13u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 880 -900 0 0 {name=l37 lab=gin3}
C {lab_pin.sym} 920 -930 0 1 {name=l38 lab=vdd}
C {lab_pin.sym} 920 -870 0 1 {name=l39 lab=swin3}
C {lab_pin.sym} 920 -900 0 1 {name=l40 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -780 0 0 {name=Mnin3 l=0.13u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 880 -780 0 0 {name=l41 lab=gin3}
C {lab_pin.sym} 920 -810 0 1 {name=l42 lab=swin3}
C {lab_pin.sym} 920 -750 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 920 -780 0 1 {name=l44 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -100 0 0 {name=Mswin3 l=0.13u w=150u ng=30 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 880 -100 0 0 {name=l45 lab=swin3}
C {lab_pin.sym} 920 -130 0 1 {name=l46 lab=rx}
C {lab_pin.sym} 920 -70 0 1 {name=l47 lab=path3}
C {lab_pin.sym} 920 -100 0 1 {name=l48 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -900 0 0 {name=Mpin4 l=0.13u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 -900 0 0 {name=l49 lab=gin4}
C {lab_pin.sym} 1220 -930 0 1 {name=l50 lab=vdd}
C {lab_pin.sym} 1220 -870 0 1 {name=l51 lab=swin4}
C {lab_pin.sym} 1220 -900 0 1 {name=l52 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -780 0 0 {name=Mnin4 l=0.13u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 -780 0 0 {name=l53 lab=gin4}
C {lab_pin.sym} 1220 -810 0 1 {name=l54 lab=swin4}
C {lab_pin.sym} 1220 -750 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 1220 -780 0 1 {name=l56 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -100 0 0 {name=Mswin4 l=0.13u w=150u ng=30 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 -100 0 0 {name=l57 lab=swin4}
C {lab_pin.sym} 1220 -130 0 1 {name=l58 lab=rx}
C {lab_pin.sym} 1220 -70 0 1 {name=l59 lab=path4}
C {lab_pin.sym} 1220 -100 0 1 {name=l60 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -900 0 0 {name=Mpin5 l=0.13u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 -900 0 0 {name=l61 lab=gin5}
C {lab_pin.sym} 1520 -930 0 1 {name=l62 lab=vdd}
C {lab_pin.sym} 1520 -870 0 1 {name=l63 lab=swin5}
C {lab_pin.sym} 1520 -900 0 1 {name=l64 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 -780 0 0 {name=Mnin5 l=0.13u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 -780 0 0 {name=l65 lab=gin5}
C {lab_pin.sym} 1520 -810 0 1 {name=l66 lab=swin5}
C {lab_pin.sym} 1520 -750 0 1 {name=l67 lab=vss}
C {lab_pin.sym} 1520 -780 0 1 {name=l68 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 -100 0 0 {name=Mswin5 l=0.13u w=150u ng=30 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 -100 0 0 {name=l69 lab=swin5}
C {lab_pin.sym} 1520 -130 0 1 {name=l70 lab=rx}
C {lab_pin.sym} 1520 -70 0 1 {name=l71 lab=path5}
C {lab_pin.sym} 1520 -100 0 1 {name=l72 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -900 0 0 {name=Mpin6 l=0.13u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 -900 0 0 {name=l73 lab=gin6}
C {lab_pin.sym} 1820 -930 0 1 {name=l74 lab=vdd}
C {lab_pin.sym} 1820 -870 0 1 {name=l75 lab=swin6}
C {lab_pin.sym} 1820 -900 0 1 {name=l76 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 -780 0 0 {name=Mnin6 l=0.13u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 -780 0 0 {name=l77 lab=gin6}
C {lab_pin.sym} 1820 -810 0 1 {name=l78 lab=swin6}
C {lab_pin.sym} 1820 -750 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 1820 -780 0 1 {name=l80 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 -100 0 0 {name=Mswin6 l=0.13u w=150u ng=30 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 -100 0 0 {name=l81 lab=swin6}
C {lab_pin.sym} 1820 -130 0 1 {name=l82 lab=rx}
C {lab_pin.sym} 1820 -70 0 1 {name=l83 lab=path6}
C {lab_pin.sym} 1820 -100 0 1 {name=l84 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 -900 0 0 {name=Mpin7 l=0.13u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2080 -900 0 0 {name=l85 lab=gin7}
C {lab_pin.sym} 2120 -930 0 1 {name=l86 lab=vdd}
C {lab_pin.sym} 2120 -870 0 1 {name=l87 lab=swin7}
C {lab_pin.sym} 2120 -900 0 1 {name=l88 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 -780 0 0 {name=Mnin7 l=0.13u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2080 -780 0 0 {name=l89 lab=gin7}
C {lab_pin.sym} 2120 -810 0 1 {name=l90 lab=swin7}
C {lab_pin.sym} 2120 -750 0 1 {name=l91 lab=vss}
C {lab_pin.sym} 2120 -780 0 1 {name=l92 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 -100 0 0 {name=Mswin7 l=0.13u w=150u ng=30 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2080 -100 0 0 {name=l93 lab=swin7}
C {lab_pin.sym} 2120 -130 0 1 {name=l94 lab=rx}
C {lab_pin.sym} 2120 -70 0 1 {name=l95 lab=path7}
C {lab_pin.sym} 2120 -100 0 1 {name=l96 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 -900 0 0 {name=Mpout0 l=0.13u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2480 -900 0 0 {name=l97 lab=gout0}
C {lab_pin.sym} 2520 -930 0 1 {name=l98 lab=vdd}
C {lab_pin.sym} 2520 -870 0 1 {name=l99 lab=swout0}
C {lab_pin.sym} 2520 -900 0 1 {name=l100 lab=vdd}
T {2:1 of the nmos for even edges} 2560 -910 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 -780 0 0 {name=Mnout0 l=0.13u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2480 -780 0 0 {name=l101 lab=gout0}
C {lab_pin.sym} 2520 -810 0 1 {name=l102 lab=swout0}
C {lab_pin.sym} 2520 -750 0 1 {name=l103 lab=vss}
C {lab_pin.sym} 2520 -780 0 1 {name=l104 lab=vss}
T {drives 0.25 pF of switch gate} 2560 -790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 -100 0 0 {name=Mswout0 l=0.13u w=150u ng=30 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2480 -100 0 0 {name=l105 lab=swout0}
C {lab_pin.sym} 2520 -130 0 1 {name=l106 lab=vx}
C {lab_pin.sym} 2520 -70 0 1 {name=l107 lab=path0}
C {lab_pin.sym} 2520 -100 0 1 {name=l108 lab=vss}
T {Ron 4.2 ohm tt, 5 um fingers} 2560 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 -900 0 0 {name=Mpout1 l=0.13u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2780 -900 0 0 {name=l109 lab=gout1}
C {lab_pin.sym} 2820 -930 0 1 {name=l110 lab=vdd}
C {lab_pin.sym} 2820 -870 0 1 {name=l111 lab=swout1}
C {lab_pin.sym} 2820 -900 0 1 {name=l112 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 -780 0 0 {name=Mnout1 l=0.13u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2780 -780 0 0 {name=l113 lab=gout1}
C {lab_pin.sym} 2820 -810 0 1 {name=l114 lab=swout1}
C {lab_pin.sym} 2820 -750 0 1 {name=l115 lab=vss}
C {lab_pin.sym} 2820 -780 0 1 {name=l116 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 -100 0 0 {name=Mswout1 l=0.13u w=150u ng=30 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2780 -100 0 0 {name=l117 lab=swout1}
C {lab_pin.sym} 2820 -130 0 1 {name=l118 lab=vx}
C {lab_pin.sym} 2820 -70 0 1 {name=l119 lab=path1}
C {lab_pin.sym} 2820 -100 0 1 {name=l120 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3100 -900 0 0 {name=Mpout2 l=0.13u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3080 -900 0 0 {name=l121 lab=gout2}
C {lab_pin.sym} 3120 -930 0 1 {name=l122 lab=vdd}
C {lab_pin.sym} 3120 -870 0 1 {name=l123 lab=swout2}
C {lab_pin.sym} 3120 -900 0 1 {name=l124 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3100 -780 0 0 {name=Mnout2 l=0.13u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3080 -780 0 0 {name=l125 lab=gout2}
C {lab_pin.sym} 3120 -810 0 1 {name=l126 lab=swout2}
C {lab_pin.sym} 3120 -750 0 1 {name=l127 lab=vss}
C {lab_pin.sym} 3120 -780 0 1 {name=l128 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3100 -100 0 0 {name=Mswout2 l=0.13u w=150u ng=30 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3080 -100 0 0 {name=l129 lab=swout2}
C {lab_pin.sym} 3120 -130 0 1 {name=l130 lab=vx}
C {lab_pin.sym} 3120 -70 0 1 {name=l131 lab=path2}
C {lab_pin.sym} 3120 -100 0 1 {name=l132 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3400 -900 0 0 {name=Mpout3 l=0.13u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3380 -900 0 0 {name=l133 lab=gout3}
C {lab_pin.sym} 3420 -930 0 1 {name=l134 lab=vdd}
C {lab_pin.sym} 3420 -870 0 1 {name=l135 lab=swout3}
C {lab_pin.sym} 3420 -900 0 1 {name=l136 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3400 -780 0 0 {name=Mnout3 l=0.13u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3380 -780 0 0 {name=l137 lab=gout3}
C {lab_pin.sym} 3420 -810 0 1 {name=l138 lab=swout3}
C {lab_pin.sym} 3420 -750 0 1 {name=l139 lab=vss}
C {lab_pin.sym} 3420 -780 0 1 {name=l140 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3400 -100 0 0 {name=Mswout3 l=0.13u w=150u ng=30 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3380 -100 0 0 {name=l141 lab=swout3}
C {lab_pin.sym} 3420 -130 0 1 {name=l142 lab=vx}
C {lab_pin.sym} 3420 -70 0 1 {name=l143 lab=path3}
C {lab_pin.sym} 3420 -100 0 1 {name=l144 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3700 -900 0 0 {name=Mpout4 l=0.13u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3680 -900 0 0 {name=l145 lab=gout4}
C {lab_pin.sym} 3720 -930 0 1 {name=l146 lab=vdd}
C {lab_pin.sym} 3720 -870 0 1 {name=l147 lab=swout4}
C {lab_pin.sym} 3720 -900 0 1 {name=l148 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3700 -780 0 0 {name=Mnout4 l=0.13u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3680 -780 0 0 {name=l149 lab=gout4}
C {lab_pin.sym} 3720 -810 0 1 {name=l150 lab=swout4}
C {lab_pin.sym} 3720 -750 0 1 {name=l151 lab=vss}
C {lab_pin.sym} 3720 -780 0 1 {name=l152 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3700 -100 0 0 {name=Mswout4 l=0.13u w=150u ng=30 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3680 -100 0 0 {name=l153 lab=swout4}
C {lab_pin.sym} 3720 -130 0 1 {name=l154 lab=vx}
C {lab_pin.sym} 3720 -70 0 1 {name=l155 lab=path4}
C {lab_pin.sym} 3720 -100 0 1 {name=l156 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 4000 -900 0 0 {name=Mpout5 l=0.13u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3980 -900 0 0 {name=l157 lab=gout5}
C {lab_pin.sym} 4020 -930 0 1 {name=l158 lab=vdd}
C {lab_pin.sym} 4020 -870 0 1 {name=l159 lab=swout5}
C {lab_pin.sym} 4020 -900 0 1 {name=l160 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 4000 -780 0 0 {name=Mnout5 l=0.13u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3980 -780 0 0 {name=l161 lab=gout5}
C {lab_pin.sym} 4020 -810 0 1 {name=l162 lab=swout5}
C {lab_pin.sym} 4020 -750 0 1 {name=l163 lab=vss}
C {lab_pin.sym} 4020 -780 0 1 {name=l164 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 4000 -100 0 0 {name=Mswout5 l=0.13u w=150u ng=30 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3980 -100 0 0 {name=l165 lab=swout5}
C {lab_pin.sym} 4020 -130 0 1 {name=l166 lab=vx}
C {lab_pin.sym} 4020 -70 0 1 {name=l167 lab=path5}
C {lab_pin.sym} 4020 -100 0 1 {name=l168 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 4300 -900 0 0 {name=Mpout6 l=0.13u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4280 -900 0 0 {name=l169 lab=gout6}
C {lab_pin.sym} 4320 -930 0 1 {name=l170 lab=vdd}
C {lab_pin.sym} 4320 -870 0 1 {name=l171 lab=swout6}
C {lab_pin.sym} 4320 -900 0 1 {name=l172 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 4300 -780 0 0 {name=Mnout6 l=0.13u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4280 -780 0 0 {name=l173 lab=gout6}
C {lab_pin.sym} 4320 -810 0 1 {name=l174 lab=swout6}
C {lab_pin.sym} 4320 -750 0 1 {name=l175 lab=vss}
C {lab_pin.sym} 4320 -780 0 1 {name=l176 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 4300 -100 0 0 {name=Mswout6 l=0.13u w=150u ng=30 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4280 -100 0 0 {name=l177 lab=swout6}
C {lab_pin.sym} 4320 -130 0 1 {name=l178 lab=vx}
C {lab_pin.sym} 4320 -70 0 1 {name=l179 lab=path6}
C {lab_pin.sym} 4320 -100 0 1 {name=l180 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 4600 -900 0 0 {name=Mpout7 l=0.13u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4580 -900 0 0 {name=l181 lab=gout7}
C {lab_pin.sym} 4620 -930 0 1 {name=l182 lab=vdd}
C {lab_pin.sym} 4620 -870 0 1 {name=l183 lab=swout7}
C {lab_pin.sym} 4620 -900 0 1 {name=l184 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 4600 -780 0 0 {name=Mnout7 l=0.13u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4580 -780 0 0 {name=l185 lab=gout7}
C {lab_pin.sym} 4620 -810 0 1 {name=l186 lab=swout7}
C {lab_pin.sym} 4620 -750 0 1 {name=l187 lab=vss}
C {lab_pin.sym} 4620 -780 0 1 {name=l188 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 4600 -100 0 0 {name=Mswout7 l=0.13u w=150u ng=30 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4580 -100 0 0 {name=l189 lab=swout7}
C {lab_pin.sym} 4620 -130 0 1 {name=l190 lab=vx}
C {lab_pin.sym} 4620 -70 0 1 {name=l191 lab=path7}
C {lab_pin.sym} 4620 -100 0 1 {name=l192 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 600 0 0 {name=C0[21:0] model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 570 0 0 {name=l193 lab=path0}
C {lab_pin.sym} 0 630 0 0 {name=l194 lab=vss}
T {22 units of 30x30 um, 29.8 pF a path} 30 540 0 0 0.2 0.2 {}
T {bottom plates on vss, the one die ground, with the switch bodies and guard rings} 30 660 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 600 0 0 {name=C1[21:0] model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 570 0 0 {name=l195 lab=path1}
C {lab_pin.sym} 300 630 0 0 {name=l196 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 600 600 0 0 {name=C2[21:0] model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 570 0 0 {name=l197 lab=path2}
C {lab_pin.sym} 600 630 0 0 {name=l198 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 900 600 0 0 {name=C3[21:0] model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 900 570 0 0 {name=l199 lab=path3}
C {lab_pin.sym} 900 630 0 0 {name=l200 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1200 600 0 0 {name=C4[21:0] model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 570 0 0 {name=l201 lab=path4}
C {lab_pin.sym} 1200 630 0 0 {name=l202 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1500 600 0 0 {name=C5[21:0] model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1500 570 0 0 {name=l203 lab=path5}
C {lab_pin.sym} 1500 630 0 0 {name=l204 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1800 600 0 0 {name=C6[21:0] model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1800 570 0 0 {name=l205 lab=path6}
C {lab_pin.sym} 1800 630 0 0 {name=l206 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2100 600 0 0 {name=C7[21:0] model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2100 570 0 0 {name=l207 lab=path7}
C {lab_pin.sym} 2100 630 0 0 {name=l208 lab=vss}
