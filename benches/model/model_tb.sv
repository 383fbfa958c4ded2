// =================================================================================================
// model_tb.sv
// Model read access, as a chip sees it
// =================================================================================================
`timescale 1ns / 1ps
`ifndef MODEL_CORNER
`define MODEL_CORNER "tt"
`endif

module model_tb;
  logic CLK = 1'b0, RST_N = 1'b0, WE = 1'b0, REA = 1'b0, REB = 1'b0;
  logic [3:0] WA = '0, RAA = '0, RAB = '0;
  logic [15:0] WD = '0;
  wire [15:0] RDA, RDB;

  maprf #(.CORNER(`MODEL_CORNER)) dut (
      .CLK(CLK), .RST_N(RST_N), .SLP(1'b0), .WE(WE), .WA(WA), .WD(WD), .REA(REA), .RAA(RAA), .REB(REB),
      .RAB(RAB), .RDA(RDA), .RDB(RDB), .IBIAS(1'b0)
  );

  always #2.5 CLK = ~CLK;  // 200 MHz, rising edges at 2.5, 7.5, ... ns

  // access: falling CLK to RD's last change before the next rising edge
  realtime t_fall, t_a, t_b;
  always @(negedge CLK) t_fall = $realtime;
  always @(RDA) t_a = $realtime;
  always @(RDB) t_b = $realtime;

  int wrong = 0, reads = 0;
  real worst = 0.0;
  logic [15:0] word;

  // Row 15, the critical cell of the transistor benches, is written with a word and its inverse in
  // turn and read in the same cycle by both ports, so each scored read follows an opposite read.
  initial begin
    #6 RST_N = 1'b1;
    for (int k = 0; k < 6; k++) begin
      word = (k % 2 == 0) ? 16'h5aa5 : 16'ha55a;
      // inputs 1 ns after a rising edge, taken at the next one
      @(posedge CLK) #1;
      WE = 1'b1; WA = 4'd15; WD = word; REA = 1'b1; RAA = 4'd15; REB = 1'b1; RAB = 4'd15;
      @(posedge CLK) #0.001;  // registered: written in this high phase, read after the fall
      t_a = 0; t_b = 0;
      @(posedge CLK) #0;      // the next rising edge: RD as a flip-flop samples it
      if (k > 0) begin  // the first read follows no read of the opposite word
        reads += 2;
        if (RDA !== word) wrong++;
        if (RDB !== word) wrong++;
        if (t_a <= t_fall || t_b <= t_fall) wrong++;
        else begin
          if (t_a - t_fall > worst) worst = t_a - t_fall;
          if (t_b - t_fall > worst) worst = t_b - t_fall;
        end
      end
    end

    // worst access, the stage times of maprf_timing.svh and the wrong or missing reads
    $display("model_reads = %0d", reads);
    $display("model_wrong = %0d", wrong);
    $display("model_access_ns = %0.4f", worst);
    $display("eq_access_ns = %0.4f", dut.access_ns());
    $display("t_wl_ns = %0.4f", dut.t_wl_ns);
    $display("t_sac_ns = %0.4f", dut.t_sac_ns);
    $display("t_s_ns = %0.4f", dut.t_s_ns);
    $display("t_dec_ns = %0.4f", dut.t_dec_ns());
    $display("t_out_ns = %0.4f", dut.t_out_ns);
    $display("di_ua = %0.3f", dut.di_ua());
    $display("model_swing_mv = %0.2f", dut.swing_mv());
    $finish;
  end
endmodule
