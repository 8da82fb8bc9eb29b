v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 -800 0 0 {name=p1 lab=rf}
C {ipin.sym} -600 -760 0 0 {name=p2 lab=en}
C {opin.sym} -600 -720 0 0 {name=p3 lab=out}
C {iopin.sym} -600 -680 0 0 {name=p4 lab=vdd}
C {iopin.sym} -600 -640 0 0 {name=p5 lab=vss}
T {ENABLE} 0 -1100 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -1000 0 0 {name=Mip l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -1000 0 0 {name=l1 lab=en}
C {lab_pin.sym} 20 -1030 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} 20 -970 0 1 {name=l3 lab=enb}
C {lab_pin.sym} 20 -1000 0 1 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -880 0 0 {name=Min l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 -880 0 0 {name=l5 lab=en}
C {lab_pin.sym} 20 -910 0 1 {name=l6 lab=enb}
C {lab_pin.sym} 20 -850 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 20 -880 0 1 {name=l8 lab=vss}
T {drives only switch gates} 60 -890 0 0 0.2 0.2 {}
T {BIAS} 500 -1100 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -1000 0 0 {name=Msw l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 480 -1000 0 0 {name=l9 lab=enb}
C {lab_pin.sym} 520 -1030 0 1 {name=l10 lab=vdd}
C {lab_pin.sym} 520 -970 0 1 {name=l11 lab=vb}
C {lab_pin.sym} 520 -1000 0 1 {name=l12 lab=vdd}
T {header for both bias branches, about 10 mV drop} 560 -1010 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 500 -820 0 0 {name=R0 w=0.5e-6 l=80e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 -850 0 1 {name=l13 lab=vb}
C {lab_pin.sym} 500 -790 0 1 {name=l14 lab=nb}
T {42k, about 22 uA into M0} 560 -830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -680 0 0 {name=M0 l=0.26u w=128u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 -680 0 0 {name=l15 lab=nb}
C {lab_pin.sym} 520 -710 0 1 {name=l16 lab=nb}
C {lab_pin.sym} 520 -650 0 1 {name=l17 lab=vss}
C {lab_pin.sym} 520 -680 0 1 {name=l18 lab=vss}
T {8:1 replica of M1, low impedance at nb} 560 -690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -680 0 0 {name=Mpd l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 -680 0 0 {name=l19 lab=enb}
C {lab_pin.sym} 820 -710 0 1 {name=l20 lab=nb}
C {lab_pin.sym} 820 -650 0 1 {name=l21 lab=vss}
C {lab_pin.sym} 820 -680 0 1 {name=l22 lab=vss}
C {sg13g2_pr/rppd.sym} 1100 -820 0 0 {name=Rs w=0.5e-6 l=82e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1100 -850 0 1 {name=l23 lab=vb}
C {lab_pin.sym} 1100 -790 0 1 {name=l24 lab=ns}
T {43k, about 20 uA into M0s} 1160 -830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -680 0 0 {name=M0s l=0.26u w=20u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1080 -680 0 0 {name=l25 lab=ns}
C {lab_pin.sym} 1120 -710 0 1 {name=l26 lab=ns}
C {lab_pin.sym} 1120 -650 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 1120 -680 0 1 {name=l28 lab=vss}
T {1:9 of the follower sink} 1160 -690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -680 0 0 {name=Mpds l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 -680 0 0 {name=l29 lab=enb}
C {lab_pin.sym} 1420 -710 0 1 {name=l30 lab=ns}
C {lab_pin.sym} 1420 -650 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 1420 -680 0 1 {name=l32 lab=vss}
T {All resistors are rppd, whose corner spread is 10% against 25% for rhigh.} 500 -560 0 0 0.2 0.2 {}
T {The core and the sink have separate references. With one shared, out coupled through} 500 -530 0 0 0.2 0.2 {}
T {the sink's gate-drain capacitance into the core bias and rang after each RF step.} 500 -510 0 0 0.2 0.2 {}
T {INPUT COUPLING} 0 -420 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cmim.sym} 0 -300 0 0 {name=Cc model=cap_cmim w=12e-6 l=12e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 -330 0 1 {name=l33 lab=ng}
C {lab_pin.sym} 0 -270 0 1 {name=l34 lab=rf}
T {216 fF, about 4x the gate node, bottom plate (c1) on rf} 60 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 -160 0 0 {name=Rb w=0.5e-6 l=10.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -190 0 1 {name=l35 lab=nb}
C {lab_pin.sym} 0 -130 0 1 {name=l36 lab=ng}
T {Rb is kept low (5.6k, about 2 ns with Cc) so the gate} 60 -180 0 0 0.2 0.2 {}
T {recovers within a dwell after each RF step. M0 shunts} 60 -160 0 0 0.2 0.2 {}
T {the RF that leaks through it.} 60 -140 0 0 0.2 0.2 {}
T {SQUARE-LAW CORE} 600 -420 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -100 0 0 {name=M1 l=0.26u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 -100 0 0 {name=l37 lab=ng}
C {lab_pin.sym} 620 -130 0 1 {name=l38 lab=nd}
C {lab_pin.sym} 620 -70 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 620 -100 0 1 {name=l40 lab=vss}
T {16u holds about 4.5 uA in weak inversion} 660 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -300 0 0 {name=M3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 -300 0 0 {name=l41 lab=nd}
C {lab_pin.sym} 620 -330 0 1 {name=l42 lab=vdd}
C {lab_pin.sym} 620 -270 0 1 {name=l43 lab=nd}
C {lab_pin.sym} 620 -300 0 1 {name=l44 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -300 0 0 {name=M4 l=0.13u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 880 -300 0 0 {name=l45 lab=nd}
C {lab_pin.sym} 920 -330 0 1 {name=l46 lab=vdd}
C {lab_pin.sym} 920 -270 0 1 {name=l47 lab=v1}
C {lab_pin.sym} 920 -300 0 1 {name=l48 lab=vdd}
T {1:4 mirror, so out rises with RF power} 940 -360 0 0 0.2 0.2 {}
T {Short and narrow to keep nd light, because the mirror starts from off when en rises} 940 -340 0 0 0.2 0.2 {}
T {and must settle within one dwell} 940 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -100 0 0 {name=M5 l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 880 -100 0 0 {name=l49 lab=v1}
C {lab_pin.sym} 920 -130 0 1 {name=l50 lab=v1}
C {lab_pin.sym} 920 -70 0 1 {name=l51 lab=x}
C {lab_pin.sym} 920 -100 0 1 {name=l52 lab=vss}
T {level shift at the follower's density} 960 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 900 60 0 0 {name=R1 w=0.5e-6 l=42e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 30 0 1 {name=l53 lab=x}
C {lab_pin.sym} 900 90 0 1 {name=l54 lab=vss}
T {22k sets the gain} 960 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -100 0 0 {name=Mpv l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 -100 0 0 {name=l55 lab=enb}
C {lab_pin.sym} 1220 -130 0 1 {name=l56 lab=v1}
C {lab_pin.sym} 1220 -70 0 1 {name=l57 lab=vss}
C {lab_pin.sym} 1220 -100 0 1 {name=l58 lab=vss}
T {OUTPUT FOLLOWER} 1500 -420 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 -300 0 0 {name=Mf l=0.13u w=80u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 -300 0 0 {name=l59 lab=v1}
C {lab_pin.sym} 1520 -330 0 1 {name=l60 lab=vdd}
C {lab_pin.sym} 1520 -270 0 1 {name=l61 lab=out}
C {lab_pin.sym} 1520 -300 0 1 {name=l62 lab=vss}
T {about 200 ohm into the probe} 1560 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 -100 0 0 {name=Ms l=0.26u w=180u ng=18 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 -100 0 0 {name=l63 lab=ns}
C {lab_pin.sym} 1520 -130 0 1 {name=l64 lab=out}
C {lab_pin.sym} 1520 -70 0 1 {name=l65 lab=vss}
C {lab_pin.sym} 1520 -100 0 1 {name=l66 lab=vss}
T {about 250 uA, wide to stay saturated with out near 0.2 V} 1560 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 -100 0 0 {name=Mpo l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 -100 0 0 {name=l67 lab=enb}
C {lab_pin.sym} 1820 -130 0 1 {name=l68 lab=out}
C {lab_pin.sym} 1820 -70 0 1 {name=l69 lab=vss}
C {lab_pin.sym} 1820 -100 0 1 {name=l70 lab=vss}
T {Minimum-size pull-downs hold nb, ns, v1 and out at vss while en is low.} 1500 20 0 0 0.2 0.2 {}
T {WIRE LOAD ESTIMATES} 0 250 0 0 0.4 0.4 {}
C {capa.sym} 0 350 0 0 {name=Cwrf m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 0 320 0 1 {name=l71 lab=rf}
C {lab_pin.sym} 0 380 0 1 {name=l72 lab=vss}
T {route from the rx pad} 30 340 0 0 0.2 0.2 {}
C {capa.sym} 300 350 0 0 {name=Cwg m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 300 320 0 1 {name=l73 lab=ng}
C {lab_pin.sym} 300 380 0 1 {name=l74 lab=vss}
T {gate route} 330 340 0 0 0.2 0.2 {}
C {capa.sym} 600 350 0 0 {name=Cwnd m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 600 320 0 1 {name=l75 lab=nd}
C {lab_pin.sym} 600 380 0 1 {name=l76 lab=vss}
T {mirror gates} 630 340 0 0 0.2 0.2 {}
C {capa.sym} 900 350 0 0 {name=Cwv1 m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 900 320 0 1 {name=l77 lab=v1}
C {lab_pin.sym} 900 380 0 1 {name=l78 lab=vss}
T {follower gate route} 930 340 0 0 0.2 0.2 {}
C {capa.sym} 1200 350 0 0 {name=Cwout m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1200 320 0 1 {name=l79 lab=out}
C {lab_pin.sym} 1200 380 0 1 {name=l80 lab=vss}
T {route to the det pad} 1230 340 0 0 0.2 0.2 {}
