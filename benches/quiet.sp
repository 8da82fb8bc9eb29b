quiet: no RF drive, ports terminated, passive then clockwise

.include chip.sp
.include ../spice/test_ctrl_gates.sp

* PORTS
rtx tx 0 50
rant ant 0 50
rrx rx 0 50

* PINS
* test low resets the controller, high holds it passive (run low), and low again from
* run_rise lets run rise into the clockwise state. The droop is read from the first rise of
* test, so that both run edges fall inside it.
.param passive_start=3n run_rise=13n
vdir dir_source 0 0
vtest test_source 0 pwl(0 0 {passive_start} 0 {passive_start+40p} {vdd} {run_rise} {vdd} {run_rise+40p} 0)

.control
save v(ant) v(rx) v(vdd) v(vss) v(vdd_board) i(vdd) v(test)
set wr_singlescale
set wr_vecnames
set xtrtol=7
* The run ends 46 ns after run rises. At Rx the first harmonic still falls by half every two
* periods there (the bank's slow mode), and fast_cold needs the last four periods to settle it.
* At 10 ps the harmonics at Rx that lie near the 10 uV floor wandered by about that much between
* windows without decaying, the step's own noise, so the step is 5 ps.
tran 5p 59.3n
wrdata quiet.txt v(ant) v(rx) v(vdd) v(vss) v(vdd_board) i(vdd) v(test)
.endc
