v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 -1200 0 0 {name=p1 lab=clkp}
C {ipin.sym} -600 -1160 0 0 {name=p2 lab=clkn}
C {opin.sym} -600 -1120 0 0 {name=p3 lab=clk}
C {opin.sym} -600 -1080 0 0 {name=p4 lab=clkb}
C {iopin.sym} -600 -1040 0 0 {name=p5 lab=vdd}
C {iopin.sym} -600 -1000 0 0 {name=p6 lab=vss}
T {RECEIVERS} 0 -300 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=Mpclkp1 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -200 0 0 {name=l1 lab=clkp}
C {lab_pin.sym} 20 -230 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} 20 -170 0 1 {name=l3 lab=clkp_n}
C {lab_pin.sym} 20 -200 0 1 {name=l4 lab=vdd}
T {3:2, threshold near vdd/2} 60 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -80 0 0 {name=Mnclkp1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 -80 0 0 {name=l5 lab=clkp}
C {lab_pin.sym} 20 -110 0 1 {name=l6 lab=clkp_n}
C {lab_pin.sym} 20 -50 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 20 -80 0 1 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -200 0 0 {name=Mpclkp2 l=0.13u w=3u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 -200 0 0 {name=l9 lab=clkp_n}
C {lab_pin.sym} 320 -230 0 1 {name=l10 lab=vdd}
C {lab_pin.sym} 320 -170 0 1 {name=l11 lab=clk}
C {lab_pin.sym} 320 -200 0 1 {name=l12 lab=vdd}
T {drives the first divider} 360 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -80 0 0 {name=Mnclkp2 l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 -80 0 0 {name=l13 lab=clkp_n}
C {lab_pin.sym} 320 -110 0 1 {name=l14 lab=clk}
C {lab_pin.sym} 320 -50 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 320 -80 0 1 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -200 0 0 {name=Mpclkn1 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 880 -200 0 0 {name=l17 lab=clkn}
C {lab_pin.sym} 920 -230 0 1 {name=l18 lab=vdd}
C {lab_pin.sym} 920 -170 0 1 {name=l19 lab=clkn_n}
C {lab_pin.sym} 920 -200 0 1 {name=l20 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -80 0 0 {name=Mnclkn1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 880 -80 0 0 {name=l21 lab=clkn}
C {lab_pin.sym} 920 -110 0 1 {name=l22 lab=clkn_n}
C {lab_pin.sym} 920 -50 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 920 -80 0 1 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -200 0 0 {name=Mpclkn2 l=0.13u w=3u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 -200 0 0 {name=l25 lab=clkn_n}
C {lab_pin.sym} 1220 -230 0 1 {name=l26 lab=vdd}
C {lab_pin.sym} 1220 -170 0 1 {name=l27 lab=clkb}
C {lab_pin.sym} 1220 -200 0 1 {name=l28 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -80 0 0 {name=Mnclkn2 l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 -80 0 0 {name=l29 lab=clkn_n}
C {lab_pin.sym} 1220 -110 0 1 {name=l30 lab=clkb}
C {lab_pin.sym} 1220 -50 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 1220 -80 0 1 {name=l32 lab=vss}
T {COMPLEMENT KEEPER} 0 100 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=Mpkeep1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 200 0 0 {name=l33 lab=clkp_n}
C {lab_pin.sym} 20 170 0 1 {name=l34 lab=vdd}
C {lab_pin.sym} 20 230 0 1 {name=l35 lab=clkn_n}
C {lab_pin.sym} 20 200 0 1 {name=l36 lab=vdd}
T {weak, pulls the two sides into antiphase} 60 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 320 0 0 {name=Mnkeep1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 320 0 0 {name=l37 lab=clkp_n}
C {lab_pin.sym} 20 290 0 1 {name=l38 lab=clkn_n}
C {lab_pin.sym} 20 350 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 20 320 0 1 {name=l40 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 200 0 0 {name=Mpkeep2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 200 0 0 {name=l41 lab=clkn_n}
C {lab_pin.sym} 320 170 0 1 {name=l42 lab=vdd}
C {lab_pin.sym} 320 230 0 1 {name=l43 lab=clkp_n}
C {lab_pin.sym} 320 200 0 1 {name=l44 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 320 0 0 {name=Mnkeep2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 320 0 0 {name=l45 lab=clkn_n}
C {lab_pin.sym} 320 290 0 1 {name=l46 lab=clkp_n}
C {lab_pin.sym} 320 350 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 320 320 0 1 {name=l48 lab=vss}
T {WIRE LOAD ESTIMATES} 0 500 0 0 0.4 0.4 {}
C {capa.sym} 0 600 0 0 {name=Cwclkp m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 0 570 0 0 {name=l49 lab=clkp}
C {lab_pin.sym} 0 630 0 0 {name=l50 lab=vss}
T {pad route} 30 590 0 0 0.2 0.2 {}
C {capa.sym} 300 600 0 0 {name=Cwclkn m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 300 570 0 0 {name=l51 lab=clkn}
C {lab_pin.sym} 300 630 0 0 {name=l52 lab=vss}
C {capa.sym} 600 600 0 0 {name=Cwclk m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 600 570 0 0 {name=l53 lab=clk}
C {lab_pin.sym} 600 630 0 0 {name=l54 lab=vss}
T {route to the divider} 630 590 0 0 0.2 0.2 {}
C {capa.sym} 900 600 0 0 {name=Cwclkb m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 900 570 0 0 {name=l55 lab=clkb}
C {lab_pin.sym} 900 630 0 0 {name=l56 lab=vss}
