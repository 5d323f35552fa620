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
  localparam int QUICK_PERSIST = 8;
  localparam int QUICK_HOLD = 12;
  localparam int ALTERNATE_RUNS = 6;
  localparam int PRODUCT_LINGER = 100;          // cycles the product decision stays set after entry
  localparam int TONE_PERIOD = 80;              // 200 Hz at 16 kHz
  localparam int TONE_GAP = 10;                 // clear cycles before each half of the tone period
  localparam int TAIL_CYCLES = 200;             // quick pacing compared after the last recovery

  // CHECKS
  typedef enum int {
    RESET_INTERVAL, RESET_WIDTH, RESET_MEAN,
    RESUMED_INTERVAL, RESUMED_WIDTH, RESUMED_MEAN,
    TEST_INJECT, TEST_SETTLE, TEST_FALL,
    INJECT_EDGE, INJECT_KNOWN,
    ENTRY, SHORT_RUN, ALTERNATE, EACH_DECISION, RECOVERY_INJECT, EXIT, RETURN, SHORT_RETURN,
    TEST_OVERRIDE, RESET_OVERRIDE, PACING_KEPT, RECOVERING_KNOWN, RECOVERING_EDGE,
    PRODUCT_ENTRY, PRODUCT_EXIT, PRODUCT_SHORT_RETURN, PRODUCT_RETURN, RECOVERED_INSTANTS,
    RECOVERED_INTERVAL, RECOVERED_WIDTH, RECOVERED_MEAN,
    CHECKS
  } check_t;

  string label [CHECKS] = '{
    "interval after reset", "pulse width after reset", "mean interval after reset",
    "interval after test mode", "pulse width after test mode", "mean interval after test mode",
    "inject in test mode", "settling in test mode", "decay in test mode",
    "inject on a rising clk edge", "inject known",
    "entry after PERSIST decisions", "no entry after PERSIST - 1 decisions",
    "no entry on alternating decisions", "entry on each decision alone", "inject in recovery",
    "exit after HOLD", "persistent decision returning in hold", "short decisions in recovery",
    "test mode in recovery", "reset in recovery", "injections against the reference after recovery",
    "recovering known",
    "recovering on a rising clk edge",
    "entry after PERSIST decisions, product", "exit after HOLD, product",
    "short decisions in recovery, product", "persistent decision returning in hold, product",
    "injections against the reference after recovery, product",
    "interval after recovery", "pulse width after recovery", "mean interval after recovery"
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
  logic [3:0] sat = '0;
  logic inject, recovering, reference_inject;
  real source = 0.0;
  real start_offset = 0.0;
  real start_gate = 0.0;
  real outp, outn, vod, gate_shift, pin_scale;

  // The model runs only in test mode, where its output is judged. Clocked through the
  // normal-mode phases it would take five times the run time of the rest.
  logic model_on = 1'b0;                        // changed only while clk is low
  wire model_clk = clk & model_on;

  fbctl controller (
    .clk(clk), .rst_n(rst_n), .test_mode(test_mode), .sat(sat), .inject(inject), .recovering(recovering)
  );

  // Never recovers, so the controller's injections after a recovery can be compared with
  // this one's, delayed by the recovery cycles.
  fbctl reference (
    .clk(clk), .rst_n(rst_n), .test_mode(test_mode), .sat(4'b0), .inject(reference_inject), .recovering()
  );

  afe_model front_end (
    .clk(model_clk), .load(load), .inject(inject), .source_p(source), .source_n(source),
    .start_offset(start_offset), .start_gate(start_gate),
    .outp(outp), .outn(outn), .vod(vod), .gate_shift(gate_shift), .pin_scale(pin_scale)
  );

  // QUICK LANE
  // Short counts, persistence and hold, so that every recovery case takes tens of cycles.
  logic quick_rst_n = 1'b1;
  logic quick_test_mode = 1'b0;
  logic [3:0] quick_sat = '0;
  logic quick_inject, quick_recovering, quick_reference_inject;

  fbctl #(.X1(3), .X2(5), .MEAN_COUNT(4), .SWING(0), .STEP(0), .PERSIST(QUICK_PERSIST),
          .HOLD(QUICK_HOLD)) quick (
    .clk(clk), .rst_n(quick_rst_n), .test_mode(quick_test_mode), .sat(quick_sat),
    .inject(quick_inject), .recovering(quick_recovering)
  );

  fbctl #(.X1(3), .X2(5), .MEAN_COUNT(4), .SWING(0), .STEP(0), .PERSIST(QUICK_PERSIST),
          .HOLD(QUICK_HOLD)) quick_reference (
    .clk(clk), .rst_n(quick_rst_n), .test_mode(quick_test_mode), .sat(4'b0),
    .inject(quick_reference_inject), .recovering()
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

  always @(recovering)
    if (armed) begin
      if ($realtime == last_rise && clk === 1'b1)
        pass(RECOVERING_EDGE);
      else
        fail(RECOVERING_EDGE, $sformatf("recovering went to %b at %0t ns, last rising edge at %0t ns",
                                        recovering, $realtime, last_rise));
    end

  // CYCLE SAMPLES
  // Each falling edge reads the inject level that the model takes at the next rising
  // edge, and the DSM's error difference after any decision at the last one.
  longint cycle = 0;
  int residual = 0;
  int residual_before = 0;

  // LANES
  localparam int QUICK = 0, PRODUCT = 1;

  function automatic logic lane_recovering(int lane);
    return lane == PRODUCT ? recovering : quick_recovering;
  endfunction

  function automatic logic lane_inject(int lane);
    return lane == PRODUCT ? inject : quick_inject;
  endfunction

  function automatic int lane_persist(int lane);
    return lane == PRODUCT ? controller.PERSIST : quick.PERSIST;
  endfunction

  function automatic int lane_hold(int lane);
    return lane == PRODUCT ? controller.HOLD : quick.HOLD;
  endfunction

  task automatic drive(int lane, logic [3:0] value);
    if (lane == PRODUCT)
      sat = value;
    else
      quick_sat = value;
  endtask

  // RECOVERY WATCH
  // Each lane pushes its reference's inject level into a delay line every cycle and takes
  // one out every cycle that it does not recover, so after a recovery it is compared with
  // the reference as many cycles back as it spent recovering. Test mode after a recovery
  // leaves the two pacings apart, so the comparison stops until the lane is reset.
  logic quick_delay [$];
  logic product_delay [$];
  int recovery_cycles [2] = '{0, 0};
  logic tracking [2] = '{1'b1, 1'b1};

  task automatic realign(int lane);
    if (lane == PRODUCT)
      product_delay.delete();
    else
      quick_delay.delete();
    recovery_cycles[lane] = 0;
    tracking[lane] = 1'b1;
  endtask

  task automatic watch(int lane);
    logic now_recovering, now_inject, delayed, lane_test_mode;
    check_t kept_check;

    now_recovering = lane_recovering(lane);
    now_inject = lane_inject(lane);
    lane_test_mode = lane == PRODUCT ? test_mode : quick_test_mode;
    kept_check = lane == PRODUCT ? RECOVERED_INSTANTS : PACING_KEPT;

    if (now_recovering === 1'b0 || now_recovering === 1'b1)
      pass(RECOVERING_KNOWN);
    else
      fail(RECOVERING_KNOWN, $sformatf("lane %0d: recovering is %b at cycle %0d", lane, now_recovering, cycle));
    if (now_recovering === 1'b1) begin
      if (now_inject === 1'b1)
        pass(RECOVERY_INJECT);
      else
        fail(RECOVERY_INJECT, $sformatf("lane %0d: inject is %b at cycle %0d", lane, now_inject, cycle));
    end

    if (lane_test_mode && recovery_cycles[lane] > 0)
      tracking[lane] = 1'b0;
    if (!tracking[lane])
      return;

    if (lane == PRODUCT)
      product_delay.push_back(reference_inject);
    else
      quick_delay.push_back(quick_reference_inject);
    if (now_recovering === 1'b1) begin
      recovery_cycles[lane]++;
      return;
    end

    delayed = lane == PRODUCT ? product_delay.pop_front() : quick_delay.pop_front();
    if (recovery_cycles[lane] == 0)
      return;
    if (now_inject === delayed)
      pass(kept_check);
    else
      fail(kept_check, $sformatf("lane %0d: inject %b at cycle %0d, reference %b %0d cycles before",
                                 lane, now_inject, cycle, delayed, recovery_cycles[lane]));
  endtask

  task automatic next_cycle();
    @(negedge clk);
    cycle++;
    residual_before = residual;
    residual = int'(controller.error1) - int'(controller.error2);
    if (inject === 1'b0 || inject === 1'b1)
      pass(INJECT_KNOWN);
    else
      fail(INJECT_KNOWN, $sformatf("inject is %b at cycle %0d", inject, cycle));
    watch(QUICK);
    watch(PRODUCT);
  endtask

  // RECOVERY STEPS
  // A step sets the lane's decisions before a rising edge and reads recovering after it.
  task automatic step(int lane, logic [3:0] value, logic expected, check_t check);
    logic now_recovering;

    drive(lane, value);
    next_cycle();
    now_recovering = lane_recovering(lane);
    if (now_recovering === expected)
      pass(check);
    else
      fail(check, $sformatf("lane %0d: recovering is %b at cycle %0d with sat %b, %b expected",
                            lane, now_recovering, cycle, value, expected));
  endtask

  // Exactly PERSIST cycles of one decision, with recovery and inject from the last.
  task automatic enter(int lane, int decision, check_t check);
    int persist = lane_persist(lane);

    for (int count = 1; count <= persist; count++)
      step(lane, 4'b1 << decision, count == persist, check);
    if (lane_inject(lane) === 1'b1)
      pass(check);
    else
      fail(check, $sformatf("lane %0d: inject is %b at the entry, cycle %0d", lane, lane_inject(lane), cycle));
  endtask

  // Exactly HOLD clear cycles in recovery, then the pacing again.
  task automatic leave(int lane, check_t check);
    int hold = lane_hold(lane);

    for (int count = 1; count <= hold + 1; count++)
      step(lane, 4'b0, count <= hold, check);
  endtask

  task automatic idle(int lane, int cycles, check_t check);
    repeat (cycles)
      step(lane, 4'b0, 1'b0, check);
  endtask

  task automatic reset_quick();
    quick_rst_n = 1'b0;
    realign(QUICK);
    next_cycle();
    quick_rst_n = 1'b1;
  endtask

  // QUICK RECOVERY CASES
  task automatic run_quick();
    int persist = quick.PERSIST;
    int hold = quick.HOLD;

    reset_quick();
    idle(QUICK, 5, SHORT_RUN);

    // A run one short of PERSIST, cleared for one cycle, never adds to the next.
    for (int decision = 0; decision < 4; decision++)
      repeat (3) begin
        for (int count = 1; count < persist; count++)
          step(QUICK, 4'b1 << decision, 1'b0, SHORT_RUN);
        step(QUICK, 4'b0, 1'b0, SHORT_RUN);
      end

    // The high and low decisions of one vb in turn, as a clipped tone sets them.
    for (int pair = 0; pair < 2; pair++) begin
      for (int run = 0; run < ALTERNATE_RUNS; run++)
        for (int count = 1; count < persist; count++)
          step(QUICK, 4'b1 << (2 * pair + run % 2), 1'b0, ALTERNATE);
      idle(QUICK, 2, ALTERNATE);
    end

    enter(QUICK, 0, ENTRY);
    leave(QUICK, EXIT);
    idle(QUICK, 5, EXIT);

    for (int decision = 0; decision < 4; decision++) begin
      enter(QUICK, decision, EACH_DECISION);
      repeat (3)
        step(QUICK, 4'b1 << decision, 1'b1, EACH_DECISION);
      leave(QUICK, EXIT);
      idle(QUICK, 7, EXIT);
    end

    // A decision back for PERSIST cycles reloads the hold: in the middle of it, on its
    // last cycle, and on the first cycle after it, where recovering must not drop for one.
    enter(QUICK, 1, RETURN);
    repeat ((hold - persist) / 2)
      step(QUICK, 4'b0, 1'b1, RETURN);
    repeat (persist)
      step(QUICK, 4'b0100, 1'b1, RETURN);
    repeat (hold - persist)
      step(QUICK, 4'b0, 1'b1, RETURN);
    repeat (persist)
      step(QUICK, 4'b0001, 1'b1, RETURN);
    repeat (hold - persist + 1)
      step(QUICK, 4'b0, 1'b1, RETURN);
    repeat (persist)
      step(QUICK, 4'b1000, 1'b1, RETURN);
    leave(QUICK, RETURN);
    idle(QUICK, 5, RETURN);

    // A run that starts before the entry and reaches PERSIST in recovery reloads the hold.
    for (int count = 1; count <= persist; count++)
      step(QUICK, count > 3 ? 4'b1001 : 4'b1000, count == persist, RETURN);
    repeat (3)
      step(QUICK, 4'b0001, 1'b1, RETURN);
    leave(QUICK, RETURN);
    idle(QUICK, 5, RETURN);

    // Decisions that come and go in runs shorter than PERSIST never extend recovery, which
    // ends HOLD cycles after the entry with a decision still set: one decision with a clear
    // cycle between runs, the high and low decisions of one vb in turn with no gap, and all
    // four together.
    enter(QUICK, 1, SHORT_RETURN);
    for (int count = 1; count <= hold + persist; count++)
      step(QUICK, count % persist == 1 ? 4'b0 : 4'b0010, count <= hold, SHORT_RETURN);
    idle(QUICK, 5, SHORT_RETURN);

    enter(QUICK, 0, SHORT_RETURN);
    for (int count = 1; count <= hold + persist; count++)
      step(QUICK, (count - 1) / (persist - 1) % 2 == 0 ? 4'b0010 : 4'b0001, count <= hold, SHORT_RETURN);
    idle(QUICK, 5, SHORT_RETURN);

    enter(QUICK, 2, SHORT_RETURN);
    for (int count = 1; count <= hold + persist; count++)
      step(QUICK, count % persist == 1 ? 4'b0 : 4'b1111, count <= hold, SHORT_RETURN);
    idle(QUICK, 5, SHORT_RETURN);

    // Test mode clears recovery and the runs, in recovery and in the hold.
    enter(QUICK, 0, TEST_OVERRIDE);
    quick_test_mode = 1'b1;
    repeat (2 * persist + hold) begin
      step(QUICK, 4'b0001, 1'b0, TEST_OVERRIDE);
      if (quick_inject === 1'b1)
        pass(TEST_OVERRIDE);
      else
        fail(TEST_OVERRIDE, $sformatf("inject is %b in test mode at cycle %0d", quick_inject, cycle));
    end
    quick_test_mode = 1'b0;
    enter(QUICK, 0, TEST_OVERRIDE);
    repeat (hold / 2)
      step(QUICK, 4'b0, 1'b1, TEST_OVERRIDE);
    quick_test_mode = 1'b1;
    step(QUICK, 4'b0, 1'b0, TEST_OVERRIDE);
    quick_test_mode = 1'b0;
    idle(QUICK, hold + 2, TEST_OVERRIDE);

    // Reset in recovery: recovering and inject fall at once, and the runs start again.
    reset_quick();
    enter(QUICK, 3, RESET_OVERRIDE);
    quick_rst_n = 1'b0;
    #1;
    if (quick_recovering === 1'b0 && quick_inject === 1'b0)
      pass(RESET_OVERRIDE);
    else
      fail(RESET_OVERRIDE, $sformatf("recovering %b and inject %b in reset at cycle %0d",
                                     quick_recovering, quick_inject, cycle));
    realign(QUICK);
    repeat (3) begin
      step(QUICK, 4'b1000, 1'b0, RESET_OVERRIDE);
      if (quick_inject === 1'b0)
        pass(RESET_OVERRIDE);
      else
        fail(RESET_OVERRIDE, $sformatf("inject is %b in reset at cycle %0d", quick_inject, cycle));
    end
    quick_rst_n = 1'b1;
    enter(QUICK, 3, RESET_OVERRIDE);
    leave(QUICK, EXIT);

    idle(QUICK, TAIL_CYCLES, EXIT);
  endtask

  // PRODUCT RECOVERY
  // The tone sets the high and then the low decision of vbb for most of each half period,
  // and starts with clear cycles, so that the decision of an entry does not run on into it.
  function automatic logic [3:0] tone(int count);
    int phase = (count - 1) % TONE_PERIOD;

    if (phase < TONE_GAP)
      return 4'b0;
    if (phase < TONE_PERIOD / 2)
      return 4'b0100;
    if (phase < TONE_PERIOD / 2 + TONE_GAP)
      return 4'b0;
    return 4'b1000;
  endfunction

  // On the product's own PERSIST and HOLD, read from the instance.
  task automatic run_product_recovery();
    int persist = controller.PERSIST;
    int hold = controller.HOLD;
    int counted;

    $display("product recovery: PERSIST %0d, HOLD %0d", controller.PERSIST, controller.HOLD);
    for (int count = 1; count < persist; count++)
      step(PRODUCT, 4'b1000, 1'b0, PRODUCT_ENTRY);
    step(PRODUCT, 4'b0, 1'b0, PRODUCT_ENTRY);
    enter(PRODUCT, 2, PRODUCT_ENTRY);
    repeat (PRODUCT_LINGER)
      step(PRODUCT, 4'b0100, 1'b1, PRODUCT_ENTRY);
    leave(PRODUCT, PRODUCT_EXIT);
    $display("product recovery: %0d cycles", recovery_cycles[PRODUCT]);

    // A clipped tone in recovery never extends it, and recovery ends HOLD cycles after the
    // entry with the tone still playing.
    counted = recovery_cycles[PRODUCT];
    enter(PRODUCT, 2, PRODUCT_SHORT_RETURN);
    for (int count = 1; count <= hold + 2 * persist; count++)
      step(PRODUCT, tone(count), count <= hold, PRODUCT_SHORT_RETURN);
    $display("product recovery with a clipped tone: %0d cycles", recovery_cycles[PRODUCT] - counted);

    // Runs one short of PERSIST with a clear cycle between them do not extend it either.
    counted = recovery_cycles[PRODUCT];
    enter(PRODUCT, 0, PRODUCT_SHORT_RETURN);
    for (int count = 1; count <= hold + 2 * persist; count++)
      step(PRODUCT, count % persist == 1 ? 4'b0 : 4'b0001, count <= hold, PRODUCT_SHORT_RETURN);
    idle(PRODUCT, 2, PRODUCT_SHORT_RETURN);
    $display("product recovery with runs of PERSIST - 1: %0d cycles", recovery_cycles[PRODUCT] - counted);

    // A decision held for PERSIST cycles under the tone reloads the hold.
    counted = recovery_cycles[PRODUCT];
    enter(PRODUCT, 3, PRODUCT_RETURN);
    for (int count = 1; count <= hold / 2; count++)
      step(PRODUCT, tone(count), 1'b1, PRODUCT_RETURN);
    repeat (persist)
      step(PRODUCT, 4'b0010, 1'b1, PRODUCT_RETURN);
    for (int count = 1; count <= hold + 2 * persist; count++)
      step(PRODUCT, tone(count), count <= hold, PRODUCT_RETURN);
    $display("product recovery with a persistent decision under the tone: %0d cycles",
             recovery_cycles[PRODUCT] - counted);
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
    quick_rst_n = 1'b0;
    @(posedge clk);
    @(negedge clk);
    rst_n = 1'b1;
    quick_rst_n = 1'b1;
    armed = 1'b1;

    run_normal(RESET_INTERVAL, RESET_WIDTH, RESET_MEAN, -1);
    run_test_mode();
    run_normal(RESUMED_INTERVAL, RESUMED_WIDTH, RESUMED_MEAN, cycle);
    run_product_recovery();
    run_normal(RECOVERED_INTERVAL, RECOVERED_WIDTH, RECOVERED_MEAN, -1);
    run_quick();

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
