// sar_trim: successive-approximation search of the 6-bit offset-binary trim code (32 = zero)
// with the stage's inputs shorted.
//
// Clocked by lclk from the clock generator: its rising edge lies inside phase 1, at least 50 ns
// after the comparator's strobe, so cmp (the comparator's SR-latch output, valid from the strobe
// until the next one) is settled at every edge and needs no synchroniser.
//
// Sequence, counted in lclk rising edges once start is seen high (edge 1):
//   edges 2..5  four periods of wait (the stage settles from power-up); edge 5 raises cal and
//               puts out the first trial code 100000.
//   search      each bit is tried for VOTES periods with one code, so that every trial's phase 1
//               and phase 2 see one code. cmp is sampled on the edge that ends each period: the
//               comparator decided at the end of that period's phase 2. A larger code moves
//               outp - outn down and cmp = 1 means outp > outn, so a bit is kept when the majority
//               of its VOTES samples is 1 (output still positive) and cleared otherwise. The
//               edge that takes the last sample of a bit also puts out the next trial code.
//   done        the edge of the sixth decision releases cal, holds the code and raises done,
//               which stays high (code fixed) until reset.
// With VOTES = 1 done rises on edge 11: 4 + 6 periods after edge 1.
//
// VOTES is odd: a single comparison sees about 70 uVrms of input-referred noise, so the default
// takes a majority over 31 samples; noiseless transistor benches use VOTES = 1.
// One clock, asynchronous active-low reset, every register reset: no unknown output after reset.
`timescale 1ns / 1ps

module sar_trim #(
    parameter int VOTES = 31
) (
    input  logic       clk,    // lclk, 50 kHz
    input  logic       rst_n,  // asynchronous, active low
    input  logic       start,  // level: the search begins once it is seen high
    input  logic       cmp,    // comparator: 1 when outp > outn
    output logic       cal,    // 1 during the search: Cs bottom plates to vcm, DAC half cell on
    output logic [5:0] code,   // trim code to the DAC, b5..b0
    output logic       done    // 1 once the code is final
);

  localparam int VW = (VOTES > 1) ? $clog2(VOTES) : 1;   // vote index 0..VOTES-1
  localparam int OW = $clog2(VOTES + 1);                 // ones count 0..VOTES
  localparam int HALF = VOTES / 2;                       // majority: more than HALF ones

  typedef enum logic [1:0] {
    IDLE   = 2'd0,
    WAIT   = 2'd1,
    SEARCH = 2'd2,
    FINAL  = 2'd3
  } state_t;

  state_t          state;
  logic   [1:0]    wait_cnt;   // periods waited after edge 1
  logic   [2:0]    bit_idx;    // bit under trial, 5 down to 0
  logic   [VW-1:0] vote_cnt;   // samples taken of this bit
  logic   [OW-1:0] ones;       // samples at 1 among them

  // Majority including the sample taken on this edge.
  logic [OW-1:0] ones_now;
  logic          keep;
  assign ones_now = ones + OW'(cmp);
  assign keep     = (ones_now > OW'(HALF));

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state    <= IDLE;
      wait_cnt <= '0;
      bit_idx  <= 3'd5;
      vote_cnt <= '0;
      ones     <= '0;
      code     <= 6'd32;
      cal      <= 1'b0;
      done     <= 1'b0;
    end else begin
      case (state)
        IDLE: begin
          if (start) begin
            state    <= WAIT;
            wait_cnt <= '0;
          end
        end
        WAIT: begin
          if (wait_cnt == 2'd3) begin
            state    <= SEARCH;
            cal      <= 1'b1;
            code     <= 6'b100000;
            bit_idx  <= 3'd5;
            vote_cnt <= '0;
            ones     <= '0;
          end else begin
            wait_cnt <= wait_cnt + 2'd1;
          end
        end
        SEARCH: begin
          if (vote_cnt == VW'(VOTES - 1)) begin
            code[bit_idx] <= keep;
            vote_cnt      <= '0;
            ones          <= '0;
            if (bit_idx == 3'd0) begin
              state <= FINAL;
              cal   <= 1'b0;
              done  <= 1'b1;
            end else begin
              code[bit_idx-3'd1] <= 1'b1;
              bit_idx            <= bit_idx - 3'd1;
            end
          end else begin
            vote_cnt <= vote_cnt + VW'(1);
            ones     <= ones_now;
          end
        end
        default: ;  // FINAL: code, cal and done hold until reset
      endcase
    end
  end

  // VOTES must be odd so that a majority always exists (an elaboration-time check).
  if (VOTES < 1 || (VOTES % 2) == 0) begin : g_votes_odd
    $error("sar_trim: VOTES must be odd and positive");
  end

endmodule
