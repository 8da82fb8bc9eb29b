// Reset test of test_ctrl: no output bit may be unknown once test has been low.
`timescale 1ns / 1ps

module test_ctrl_reset_tb #(
  parameter int DWELL = 16
);

  localparam real PERIOD = 10.0;

  // Declaration values take effect without an event, as the co-simulation shim sets its
  // inputs at time zero. Neither controller sees an edge on test before it moves.
  logic clk = 1'b0;
  logic dir = 1'b0;
  logic test_low = 1'b0;   // low from time zero
  logic test_high = 1'b1;  // high from time zero, dropped later

  logic       run_low, run_high;
  logic [1:0] stagger_low, stagger_high;
  logic       det_en_low, det_en_high;
  logic [1:0] mode_low, mode_high;

  logic checking_low = 1'b0;
  logic checking_high = 1'b0;
  int   unknown_outputs;
  int   samples;

  test_ctrl #(.DWELL(DWELL)) from_low (
    .clk, .test(test_low), .dir,
    .run(run_low), .stagger(stagger_low), .det_en(det_en_low), .mode(mode_low)
  );

  test_ctrl #(.DWELL(DWELL)) from_high (
    .clk, .test(test_high), .dir,
    .run(run_high), .stagger(stagger_high), .det_en(det_en_high), .mode(mode_high)
  );

  task automatic check();
    logic [5:0] low, high;
    low = {run_low, stagger_low, det_en_low, mode_low};
    high = {run_high, stagger_high, det_en_high, mode_high};
    if (checking_low) begin
      samples++;
      for (int bit_index = 0; bit_index < 6; bit_index++)
        if ($isunknown(low[bit_index])) unknown_outputs++;
      if ($isunknown(low)) $display("%t: controller held low from time zero gives %b", $realtime, low);
    end
    if (checking_high) begin
      samples++;
      for (int bit_index = 0; bit_index < 6; bit_index++)
        if ($isunknown(high[bit_index])) unknown_outputs++;
      if ($isunknown(high)) $display("%t: controller dropped from high gives %b", $realtime, high);
    end
  endtask

  // SAMPLES
  // Every quarter period while a check is on, and just after each input change.
  initial begin
    #0.1;
    forever begin
      check();
      #(PERIOD / 4);
    end
  end

  always @(test_low or test_high or dir) #0.1 check();

  // STIMULUS
  initial begin
    // Outputs with test low come from the pin alone, so they must be known before any clock.
    checking_low = 1'b1;
    #(PERIOD * 2);
    dir = 1'b1;
    #(PERIOD * 2);

    // clocks run while test stays low, then the other controller's test falls
    fork
      forever #(PERIOD / 2) clk = ~clk;
    join_none
    repeat (3) @(posedge clk);
    #(PERIOD / 3);
    test_high = 1'b0;
    checking_high = 1'b1;
    repeat (3) @(posedge clk);
    #(PERIOD / 5) dir = 1'b0;

    // first rise of test, through a whole sequence and part of the next
    repeat (2) @(posedge clk);
    #(PERIOD / 3);
    test_low = 1'b1;
    test_high = 1'b1;
    repeat (5 * DWELL) @(posedge clk);
    #(PERIOD / 5) dir = 1'b1;

    // a second fall and rise
    #(PERIOD / 4);
    test_low = 1'b0;
    test_high = 1'b0;
    repeat (4) @(posedge clk);
    #(PERIOD / 3);
    test_low = 1'b1;
    test_high = 1'b1;
    repeat (2 * DWELL) @(posedge clk);

    if (samples == 0) begin
      unknown_outputs++;
      $display("no output was sampled");
    end
    $display("%0d samples", samples);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
