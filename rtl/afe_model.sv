// Real-number model of the front end, one update per sampling cycle, charge by charge.
`timescale 1ns / 1ps
module afe_model (
  input  logic clk,
  input  logic load,                            // takes the start state at the next rising edge
  input  logic inject,
  input  real  source_p,                        // MEMS source voltages about vcm
  input  real  source_n,
  input  real  start_offset,                    // differential output offset
  input  real  start_gate,                      // every gate node from its reference, pins at vcm
  input  real  start_cm,                        // charge error on every gate node, as volts on the node
  output logic [3:0] sat,                       // {vbb low, vbb high, vba low, vba high}
  output real  outp,
  output real  outn,
  output real  vod,
  output real  gate_shift,                      // largest gate node distance from its settled level
  output real  pin_scale                        // source amplitude per pin amplitude
);
  /* verilator no_inline_module */

  // BLOCK FIGURES
  // Defaults are typical-corner figures. The model bench reads each from a block
  // simulation at its corner and passes it as a plusarg of the same name.
  real fs = 16e3;
  real cin = 8e-12;
  real cf = 1e-12;
  real cgate = 1e-12;                           // gate and wiring load on each gate node, estimate
  real cs = 50e-15;
  real cavg = 400e-15;
  real cc_eff_n = 11.5e-15;                     // charge per injection over its voltage
  real cc_eff_p = 11.5e-15;
  real k_n = 0.16;                              // top-plate share of Cc_eff
  real k_p = 0.16;
  real gain = 7.98;                             // from the pins, differential
  real window = 0.3;                            // output swing either side of vcm
  real leak_an = 0.0;                           // net junction current into each gate node
  real leak_ap = 0.0;
  real leak_bn = 0.0;
  real leak_bp = 0.0;
  real leak_mismatch = 0.0;                     // side a gets 1 + m/2 of its currents, side b 1 - m/2
  real vcm = 0.9;
  real vrefn = 0.6;
  real vrefp = 1.2;
  real cmems = 4e-12;
  real cpad = 0.5e-12;
  real rpin = 100e9;
  real trip_ah = 0.165;                         // satdet trip levels, magnitudes from vcm
  real trip_al = 0.165;
  real trip_bh = 0.165;
  real trip_bl = 0.165;
  string cm_table = "";                         // output common mode against gate shift

  // OUTPUT COMMON MODE
  // A block simulation gives the output common mode against a common shift of the
  // NMOS gates (cm_n) and of the PMOS gates (cm_p) from their settled levels, with the
  // CMFB closed. Without a table the CMFB holds the common mode at vcm.
  localparam int CM_POINTS = 64;
  int cm_count = 0;
  real cm_shift [CM_POINTS];
  real cm_n [CM_POINTS];
  real cm_p [CM_POINTS];

  // GATE NODES AN, AP, BN, BP
  // Charge q on a gate node: ctotal v - cin vpin - cf vout = q, every voltage taken
  // from its rest level (gate from its reference, pin and output from vcm).
  localparam int AN = 0, AP = 1, BN = 2, BP = 3;
  real q_gate [4];
  real v_gate [4];
  real vref [4];
  real cc_eff [4];
  real k [4];
  real leak [4];
  real top [4];                                 // Cc top plate, from vcm
  logic returning;                              // Cc injected in the last ph2

  // PINS AND AVERAGING
  real q_pin_p, q_pin_n, v_pin_p, v_pin_n;
  real v_sample_a, v_sample_b;                  // Cs, side a samples outn and side b outp
  real vb_a, vb_b;                              // Cavg, from vcm
  real out_p, out_n;                            // from vcm

  real ctotal, alpha, cpin, beta, loop_scale;

  // SETTLE
  // The OTA holds the two sides' gate nodes equal, so outp - outn follows the charge
  // difference up to the output window. The pins and gate nodes then follow from
  // their own charge.
  function automatic real magnitude(real value);
    return value < 0.0 ? -value : value;
  endfunction

  function automatic real max(real first, real second);
    return first > second ? first : second;
  endfunction

  function automatic real clamp(real value, real limit);
    return value > limit ? limit : (value < -limit ? -limit : value);
  endfunction

  // The table is on a uniform grid of shifts, so a lookup is one interpolation.
  function automatic real lookup(logic pmos_side, real shift);
    real position, lower, upper;
    int point;
    position = (shift - cm_shift[0]) / (cm_shift[1] - cm_shift[0]);
    if (position <= 0.0)
      point = 0;
    else if (position >= real'(cm_count - 1))
      point = cm_count - 2;
    else
      point = int'($floor(position));
    lower = pmos_side ? cm_p[point] : cm_n[point];
    upper = pmos_side ? cm_p[point + 1] : cm_n[point + 1];
    if (position <= 0.0)
      return lower;
    if (position >= real'(cm_count - 1))
      return upper;
    return lower + (upper - lower) * (position - real'(point));
  endfunction

  // The gates follow the output common mode through Cf and the pins, so the common
  // mode is the root of cm = cm_n(n0 + a cm) + cm_p(p0 + a cm), whose right side falls
  // as cm rises. Inside the CMFB's range the right side is nearly flat and a few
  // direct steps find the root; at its edges, where it is steep, bisection does.
  function automatic real common_mode(real n0, real p0);
    real low, high, middle, a, cm, next;
    int steps;
    if (cm_count == 0)
      return 0.0;
    a = (cf + cin * alpha * 2.0 * cf / beta) / ctotal;
    cm = 0.0;
    next = lookup(1'b0, n0) + lookup(1'b1, p0);
    steps = 0;
    while (steps < 6 && magnitude(next - cm) > 1e-7) begin
      cm = next;
      next = lookup(1'b0, n0 + a * cm) + lookup(1'b1, p0 + a * cm);
      steps++;
    end
    if (magnitude(next - cm) <= 1e-7)
      return next;
    low = -vcm;
    high = vcm;
    while (high - low > 1e-9) begin
      middle = (low + high) / 2.0;
      if (lookup(1'b0, n0 + a * middle) + lookup(1'b1, p0 + a * middle) > middle)
        low = middle;
      else
        high = middle;
    end
    return (low + high) / 2.0;
  endfunction

  task automatic settle();
    real charge_a, charge_b, linear_vod, half, cm, pin_cm, n0, p0;
    charge_a = (q_gate[AN] + q_gate[AP]) / 2.0;
    charge_b = (q_gate[BN] + q_gate[BP]) / 2.0;

    linear_vod = loop_scale * (cin * (2.0 * alpha * (charge_a - charge_b) + q_pin_p - q_pin_n
                                      + cmems * (source_p - source_n)) / beta + charge_a - charge_b)
                 / (cf + loop_scale * 2.0 * cin * alpha * cf / beta);
    half = clamp(linear_vod / 2.0, window);

    // Common-mode shift of the NMOS and PMOS gates from their settled levels with the
    // outputs at vcm.
    pin_cm = (alpha * (q_gate[AN] + q_gate[AP] + q_gate[BN] + q_gate[BP]) + q_pin_p + q_pin_n
              + cmems * (source_p + source_n)) / (2.0 * beta);
    n0 = (cin * pin_cm + (q_gate[AN] + q_gate[BN]) / 2.0) / ctotal - k[AN] * (vcm - vref[AN]);
    p0 = (cin * pin_cm + (q_gate[AP] + q_gate[BP]) / 2.0) / ctotal - k[AP] * (vcm - vref[AP]);
    cm = common_mode(n0, p0);
    out_p = clamp(cm + half, vcm);
    out_n = clamp(cm - half, vcm);

    v_pin_p = (alpha * (2.0 * cf * out_n + q_gate[AN] + q_gate[AP]) + q_pin_p + cmems * source_p) / beta;
    v_pin_n = (alpha * (2.0 * cf * out_p + q_gate[BN] + q_gate[BP]) + q_pin_n + cmems * source_n) / beta;
    v_gate[AN] = (cin * v_pin_p + cf * out_n + q_gate[AN]) / ctotal;
    v_gate[AP] = (cin * v_pin_p + cf * out_n + q_gate[AP]) / ctotal;
    v_gate[BN] = (cin * v_pin_n + cf * out_p + q_gate[BN]) / ctotal;
    v_gate[BP] = (cin * v_pin_n + cf * out_p + q_gate[BP]) / ctotal;
  endtask

  // SET-UP
  initial begin
    void'($value$plusargs("fs=%f", fs));
    void'($value$plusargs("cin=%f", cin));
    void'($value$plusargs("cf=%f", cf));
    void'($value$plusargs("cgate=%f", cgate));
    void'($value$plusargs("cs=%f", cs));
    void'($value$plusargs("cavg=%f", cavg));
    void'($value$plusargs("cc_eff_n=%f", cc_eff_n));
    void'($value$plusargs("cc_eff_p=%f", cc_eff_p));
    void'($value$plusargs("k_n=%f", k_n));
    void'($value$plusargs("k_p=%f", k_p));
    void'($value$plusargs("gain=%f", gain));
    void'($value$plusargs("window=%f", window));
    void'($value$plusargs("leak_an=%f", leak_an));
    void'($value$plusargs("leak_ap=%f", leak_ap));
    void'($value$plusargs("leak_bn=%f", leak_bn));
    void'($value$plusargs("leak_bp=%f", leak_bp));
    void'($value$plusargs("leak_mismatch=%f", leak_mismatch));
    void'($value$plusargs("vcm=%f", vcm));
    void'($value$plusargs("vrefn=%f", vrefn));
    void'($value$plusargs("vrefp=%f", vrefp));
    void'($value$plusargs("cmems=%f", cmems));
    void'($value$plusargs("cpad=%f", cpad));
    void'($value$plusargs("rpin=%f", rpin));
    void'($value$plusargs("trip_ah=%f", trip_ah));
    void'($value$plusargs("trip_al=%f", trip_al));
    void'($value$plusargs("trip_bh=%f", trip_bh));
    void'($value$plusargs("trip_bl=%f", trip_bl));
    void'($value$plusargs("cm_table=%s", cm_table));
    if (cm_table != "")
      read_cm_table();

    ctotal = cin + cf + cgate;
    alpha = cin / ctotal;
    cpin = cmems + cpad + 2.0 * cin;
    beta = cpin - 2.0 * cin * alpha;
    loop_scale = gain * cf / cin;

    vref = '{vrefn, vrefp, vrefn, vrefp};
    cc_eff = '{cc_eff_n, cc_eff_p, cc_eff_n, cc_eff_p};
    k = '{k_n, k_p, k_n, k_p};
    leak = '{leak_an * (1.0 + leak_mismatch / 2.0), leak_ap * (1.0 + leak_mismatch / 2.0),
             leak_bn * (1.0 - leak_mismatch / 2.0), leak_bp * (1.0 - leak_mismatch / 2.0)};
    pin_scale = cpin / cmems;
  end

  task automatic read_cm_table();
    int file, count;
    real shift, n, p;
    file = $fopen(cm_table, "r");
    if (file == 0)
      $fatal(1, "cannot open cm_table %s", cm_table);
    while (cm_count < CM_POINTS) begin
      count = $fscanf(file, "%f %f %f\n", shift, n, p);
      if (count != 3)
        break;
      cm_shift[cm_count] = shift;
      cm_n[cm_count] = n;
      cm_p[cm_count] = p;
      cm_count++;
    end
    $fclose(file);
    if (cm_count < 2)
      $fatal(1, "cm_table %s holds %0d points", cm_table, cm_count);
    for (int point = 2; point < cm_count; point++)
      if (magnitude(cm_shift[point] - cm_shift[point - 1] - (cm_shift[1] - cm_shift[0])) > 1e-6)
        $fatal(1, "cm_table %s is not on a uniform grid", cm_table);
  endtask

  // START
  // Each gate node starts start_gate from its reference with the pins at vcm, and
  // the two sides differ by the charge that gives start_offset at the output.
  task automatic start();
    for (int node = 0; node < 4; node++)
      q_gate[node] = ctotal * (start_gate + start_cm);
    q_gate[AN] += cf * start_offset / (2.0 * loop_scale);
    q_gate[AP] += cf * start_offset / (2.0 * loop_scale);
    q_gate[BN] -= cf * start_offset / (2.0 * loop_scale);
    q_gate[BP] -= cf * start_offset / (2.0 * loop_scale);
    q_pin_p = -2.0 * cin * start_gate;
    q_pin_n = -2.0 * cin * start_gate;
    settle();

    v_sample_a = out_n;
    v_sample_b = out_p;
    vb_a = out_n;
    vb_b = out_p;
    top = '{vb_a, vb_a, vb_b, vb_b};
    returning = 1'b0;
    sat = 4'b0000;
  endtask

  // PH2 AVERAGING AND DECISIONS
  // ph2 starts at the falling edge of clk: Cs shares with Cavg, and satdet decides on
  // the shared level and holds its decisions through the next rising edge.
  always @(negedge clk)
    if (!load) begin
      vb_a = (cavg * vb_a + cs * v_sample_a) / (cavg + cs);
      vb_b = (cavg * vb_b + cs * v_sample_b) / (cavg + cs);
      sat = {vb_b < -trip_bl, vb_b > trip_bh, vb_a < -trip_al, vb_a > trip_ah};
    end

  // ONE SAMPLING CYCLE
  // Evaluated at the rising edge of clk: first the rest of the ph2 that the edge ends,
  // with the inject level that fbctl held through it, then the ph1 that the edge starts.
  always @(posedge clk) begin
    if (load) begin
      start();
    end else begin
      cycle();
    end
    outp = vcm + out_p;
    outn = vcm + out_n;
    vod = out_p - out_n;
    gate_shift = 0.0;
    for (int node = 0; node < 4; node++)
      gate_shift = max(gate_shift, magnitude(v_gate[node] - k[node] * (vcm - vref[node])));
  end

  task automatic cycle();
    // ph2: each Cc to its gate node, bottom plate to the gate's reference
    if (inject) begin
      settle();
      for (int node = 0; node < 4; node++)
        q_gate[node] += cc_eff[node] * (top[node] - v_gate[node] + k[node] * (vcm - vref[node]));
      settle();
      for (int node = 0; node < 4; node++)
        top[node] = v_gate[node] + vref[node] - vcm;
    end
    returning = inject;

    // leakage and pin bias over the cycle
    for (int node = 0; node < 4; node++)
      q_gate[node] += leak[node] / fs;
    q_pin_p -= v_pin_p / (rpin * fs);
    q_pin_n -= v_pin_n / (rpin * fs);

    // ph1: Cs samples its output
    settle();
    v_sample_a = out_n;
    v_sample_b = out_p;

    // ph1: each Cc back to Cavg, bottom plate to vcm. A returning Cc brings its
    // gate's charge, and a resting one the level of the last ph1.
    vb_a = (cavg * vb_a + share(AN) + share(AP)) / (cavg + cc_eff[AN] + cc_eff[AP]);
    vb_b = (cavg * vb_b + share(BN) + share(BP)) / (cavg + cc_eff[BN] + cc_eff[BP]);
    top = '{vb_a, vb_a, vb_b, vb_b};
  endtask

  function automatic real share(int node);
    if (returning)
      return cc_eff[node] * (top[node] + (1.0 - k[node]) * (vcm - vref[node]));
    return cc_eff[node] * top[node];
  endfunction

endmodule
