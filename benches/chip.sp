* circulator with its clock, supply, pins and board ring

.include ../spice/circulator.sp
.include ring.sp
.include package.sp

.param fclk=1735.68meg edge=40p

* SUPPLY
* The board's supply and ground reach the die through the package. The ring, the ports and
* every source stay on the board's ground.
vdd vdd_board 0 {vdd}
xpackage vdd_board vdd vss vx vx_pad rx rx_pad gnd_det package

* CLOCK
vclkp clkp_source 0 pulse(0 {vdd} 0 {edge} {edge} {0.5/fclk-edge} {1/fclk})
rclkp clkp_source clkp 50
vclkn clkn_source 0 pulse({vdd} 0 0 {edge} {edge} {0.5/fclk-edge} {1/fclk})
rclkn clkn_source clkn 50

* PINS
rdir dir_source dir 1k
rtest test_source test 1k
cdet det 0 10p
cmode1 mode1 0 1p
cmode0 mode0 0 1p

xdut clkp clkn dir test vx_pad rx_pad det mode1 mode0 vdd vss gnd_det circulator
xring vx tx ant rx ring

* DIVIDER START STATE
* A divider with both latch sides equal is a valid operating point that a run can hold for
* nanoseconds, so every divider starts from one consistent state (clk low, i8 high, q8 low).
.ic v(xdut.xdiv8.m)={vdd} v(xdut.xdiv8.mb)=0 v(xdut.xdiv8.s)=0 v(xdut.xdiv8.sb)={vdd}
.ic v(xdut.xdiv4.m)=0 v(xdut.xdiv4.mb)={vdd} v(xdut.xdiv4.s)=0 v(xdut.xdiv4.sb)={vdd}
.ic v(xdut.xphase.dummy_m)={vdd} v(xdut.xphase.dummy_mb)=0 v(xdut.xphase.dummy_s)=0 v(xdut.xphase.dummy_sb)={vdd}
