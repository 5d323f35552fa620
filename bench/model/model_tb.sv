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
  // 0 traced every 10 ms), recovery (charge errors against an instance without one),
  // tones (loud tones at the outputs), exit (a differential charge error under a tone
  // at the clip level), step (MEMS source steps), free (power-up with no test-mode hold).
  // The lanes of the last five are listed under LANES.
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
  real gain = 7.98;                             // the model's own plusarg, for tone levels
  real clip = 0.3;                              // the model's own window plusarg, output swing either side of vcm
  real diff_error = 1.2;                        // recovery: differential output charge error
  real cm_error = -0.4;                         // recovery: charge error on every gate node, V
  real step_s = 0.1;                            // step: time of the source steps
  real near_mv = 20.0;                          // recovery, step: settled when within this
  real window_mv = 150.0;                       // free: outputs within this of vcm

  // LANES
  // recovery: 0 reference, 1 and 2 differential error, 3 and 4 common-mode error with
  // the outputs high, 5 and 6 with the outputs low.
  // step: 0 reference, 1 and 2 a 100 mV source step, 3 and 4 a 500 mV step. free: 1
  // and 2. Odd lanes detect and recover, and the even lane of each pair has satdet cut off.
  // exit: 0 to 2 each carry the recovery run's differential error and one tone.
  localparam int TONES = 4;
  real tone_hz_list [TONES] = '{20.0, 50.0, 1000.0, 200.0};
  real tone_out_mv [TONES] = '{500.0, 500.0, 500.0, 250.0};   // differential amplitude at the outputs
  localparam int EXIT_TONES = 3;
  real exit_hz [EXIT_TONES] = '{100.0, 200.0, 300.0};
  real step_mv [5] = '{0.0, 100.0, 100.0, 500.0, 500.0};      // differential, at the MEMS sources

  real vcm_level = 0.9;                         // the model's own plusarg
  logic clk = 1'b0;
  logic rst_n = 1'b1;
  logic load = 1'b1;
  logic test_mode = 1'b0;
  logic [INSTANCES-1:0] inject;
  real source_p [INSTANCES];
  real source_n [INSTANCES];
  real start_offset [INSTANCES];
  real start_cm [INSTANCES];
  logic [3:0] sat [INSTANCES];
  logic [INSTANCES-1:0] detector_on;
  logic [INSTANCES-1:0] recovering;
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
    assign recovering[index] = 1'b0;
`else
    fbctl #(.X1(X1), .X2(X2), .MEAN_COUNT(MEAN_COUNT), .SWING(SWING), .STEP(STEP),
            .START(index / PHASES * STATE_STRIDE)) controller (
      .clk(clk), .rst_n(rst_n), .test_mode(test_mode), .sat(detector_on[index] ? sat[index] : 4'b0000),
      .inject(inject[index]), .recovering(recovering[index])
    );
`endif

    afe_model front_end (
      .clk(clk), .load(load), .inject(inject[index]),
      .source_p(source_p[index]), .source_n(source_n[index]),
      .start_offset(start_offset[index]), .start_gate(start_gate), .start_cm(start_cm[index]),
      .sat(sat[index]), .outp(outp[index]), .outn(outn[index]), .vod(vod[index]),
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
  longint last_away [INSTANCES];                // last cycle away from the reference or window
  longint recovering_cycles [INSTANCES];
  longint entries [INSTANCES];
  longint tripped_run [INSTANCES];              // cycles in a row with a decision set
  longint longest_trip [INSTANCES];
  longint first_recovering [INSTANCES];         // exit: first and last cycle seen recovering
  longint last_recovering [INSTANCES];
  logic [INSTANCES-1:0] was_recovering;
  int trace;

  function automatic real distance(real first, real second);
    return first > second ? first - second : second - first;
  endfunction

  // RECOVERY COUNTS
  // Taken at every cycle of every mode, clear of the model's rising edge.
  always @(negedge clk)
    if (!load)
      for (int index = 0; index < INSTANCES; index++) begin
        if (recovering[index]) recovering_cycles[index]++;
        if (recovering[index] && !was_recovering[index]) entries[index]++;
        was_recovering[index] = recovering[index];
      end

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
        "recovery": begin
          if (cycle % 16 == 1)
            $fdisplay(trace, "%.9e %.9e %.9e %.9e %.9e %.9e", real'(cycle - 1) / FS, vod[1], vod[2],
                      (outp[3] + outn[3]) / 2.0 - vcm_level, (outp[4] + outn[4]) / 2.0 - vcm_level, vod[0]);
          for (int index = 1; index < INSTANCES; index++)
            if (distance(outp[index], outp[0]) >= 1e-3 * near_mv || distance(outn[index], outn[0]) >= 1e-3 * near_mv)
              last_away[index] = cycle;
        end
        "tones":
          for (int index = 0; index < INSTANCES; index++) begin
            real level;
            level = index < TONES
                    ? 0.5e-3 * tone_out_mv[index] / gain * pin_scale[index]
                      * $sin(2.0 * PI * tone_hz_list[index] * time_s)
                    : 0.0;
            source_p[index] = level;
            source_n[index] = -level;
          end
        // Each tone's amplitude at the outputs is the model's output window, so the tone
        // alone just reaches the clip level on either side.
        "exit":
          for (int index = 0; index < INSTANCES; index++) begin
            real level;
            level = index < EXIT_TONES
                    ? clip / gain * pin_scale[index] * $sin(2.0 * PI * exit_hz[index] * time_s)
                    : 0.0;
            source_p[index] = level;
            source_n[index] = -level;
            if (recovering[index]) begin
              if (first_recovering[index] < 0)
                first_recovering[index] = cycle;
              last_recovering[index] = cycle;
            end
          end
        "step":
          for (int index = 0; index < INSTANCES; index++) begin
            real level;
            level = index < 5 && time_s >= step_s ? 0.5e-3 * step_mv[index] : 0.0;
            source_p[index] = level;
            source_n[index] = -level;
            if (index > 0 && index < 5 && time_s >= step_s) begin
              if (distance(outp[index], outp[0]) >= 1e-3 * near_mv || distance(outn[index], outn[0]) >= 1e-3 * near_mv)
                last_away[index] = cycle;
              tripped_run[index] = sat[index] != 4'b0000 ? tripped_run[index] + 1 : 0;
              if (tripped_run[index] > longest_trip[index]) longest_trip[index] = tripped_run[index];
            end
          end
        "free":
          for (int index = 0; index < INSTANCES; index++)
            if (distance(outp[index], vcm_level) >= 1e-3 * window_mv || distance(outn[index], vcm_level) >= 1e-3 * window_mv)
              last_away[index] = cycle;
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
        "recovery", "step", "free":
          if (index < 7)
            $display("%s %0d %.9e %0d %0d %.9e", mode, index, real'(last_away[index]) / FS, entries[index],
                     recovering_cycles[index], real'(longest_trip[index]) / FS);
        "tones":
          if (index < TONES)
            $display("tone %0d %.3f %.1f %0d %0d", index, tone_hz_list[index], tone_out_mv[index],
                     entries[index], recovering_cycles[index]);
        // Lane, tone, time of the entry, time from it to the fall of recovering, entries, and
        // whether the lane still recovers at the end, where the time runs to the end.
        "exit":
          if (index < EXIT_TONES)
            $display("exit %0d %.3f %.9e %.9e %0d %0d", index, exit_hz[index],
                     real'(first_recovering[index]) / FS,
                     first_recovering[index] < 0 ? 0.0
                                                 : real'(last_recovering[index] + 1 - first_recovering[index]) / FS,
                     entries[index], recovering[index]);
        default: ;
      endcase
    for (int index = 0; index < INSTANCES; index++)
      if (mode == "phase")
        $display("recovering %0d %0d %0d", index / PHASES, index % PHASES, recovering_cycles[index]);
    if (mode == "decay" || mode == "powerup" || mode == "recovery")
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
    void'($value$plusargs("gain=%f", gain));
    void'($value$plusargs("window=%f", clip));
    void'($value$plusargs("diff_error=%f", diff_error));
    void'($value$plusargs("cm_error=%f", cm_error));
    void'($value$plusargs("step_s=%f", step_s));
    void'($value$plusargs("near_mv=%f", near_mv));
    void'($value$plusargs("window_mv=%f", window_mv));
    void'($value$plusargs("vcm=%f", vcm_level));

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
      last_away[index] = 0;
      recovering_cycles[index] = 0;
      entries[index] = 0;
      tripped_run[index] = 0;
      longest_trip[index] = 0;
      first_recovering[index] = -1;
      last_recovering[index] = -1;
      // hp: even phases start high and odd ones low, so that their difference
      // carries no leakage offset
      start_offset[index] = mode == "hp" || mode == "decay" ? ((mode == "hp" && index % 2 == 1) ? -1e-3 : 1e-3) * start_mv
                            : 0.0;
      start_cm[index] = 0.0;
      detector_on[index] = 1'b1;
    end
    was_recovering = '0;
    if (mode == "recovery" || mode == "step" || mode == "free")
      for (int index = 1; index < 7; index++)
        detector_on[index] = index % 2 == 1;
    if (mode == "exit")
      for (int index = 0; index < EXIT_TONES; index++)
        start_offset[index] = diff_error;
    if (mode == "recovery") begin
      start_offset[1] = diff_error;
      start_offset[2] = diff_error;
      start_cm[3] = cm_error;
      start_cm[4] = cm_error;
      start_cm[5] = -cm_error;
      start_cm[6] = -cm_error;
    end
    if (mode == "decay" || mode == "powerup" || mode == "recovery")
      trace = $fopen(trace_file, "w");

    #1 rst_n = 1'b0;
    #1 rst_n = 1'b1;
    @(posedge clk);
    #1 load = 1'b0;
  end

endmodule
