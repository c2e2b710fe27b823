// tb_sar_trim: self-checking bench of rtl/sar_trim.sv around a behavioural stand-in of the stage.
//
// Stand-in (inputs shorted, cal = 1): the output read by the comparator at phase 2's end is
//   out = G * (vos - trim(code) + (cal ? LSB/2 : 0)),   trim(code) = (code - 32) * LSB,
// so a larger code moves the output down, and the DAC's half cell (on while cal = 1) makes the
// search end at the code nearest the offset: expected code = clamp(round(vos/LSB) + 32, 0, 63).
// cmp is an SR latch: set at each strobe (200 ns before the lclk rising edge) to out > 0, held
// until the next strobe, and unknown (x) until the first strobe after power-up.
//
// Harnesses, each with its own lclk and comparator stand-in (fixed seeds):
//   h1    VOTES = 1, exact comparator
//   h3    VOTES = 3, comparator wrong on at most one of any three consecutive strobes (a
//         minority of every vote), about one strobe in 4.5
//   h1n   VOTES = 1 with that same faulty comparator: must be misled at least once, which shows
//         that the faults reach the decisions that h3 outvotes
//   h31   VOTES = 31 (default), comparator wrong on 20% of strobes, independently
// Cases: a sweep of offsets across the range; +-0.1 LSB either side of every code point
// (vos = n LSB) and every half-LSB point (vos = (n + 1/2) LSB), each pair run in both orders;
// offsets beyond reach (code saturates at 0 or 63); a reset in the middle of a search.
// Each search also checks the sequence: outputs after reset, cal on the fifth edge after start
// is seen (four periods of wait) with trial code 100000, cal high and one code through each
// trial's phase 1 and phase 2, done after 6 * VOTES periods with cal released on that edge, and
// code, cal and done held for three more periods.
// Prints each failed check, "failures = N" and "P passed, F failed"; exits non-zero (via $fatal)
// when any check failed or could not run (a search that never ends counts as failed).
`timescale 1ns / 1ps

module sar_harness #(
    parameter int VOTES = 1,
    parameter int NOISE = 0,         // 0 exact, 1 minority of every three strobes, 2 iid
    parameter int NOISE_PCT = 20,    // mode 2: share of wrong strobes, percent
    parameter int SEED = 1,
    parameter real T0 = 0.0          // lclk phase, ns
);
  localparam real TPER   = 20000.0;  // lclk period, ns (50 kHz)
  localparam real TSTRB  = 200.0;    // strobe to lclk rising edge, ns (at least 50)
  localparam real GAIN   = 20.0;
  localparam real LSB    = 0.3e-3;   // V, input-referred

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       start = 1'b0;
  logic       cmp = 1'bx;           // SR latch at power-up
  logic       cal, done;
  logic [5:0] code;

  real vos = 0.0;                   // V, input-referred offset
  int  seed = SEED;
  int  since_flip = 2;
  int  flips = 0;                   // wrong decisions given while cal = 1
  int  strobes = 0;                 // strobes while cal = 1
  int  unstable = 0;                // trials whose code changed between phase 1 and the strobe
  logic [5:0] code_ph1;
  logic       cal_ph1;

  sar_trim #(.VOTES(VOTES)) dut (
      .clk(clk), .rst_n(rst_n), .start(start), .cmp(cmp),
      .cal(cal), .code(code), .done(done)
  );

  initial begin
    #(T0);
    forever begin
      #(TPER / 2.0) clk = 1'b1;
      #(TPER / 2.0) clk = 1'b0;
    end
  end

  function automatic real stage_out(input logic [5:0] c, input logic cal_on);
    real trim;
    trim = ($itor(c) - 32.0) * LSB;
    return GAIN * (vos - trim + (cal_on ? LSB / 2.0 : 0.0));
  endfunction

  // Phase 1 sample (1 us after lclk) and strobe (at phase 2's end) of every period.
  always @(posedge clk) begin
    #(1000.0);
    code_ph1 = code;
    cal_ph1 = cal;
    #(TPER - 1000.0 - TSTRB);
    if (cal_ph1 === 1'b1 && cal === 1'b1 && code !== code_ph1) unstable++;
    strobe();
  end

  task automatic strobe();
    logic right, flip;
    right = (stage_out(code, cal) > 0.0);
    flip = 1'b0;
    if (NOISE == 1) begin
      if (since_flip >= 2 && ({$random(seed)} % 5) < 2) flip = 1'b1;
    end else if (NOISE == 2) begin
      if (({$random(seed)} % 100) < NOISE_PCT) flip = 1'b1;
    end
    since_flip = flip ? 0 : since_flip + 1;
    if (cal === 1'b1) begin
      strobes++;
      if (flip) flips++;
    end
    cmp = right ^ flip;
  endtask

  // One search from reset. Returns the final code and the count of sequence faults found, with
  // a note naming the first; ran = 0 when the search did not end.
  task automatic search(input real vos_lsb, output int code_o, output int seq_bad,
                        output string note, output bit ran);
    int e;
    logic [5:0] held;
    seq_bad = 0;
    note = "";
    ran = 1'b0;
    code_o = -1;
    // Asynchronous reset in the middle of a period, released in the middle of another.
    @(posedge clk);
    #(5300.0) rst_n = 1'b0;
    start = 1'b0;
    #(1.0);
    if (code !== 6'd32 || cal !== 1'b0 || done !== 1'b0) begin
      seq_bad++;
      if (note == "") note = "outputs after reset";
    end
    @(posedge clk);
    #(7100.0) rst_n = 1'b1;
    vos = vos_lsb * LSB;
    @(posedge clk);
    #(3000.0) start = 1'b1;
    // Edge 1 sees start; cal must rise on edge 5.
    for (e = 1; e <= 8; e++) begin
      @(posedge clk);
      #(1.0);
      if (cal === 1'b1) break;
      if (code !== 6'd32 || done !== 1'b0 || cal !== 1'b0) begin
        seq_bad++;
        if (note == "") note = "outputs while waiting";
      end
    end
    if (e != 5) begin
      seq_bad++;
      if (note == "") $sformat(note, "cal on edge %0d, not 5", e);
    end
    if (code !== 6'b100000) begin
      seq_bad++;
      if (note == "") $sformat(note, "first trial %b", code);
    end
    // 6 * VOTES periods to done; cal high until then, released on done's edge.
    for (e = 1; e <= 6 * VOTES + 4; e++) begin
      @(posedge clk);
      #(1.0);
      if (done === 1'b1) break;
      if (cal !== 1'b1) begin
        seq_bad++;
        if (note == "") $sformat(note, "cal low during the search, period %0d", e);
      end
    end
    if (done !== 1'b1) begin
      if (note == "") note = "search did not end";
      seq_bad++;
      return;
    end
    ran = 1'b1;
    if (e != 6 * VOTES) begin
      seq_bad++;
      if (note == "") $sformat(note, "done after %0d periods, not %0d", e, 6 * VOTES);
    end
    if (cal !== 1'b0) begin
      seq_bad++;
      if (note == "") note = "cal not released with done";
    end
    code_o = (^code === 1'bx) ? -1 : int'(code);
    held = code;
    repeat (3) begin
      @(posedge clk);
      #(1.0);
      if (code !== held || done !== 1'b1 || cal !== 1'b0) begin
        seq_bad++;
        if (note == "") note = "code, done or cal not held after done";
      end
    end
  endtask

  // A search cut by a reset after two decided bits; the caller then runs a whole one.
  task automatic search_cut(input real vos_lsb);
    @(posedge clk);
    #(5300.0) rst_n = 1'b0;
    start = 1'b0;
    @(posedge clk);
    #(7100.0) rst_n = 1'b1;
    vos = vos_lsb * LSB;
    start = 1'b1;
    repeat (4 + 2 * VOTES + 1) @(posedge clk);
    #(3000.0) rst_n = 1'b0;
  endtask
endmodule


module tb_sar_trim;
  int passed = 0;
  int failed = 0;

  sar_harness #(.VOTES(1),  .NOISE(0), .SEED(11), .T0(0.0))    h1 ();
  sar_harness #(.VOTES(3),  .NOISE(1), .SEED(23), .T0(3700.0)) h3 ();
  sar_harness #(.VOTES(1),  .NOISE(1), .SEED(23), .T0(6100.0)) h1n ();
  sar_harness #(.VOTES(31), .NOISE(2), .NOISE_PCT(20), .SEED(37), .T0(8300.0)) h31 ();

  task automatic check(input bit ok, input string what);
    if (ok) passed++;
    else begin
      failed++;
      if (failed <= 40) $display("FAIL %s", what);
      if (failed == 40) $display("(further failed checks are counted, not listed)");
    end
  endtask

  function automatic int nearest_code(input real vos_lsb);
    int c;
    c = $rtoi($floor(vos_lsb + 32.5));
    if (c < 0) c = 0;
    if (c > 63) c = 63;
    return c;
  endfunction

  // Runs one search on harness h (by index: 1 = h1, 3 = h3, 31 = h31) and checks it.
  task automatic run_case(input int h, input real vos_lsb, input string tag);
    int code_o, seq_bad, exp;
    string note, what;
    bit ran;
    exp = nearest_code(vos_lsb);
    case (h)
      1:  h1.search(vos_lsb, code_o, seq_bad, note, ran);
      3:  h3.search(vos_lsb, code_o, seq_bad, note, ran);
      31: h31.search(vos_lsb, code_o, seq_bad, note, ran);
      default: begin
        ran = 1'b0;
        seq_bad = 1;
        note = "no such harness";
      end
    endcase
    $sformat(what, "VOTES=%0d %s vos=%+.2f LSB: search ran", h, tag, vos_lsb);
    check(ran, what);
    $sformat(what, "VOTES=%0d %s vos=%+.2f LSB: code %0d, expected %0d", h, tag, vos_lsb, code_o,
             exp);
    check(ran && code_o == exp, what);
    $sformat(what, "VOTES=%0d %s vos=%+.2f LSB: sequence (%0d faults: %s)", h, tag, vos_lsb,
             seq_bad, note);
    check(seq_bad == 0, what);
  endtask

  // Every code point n and half-LSB point n + 1/2, +-0.1 LSB, each pair in both orders.
  task automatic run_boundaries(input int h);
    real p;
    for (int n = -32; n <= 31; n++) begin
      for (int half = 0; half <= 1; half++) begin
        p = $itor(n) + (half ? 0.5 : 0.0);
        run_case(h, p - 0.1, "boundary below-above");
        run_case(h, p + 0.1, "boundary below-above");
        run_case(h, p + 0.1, "boundary above-below");
        run_case(h, p - 0.1, "boundary above-below");
      end
    end
  endtask

  task automatic run_sweep(input int h);
    for (real v = -34.05; v <= 33.0; v += 0.37) run_case(h, v, "sweep");
  endtask

  task automatic run_extremes(input int h);
    run_case(h, 31.4, "extreme");
    run_case(h, 31.6, "beyond reach");
    run_case(h, 40.0, "beyond reach");
    run_case(h, 200.0, "beyond reach");
    run_case(h, -32.4, "extreme");
    run_case(h, -32.6, "beyond reach");
    run_case(h, -40.0, "beyond reach");
    run_case(h, -200.0, "beyond reach");
  endtask

  initial begin
    int wrong, code_o, seq_bad;
    string note, what;
    bit ran;

    // VOTES = 1, exact comparator.
    run_sweep(1);
    run_boundaries(1);
    run_extremes(1);
    h1.search_cut(-20.3);
    run_case(1, 12.2, "after a cut search");
    h1.search_cut(12.2);
    run_case(1, -20.3, "after a cut search");
    check(h1.unstable == 0, "VOTES=1: one code through each trial's phase 1 and phase 2");

    // VOTES = 3, comparator wrong on a minority of every vote.
    run_sweep(3);
    run_boundaries(3);
    run_extremes(3);
    h3.search_cut(7.6);
    run_case(3, -7.6, "after a cut search");
    check(h3.unstable == 0, "VOTES=3: one code through each trial's phase 1 and phase 2");
    $sformat(what, "VOTES=3: the comparator was wrong during searches (%0d of %0d strobes)",
             h3.flips, h3.strobes);
    $display("%s", what);
    check(h3.flips > 100, what);

    // The same faulty comparator misleads a single vote.
    wrong = 0;
    for (real v = -30.05; v <= 30.0; v += 1.37) begin
      h1n.search(v, code_o, seq_bad, note, ran);
      if (!ran || code_o != nearest_code(v)) wrong++;
    end
    $sformat(what, "VOTES=1 with the faulty comparator: misled in %0d searches", wrong);
    $display("%s", what);
    check(wrong > 0, what);

    // VOTES = 31 (default), comparator wrong on 20% of strobes.
    for (real v = -31.3; v <= 31.0; v += 5.71) run_case(31, v, "noisy");
    run_case(31, 0.4, "noisy");
    run_case(31, -0.6, "noisy");
    check(h31.unstable == 0, "VOTES=31: one code through each trial's phase 1 and phase 2");

    $display("failures = %0d", failed);
    $display("%0d passed, %0d failed", passed, failed);
    if (failed > 0 || passed == 0) $fatal(1, "tb_sar_trim: %0d checks failed", failed);
    $finish;
  end
endmodule
