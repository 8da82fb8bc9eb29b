div2_margin: clock receiver and both dividers at 1.3 times the clock, with their load

* SUPPLY
.include package.sp
Vdd vdd_board 0 {vdd}
Xpackage vdd_board vdd vss vx vx_pad rx rx_pad gnd_det package
Xdecap vdd vss decap

* CLOCK 2256.384 MHz
* 1.3 times the 1735.68 MHz clock, which the dividers must still follow at the slow corners
.param fclk={1.3*1735.68meg} edge=40p
Vclkp clkp_source 0 pulse(0 {vdd} 0 {edge} {edge} {0.5/fclk-edge} {1/fclk})
Vclkn clkn_source 0 pulse({vdd} 0 0 {edge} {edge} {0.5/fclk-edge} {1/fclk})
Rclkp clkp_source clkp 50
Rclkn clkn_source clkn 50

* CONTROLS
* Clockwise, so every phase and driver switches as in normal operation
Vrun run_source 0 {vdd}
Vs1 s1_source 0 0
Vs0 s0_source 0 {vdd}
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
Rvx vx 0 50
Rrx rx 0 50

* CONTROLLER
* The gate-level controller hangs on i4 with test and dir tied low, as in normal operation, so
* that i4 carries its real load.
.include ../spice/test_ctrl_gates.sp
Xcontrol i4 vss vss control_run control_stagger1 control_stagger0 control_det_en control_mode1 control_mode0
+ vdd vss test_ctrl_io

* DIVIDER START STATE
* Same start state as the other benches (clk low, i8 high, q8 low), so the run does not sit
* on the balanced operating point of a latch.
.ic v(xdiv8.m)={vdd} v(xdiv8.mb)=0 v(xdiv8.s)=0 v(xdiv8.sb)={vdd}
.ic v(xdiv4.m)=0 v(xdiv4.mb)={vdd} v(xdiv4.s)=0 v(xdiv4.sb)={vdd}
.ic v(xphase.dummy_m)={vdd} v(xphase.dummy_mb)=0 v(xphase.dummy_s)=0 v(xphase.dummy_sb)={vdd}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(clkp) v(i8) v(i8b) v(q8) v(q8b) v(i4) v(i4b) v(q4) v(q4b) v(vdd) v(vss) v(vdd_board)
tran 5p 24n
wrdata divider.txt v(clkp) v(i8) v(i8b) v(q8) v(q8b) v(i4) v(i4b) v(q4) v(q4b) v(vdd) v(vss) v(vdd_board)
.endc

.end
