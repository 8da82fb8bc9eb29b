// Vector-port wrapper of test_ctrl for the ngspice d_cosim Icarus shim.
`timescale 1ns / 1ps

module test_ctrl_cosim #(
  parameter int DWELL = 16384
) (
  input  logic [2:0] pins_in,   // dir test clk
  output logic [5:0] pins_out   // run stagger1 stagger0 det_en mode1 mode0
);

  // The shim reorders scalar ports, so every port is packed into one
  // input and one output vector with the MSB first in the d_cosim node list.
  test_ctrl #(.DWELL(DWELL)) core (
    .clk     (pins_in[0]),
    .test    (pins_in[1]),
    .dir     (pins_in[2]),
    .run     (pins_out[5]),
    .stagger (pins_out[4:3]),
    .det_en  (pins_out[2]),
    .mode    (pins_out[1:0])
  );

endmodule
