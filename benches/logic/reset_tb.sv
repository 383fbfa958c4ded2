// =================================================================================================
// reset_tb.sv
// Reset test of the input registers rf_ctrl
// =================================================================================================
`timescale 1ns / 1ps

module reset_tb;

  localparam int NB = 31;  // we_q 1, wa_q 4, wd_q 16, rea_q 1, raa_q 4, reb_q 1, rab_q 4

  logic CLK, RST_N, SLP, WE, REA, REB;
  logic [3:0] WA, RAA, RAB;
  logic [15:0] WD;
  wire we_q, rea_q, reb_q;
  wire [3:0] wa_q, raa_q, rab_q;
  wire [15:0] wd_q;

  // The registers' clear comes from the standby sequencer's model, as in the macro, so that
  // standby alone must clear them too. Its wait is this bench's own.
  localparam real T_WAKE_NS = 20.0;
  wire rsti_n;

  maprf_sleep #(
      .T_WAKE_NS(T_WAKE_NS)
  ) seq (
      .CLK    (CLK),
      .SLP    (SLP),
      .RST_N  (RST_N),
      .standby(),
      .waking (),
      .PEN    (),
      .RSTI_N (rsti_n)
  );

  // no parameter override, because the netlist has none and the RTL's default DW is 16
  rf_ctrl dut (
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

  wire [NB-1:0] outs = {we_q, wa_q, wd_q, rea_q, raa_q, reb_q, rab_q};

  // The inputs are X from power-up and through the reset, so a register that reset does not reach
  // keeps its X and is counted.
  // unknowns: X or Z bits after reset, plus bits already known before it
  // wrong: known bits not 0 in reset, or not the driven input after the first rising edge
  int unknowns = 0, wrong = 0, samples = 0;

  function automatic int count_unknown(input logic [NB-1:0] v);
    count_unknown = 0;
    for (int i = 0; i < NB; i++) if (v[i] !== 1'b0 && v[i] !== 1'b1) count_unknown++;
  endfunction

  function automatic int count_wrong(input logic [NB-1:0] v, input logic [NB-1:0] want);
    count_wrong = 0;
    for (int i = 0; i < NB; i++) if ((v[i] === 1'b0 || v[i] === 1'b1) && v[i] !== want[i]) count_wrong++;
  endfunction

  // outputs must be unknown before reset, or the test cannot show what reset does
  task automatic precondition(input string where);
    int known;
    known = NB - count_unknown(outs);
    $display("reset_tb: %0t ps %s: %0d of %0d output bits unknown", $time, where, NB - known, NB);
    if (known != 0) begin
      $display("reset_tb: FAIL %0d output bits already known %s: the reset is not shown", known, where);
      unknowns += known;
    end
  endtask

  task automatic sample(input string where, input logic [NB-1:0] want);
    int u, w;
    u = count_unknown(outs);
    w = count_wrong(outs, want);
    samples++;
    unknowns += u;
    wrong += w;
    $display("reset_tb: %0t ps %s: outputs %b, %0d unknown, %0d wrong", $time, where, outs, u, w);
  endtask

  task automatic drive_x();
    {WE, WA, WD, REA, RAA, REB, RAB} = 'x;
  endtask

  task automatic pulse();
    #1 CLK = 1'b1;
    #1 CLK = 1'b0;
  endtask

  // opposite bits, so each register shows it took its own pin
  localparam logic [NB-1:0] P1 = 31'h5A5A_C3A5;
  localparam logic [NB-1:0] P2 = ~P1;

  // CLK is driven by hand, so that no edge comes by accident
  initial begin
    CLK   = 1'b0;
    RST_N = 1'bx;
    SLP   = 1'b0;
    drive_x();

    // round 1: from power-up, released with CLK low
    #1 precondition("power-up, before reset");
    #1 RST_N = 1'b0;
    #1 sample("in reset, inputs X, no clock edge yet", '0);
    pulse();
    pulse();
    #1 sample("in reset, inputs X, after two clock pulses", '0);
    {WE, WA, WD, REA, RAA, REB, RAB} = P1;
    #1 sample("in reset, inputs driven", '0);
    #1 RST_N = 1'b1;
    #1 sample("released, CLK low, before a rising edge", '0);
    #1 CLK = 1'b1;
    #1 sample("after the first rising edge", P1);
    #1 CLK = 1'b0;

    // round 2: from a running state made unknown, released with CLK high
    drive_x();
    pulse();
    #1 precondition("X inputs clocked in, before reset");
    #1 RST_N = 1'b0;
    #1 sample("in reset, inputs X, no clock edge yet", '0);
    pulse();
    #1 CLK = 1'b1;
    {WE, WA, WD, REA, RAA, REB, RAB} = P2;
    #1 sample("in reset, CLK high, inputs driven", '0);
    #1 RST_N = 1'b1;
    #1 sample("released, CLK high, before a rising edge", '0);
    #1 CLK = 1'b0;
    #1 sample("released, CLK low, before a rising edge", '0);
    #1 CLK = 1'b1;
    #1 sample("after the first rising edge", P2);
    #1 CLK = 1'b0;

    // round 3: from a running state made unknown, through standby with RST_N high all along, left
    // with CLK high
    drive_x();
    pulse();
    #1 precondition("X inputs clocked in, before standby");
    #1 SLP = 1'b1;
    #1 CLK = 1'b1;
    #1 sample("in standby, CLK high, inputs X", '0);
    #1 CLK = 1'b0;
    {WE, WA, WD, REA, RAA, REB, RAB} = P1;
    pulse();
    #1 sample("in standby, inputs driven, after a clock pulse", '0);
    #1 CLK = 1'b1;
    #1 SLP = 1'b0;
    #1 sample("SLP low, CLK high, waking", '0);
    #(T_WAKE_NS) sample("released, CLK high, before a rising edge", '0);
    #1 CLK = 1'b0;
    #1 sample("released, CLK low, before a rising edge", '0);
    #1 CLK = 1'b1;
    #1 sample("after the first rising edge", P1);

    // round 4: the same, left with CLK low
    #1 CLK = 1'b0;
    drive_x();
    pulse();
    #1 precondition("X inputs clocked in, before standby");
    #1 SLP = 1'b1;
    pulse();
    #1 sample("in standby, inputs X", '0);
    {WE, WA, WD, REA, RAA, REB, RAB} = P2;
    #1 SLP = 1'b0;
    #1 sample("SLP low, CLK low, waking", '0);
    #(T_WAKE_NS) sample("released, CLK low, before a rising edge", '0);
    #1 CLK = 1'b1;
    #1 sample("after the first rising edge", P2);

    $display("reset_unknowns %0d", unknowns);
    $display("reset_wrong %0d", wrong);
    $display("reset_samples %0d", samples);
    $finish;
  end

endmodule
