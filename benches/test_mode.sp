test_mode: Tx drive, test low for 10 ns then high, the controller stepping its states

.include chip.sp
.include ../spice/test_ctrl_io_dwell16.sp

* PORTS
.param amplitude=0.2
vsource src 0 sin(0 {amplitude} 433.92meg)
rtx src tx 50
rant ant 0 50
rrx rx 0 50

* PINS
* test stays low for 10 ns because the co-simulation shim gives no edge at time zero
vdir dir_source 0 0
vtest test_source 0 pwl(0 0 10n 0 10.04n {vdd})

.control
save v(test) v(mode1) v(mode0) v(det) v(rx)
set wr_singlescale
set wr_vecnames
set xtrtol=7
tran 5p 165n
wrdata test_mode.txt v(test) v(mode1) v(mode0) v(det) v(rx)
.endc
