.include ../build/logic/test_ctrl_gates.spice

* GATE-LEVEL BUILD
* test_ctrl at the product dwell as kit standard cells (make gates), with the same output
* buffers as the co-simulated build.
.subckt test_ctrl_io clk test dir run stagger1 stagger0 det_en mode1 mode0 vdd vss

* CLOCK ROOT
* The 18 clock pins hang on one buffer, as the flow's clock tree does. On i4 itself they
* loaded the 433.92 MHz divider unevenly and moved its quadrature by 7.6 degrees at slow_cold
* at 1.3 times the clock.
xclock clk_tree clk vdd vss sg13g2_buf_2
xcore clk_tree test dir run_drive stagger1_drive stagger0_drive det_en_drive mode1_drive mode0_drive vdd vss test_ctrl_gates

* phase_gen and detector enable
xrun run run_drive vdd vss sg13g2_buf_2
xstagger1 stagger1 stagger1_drive vdd vss sg13g2_buf_2
xstagger0 stagger0 stagger0_drive vdd vss sg13g2_buf_2
xdet_en det_en det_en_drive vdd vss sg13g2_buf_2

* mode pads
xmode1 mode1 mode1_drive vdd vss sg13g2_buf_4
xmode0 mode0 mode0_drive vdd vss sg13g2_buf_4
.ends
