quiet: no RF drive, ports terminated, clockwise

.include chip.sp
.include ../spice/test_ctrl_io.sp

* PORTS
rtx tx 0 50
rant ant 0 50
rrx rx 0 50

* PINS
vdir dir_source 0 0
vtest test_source 0 0

.control
save v(ant) v(vdd) i(vdd)
set wr_singlescale
set wr_vecnames
set xtrtol=7
tran 5p 37n
wrdata quiet.txt v(ant) v(vdd) i(vdd)
.endc
