// Front-end model instances paced by fbctl, one for each controller start state and tone phase.
`timescale 1ns / 1ps
module model_tb #(
  parameter int X1 = 761,
  parameter int X2 = 1279,
  parameter int SWING = 160,
  parameter int STEP = 5,
  parameter int STATES = 8,
  parameter int STATE_STRIDE = 1,               // start states used, in eighths of the modulation period
  parameter int PHASES = 8
);

  localparam int INSTANCES = STATES * PHASES;
  localparam int MEAN_COUNT = 1000;
  localparam int PERIOD_INJECTIONS = STEP > 0 ? 4 * SWING / STEP : 1;
  localparam real FS = 16e3;
  localparam real HALF_PERIOD_NS = 0.5e9 / FS;
  localparam real PI = 3.14159265358979;

  // RUN SETTINGS
  // mode: phase (mean output after settle_s, over average_s), decay (test mode,
  // instance 0 traced each cycle), hp (normal mode from +-start_mv, printed at each
  // whole modulation period), powerup (test mode for hold_s, then normal mode, instance
  // 0 traced every 10 ms).
  string mode = "phase";
  string trace_file = "trace.txt";
  real tone_hz = 32.0;
  real tone_mv = 10.0;                          // differential amplitude at the pins
  real settle_s = 26.0;
  real average_s = 400.0;
  real run_s = 0.01;
  real hold_s = 10.0;
  real start_mv = 100.0;
  real start_gate = 0.0;

  logic clk = 1'b0;
  logic rst_n = 1'b1;
  logic load = 1'b1;
  logic test_mode = 1'b0;
  logic [INSTANCES-1:0] inject;
  real source_p [INSTANCES];
  real source_n [INSTANCES];
  real start_offset [INSTANCES];
  real vod [INSTANCES];
  real outp [INSTANCES];
  real outn [INSTANCES];
  real gate_shift [INSTANCES];
  real pin_scale [INSTANCES];

  // INSTANCES
  for (genvar index = 0; index < INSTANCES; index++) begin : lane
`ifdef LANDED_PACING
    fbctl_landed controller (
      .clk(clk), .rst_n(rst_n), .test_mode(test_mode), .inject(inject[index])
    );
`else
    fbctl #(.X1(X1), .X2(X2), .MEAN_COUNT(MEAN_COUNT), .SWING(SWING), .STEP(STEP),
            .START(index / PHASES * STATE_STRIDE)) controller (
      .clk(clk), .rst_n(rst_n), .test_mode(test_mode), .inject(inject[index])
    );
`endif

    afe_model front_end (
      .clk(clk), .load(load), .inject(inject[index]),
      .source_p(source_p[index]), .source_n(source_n[index]),
      .start_offset(start_offset[index]), .start_gate(start_gate),
      .outp(outp[index]), .outn(outn[index]), .vod(vod[index]),
      .gate_shift(gate_shift[index]), .pin_scale(pin_scale[index])
    );
  end

  always #(HALF_PERIOD_NS) clk = ~clk;

  // MEASUREMENT
  longint cycle = 0;
  longint settle_cycles, average_cycles, run_cycles, hold_cycles, period_cycles;
  real sum [INSTANCES];
  real peak_gate [INSTANCES];
  real peak_swing [INSTANCES];
  int trace;

  // Sources and sums move on the falling edge, half a cycle clear of the model.
  always @(negedge clk) begin
    if (!load) begin
      real time_s;
      cycle++;
      time_s = real'(cycle) / FS;

      case (mode)
        "phase": begin
          for (int index = 0; index < INSTANCES; index++) begin
            real level;
            level = 0.5e-3 * tone_mv * pin_scale[index]
                    * $sin(2.0 * PI * tone_hz * time_s + 2.0 * PI * (index % PHASES) / PHASES);
            source_p[index] = level;
            source_n[index] = -level;
          end
          if (cycle > settle_cycles)
            for (int index = 0; index < INSTANCES; index++)
              sum[index] += vod[index];
        end
        "decay":
          $fdisplay(trace, "%.9e %.9e", real'(cycle - 1) / FS, vod[0]);
        "hp":
          if (cycle % period_cycles == 1)
            for (int index = 0; index < INSTANCES; index++)
              $display("hp %0d %0d %0d %.9e", index / PHASES, index % PHASES,
                       (cycle - 1) / period_cycles, vod[index]);
        "powerup": begin
          if (cycle % 160 == 1)
            $fdisplay(trace, "%.9e %.9e %.9e", real'(cycle - 1) / FS, vod[0], gate_shift[0]);
          if (cycle == hold_cycles)
            test_mode = 1'b0;
          if (cycle > hold_cycles)
            for (int index = 0; index < INSTANCES; index++) begin
              real swing;
              swing = (outp[index] > outn[index] ? outp[index] - outn[index] : outn[index] - outp[index]) / 2.0;
              if (gate_shift[index] > peak_gate[index]) peak_gate[index] = gate_shift[index];
              if (swing > peak_swing[index]) peak_swing[index] = swing;
            end
        end
        default: ;
      endcase

      if (cycle >= run_cycles) begin
        finish_run();
        $finish;
      end
    end
  end

  task automatic finish_run();
    for (int index = 0; index < INSTANCES; index++)
      case (mode)
        "phase":
          $display("offset %0d %0d %.9e", index / PHASES, index % PHASES, sum[index] / real'(average_cycles));
        "powerup":
          $display("powerup %0d %0d %.9e %.9e", index / PHASES, index % PHASES, peak_gate[index], peak_swing[index]);
        default: ;
      endcase
    if (mode == "decay" || mode == "powerup")
      $fclose(trace);
    $display("cycles %0d", cycle);
  endtask

  // SET-UP
  initial begin
    void'($value$plusargs("mode=%s", mode));
    void'($value$plusargs("trace=%s", trace_file));
    void'($value$plusargs("tone_hz=%f", tone_hz));
    void'($value$plusargs("tone_mv=%f", tone_mv));
    void'($value$plusargs("settle_s=%f", settle_s));
    void'($value$plusargs("average_s=%f", average_s));
    void'($value$plusargs("run_s=%f", run_s));
    void'($value$plusargs("hold_s=%f", hold_s));
    void'($value$plusargs("start_mv=%f", start_mv));
    void'($value$plusargs("start_gate=%f", start_gate));

    settle_cycles = longint'(settle_s * FS);
    average_cycles = longint'(average_s * FS);
    hold_cycles = longint'(hold_s * FS);
    period_cycles = longint'(PERIOD_INJECTIONS) * longint'(MEAN_COUNT);
    run_cycles = mode == "phase" ? settle_cycles + average_cycles : longint'(run_s * FS);
    test_mode = mode == "decay" || mode == "powerup";
    $display("period %0d", period_cycles);

    for (int index = 0; index < INSTANCES; index++) begin
      sum[index] = 0.0;
      peak_gate[index] = 0.0;
      peak_swing[index] = 0.0;
      source_p[index] = 0.0;
      source_n[index] = 0.0;
      // hp: even phases start high and odd ones low, so that their difference
      // carries no leakage offset
      start_offset[index] = mode == "phase" || mode == "powerup" ? 0.0
                            : ((mode == "hp" && index % 2 == 1) ? -1e-3 : 1e-3) * start_mv;
    end
    if (mode == "decay" || mode == "powerup")
      trace = $fopen(trace_file, "w");

    #1 rst_n = 1'b0;
    #1 rst_n = 1'b1;
    @(posedge clk);
    #1 load = 1'b0;
  end

endmodule
