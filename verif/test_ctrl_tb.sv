// Self-checking testbench of test_ctrl against a cycle model of the test-mode sequence.
`timescale 1ns / 1ps

module test_ctrl_tb #(
  parameter int DWELL    = 16,
  parameter int EPISODES = 40,  // test rises, each held for a random time
  parameter int SEED     = 1
);

  localparam real PERIOD = 10.0;
  localparam logic [7:0] SEQUENCE = {2'b10, 2'b01, 2'b11, 2'b00};  // passive first

  logic       clk = 1'b0;
  logic       test = 1'b0;
  logic       dir = 1'b0;
  logic       run;
  logic [1:0] stagger;
  logic       det_en;
  logic [1:0] mode;

  int unsigned seed = SEED;
  int          failures;
  int          samples;
  int          edges;          // clk edges since test rose
  int          dwells_checked;
  int          sequences_seen;
  int          last_change;
  logic [1:0]  last_mode;
  logic        tracking;

  test_ctrl #(.DWELL(DWELL)) dut (.*);

  always #(PERIOD / 2) clk = ~clk;

  // REFERENCE MODEL
  // The first passive dwell counts from the rise of test, every later dwell from the
  // edge that entered it, and each lasts DWELL edges.
  function automatic logic [1:0] expected_mode(int count);
    return SEQUENCE[2 * ((count / DWELL) % 4) +: 2];
  endfunction

  function automatic logic [5:0] expected_outputs(logic test_level, logic dir_level, int count);
    logic [1:0] code;
    if (!test_level) begin
      code = dir_level ? 2'b10 : 2'b01;
      return {1'b1, code, 1'b0, code};
    end
    code = expected_mode(count);
    case (code)
      2'b00:   return {1'b0, 2'b00, 1'b1, code};
      2'b11:   return {1'b1, 2'b00, 1'b1, code};
      default: return {1'b1, code, 1'b1, code};
    endcase
  endfunction

  function automatic logic [1:0] successor(logic [1:0] code);
    for (int index = 0; index < 4; index++)
      if (SEQUENCE[2 * index +: 2] == code) return SEQUENCE[2 * ((index + 1) % 4) +: 2];
    return 2'bxx;
  endfunction

  task automatic compare(string where);
    logic [5:0] want, got;
    want = expected_outputs(test, dir, edges);
    got = {run, stagger, det_en, mode};
    samples++;
    if (got !== want) begin
      failures++;
      if (failures <= 20)
        $display("%t %s: test=%b dir=%b edges=%0d run stagger det_en mode = %b %b %b %b, expected %b %b %b %b",
                 $realtime, where, test, dir, edges, got[5], got[4:3], got[2], got[1:0],
                 want[5], want[4:3], want[2], want[1:0]);
    end
  endtask

  always @(posedge clk)
    if (test) edges <= edges + 1;

  // DWELLS AND ORDER
  // Each change of mode while test stays high must go to the next state, after
  // exactly DWELL edges.
  always @(negedge clk) begin
    compare("mid-cycle");
    if (test && tracking && mode !== last_mode) begin
      if (mode !== successor(last_mode)) begin
        failures++;
        $display("%t: mode went from %b to %b", $realtime, last_mode, mode);
      end
      if (edges - last_change != DWELL) begin
        failures++;
        $display("%t: dwell in %b lasted %0d edges, expected %0d", $realtime, last_mode, edges - last_change, DWELL);
      end
      dwells_checked++;
      if (mode === 2'b00) sequences_seen++;
      last_change = edges;
    end
    last_mode = mode;
    tracking = test;
  end

  // STIMULUS
  // test and dir change between clock edges, and away from the mid-cycle samples.
  function automatic int offset();
    return 1 + $urandom(seed) % 4 + 5 * ($urandom(seed) % 2);
  endfunction

  task automatic wait_cycles(int count);
    repeat (count) begin
      @(posedge clk);
      #(offset());
      if (!test || $urandom(seed) % 4 == 0) dir = $urandom(seed) % 2;
      #0.1 compare("after dir");
    end
  endtask

  task automatic raise_test();
    #(offset());
    test = 1'b1;
    edges = 0;
    last_change = 0;
    tracking = 1'b0;
    #0.1 compare("after test rise");
  endtask

  task automatic drop_test();
    #(offset());
    test = 1'b0;
    #0.1 compare("after test fall");
  endtask

  int unsigned hold;

  initial begin
    // normal operation before any test rise
    wait_cycles(20);

    // one full sequence and back into passive
    @(posedge clk) raise_test();
    wait_cycles(4 * DWELL + DWELL / 2);
    @(posedge clk) drop_test();
    wait_cycles(3);

    // random rises and falls
    for (int episode = 0; episode < EPISODES; episode++) begin
      @(posedge clk) raise_test();
      case ($urandom(seed) % 4)
        0:       hold = $urandom(seed) % 4;
        1:       hold = $urandom(seed) % (DWELL + 2);
        2:       hold = $urandom(seed) % (4 * DWELL);
        default: hold = $urandom(seed) % (9 * DWELL);
      endcase
      wait_cycles(hold);
      @(posedge clk) drop_test();
      wait_cycles($urandom(seed) % 5);
    end

    // The run must have walked every dwell at least once.
    if (dwells_checked < 4 || sequences_seen < 1) begin
      failures++;
      $display("only %0d dwells and %0d sequences were checked", dwells_checked, sequences_seen);
    end
    $display("DWELL %0d: %0d samples, %0d dwells, %0d sequences", DWELL, samples, dwells_checked, sequences_seen);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
