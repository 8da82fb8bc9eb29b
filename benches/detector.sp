detector block bench: gain, step, input capacitance and supply current
.param f0=433.92e6 period={1/f0}
.param high=46m low=3.5m
.param start={3*period} enable={10*period} drop={38*period}

* SUPPLIES
Vdet vdet 0 {vdd}
Vlogic vlogic 0 {vdd}

* ENABLE
Ven enable_source 0 pwl(0 0 {enable} 0 {enable+40p} {vdd})
Ren enable_source enable_in 50
Xbuffer en enable_in vlogic 0 sg13g2_buf_2

* RF AT RX
* The RF starts three periods in, so the leakage is read first without it. The third sine
* cancels the second from the drop on, a whole number of periods, so the pin sees 46 mV peak
* until then and 3.5 mV peak after.
Vlow rf_low 0 sin(0 {low} {f0} {start})
Vextra rf_high rf_low sin(0 {high-low} {f0} {start})
Vcancel rf_source rf_high sin(0 {low-high} {f0} {drop})
Rsource rf_source rf_sense 50
Vsense rf_sense rf 0

* DETECTOR AND TESTER PROBE
Xdut rf en out vdet 0 detector
Cprobe out 0 10p
Rprobe out 0 1meg

.control
tran 5p 316.5n

* WINDOWS, WHOLE PERIODS
let period = 1/433.92e6
let w = 2*pi*433.92e6
let leak_start = 1*period
let leak_stop = 3*period
let off_start = 4*period
let off_stop = 10*period
let start_read = 21*period
let start_read_stop = 25*period
let high_start = 30*period
let high_stop = 38*period
let settle_start = 45*period
let settle_stop = 46*period
let dwell_read = 49*period
let dwell_read_stop = 53*period
let low_start = 54*period
let low_stop = 62*period
let pass_read = 53*period
let pass_read_stop = 57*period
let late_read = 133*period
let late_read_stop = 137*period

* DFT TERMS
let v_cos = v(rf)*cos(w*time)
let v_sin = v(rf)*sin(w*time)
let i_cos = i(vsense)*cos(w*time)
let i_sin = i(vsense)*sin(w*time)
let supply = -i(vdet)

* EN LOW
meas tran off_v_cos integ v_cos from=$&off_start to=$&off_stop
meas tran off_v_sin integ v_sin from=$&off_start to=$&off_stop
meas tran off_i_cos integ i_cos from=$&off_start to=$&off_stop
meas tran off_i_sin integ i_sin from=$&off_start to=$&off_stop
meas tran off_supply avg supply from=$&leak_start to=$&leak_stop

* EN HIGH, 46 MV
meas tran high_v_cos integ v_cos from=$&high_start to=$&high_stop
meas tran high_v_sin integ v_sin from=$&high_start to=$&high_stop
meas tran high_i_cos integ i_cos from=$&high_start to=$&high_stop
meas tran high_i_sin integ i_sin from=$&high_start to=$&high_stop
meas tran high_supply avg supply from=$&high_start to=$&high_stop
meas tran high_out avg v(out) from=$&high_start to=$&high_stop
meas tran start_out avg v(out) from=$&start_read to=$&start_read_stop

* EN HIGH, 3.5 MV
meas tran low_v_cos integ v_cos from=$&low_start to=$&low_stop
meas tran low_v_sin integ v_sin from=$&low_start to=$&low_stop
meas tran low_out avg v(out) from=$&low_start to=$&low_stop
meas tran settle_out avg v(out) from=$&settle_start to=$&settle_stop
meas tran dwell_out avg v(out) from=$&dwell_read to=$&dwell_read_stop
meas tran pass_out avg v(out) from=$&pass_read to=$&pass_read_stop
meas tran late_out avg v(out) from=$&late_read to=$&late_read_stop

* FIGURES
let high_peak = 2*sqrt(high_v_cos^2 + high_v_sin^2)/(high_stop - high_start)
let low_peak = 2*sqrt(low_v_cos^2 + low_v_sin^2)/(low_stop - low_start)
let gain_per_v2 = (high_out - low_out)/(high_peak^2/2 - low_peak^2/2)
let step_mv = 1e3*(high_out - low_out)
let in_cap_on_ff = 1e15*(high_i_cos*high_v_sin - high_i_sin*high_v_cos)/(high_v_cos^2 + high_v_sin^2)/w
let in_cap_off_ff = 1e15*(off_i_cos*off_v_sin - off_i_sin*off_v_cos)/(off_v_cos^2 + off_v_sin^2)/w
let i_on_ua = 1e6*high_supply
let i_off_ua = 1e6*off_supply
* settle_mv is the residual seven to eight periods after the drop. dwell_error_mv and
* start_error_mv are the errors of a four-period reading that ends one period before the end
* of a 16-period dwell, as test_mode reads it, after the drop and after en.
let settle_mv = 1e3*(settle_out - low_out)
let dwell_error_mv = 1e3*(dwell_out - low_out)
let start_error_mv = 1e3*(start_out - high_out)
* pass_drift_mv is how far a reading moves between the clockwise dwells of the Tx-on and
* Tx-off passes of test_mode (43 and 123 periods after en), with the same small input.
let pass_drift_mv = 1e3*(pass_out - late_out)
print gain_per_v2 step_mv in_cap_on_ff in_cap_off_ff i_on_ua i_off_ua settle_mv dwell_error_mv start_error_mv pass_drift_mv
.endc
.end
