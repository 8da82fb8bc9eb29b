pin_cap: capacitance at the vx and rx board nodes through the RF bonds at 433.92 MHz, every switch open, detector off

.include ../spice/circulator.sp
.include ring.sp
.include package.sp

vdd vdd_board 0 {vdd}
xpackage vdd_board vdd vss vx vx_pad rx rx_pad gnd_det package
xdecap vdd vss decap

* every last-stage input high holds every switch gate low
xbank vx_pad rx_pad vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vss bank
xdetector rx_pad en det vdd gnd_det detector
ven en 0 0
cdet det 0 10p
xpadvx vx_pad vdd vss rf_pad
xpadrx rx_pad vdd vss rf_pad

* the chip capacitance that the board ring assumes, read back in the control block
cassumedvx assumed 0 {ring_vx_chip}
cassumedrx assumed 0 {ring_rx_chip}
rassumed assumed 0 1

vvx vx 0 dc 0 ac 0
vrx rx 0 dc 0 ac 0

.control
op
let supply = v(vdd_board)
set supply_volts = "$&supply"
alter vvx acmag=1
ac lin 1 433.92meg 433.92meg
let cvx_pf = -1e12*imag(i(vvx))/(6.283185307*433.92e6)
print cvx_pf
let vx_error_pct = 100*(cvx_pf/(1e12*@cassumedvx[capacitance])-1)
print vx_error_pct
alter vvx acmag=0
alter vrx acmag=1
ac lin 1 433.92meg 433.92meg
let crx_pf = -1e12*imag(i(vrx))/(6.283185307*433.92e6)
print crx_pf
let rx_error_pct = 100*(crx_pf/(1e12*@cassumedrx[capacitance])-1)
print rx_error_pct
alter ven dc=$supply_volts
ac lin 1 433.92meg 433.92meg
let crx_enabled_pf = -1e12*imag(i(vrx))/(6.283185307*433.92e6)
print crx_enabled_pf
.endc
