// Reset test of the feedback-clock controller for unknown inject and recovering levels in either mode.
`timescale 1ns / 1ps
module reset_tb;

  localparam real HALF_PERIOD_NS = 0.5e9 / 16e3;
  localparam int RESET_CYCLES = 3;
  localparam int MODE_CYCLES = 4000;            // past the first long count in each mode
  localparam int LANES = 2;
  localparam int SAT_START = 500;               // decision set from this cycle of each mode
  localparam int SAT_CYCLES = 1000;             // past PERSIST, and clear again HOLD before the mode ends
  localparam int SHOWN = 10;

  logic clk = 1'b0;
  logic rst_n = 1'b1;
  logic [LANES-1:0] test_mode = 2'b10;          // lane 0 starts in normal mode, lane 1 in test mode
  logic [3:0] sat = '0;
  logic [LANES-1:0] inject;
  logic [LANES-1:0] recovering;

  // LANES
  for (genvar lane = 0; lane < LANES; lane++) begin : lane_block
    fbctl controller (
      .clk(clk), .rst_n(rst_n), .test_mode(test_mode[lane]), .sat(sat), .inject(inject[lane]),
      .recovering(recovering[lane])
    );
  end

  always #(HALF_PERIOD_NS) clk = ~clk;

  // EDGE CHECKS
  int edges = 0;
  int unknown_outputs = 0;
  int recovering_edges [LANES] = '{0, 0};
  logic armed = 1'b0;

  always @(clk)
    if (armed)
      for (int lane = 0; lane < LANES; lane++) begin
        edges++;
        if (recovering[lane] === 1'b1)
          recovering_edges[lane]++;
        if (inject[lane] !== 1'b0 && inject[lane] !== 1'b1
            || recovering[lane] !== 1'b0 && recovering[lane] !== 1'b1) begin
          unknown_outputs++;
          if (unknown_outputs <= SHOWN)
            $display("MISS lane %0d: inject is %b and recovering %b at %0t ns, test_mode %b, rst_n %b, sat %b",
                     lane, inject[lane], recovering[lane], $realtime, test_mode[lane], rst_n, sat);
        end
      end

  // Each mode sets one decision for a while, so the lane in normal mode recovers.
  task automatic run_mode();
    for (int count = 0; count < MODE_CYCLES; count++) begin
      sat = count >= SAT_START && count < SAT_START + SAT_CYCLES ? 4'b0100 : 4'b0;
      @(negedge clk);
    end
  endtask

  // SEQUENCE
  // fbctl resets on the falling edge of rst_n, so rst_n starts high and falls once.
  initial begin
    #1 rst_n = 1'b0;
    armed = 1'b1;
    repeat (RESET_CYCLES) @(negedge clk);
    rst_n = 1'b1;

    run_mode();
    test_mode = ~test_mode;
    run_mode();

    // Disarm clear of the last edge, which the checker also takes.
    #1 armed = 1'b0;
    $display("edges checked: %0d", edges);
    if (edges != LANES * 2 * (RESET_CYCLES + 2 * MODE_CYCLES))
      $fatal(1, "the bench checked %0d edges, not the planned count", edges);
    for (int lane = 0; lane < LANES; lane++) begin
      $display("lane %0d: recovering on %0d edges", lane, recovering_edges[lane]);
      if (recovering_edges[lane] == 0)
        $fatal(1, "lane %0d never recovered", lane);
    end
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
