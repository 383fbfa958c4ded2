// =================================================================================================
// maprf.sv
// Timed model of the maprf register file macro
// =================================================================================================
/* verilator lint_off DECLFILENAME */
`timescale 1ns / 1ps

module maprf #(
    parameter string CORNER = "tt"  // an entry of `MAPRF_PARAMS
) (
    input  wire         CLK,
    input  wire         RST_N,
    input  wire         WE,
    input  wire  [ 3:0] WA,
    input  wire  [15:0] WD,
    input  wire         REA,
    input  wire  [ 3:0] RAA,
    input  wire         REB,
    input  wire  [ 3:0] RAB,
    output logic [15:0] RDA,
    output logic [15:0] RDB,
    // clamp reference, connected as in the silicon but unused here
    /* verilator lint_off UNUSEDSIGNAL */
    input  wire         IBIAS
    /* verilator lint_on UNUSEDSIGNAL */
);

  `include "maprf_timing.svh"

  // stage parameters of the corner, loaded once at time 0
  initial begin
    load_params();
    if (!(rd_hold_ns() >= 0.0 && access_ns() >= rd_hold_ns()))
      $fatal(1, "maprf: corner %s: rd_hold_ns %f and access_ns %f out of order", CORNER,
             rd_hold_ns(), access_ns());
  end

  // --- input registers ---------------------------------------------------------------------------
  logic        we_q, rea_q, reb_q;
  logic [ 3:0] wa_q, raa_q, rab_q;
  logic [15:0] wd_q;

  rf_ctrl #(
      .DW(16)
  ) u_ctrl (
      .CLK  (CLK),
      .RST_N(RST_N),
      .WE   (WE),
      .WA   (WA),
      .WD   (WD),
      .REA  (REA),
      .RAA  (RAA),
      .REB  (REB),
      .RAB  (RAB),
      .we_q (we_q),
      .wa_q (wa_q),
      .wd_q (wd_q),
      .rea_q(rea_q),
      .raa_q(raa_q),
      .reb_q(reb_q),
      .rab_q(rab_q)
  );

  // --- array -------------------------------------------------------------------------------------
  // X from power-up until written
  logic [15:0] mem[16];

  // The row follows the write registers while CLK is high. At the rising edge this block runs once
  // with the old registers, rewriting the word the row holds, and again with the new ones. A reset
  // in the phase clears we_q and keeps what was written.
  // An unknown enable, address or CLK makes the whole array X. This is pessimistic, because the
  // silicon would corrupt only the rows in doubt, but such a write is a bug worth seeing.
  always_latch begin
    if (CLK !== 1'b0 && we_q !== 1'b0) begin
      if (CLK !== 1'b1 || we_q !== 1'b1 || $isunknown(wa_q)) begin
        for (int i = 0; i < 16; i++) mem[i] = 'x;
      end else begin
        mem[wa_q] = wd_q;
      end
    end
  end

  // --- read ports --------------------------------------------------------------------------------
  // the word read at the falling edge, X with an unknown enable or address
  function automatic logic [15:0] read_word(input logic re, input logic [3:0] ra);
    if (CLK !== 1'b0 || $isunknown(re) || $isunknown(ra)) read_word = 'x;
    else read_word = mem[ra];
  endfunction

  // RD goes X at rd_hold_ns and takes the word at access_ns after the falling edge. It holds until
  // the port's next read, so RD is X from power-up until the first read, as the sense latch is.
  /* verilator lint_off ZERODLY */  // the delays come from the corner's table at run time
  always @(negedge CLK) begin
    if (rea_q !== 1'b0) begin
      RDA <= #(rd_hold_ns()) 'x;
      RDA <= #(access_ns()) read_word(rea_q, raa_q);
    end
    if (reb_q !== 1'b0) begin
      RDB <= #(rd_hold_ns()) 'x;
      RDB <= #(access_ns()) read_word(reb_q, rab_q);
    end
  end
  /* verilator lint_on ZERODLY */

endmodule
