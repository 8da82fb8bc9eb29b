sparams_tx: Tx drive at -10 dBm available, clockwise, cosine then sine drive

.include chip.sp
.include ../spice/test_ctrl_io.sp

* PORTS
* -10 dBm available from 50 ohm is 0.2 V peak EMF. The drive stays off until rf_start so that
* the feedthrough b0 can be read, then runs as a cosine and from quadrature on as a sine. Both
* drives share one transient because the co-simulated controller cannot be restarted by reset.
* Amplitude and phase move along raised-cosine ramps. Every ramp still excites the bank's slow
* mode (6.2 ns at typical, 7.3 ns at slow_cold), and each drive lasts as long as its decay needs:
* with the isolation near 45 to 50 dB the settling allowance of S at rx is about 3e-4, which
* takes about 60 ns a drive at slow_hot and slow_cold.
* The clock start excites the same mode, and at rf_start b0 still moves between its two windows
* by about 0.4 of the allowance.
.param amplitude=0.2 rf_start=32.4n quadrature=93.62n ramp=6n
bsource src 0 v={amplitude}*0.5*(1-cos(3.141592654*min(1,max(0,(time-{rf_start})/{ramp}))))
+ *cos(6.283185307*433.92e6*time-0.785398163*(1-cos(3.141592654*min(1,max(0,(time-{quadrature})/{ramp})))))
rtx src tx 50
rant ant 0 50
rrx rx 0 50

* PINS
vdir dir_source 0 0
vtest test_source 0 0

.control
save v(src) v(tx) v(ant) v(rx)
set wr_singlescale
set wr_vecnames
set xtrtol=7
* A 10 ps step read the isolation 1.0 dB low at 54 dB, and its own numerical noise moved the
* feedthrough b0 at Ant by 1e-5 V between windows at fast_cold, so the step is 5 ps.
tran 5p 152.84n
wrdata sparams.txt v(src) v(tx) v(ant) v(rx)
.endc
