// reset_test: no unknown output from rtl/sar_trim.sv once reset has been applied.
//
// Power-up as in the circuit: every register starts unknown, lclk runs before and through
// reset, rst_n starts unknown and falls mid-period (the asynchronous reset must clear the outputs
// before any clock edge), and cmp (the comparator's SR latch) stays unknown until the first strobe
// of the search: the logic must not pass it on while it waits. Then a whole search with a seeded
// pseudo-random comparator, a reset in the middle of a second search, and a third whole search.
// Two copies run side by side: VOTES = 1 and the default VOTES = 31.
// Every output bit (cal, done, code[5:0]) of each copy is checked for x or z 1 ns after each lclk
// rising edge and in the middle of each period, from the fall of rst_n to the end.
// Prints "reset_unknown_outputs = N" and "reset_checks = M"; exits non-zero (via $fatal) when
// N > 0, when no check ran, or when a search did not end.
`timescale 1ns / 1ps

module reset_test;
  localparam real TPER  = 20000.0;  // lclk period, ns
  localparam real TSTRB = 200.0;    // strobe to lclk rising edge, ns

  logic clk = 1'b0;
  logic rst_n = 1'bx;
  logic start = 1'b0;
  logic cmp = 1'bx;
  logic cmp_live = 1'b0;            // comparator strobed from the first trial on
  int   seed = 5;
  int   unknown = 0;
  int   checks = 0;
  bit   watching = 1'b0;
  int   searches_done = 0;

  logic       cal1, done1, cal31, done31;
  logic [5:0] code1, code31;

  sar_trim #(.VOTES(1)) dut1 (
      .clk(clk), .rst_n(rst_n), .start(start), .cmp(cmp),
      .cal(cal1), .code(code1), .done(done1)
  );
  sar_trim dut31 (
      .clk(clk), .rst_n(rst_n), .start(start), .cmp(cmp),
      .cal(cal31), .code(code31), .done(done31)
  );

  always #(TPER / 2.0) clk = ~clk;

  // Comparator stand-in: a fresh pseudo-random decision at every strobe once live.
  always @(posedge clk) begin
    #(TPER - TSTRB);
    if (cmp_live) cmp = ({$random(seed)} % 2) == 1;
  end

  task automatic look();
    logic [15:0] outs;
    outs = {cal1, done1, code1, cal31, done31, code31};
    for (int i = 0; i < 16; i++) if (outs[i] === 1'bx || outs[i] === 1'bz) unknown++;
    checks++;
  endtask

  always @(posedge clk) begin
    #(1.0);
    if (watching) look();
    #(TPER / 2.0 - 1.0);
    if (watching) look();
  end

  task automatic wait_done(input int limit);
    int n;
    for (n = 0; n < limit && !(done1 === 1'b1 && done31 === 1'b1); n++) begin
      @(posedge clk);
      #(1.0);
      if (cal1 === 1'b1 || cal31 === 1'b1) cmp_live = 1'b1;
    end
    if (done1 === 1'b1 && done31 === 1'b1) searches_done++;
  endtask

  initial begin
    // Power-up: registers and rst_n unknown for three periods, then rst_n falls mid-period.
    #(3.0 * TPER + 7300.0);
    rst_n = 1'b0;
    #(1.0);
    watching = 1'b1;
    look();
    repeat (12) @(posedge clk);
    #(4100.0) rst_n = 1'b1;
    // Idle with start low: cmp still unknown.
    repeat (8) @(posedge clk);
    #(2500.0) start = 1'b1;
    wait_done(4 + 6 * 31 + 10);
    repeat (5) @(posedge clk);
    // A second search cut by reset after a few decisions, then a third whole search.
    #(6000.0) rst_n = 1'b0;
    start = 1'b0;
    #(1.0) look();
    repeat (3) @(posedge clk);
    #(3000.0) rst_n = 1'b1;
    start = 1'b1;
    repeat (4 + 2 * 31 + 3) @(posedge clk);
    #(9000.0) rst_n = 1'b0;
    #(1.0) look();
    repeat (2) @(posedge clk);
    #(3000.0) rst_n = 1'b1;
    wait_done(4 + 6 * 31 + 10);
    repeat (5) @(posedge clk);

    $display("reset_unknown_outputs = %0d", unknown);
    $display("reset_checks = %0d", checks);
    $display("searches_done = %0d", searches_done);
    if (unknown > 0 || checks == 0 || searches_done != 2)
      $fatal(1, "reset_test: %0d unknown outputs in %0d checks, %0d of 2 searches ended", unknown,
             checks, searches_done);
    $finish;
  end
endmodule
