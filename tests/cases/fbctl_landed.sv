// Feedback-clock controller as it first landed, kept to compare pacings on the model: dithered DSM over 953 and 1033 cycles.
`timescale 1ns / 1ps
module fbctl_landed #(
  parameter int X1 = 953,                       // short divide count, prime
  parameter int X2 = 1033,                      // long divide count, prime
  parameter int COUNT_BITS = 11,
  parameter int FRACTION_BITS = 10,             // DSM full scale is 2**FRACTION_BITS
  parameter int DSM_INPUT = 554,                // share of X2 choices, in units of full scale / 1024
  parameter int DITHER_SHIFT = 0,               // dither spans +-FS/2 >> DITHER_SHIFT
  parameter logic [9:0] LFSR_SEED = 10'h2a5,
  parameter int FIRST_COUNT = X1                // cycles from reset to the first injection
) (
  input  logic clk,
  input  logic rst_n,
  input  logic test_mode,
  output logic inject
);

  localparam int FULL_SCALE = 1 << FRACTION_BITS;
  localparam int STATE_BITS = FRACTION_BITS + 5;

  logic [COUNT_BITS-1:0] count;
  logic [9:0] lfsr;
  logic signed [STATE_BITS-1:0] error1, error2;   // quantiser error, one and two decisions back

  // DSM DECISION
  // Error-feedback form: w = u - 2 e[n-1] + e[n-2], so the output is u plus (1 - z^-1)^2 times
  // the quantiser error. The dither sits inside the loop and is shaped with that error.
  logic signed [STATE_BITS-1:0] dither, loop_sum, decision_level, next_error;
  logic choose_long;

  always_comb begin
    dither = STATE_BITS'($signed({1'b0, lfsr}) - 512) >>> DITHER_SHIFT;
    loop_sum = STATE_BITS'(DSM_INPUT) - (error1 <<< 1) + error2;
    choose_long = (loop_sum + dither) >= STATE_BITS'(FULL_SCALE / 2);
    decision_level = choose_long ? STATE_BITS'(FULL_SCALE) : '0;
    next_error = decision_level - loop_sum;
  end

  // COUNTER AND INJECT
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      count <= COUNT_BITS'(FIRST_COUNT - 1);
      inject <= 1'b0;
      lfsr <= LFSR_SEED;
      error1 <= '0;
      error2 <= '0;
    end else if (test_mode) begin
      count <= COUNT_BITS'(X1 - 1);
      inject <= 1'b1;
    end else if (count == '0) begin
      count <= choose_long ? COUNT_BITS'(X2 - 1) : COUNT_BITS'(X1 - 1);
      inject <= 1'b1;
      lfsr <= {lfsr[8:0], lfsr[9] ^ lfsr[6]};
      error1 <= next_error;
      error2 <= error1;
    end else begin
      count <= count - 1'b1;
      inject <= 1'b0;
    end
  end

endmodule
