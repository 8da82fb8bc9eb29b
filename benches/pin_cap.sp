pin_cap: capacitance at the vx and rx pins at 433.92 MHz, every switch open, detector off

.include ../spice/circulator.sp

vdd vdd 0 {vdd}

* every last-stage input high holds every switch gate low
xbank vx rx vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd 0 bank
xdetector rx en det vdd 0 detector
ven en 0 0
cdet det 0 10p
xpadvx vx vdd 0 rf_pad
xpadrx rx vdd 0 rf_pad

vvx vx 0 dc 0 ac 0
vrx rx 0 dc 0 ac 0

.control
op
let supply = v(vdd)
set supply_volts = "$&supply"
alter vvx acmag=1
ac lin 1 433.92meg 433.92meg
let cvx_pf = -1e12*imag(i(vvx))/(6.283185307*433.92e6)
print cvx_pf
alter vvx acmag=0
alter vrx acmag=1
ac lin 1 433.92meg 433.92meg
let crx_pf = -1e12*imag(i(vrx))/(6.283185307*433.92e6)
print crx_pf
alter ven dc=$supply_volts
ac lin 1 433.92meg 433.92meg
let crx_enabled_pf = -1e12*imag(i(vrx))/(6.283185307*433.92e6)
print crx_enabled_pf
.endc
