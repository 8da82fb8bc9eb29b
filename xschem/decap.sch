v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -600 -360 0 0 {name=p2 lab=vss}
T {DIRECT} 0 -300 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -200 0 0 {name=Mdirect l=5u w=10u ng=1 m=400 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 -200 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 20 -230 0 1 {name=l2 lab=vss}
C {lab_pin.sym} 20 -170 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 -200 0 1 {name=l4 lab=vss}
T {254 pF in inversion, holds one slot's 1.8 pC within 7 mV} 60 -210 0 0 0.2 0.2 {}
T {DAMPED} 500 -300 0 0 0.4 0.4 {}
C {sg13g2_pr/rsil.sym} 500 -260 0 0 {name=Rdamp w=4e-6 l=1e-6 model=rsil body=vss spiceprefix=X b=0 m=3}
C {lab_pin.sym} 500 -290 0 0 {name=l5 lab=vdd}
C {lab_pin.sym} 500 -230 0 0 {name=l6 lab=damp}
T {1.3 ohm, about 1.4 times sqrt(L/C) of the package against the chip} 560 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -100 0 0 {name=Mdamped l=5u w=10u ng=1 m=800 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 -100 0 0 {name=l8 lab=damp}
C {lab_pin.sym} 520 -130 0 1 {name=l9 lab=vss}
C {lab_pin.sym} 520 -70 0 1 {name=l10 lab=vss}
C {lab_pin.sym} 520 -100 0 1 {name=l11 lab=vss}
T {508 pF, twice the direct part, holds the package resonance near 200 MHz to a Q of about 2.5} 560 -110 0 0 0.2 0.2 {}
