/* verilator lint_off DECLFILENAME */  // three modules in one file, by design (see below)
// rf_ctrl: the input registers of the maprf register file macro.
//
// Every input pin is sampled at the rising edge of CLK. RST_N is an asynchronous, active-low
// reset: while it is low every register holds 0, so no write (we_q = 0) and no read
// (rea_q = reb_q = 0) is issued, and the addresses and data are 0 as well.
//
// The registers are split in two modules so that a simulation of one column can put the
// column's data register on the column's own supply:
//   rf_ctrl_ctl        the 15 control and address registers, shared by all columns
//   rf_ctrl_data #(DW) the DW data registers, one for each column
// rf_ctrl instantiates both. Synthesis maps every register to the kit's sg13g2_dfrbp_1.

module rf_ctrl_ctl (
    input  logic       CLK,
    input  logic       RST_N,
    input  logic       WE,
    input  logic [3:0] WA,
    input  logic       REA,
    input  logic [3:0] RAA,
    input  logic       REB,
    input  logic [3:0] RAB,
    output logic       we_q,
    output logic [3:0] wa_q,
    output logic       rea_q,
    output logic [3:0] raa_q,
    output logic       reb_q,
    output logic [3:0] rab_q
);

  always_ff @(posedge CLK or negedge RST_N) begin
    if (!RST_N) begin
      we_q  <= 1'b0;
      wa_q  <= '0;
      rea_q <= 1'b0;
      raa_q <= '0;
      reb_q <= 1'b0;
      rab_q <= '0;
    end else begin
      we_q  <= WE;
      wa_q  <= WA;
      rea_q <= REA;
      raa_q <= RAA;
      reb_q <= REB;
      rab_q <= RAB;
    end
  end

endmodule

module rf_ctrl_data #(
    parameter int DW = 16
) (
    input  logic          CLK,
    input  logic          RST_N,
    input  logic [DW-1:0] WD,
    output logic [DW-1:0] wd_q
);

  always_ff @(posedge CLK or negedge RST_N) begin
    if (!RST_N) wd_q <= '0;
    else wd_q <= WD;
  end

endmodule

module rf_ctrl #(
    parameter int DW = 16
) (
    input  logic          CLK,
    input  logic          RST_N,
    input  logic          WE,
    input  logic [3:0]    WA,
    input  logic [DW-1:0] WD,
    input  logic          REA,
    input  logic [3:0]    RAA,
    input  logic          REB,
    input  logic [3:0]    RAB,
    output logic          we_q,
    output logic [3:0]    wa_q,
    output logic [DW-1:0] wd_q,
    output logic          rea_q,
    output logic [3:0]    raa_q,
    output logic          reb_q,
    output logic [3:0]    rab_q
);

  rf_ctrl_ctl u_ctl (
      .CLK  (CLK),
      .RST_N(RST_N),
      .WE   (WE),
      .WA   (WA),
      .REA  (REA),
      .RAA  (RAA),
      .REB  (REB),
      .RAB  (RAB),
      .we_q (we_q),
      .wa_q (wa_q),
      .rea_q(rea_q),
      .raa_q(raa_q),
      .reb_q(reb_q),
      .rab_q(rab_q)
  );

  rf_ctrl_data #(
      .DW(DW)
  ) u_data (
      .CLK  (CLK),
      .RST_N(RST_N),
      .WD   (WD),
      .wd_q (wd_q)
  );

endmodule
