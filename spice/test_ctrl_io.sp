.include test_ctrl_pins.sp

* PRODUCT BUILD
* The RTL has no delays, so the d_cosim delay of 250 ps stands in for the
* clk-to-Q of the kit's sg13g2_dfrbp_1 at typical.
.subckt test_ctrl_io clk test dir run stagger1 stagger0 det_en mode1 mode0 vdd vss
acore [dir_bit test_bit clk_bit] [run_bit stagger1_bit stagger0_bit det_en_bit mode1_bit mode0_bit] controller
.model controller d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/test_ctrl.vvp"] delay=250p
xpins clk test dir run stagger1 stagger0 det_en mode1 mode0 vdd vss
+ dir_bit test_bit clk_bit run_bit stagger1_bit stagger0_bit det_en_bit mode1_bit mode0_bit test_ctrl_pins
.ends
