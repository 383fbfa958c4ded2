// maprf: timed SystemVerilog model of the maprf register file macro (16 words x 16 bits, one
// write port, two read ports, IHP SG13G2, 200 MHz), for the chip's own simulations.
//
// What it is
//   - The real input registers: rtl/rf_ctrl.sv (DW = 16) samples every input pin at the rising
//     CLK edge; RST_N clears them asynchronously, so while it is low no write or read is issued.
//   - The core behind them, at the level the pins see it. The write port writes while CLK is
//     high; each read port reads at the falling edge, so a read returns the word written earlier
//     in the same cycle. RD goes X at falling edge + rd_hold_ns() and takes the word read at
//     falling edge + access_ns(); it holds until that port's next read (a cycle with the read
//     enable low leaves it alone, as does a reset).
//   - Timing from model/maprf_timing.svh: access_ns() and rd_hold_ns() for the corner CORNER, the
//     stage parameters loaded once at time 0 by load_params() from the table `MAPRF_PARAMS
//     (model/maprf_params.svh unless the compile defines another). Compile with
//     `iverilog -g2012 -I model model/maprf.sv rtl/rf_ctrl.sv ...`.
//
// Unknowns (X or Z)
//   - RD is X from power-up until the port's first read: the sense latch of the silicon starts
//     in an unknown state, and nothing but a read sets it.
//   - The array is X from power-up until written.
//   - A read with an unknown registered enable or address: RD goes X (and stays X until the next
//     read). A registered enable of 0 is a cycle without a read, whatever the address.
//   - A write with an unknown registered enable or address makes the whole array X. Pessimistic:
//     the silicon would corrupt at most the rows whose decode is in doubt, but a chip that writes
//     with an unknown address has a bug worth seeing loudly. A write with unknown data stores X
//     in those bits only.
//   - CLK unknown while a write may be enabled counts as a write with an unknown enable; a CLK
//     edge through X counts as an edge (Verilog's posedge and negedge).
//
// What it is not
//   - No power, no leakage, no IBIAS current or its compliance, no supply or bias start-up (the
//     macro needs 1 us after the supply is up before the first read: not modelled).
//   - No analog failure mode: no read disturb, no write or sense margin, no mismatch.
//   - No timing check on the pins: setup and hold of the inputs to rising CLK, the RST_N
//     removal time and the clock's pulse widths are the chip's static timing's job (rf_ctrl
//     is timed by the flow), and nothing here flags them.
//   - The exact time of the write inside the high phase is not modelled: no pin can see it.
/* verilator lint_off DECLFILENAME */
`timescale 1ns / 1ps

module maprf #(
    parameter string CORNER = "tt"  // a corner of the `MAPRF_PARAMS table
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
    // The clamp reference pin, so that the chip's netlist connects it as in the silicon. The
    // model draws no current and reads nothing from it.
    /* verilator lint_off UNUSEDSIGNAL */
    input  wire         IBIAS
    /* verilator lint_on UNUSEDSIGNAL */
);

  `include "maprf_timing.svh"

  initial begin
    load_params();
    if (!(rd_hold_ns() >= 0.0 && access_ns() >= rd_hold_ns()))
      $fatal(1, "maprf: corner %s: rd_hold_ns %f and access_ns %f out of order", CORNER,
             rd_hold_ns(), access_ns());
  end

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

  logic [15:0] mem[16];

  // The write wordline is open while CLK is high, so the row follows the write registers for the
  // whole phase. At the rising edge this block runs once with the previous cycle's registers
  // (rewriting the word that row already holds) and again once they take the new values. A reset
  // in the phase clears we_q and ends the write, keeping what was written.
  always_latch begin
    if (CLK !== 1'b0 && we_q !== 1'b0) begin
      if (CLK !== 1'b1 || we_q !== 1'b1 || $isunknown(wa_q)) begin
        for (int i = 0; i < 16; i++) mem[i] = 'x;
      end else begin
        mem[wa_q] = wd_q;
      end
    end
  end

  // The word a port reads at the falling edge, or X when the port may or may not read, or its
  // address is in doubt.
  function automatic logic [15:0] read_word(input logic re, input logic [3:0] ra);
    if (CLK !== 1'b0 || $isunknown(re) || $isunknown(ra)) read_word = 'x;
    else read_word = mem[ra];
  endfunction

  // Each port reads at the falling edge: RD goes X at the earliest change and takes the word at
  // the access time. Without a read, RD keeps the last word read.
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
