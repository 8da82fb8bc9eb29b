sparams_ant: Ant drive at -10 dBm available, clockwise, cosine then sine drive

.include chip.sp
.include ../spice/test_ctrl_io.sp

* PORTS
* -10 dBm available from 50 ohm is 0.2 V peak EMF. The drive stays off until rf_start so that
* the feedthrough b0 can be read, then runs as a cosine and from quadrature on as a sine. Both
* drives share one transient because the co-simulated controller cannot be restarted by reset.
.param amplitude=0.2 rf_start=20n quadrature=46n
bsource src 0 v={amplitude}*min(1,max(0,(time-{rf_start})/2n))*cos(6.283185307*433.92e6*time-1.570796327*min(1,max(0,(time-{quadrature})/1n)))
rtx tx 0 50
rant src ant 50
rrx rx 0 50

* PINS
vdir dir_source 0 0
vtest test_source 0 0

.control
save v(src) v(tx) v(ant) v(rx)
set wr_singlescale
set wr_vecnames
set xtrtol=7
tran 5p 71n
wrdata sparams.txt v(src) v(tx) v(ant) v(rx)
.endc
