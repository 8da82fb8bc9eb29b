.include test_ctrl_pins.sp

* SHORT DWELL BUILD
* Same as test_ctrl_io.sp except for DWELL = 16, which lets the four test
* states fit in one short run.
.subckt test_ctrl_io clk test dir run stagger1 stagger0 det_en mode1 mode0 vdd vss
acore [dir_bit test_bit clk_bit] [run_bit stagger1_bit stagger0_bit det_en_bit mode1_bit mode0_bit] controller
.model controller d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/test_ctrl_dwell16.vvp"] delay=250p
xpins clk test dir run stagger1 stagger0 det_en mode1 mode0 vdd vss
+ dir_bit test_bit clk_bit run_bit stagger1_bit stagger0_bit det_en_bit mode1_bit mode0_bit test_ctrl_pins
.ends
