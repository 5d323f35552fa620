// Two test-mode cycles of the front-end model from a 100 mV offset, for a hand-worked check.
`timescale 1ns / 1ps
module model_two_cycles_tb;

  logic clk = 1'b0;
  logic load = 1'b1;
  real outp, outn, vod, gate_shift, pin_scale;

  afe_model front_end (
    .clk(clk), .load(load), .inject(1'b1), .source_p(0.0), .source_n(0.0),
    .start_offset(0.1), .start_gate(0.0),
    .outp(outp), .outn(outn), .vod(vod), .gate_shift(gate_shift), .pin_scale(pin_scale)
  );

  always #31250 clk = ~clk;

  initial begin
    @(posedge clk);
    #1 load = 1'b0;
    $display("start %.12e %.12e", vod, front_end.vb_a);
    repeat (2) begin
      @(posedge clk);
      #1 $display("cycle %.12e %.12e %.12e", vod, front_end.vb_a, front_end.vb_b);
    end
    $finish;
  end

endmodule
