// Start state and first satdet decisions of the front-end model, for hand-worked checks.
`timescale 1ns / 1ps
module model_saturation_tb;

  logic clk = 1'b0;
  logic load = 1'b1;
  real start_offset = 0.0;
  real start_cm = 0.0;
  logic [3:0] sat;
  real outp, outn, vod, gate_shift, pin_scale;

  afe_model front_end (
    .clk(clk), .load(load), .inject(1'b0), .source_p(0.0), .source_n(0.0),
    .start_offset(start_offset), .start_gate(0.0), .start_cm(start_cm),
    .sat(sat), .outp(outp), .outn(outn), .vod(vod), .gate_shift(gate_shift), .pin_scale(pin_scale)
  );

  always #31250 clk = ~clk;

  initial begin
    void'($value$plusargs("start_offset=%f", start_offset));
    void'($value$plusargs("start_cm=%f", start_cm));

    @(posedge clk);
    #1 load = 1'b0;
    $display("start %.12e %.12e %.12e %b", outp, outn, vod, sat);

    @(negedge clk);
    #1 $display("ph2 %b %.12e %.12e", sat, front_end.vb_a, front_end.vb_b);
    $finish;
  end

endmodule
