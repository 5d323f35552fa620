// Self-checking testbench of the feedback-clock controller pacing the front-end model.
`timescale 1ns / 1ps
module ctl_tb;

  localparam real FS = 16e3;
  localparam real HALF_PERIOD_NS = 0.5e9 / FS;
  localparam int MEAN_PERIODS = 2;              // modulation periods in each mean window
  localparam int TEST_CYCLES = 1600;            // 100 ms of test mode
  localparam int SETTLE_CYCLES = 640;           // 40 ms
  localparam real START_OFFSET = 0.1;
  localparam real SETTLE_LEVEL = 0.01;
  localparam int SHOWN = 10;                    // failures printed of each kind

  // CHECKS
  typedef enum int {
    RESET_INTERVAL, RESET_WIDTH, RESET_MEAN,
    RESUMED_INTERVAL, RESUMED_WIDTH, RESUMED_MEAN,
    TEST_INJECT, TEST_SETTLE, TEST_FALL,
    INJECT_EDGE, INJECT_KNOWN,
    CHECKS
  } check_t;

  string label [CHECKS] = '{
    "interval after reset", "pulse width after reset", "mean interval after reset",
    "interval after test mode", "pulse width after test mode", "mean interval after test mode",
    "inject in test mode", "settling in test mode", "decay in test mode",
    "inject on a rising clk edge", "inject known"
  };
  int seen [CHECKS];
  int missed [CHECKS];

  function automatic void pass(check_t check);
    seen[check]++;
  endfunction

  function automatic void fail(check_t check, string detail);
    seen[check]++;
    missed[check]++;
    if (missed[check] <= SHOWN)
      $display("MISS %s: %s", label[check], detail);
  endfunction

  // DEVICES
  logic clk = 1'b0;
  logic rst_n = 1'b1;
  logic test_mode = 1'b0;
  logic load = 1'b0;
  logic inject;
  real source = 0.0;
  real start_offset = 0.0;
  real start_gate = 0.0;
  real outp, outn, vod, gate_shift, pin_scale;

  // The model runs only in test mode, where its output is judged. Clocked through the
  // normal-mode phases it would take five times the run time of the rest.
  logic model_on = 1'b0;                        // changed only while clk is low
  wire model_clk = clk & model_on;

  fbctl controller (.clk(clk), .rst_n(rst_n), .test_mode(test_mode), .inject(inject));

  afe_model front_end (
    .clk(model_clk), .load(load), .inject(inject), .source_p(source), .source_n(source),
    .start_offset(start_offset), .start_gate(start_gate),
    .outp(outp), .outn(outn), .vod(vod), .gate_shift(gate_shift), .pin_scale(pin_scale)
  );

  always #(HALF_PERIOD_NS) clk = ~clk;

  // CONTROLLER SETTINGS
  // Read from the instance, so that a retuned pacing needs no edit here.
  int short_count, long_count, mean_count, period_injections;

  initial begin
    short_count = controller.X1;
    long_count = controller.X2;
    mean_count = controller.MEAN_COUNT;
    period_injections = controller.STEP > 0 ? 4 * controller.SWING / controller.STEP : 1;
  end

  // INJECT EDGES
  // fbctl's flops settle after every blocking process of the edge's time step, so a clocked
  // change of inject comes at the time of the last rising edge with clk still high.
  realtime last_rise = -1.0;
  logic armed = 1'b0;

  always @(posedge clk)
    last_rise = $realtime;

  always @(inject)
    if (armed) begin
      if ($realtime == last_rise && clk === 1'b1)
        pass(INJECT_EDGE);
      else
        fail(INJECT_EDGE, $sformatf("inject went to %b at %0t ns, last rising edge at %0t ns",
                                    inject, $realtime, last_rise));
    end

  // CYCLE SAMPLES
  // Each falling edge reads the inject level that the model takes at the next rising
  // edge, and the DSM's error difference after any decision at the last one.
  longint cycle = 0;
  int residual = 0;
  int residual_before = 0;

  task automatic next_cycle();
    @(negedge clk);
    cycle++;
    residual_before = residual;
    residual = int'(controller.error1) - int'(controller.error2);
    if (inject === 1'b0 || inject === 1'b1)
      pass(INJECT_KNOWN);
    else
      fail(INJECT_KNOWN, $sformatf("inject is %b at cycle %0d", inject, cycle));
  endtask

  // NORMAL MODE
  // Over whole modulation periods the DSM input sums to N (MEAN_COUNT - X1), and the shaped
  // error adds only the change of error1 - error2 across the window. That remainder moves
  // the mean of two periods by up to a cycle, so the bench reads it from the controller and
  // asks for the exact count.
  task automatic run_normal(check_t interval_check, check_t width_check, check_t mean_check,
                            longint last_high);
    int window, pulses, width, interval, expected;
    longint first_start, last_start, begin_cycle, limit;
    int window_before, window_after;
    logic high;

    window = MEAN_PERIODS * period_injections;
    pulses = 0;
    width = 0;
    begin_cycle = cycle;
    limit = cycle + longint'(window + 2) * long_count;

    while ((pulses <= window || width > 0) && cycle < limit) begin
      next_cycle();
      high = inject === 1'b1;

      if (high && width == 0) begin
        if (last_high >= 0) begin
          interval = int'(cycle - last_high);
          if (interval == short_count || interval == long_count)
            pass(interval_check);
          else
            fail(interval_check, $sformatf("%0d cycles before cycle %0d", interval, cycle));
        end
        if (pulses == 0) begin
          first_start = cycle;
          window_before = residual_before;
        end
        if (pulses == window - 1)
          window_after = residual;
        last_start = cycle;
        pulses++;
      end

      if (high) begin
        width++;
        last_high = cycle;
      end else if (width > 0) begin
        if (width == 1)
          pass(width_check);
        else
          fail(width_check, $sformatf("%0d cycles from cycle %0d", width, last_high - width + 1));
        width = 0;
      end
    end

    if (pulses <= window) begin
      fail(mean_check, $sformatf("%0d injections in %0d cycles, %0d wanted", pulses,
                                 limit - begin_cycle, window + 1));
    end else begin
      expected = window * mean_count + window_after - window_before;
      $display("%s: %0d cycles over %0d injections, mean %.4f, DSM remainder %0d",
               label[mean_check], last_start - first_start, window,
               real'(last_start - first_start) / window, window_after - window_before);
      if (last_start - first_start == expected)
        pass(mean_check);
      else
        fail(mean_check, $sformatf("%0d cycles over %0d injections, %0d wanted",
                                   last_start - first_start, window, expected));
    end
  endtask

  // TEST MODE
  // The model takes its 100 mV start state at the rising edge that turns test mode on.
  task automatic run_test_mode();
    real previous, level;
    int settled;

    test_mode = 1'b1;
    model_on = 1'b1;
    load = 1'b1;
    start_offset = START_OFFSET;
    next_cycle();
    load = 1'b0;
    previous = vod < 0.0 ? -vod : vod;
    settled = -1;

    for (int count = 1; count <= TEST_CYCLES; count++) begin
      if (inject === 1'b1)
        pass(TEST_INJECT);
      else
        fail(TEST_INJECT, $sformatf("inject is %b at cycle %0d", inject, cycle));

      next_cycle();
      level = vod < 0.0 ? -vod : vod;
      if (level < previous)
        pass(TEST_FALL);
      else
        fail(TEST_FALL, $sformatf("|vod| %.6f V after %.6f V at %.2f ms", level, previous, count / FS * 1e3));
      if (settled < 0 && level < SETTLE_LEVEL)
        settled = count;
      previous = level;
    end

    $display("%s: |vod| under %.0f mV after %.2f ms, %.3g mV at %.0f ms", label[TEST_SETTLE],
             SETTLE_LEVEL * 1e3, settled / FS * 1e3, previous * 1e3, TEST_CYCLES / FS * 1e3);
    if (settled > 0 && settled <= SETTLE_CYCLES)
      pass(TEST_SETTLE);
    else if (settled > 0)
      fail(TEST_SETTLE, $sformatf("%.2f ms", settled / FS * 1e3));
    else
      fail(TEST_SETTLE, "never under the level");
    test_mode = 1'b0;
    model_on = 1'b0;
  endtask

  // SEQUENCE
  int failures;

  initial begin
    #1 rst_n = 1'b0;
    @(posedge clk);
    @(negedge clk);
    rst_n = 1'b1;
    armed = 1'b1;

    run_normal(RESET_INTERVAL, RESET_WIDTH, RESET_MEAN, -1);
    run_test_mode();
    run_normal(RESUMED_INTERVAL, RESUMED_WIDTH, RESUMED_MEAN, cycle);

    failures = 0;
    for (int check = 0; check < CHECKS; check++) begin
      if (seen[check] == 0) begin
        $display("MISS %s: no events", label[check]);
        missed[check]++;
      end
      $display("check %s: %0d seen, %0d missed", label[check], seen[check], missed[check]);
      failures += missed[check];
    end
    $display("cycles run: %0d", cycle);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
