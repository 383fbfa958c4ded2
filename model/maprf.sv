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
    input  wire         SLP,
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

  // --- standby sequencer -------------------------------------------------------------------------
  logic standby, waking, pen, rsti_n;

  maprf_sleep #(
      .T_WAKE_NS(T_WAKE_NS)
  ) u_sleep (
      .CLK    (CLK),
      .SLP    (SLP),
      .RST_N  (RST_N),
      .standby(standby),
      .waking (waking),
      .PEN    (pen),
      .RSTI_N (rsti_n)
  );

  // --- input registers ---------------------------------------------------------------------------
  logic        we_q, rea_q, reb_q;
  logic [ 3:0] wa_q, raa_q, rab_q;
  logic [15:0] wd_q;

  rf_ctrl #(
      .DW(16)
  ) u_ctrl (
      .CLK  (CLK),
      .RST_N(rsti_n),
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
  // in the phase clears we_q and keeps what was written. PEN low (standby) blocks the pulse.
  // An unknown enable, address, PEN or CLK makes the whole array X. This is pessimistic, because
  // the silicon would corrupt only the rows in doubt, but such a write is a bug worth seeing.
  // The CLK-SLP term is repeated here, so that the rewrite at the entry edge cannot run before PEN
  // has fallen.
  logic pulse_on;
  always_latch begin
    pulse_on = pen && !(CLK && SLP);
    if (CLK !== 1'b0 && we_q !== 1'b0 && pulse_on !== 1'b0) begin
      if (CLK !== 1'b1 || we_q !== 1'b1 || pulse_on !== 1'b1 || $isunknown(wa_q)) begin
        for (int i = 0; i < 16; i++) mem[i] = 'x;
      end else begin
        mem[wa_q] = wd_q;
      end
    end
  end

  // --- pin rule ----------------------------------------------------------------------------------
  // SLP may change only in a cycle whose rising edge sampled WE, REA and REB low, and the first
  // access may come t_wake after SLP falls. Either broken, or SLP unknown, makes the array X: a
  // pulse cut by PEN, or a write on rails and registers still waking, may land on any row.
  task automatic lose_array(input string why);
    for (int i = 0; i < 16; i++) mem[i] = 'x;
    if (!$test$plusargs("maprf_quiet")) $display("maprf: %0t ps: array unknown: %s", $time, why);
  endtask

  always @(SLP) begin
    if (SLP !== 1'b0 && SLP !== 1'b1) lose_array("SLP unknown");
    else if ({we_q, rea_q, reb_q} !== 3'b000)
      lose_array("SLP changed in a cycle with an access");
  end

  always @(posedge CLK) begin
    if (waking === 1'b1 && {WE, REA, REB} !== 3'b000)
      lose_array("an access sooner than t_wake after SLP fell");
  end

  // --- read ports --------------------------------------------------------------------------------
  // the word read at the falling edge, X with an unknown enable, address or PEN
  function automatic logic [15:0] read_word(input logic re, input logic [3:0] ra);
    if (CLK !== 1'b0 || $isunknown(re) || $isunknown(ra) || pen !== 1'b1) read_word = 'x;
    else read_word = mem[ra];
  endfunction

  // RD goes X at rd_hold_ns and takes the word at access_ns after the falling edge. It holds until
  // the port's next read, so RD is X from power-up until the first read, as the sense latch is.
  /* verilator lint_off ZERODLY */  // the delays come from the corner's table at run time
  always @(negedge CLK) begin
    if (rea_q !== 1'b0 && pen !== 1'b0) begin
      RDA <= #(rd_hold_ns()) 'x;
      RDA <= #(access_ns()) read_word(rea_q, raa_q);
    end
    if (reb_q !== 1'b0 && pen !== 1'b0) begin
      RDB <= #(rd_hold_ns()) 'x;
      RDB <= #(access_ns()) read_word(reb_q, rab_q);
    end
  end

  // In standby RD is pulled low once SLEEP has risen, and is unknown from T_SLEEP_MIN_NS after
  // the entry edge until then. From SLP's fall it is unknown again, since the sense latch wakes in
  // any state, until the port's next read.
  always @(posedge standby) begin
    RDA <= #(T_SLEEP_MIN_NS) 'x;
    RDB <= #(T_SLEEP_MIN_NS) 'x;
    RDA <= #(T_SLEEP_MAX_NS) '0;
    RDB <= #(T_SLEEP_MAX_NS) '0;
  end
  always @(negedge SLP) begin
    RDA <= 'x;
    RDB <= 'x;
  end
  /* verilator lint_on ZERODLY */

endmodule

// =================================================================================================
// Standby sequencer (rf_sleep): SLP taken at a rising CLK edge, left at once when SLP falls
// =================================================================================================
module maprf_sleep #(
    parameter real T_WAKE_NS = 0.0  // SLP's fall to the release of PEN and RSTI_N
) (
    input  wire  CLK,
    input  wire  SLP,
    input  wire  RST_N,
    output logic standby,
    output logic waking,
    output wire  PEN,
    output wire  RSTI_N
);

  initial begin
    standby = 1'b0;
    waking  = 1'b0;
    if (!(T_WAKE_NS > 0.0)) $fatal(1, "maprf_sleep: T_WAKE_NS %f must be positive", T_WAKE_NS);
  end

  always @(posedge CLK) begin
    if (SLP === 1'b1) standby = 1'b1;
    else if (SLP !== 1'b0) standby = 1'bx;
  end

  // A later fall restarts the wait, so a release scheduled by an earlier one is dropped.
  int exits = 0;
  always @(SLP) begin
    if (SLP === 1'b0) begin
      if (standby !== 1'b0) begin
        exits++;
        waking = 1'b1;
        release_after(exits);
      end
      standby = 1'b0;
    end else if (SLP !== 1'b1) begin
      standby = 1'bx;
    end
  end

  task automatic release_after(input int exit);
    fork
      begin
        #(T_WAKE_NS);
        if (exit == exits) waking = 1'b0;
      end
    join_none
  endtask

  // The CLK-SLP term pulls PEN low at the entry edge itself, and in the high phase in which SLP
  // rises, as rf_sleep's stack does.
  assign PEN    = !(CLK && SLP) && !standby && !waking;
  assign RSTI_N = RST_N && !standby && !waking;

endmodule
