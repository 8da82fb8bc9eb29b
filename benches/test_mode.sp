test_mode: the controller steps its states twice, with the Tx drive on and then off

.include chip.sp
.include ../spice/test_ctrl_io_dwell16.sp

* PORTS
* The first pass (passive, reciprocal, clockwise, counter-clockwise) runs with -10 dBm at Tx. The
* drive fades out early in the second passive dwell, and the second pass gives the Tx-off readings
* of the reciprocal and clockwise states. The run ends once the last of them is read.
.param amplitude=0.2 tx_off=153.1n fade=4n
bsource src 0 v={amplitude}*0.5*(1+cos(3.141592654*min(1,max(0,(time-{tx_off})/{fade}))))
+ *sin(6.283185307*433.92e6*time)
rtx src tx 50
rant ant 0 50
rrx rx 0 50

* PINS
* test stays low at first because the co-simulation shim gives no edge at time zero. It rises
* 0.7 ns ahead of the i4 edge that samples it.
vdir dir_source 0 0
vtest test_source 0 pwl(0 0 3.1n 0 3.14n {vdd})

.control
save v(src) v(test) v(mode1) v(mode0) v(det) v(rx)
set wr_singlescale
set wr_vecnames
set xtrtol=7
tran 10p 261.1n
wrdata test_mode.txt v(src) v(test) v(mode1) v(mode0) v(det) v(rx)
.endc
