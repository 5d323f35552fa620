// Wrapper that gives fbctl one input vector and one output vector for ngspice's d_cosim.
`timescale 1ns / 1ps
module fbctl_cosim #(
  parameter bit SHORT_COUNTS = 1'b0,            // counts of 3 and 5 cycles, so that a short run holds several events
  parameter int FIRST_COUNT = 0,                // cycles from reset to the first injection, 0 for the product's
  parameter int PERSIST = 0,                    // cycles of one decision that start recovery, 0 for the product's
  parameter int HOLD = 0                        // recovery cycles after the decisions clear, 0 for the product's
) (
  input  logic [6:0] controls,                  // {sat[3:0], test_mode, rst_n, clk}
  output logic [1:0] outputs                    // {recovering, inject}
);

  logic clk, rst_n, test_mode, inject, recovering;
  logic [3:0] sat;

  assign {sat, test_mode, rst_n, clk} = controls;
  assign outputs = {recovering, inject};

  // CONTROLLER
  // One instance for each choice of counts and recovery timing, so that a parameter
  // left at 0 keeps fbctl's own default and no default is written twice.
  if (SHORT_COUNTS) begin : short_counts
    if (PERSIST > 0 && HOLD > 0) begin : bench_timing
      fbctl #(.X1(3), .X2(5), .MEAN_COUNT(4), .SWING(0), .STEP(0), .PERSIST(PERSIST), .HOLD(HOLD)) controller (.*);
    end else if (PERSIST > 0) begin : bench_persist
      fbctl #(.X1(3), .X2(5), .MEAN_COUNT(4), .SWING(0), .STEP(0), .PERSIST(PERSIST)) controller (.*);
    end else if (HOLD > 0) begin : bench_hold
      fbctl #(.X1(3), .X2(5), .MEAN_COUNT(4), .SWING(0), .STEP(0), .HOLD(HOLD)) controller (.*);
    end else begin : product_timing
      fbctl #(.X1(3), .X2(5), .MEAN_COUNT(4), .SWING(0), .STEP(0)) controller (.*);
    end
  end else if (FIRST_COUNT > 0) begin : early_start
    if (PERSIST > 0 && HOLD > 0) begin : bench_timing
      fbctl #(.FIRST_COUNT(FIRST_COUNT), .PERSIST(PERSIST), .HOLD(HOLD)) controller (.*);
    end else if (PERSIST > 0) begin : bench_persist
      fbctl #(.FIRST_COUNT(FIRST_COUNT), .PERSIST(PERSIST)) controller (.*);
    end else if (HOLD > 0) begin : bench_hold
      fbctl #(.FIRST_COUNT(FIRST_COUNT), .HOLD(HOLD)) controller (.*);
    end else begin : product_timing
      fbctl #(.FIRST_COUNT(FIRST_COUNT)) controller (.*);
    end
  end else begin : product
    if (PERSIST > 0 && HOLD > 0) begin : bench_timing
      fbctl #(.PERSIST(PERSIST), .HOLD(HOLD)) controller (.*);
    end else if (PERSIST > 0) begin : bench_persist
      fbctl #(.PERSIST(PERSIST)) controller (.*);
    end else if (HOLD > 0) begin : bench_hold
      fbctl #(.HOLD(HOLD)) controller (.*);
    end else begin : product_timing
      fbctl controller (.*);
    end
  end

endmodule
