* nonreciprocal-ring assembly

.subckt circulator clkp clkn dir test vx rx det mode1 mode0 vdd vss gnd_det

* CLOCK PATH
xclock clkp clkn clk clkb vdd vss clock_rx
xdiv8 clk clkb i8 i8b q8 q8b vdd vss div2
xdiv4 i8 i8b i4 i4b q4 q4b vdd vss div2

* CONTROLLER
* test_ctrl enters through kit standard-cell buffers inside test_ctrl_io
xcontrol i4 test dir run stagger1 stagger0 det_en mode1 mode0 vdd vss test_ctrl_io

* PHASES AND DRIVERS
xphase i8 i8b q8 q8b i4 i4b q4 q4b run stagger1 stagger0 pin0 pin1 pin2 pin3 pin4 pin5 pin6 pin7 pout0 pout1 pout2 pout3 pout4 pout5 pout6 pout7 vdd vss phase_gen

xdrvin0 pin0 gin0 vdd vss driver
xdrvin1 pin1 gin1 vdd vss driver
xdrvin2 pin2 gin2 vdd vss driver
xdrvin3 pin3 gin3 vdd vss driver
xdrvin4 pin4 gin4 vdd vss driver
xdrvin5 pin5 gin5 vdd vss driver
xdrvin6 pin6 gin6 vdd vss driver
xdrvin7 pin7 gin7 vdd vss driver
xdrvout0 pout0 gout0 vdd vss driver
xdrvout1 pout1 gout1 vdd vss driver
xdrvout2 pout2 gout2 vdd vss driver
xdrvout3 pout3 gout3 vdd vss driver
xdrvout4 pout4 gout4 vdd vss driver
xdrvout5 pout5 gout5 vdd vss driver
xdrvout6 pout6 gout6 vdd vss driver
xdrvout7 pout7 gout7 vdd vss driver

* BANK AND DETECTOR
xbank vx rx gin0 gin1 gin2 gin3 gin4 gin5 gin6 gin7 gout0 gout1 gout2 gout3 gout4 gout5 gout6 gout7 vdd vss bank
* The detector's reference has a ground pad of its own, because the bank's return current
* flows in vss.
xdetector rx det_en det vdd gnd_det detector

* SUPPLY DECOUPLING
xdecap vdd vss decap

* RF PADS
xpadvx vx vdd vss rf_pad
xpadrx rx vdd vss rf_pad

.ends circulator

* The kit's bondpad model is empty, so the pad's capacitance is an estimate for an 80 um top-metal pad.
.subckt rf_pad pad vdd vss
cpad pad vss 80f
xesdup vdd pad vss diodevdd_2kv
xesddown vdd pad vss diodevss_2kv
.ends rf_pad
