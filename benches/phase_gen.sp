phase_gen and driver chain at the switch gates, three staggers

* SUPPLY
.include package.sp
Vdd vdd_board 0 {vdd}
Xpackage vdd_board vdd vss vx vx_pad rx rx_pad gnd_det package
Xdecap vdd vss decap

* CLOCK 1735.68 MHz
.param tclk=576.1431p
Vclkp clkp_source 0 pulse(0 {vdd} 0 40p 40p {tclk/2-40p} {tclk})
Vclkn clkn_source 0 pulse({vdd} 0 0 40p 40p {tclk/2-40p} {tclk})
Rclkp clkp_source clkp 50
Rclkn clkn_source clkn 50

* CONTROLS
* Stagger 01, then 10, then 00, each held for 3.2 periods of i4. The post script reads the last two
* periods of each. Stagger 01 is held 3.2 periods longer, because the package and the decoupling
* ring at about 220 MHz for some 10 ns after the clocks start.
.param tper={4*tclk}
.param t1={6.4*tper}
.param t2={9.6*tper}
Vrun run_source 0 pwl(0 {vdd})
Vs1 s1_source 0 pwl(0 0 {t1} 0 {t1+40p} {vdd} {t2} {vdd} {t2+40p} 0)
Vs0 s0_source 0 pwl(0 {vdd} {t1} {vdd} {t1+40p} 0)
Xbufrun run run_source vdd vss sg13g2_buf_2
Xbufs1 stagger1 s1_source vdd vss sg13g2_buf_2
Xbufs0 stagger0 s0_source vdd vss sg13g2_buf_2

* CHAIN
Xclock clkp clkn clk clkb vdd vss clock_rx
Xdiv8 clk clkb i8 i8b q8 q8b vdd vss div2
Xdiv4 i8 i8b i4 i4b q4 q4b vdd vss div2
Xphase i8 i8b q8 q8b i4 i4b q4 q4b run stagger1 stagger0
+ pin0 pin1 pin2 pin3 pin4 pin5 pin6 pin7 pout0 pout1 pout2 pout3 pout4 pout5 pout6 pout7 vdd vss phase_gen
Xdrvin0 pin0 gin0 vdd vss driver
Xdrvin1 pin1 gin1 vdd vss driver
Xdrvin2 pin2 gin2 vdd vss driver
Xdrvin3 pin3 gin3 vdd vss driver
Xdrvin4 pin4 gin4 vdd vss driver
Xdrvin5 pin5 gin5 vdd vss driver
Xdrvin6 pin6 gin6 vdd vss driver
Xdrvin7 pin7 gin7 vdd vss driver
Xdrvout0 pout0 gout0 vdd vss driver
Xdrvout1 pout1 gout1 vdd vss driver
Xdrvout2 pout2 gout2 vdd vss driver
Xdrvout3 pout3 gout3 vdd vss driver
Xdrvout4 pout4 gout4 vdd vss driver
Xdrvout5 pout5 gout5 vdd vss driver
Xdrvout6 pout6 gout6 vdd vss driver
Xdrvout7 pout7 gout7 vdd vss driver
Xbank vx_pad rx_pad gin0 gin1 gin2 gin3 gin4 gin5 gin6 gin7 gout0 gout1 gout2 gout3 gout4 gout5 gout6 gout7 vdd vss bank

* CONTROLLER
* The gate-level controller hangs on i4 with test and dir tied low, so that i4 carries its real
* load. Its outputs drive only its own buffers, and run and stagger still come from the sources above.
.include ../spice/test_ctrl_gates.sp
Xcontrol i4 vss vss control_run control_stagger1 control_stagger0 control_det_en control_mode1 control_mode0
+ vdd vss test_ctrl_io

* RING TERMINATION
Rvx vx 0 50
Rrx rx 0 50

* SWITCH THRESHOLD
* A replica of one bank switch, swept alone before the transient. Its threshold at this corner is
* the gate voltage for 100 nA per square with 50 mV across it, and the gates are read 0.1 V below.
.param switch_w=150u switch_l=0.13u
.csparam switch_squares={switch_w/switch_l}
Vreplica_gate replica_gate 0 0
Vreplica_drain replica_drain 0 0.05
Xreplica replica_drain replica_gate 0 0 sg13_lv_nmos w={switch_w} l={switch_l} ng=30

* DIVIDER START STATE
* A divider with both latch sides equal is a valid operating point, and the run can stay near it for
* nanoseconds. Start every divider from one consistent state instead (clk low, i8 high, q8 low).
.ic v(xdiv8.m)={vdd} v(xdiv8.mb)=0 v(xdiv8.s)=0 v(xdiv8.sb)={vdd}
.ic v(xdiv4.m)=0 v(xdiv4.mb)={vdd} v(xdiv4.s)=0 v(xdiv4.sb)={vdd}
.ic v(xphase.dummy_m)={vdd} v(xphase.dummy_mb)=0 v(xphase.dummy_s)=0 v(xphase.dummy_sb)={vdd}

.control
set wr_singlescale
set wr_vecnames
dc vreplica_gate 0 1 2m
let per_square = -i(vreplica_drain) / switch_squares
wrdata switch.txt per_square

tran 5p 29.5n
wrdata gates.txt v(xbank.swin0) v(xbank.swin1) v(xbank.swin2) v(xbank.swin3) v(xbank.swin4) v(xbank.swin5)
+ v(xbank.swin6) v(xbank.swin7) v(xbank.swout0) v(xbank.swout1) v(xbank.swout2) v(xbank.swout3) v(xbank.swout4)
+ v(xbank.swout5) v(xbank.swout6) v(xbank.swout7) v(stagger1) v(stagger0) v(vdd_board) i(vdd)
.endc

.end
