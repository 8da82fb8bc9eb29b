v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 -1200 0 0 {name=p1 lab=in}
C {opin.sym} -600 -1160 0 0 {name=p2 lab=out}
C {iopin.sym} -600 -1120 0 0 {name=p3 lab=vdd}
C {iopin.sym} -600 -1080 0 0 {name=p4 lab=vss}
T {TAPER} 0 -300 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=Mp1 l=0.13u w=1.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -200 0 0 {name=l1 lab=in}
C {lab_pin.sym} 20 -230 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} 20 -170 0 1 {name=l3 lab=stage1}
C {lab_pin.sym} 20 -200 0 1 {name=l4 lab=vdd}
T {light load on the phase generator} 60 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -80 0 0 {name=Mn1 l=0.13u w=1.35u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 -80 0 0 {name=l5 lab=in}
C {lab_pin.sym} 20 -110 0 1 {name=l6 lab=stage1}
C {lab_pin.sym} 20 -50 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 20 -80 0 1 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -200 0 0 {name=Mp2 l=0.13u w=4.8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 -200 0 0 {name=l9 lab=stage1}
C {lab_pin.sym} 320 -230 0 1 {name=l10 lab=vdd}
C {lab_pin.sym} 320 -170 0 1 {name=l11 lab=stage2}
C {lab_pin.sym} 320 -200 0 1 {name=l12 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -80 0 0 {name=Mn2 l=0.13u w=3.2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 -80 0 0 {name=l13 lab=stage1}
C {lab_pin.sym} 320 -110 0 1 {name=l14 lab=stage2}
C {lab_pin.sym} 320 -50 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 320 -80 0 1 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -200 0 0 {name=Mp3 l=0.13u w=13u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 -200 0 0 {name=l17 lab=stage2}
C {lab_pin.sym} 620 -230 0 1 {name=l18 lab=vdd}
C {lab_pin.sym} 620 -170 0 1 {name=l19 lab=out}
C {lab_pin.sym} 620 -200 0 1 {name=l20 lab=vdd}
T {about 80 fF of last stage and route} 660 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -80 0 0 {name=Mn3 l=0.13u w=6.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 -80 0 0 {name=l21 lab=stage2}
C {lab_pin.sym} 620 -110 0 1 {name=l22 lab=out}
C {lab_pin.sym} 620 -50 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 620 -80 0 1 {name=l24 lab=vss}
T {WIRE LOAD ESTIMATES} 0 200 0 0 0.4 0.4 {}
C {capa.sym} 0 300 0 0 {name=Cwout m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 0 270 0 0 {name=l25 lab=out}
C {lab_pin.sym} 0 330 0 0 {name=l26 lab=vss}
T {route to the last stage} 30 290 0 0 0.2 0.2 {}
