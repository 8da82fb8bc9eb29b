* BRIDGES AND OUTPUT BUFFERS
.subckt test_ctrl_pins clk test dir run stagger1 stagger0 det_en mode1 mode0 vdd vss
+ dir_bit test_bit clk_bit run_bit stagger1_bit stagger0_bit det_en_bit mode1_bit mode0_bit

* Give in_low and in_high the same value. A gap between them passes an
* unknown state, and Icarus takes 0 to x and x to 1 as two rising edges.
ain [dir test clk] [dir_bit test_bit clk_bit] threshold
.model threshold adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p

aout [run_bit stagger1_bit stagger0_bit det_en_bit mode1_bit mode0_bit]
+ [run_drive stagger1_drive stagger0_drive det_en_drive mode1_drive mode0_drive] level
.model level dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=50p t_fall=50p

* phase_gen and detector enable
xrun run run_drive vdd vss sg13g2_buf_2
xstagger1 stagger1 stagger1_drive vdd vss sg13g2_buf_2
xstagger0 stagger0 stagger0_drive vdd vss sg13g2_buf_2
xdet_en det_en det_en_drive vdd vss sg13g2_buf_2

* mode pads
xmode1 mode1 mode1_drive vdd vss sg13g2_buf_4
xmode0 mode0 mode0_drive vdd vss sg13g2_buf_4
.ends
