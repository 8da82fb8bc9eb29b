// Test-mode controller that steps the circulator through its commutation states.
`timescale 1ns / 1ps

module test_ctrl #(
  parameter int DWELL = 16384  // clk cycles in each state
) (
  input  logic       clk,
  input  logic       test,
  input  logic       dir,
  output logic       run,
  output logic [1:0] stagger,
  output logic       det_en,
  output logic [1:0] mode
);

  // The state code is the mode code, so mode needs no decoding.
  typedef enum logic [1:0] {
    PASSIVE    = 2'b00,
    RECIPROCAL = 2'b11,
    CLOCKWISE  = 2'b01,
    COUNTER    = 2'b10
  } state_t;

  localparam int SYNC_STAGES = 2;
  localparam int COUNT_BITS  = $clog2(DWELL);

  logic [SYNC_STAGES-1:0] sync;
  logic                   active;
  logic [COUNT_BITS-1:0]  count;
  logic                   dwell_done;
  state_t                 state;
  state_t                 state_next;
  logic [1:0]             normal_stagger;

  // RESET SYNCHRONISER
  // Every flop also takes its reset value on a clk edge while test is low. The
  // co-simulation shim never delivers a time-zero edge on test, so these
  // clock edges are what define the flops before the first test rise.
  always_ff @(posedge clk or negedge test)
    if (!test) sync <= '0;
    else       sync <= {sync[SYNC_STAGES-2:0], 1'b1};

  assign active = sync[SYNC_STAGES-1];

  // DWELL COUNTER
  // The count waits at SYNC_STAGES while the synchroniser fills, so the
  // first passive dwell is also DWELL edges long, counted from the test rise.
  // DWELL must therefore exceed SYNC_STAGES.
  assign dwell_done = count == COUNT_BITS'(DWELL - 1);

  always_ff @(posedge clk or negedge test)
    if (!test)           count <= COUNT_BITS'(SYNC_STAGES);
    else if (!active)    count <= COUNT_BITS'(SYNC_STAGES);
    else if (dwell_done) count <= '0;
    else                 count <= count + 1'b1;

  // STATE SEQUENCE
  always_comb
    case (state)
      PASSIVE:    state_next = RECIPROCAL;
      RECIPROCAL: state_next = CLOCKWISE;
      CLOCKWISE:  state_next = COUNTER;
      default:    state_next = PASSIVE;
    endcase

  always_ff @(posedge clk or negedge test)
    if (!test)           state <= PASSIVE;
    else if (!active)    state <= PASSIVE;
    else if (dwell_done) state <= state_next;

  // OUTPUTS
  // Select on the raw test pin, not on a flop, so that test low gives
  // defined outputs even while the state flops are still unknown.
  assign normal_stagger = dir ? 2'b10 : 2'b01;

  always_comb
    if (test) begin
      run     = state != PASSIVE;
      stagger = state == RECIPROCAL ? 2'b00 : state;
      det_en  = 1'b1;
      mode    = state;
    end else begin
      run     = 1'b1;
      stagger = normal_stagger;
      det_en  = 1'b0;
      mode    = normal_stagger;
    end

endmodule
