// =================================================================================================
// rf_ctrl.sv
// Input registers of the maprf register file
// =================================================================================================
/* verilator lint_off DECLFILENAME */  // three modules in one file

// The registers are split in two modules, so that a simulation of one column can put the column's
// data register on the column's own supply.

// --- control and address registers, shared by all columns ----------------------------------------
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

  // RST_N is asynchronous and active low. While it is low every register holds 0, so no write or
  // read is issued.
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

// --- data registers, one a column ----------------------------------------------------------------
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

// --- whole register set --------------------------------------------------------------------------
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
