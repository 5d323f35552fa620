// Wrapper that gives fbctl one input vector and one output vector for ngspice's d_cosim.
`timescale 1ns / 1ps
module fbctl_cosim #(
  parameter bit SHORT_COUNTS = 1'b0,            // counts of 3 and 5 cycles, so that a short run holds several events
  parameter int FIRST_COUNT = 0                 // cycles from reset to the first injection, 0 for the product's
) (
  input  logic [2:0] controls,                  // {test_mode, rst_n, clk}
  output logic [0:0] outputs                    // {inject}
);

  if (SHORT_COUNTS) begin : short_counts
    fbctl #(.X1(3), .X2(5), .MEAN_COUNT(4), .SWING(0), .STEP(0)) controller (
      .clk(controls[0]), .rst_n(controls[1]), .test_mode(controls[2]), .inject(outputs[0])
    );
  end else if (FIRST_COUNT > 0) begin : early_start
    fbctl #(.FIRST_COUNT(FIRST_COUNT)) controller (
      .clk(controls[0]), .rst_n(controls[1]), .test_mode(controls[2]), .inject(outputs[0])
    );
  end else begin : product
    fbctl controller (
      .clk(controls[0]), .rst_n(controls[1]), .test_mode(controls[2]), .inject(outputs[0])
    );
  end

endmodule
