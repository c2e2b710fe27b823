// sar_trim_cosim: sar_trim with one-bit ports, the top level that ngspice's d_cosim runs in Icarus.
// ivlng maps the top module's ports in declaration order, inputs first then outputs, onto the
// d_cosim instance's input and output node lists:
//   inputs  [clk rst_n start cmp]
//   outputs [cal done b5 b4 b3 b2 b1 b0]
// VOTES is set at compile time (iverilog -Psar_trim_cosim.VOTES=1 for noiseless benches).
`timescale 1ns / 1ps

module sar_trim_cosim #(
    parameter int VOTES = 31
) (
    input  logic clk,
    input  logic rst_n,
    input  logic start,
    input  logic cmp,
    output logic cal,
    output logic done,
    output logic b5,
    output logic b4,
    output logic b3,
    output logic b2,
    output logic b1,
    output logic b0
);

  logic [5:0] code;

  sar_trim #(.VOTES(VOTES)) u_sar (
      .clk  (clk),
      .rst_n(rst_n),
      .start(start),
      .cmp  (cmp),
      .cal  (cal),
      .code (code),
      .done (done)
  );

  assign {b5, b4, b3, b2, b1, b0} = code;

endmodule
