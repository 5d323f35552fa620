// Feedback-clock controller that paces Cc injection by a second-order delta-sigma choice of two co-prime divide counts.
`timescale 1ns / 1ps
module fbctl #(
  parameter int X1 = 761,                       // short divide count, prime
  parameter int X2 = 1279,                      // long divide count, prime
  parameter int MEAN_COUNT = 1000,              // mean cycles between injections, X1 < MEAN_COUNT < X2
  parameter int SWING = 160,                    // modulation amplitude, cycles of DSM input
  parameter int STEP = 5,                       // modulation step per injection
  parameter int START = 0,                      // reset state, eighths of the modulation period
  parameter int COUNT_BITS = 11,
  parameter int STATE_BITS = 15,                // DSM errors and modulation, two's complement
  parameter int FIRST_COUNT = X1,               // cycles from reset to the first injection
  parameter int PERSIST = 400,                  // consecutive cycles of one decision that start recovery
  parameter int HOLD = 2048                     // recovery cycles after the last persistent decision
) (
  input  logic clk,
  input  logic rst_n,
  input  logic test_mode,
  input  logic [3:0] sat,                       // {vbb low, vbb high, vba low, vba high}
  output logic inject,
  output logic recovering
);

  // The DSM counts in cycles, so its full scale is X2 - X1 and its mean input
  // MEAN_COUNT - X1 makes the mean interval exactly MEAN_COUNT cycles. A triangle of
  // +-SWING, stepped once per injection, sums to zero over each period of
  // 4 SWING / STEP injections.
  localparam int FULL_SCALE = X2 - X1;
  localparam int CENTRE = MEAN_COUNT - X1;
  localparam int PERIOD = STEP > 0 ? 4 * SWING / STEP : 1;
  localparam int START_POSITION = (START % 8) * PERIOD / 8;
  localparam int START_LEVEL = START_POSITION <= PERIOD / 2 ? STEP * START_POSITION - SWING
                                                            : 3 * SWING - STEP * START_POSITION;
  localparam bit START_RISING = START_POSITION < PERIOD / 2;

  localparam int RUN_BITS = $clog2(PERSIST + 1);
  localparam int HOLD_BITS = HOLD > 0 ? $clog2(HOLD + 1) : 1;

  if (PERSIST < 1 || HOLD < 0) begin : timing_check
    $error("fbctl needs PERSIST of at least 1 and HOLD of at least 0");
  end

  typedef logic signed [STATE_BITS-1:0] state_t;

  logic [COUNT_BITS-1:0] count;
  state_t error1, error2;                       // quantiser error, one and two decisions back
  state_t modulation;
  logic rising;

  // DSM DECISION
  // Error-feedback form: w = u - 2 e[n-1] + e[n-2], so X2 is chosen with a mean of
  // u / FULL_SCALE and the choice carries (1 - z^-1)^2 times the quantiser error.
  state_t dsm_input, loop_sum, next_error;
  logic choose_long;

  always_comb begin
    dsm_input = state_t'(CENTRE) + modulation;
    loop_sum = dsm_input - (error1 <<< 1) + error2;
    choose_long = loop_sum >= state_t'(FULL_SCALE / 2);
    next_error = (choose_long ? state_t'(FULL_SCALE) : '0) - loop_sum;
  end

  // MODULATION
  state_t next_modulation;
  logic next_rising;

  always_comb begin
    next_rising = rising;
    if (rising && modulation >= state_t'(SWING - STEP))
      next_rising = 1'b0;
    else if (!rising && modulation <= state_t'(STEP - SWING))
      next_rising = 1'b1;
    next_modulation = rising ? modulation + state_t'(STEP) : modulation - state_t'(STEP);
  end

  // SATURATION DECISIONS
  // Each decision keeps its own run, because a clipped bass tone sets the high and the
  // low decision of one vb in turn with almost no gap, and their OR would look like a fault.
  logic [3:0][RUN_BITS-1:0] run, next_run;     // consecutive cycles each decision has been set
  logic [HOLD_BITS-1:0] remaining;              // hold cycles left after the last persistent decision
  logic persistent, recovery_cycle;

  always_comb begin
    persistent = 1'b0;
    for (int i = 0; i < 4; i++) begin
      if (!sat[i])
        next_run[i] = '0;
      else if (run[i] == RUN_BITS'(PERSIST))
        next_run[i] = run[i];
      else
        next_run[i] = run[i] + 1'b1;
      persistent |= next_run[i] == RUN_BITS'(PERSIST);
    end
    recovery_cycle = persistent || (recovering && remaining != '0);
  end

  // Recovery exits on the same DC test that starts it. While recovering, the returning Cc
  // let vb follow a loud tone, which sets a decision in part of every period, so only a
  // decision held for PERSIST cycles reloads HOLD.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      run <= '0;
      remaining <= '0;
      recovering <= 1'b0;
    end else if (test_mode) begin
      run <= '0;
      remaining <= '0;
      recovering <= 1'b0;
    end else begin
      run <= next_run;
      recovering <= recovery_cycle;
      if (persistent)
        remaining <= HOLD_BITS'(HOLD);
      else if (remaining != '0)
        remaining <= remaining - 1'b1;
    end
  end

  // COUNTER AND INJECT
  // A recovery cycle injects and leaves the pacing state alone, so the pacing resumes
  // where it stopped.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      count <= COUNT_BITS'(FIRST_COUNT - 1);
      inject <= 1'b0;
      error1 <= '0;
      error2 <= '0;
      modulation <= state_t'(START_LEVEL);
      rising <= START_RISING;
    end else if (test_mode) begin
      count <= COUNT_BITS'(X1 - 1);
      inject <= 1'b1;
    end else if (recovery_cycle) begin
      inject <= 1'b1;
    end else if (count == '0) begin
      count <= choose_long ? COUNT_BITS'(X2 - 1) : COUNT_BITS'(X1 - 1);
      inject <= 1'b1;
      error1 <= next_error;
      error2 <= error1;
      modulation <= next_modulation;
      rising <= next_rising;
    end else begin
      count <= count - 1'b1;
      inject <= 1'b0;
    end
  end

endmodule
