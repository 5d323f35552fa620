// Wrapper that gives fbctl one input vector and one output vector for ngspice's d_cosim.
`timescale 1ns / 1ps
module fbctl_cosim #(
  parameter int X1 = 953,
  parameter int X2 = 1033,
  parameter int DSM_INPUT = 554,
  parameter int FIRST_COUNT = X1
) (
  input  logic [2:0] controls,                  // {test_mode, rst_n, clk}
  output logic [0:0] outputs                    // {inject}
);

  fbctl #(.X1(X1), .X2(X2), .DSM_INPUT(DSM_INPUT), .FIRST_COUNT(FIRST_COUNT)) controller (
    .clk(controls[0]),
    .rst_n(controls[1]),
    .test_mode(controls[2]),
    .inject(outputs[0])
  );

endmodule
