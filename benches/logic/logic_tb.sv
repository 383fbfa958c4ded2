// =================================================================================================
// logic_tb.sv
// Self-checking bench of the logic around the model
// =================================================================================================
`timescale 1ns / 1ps

// The corner is a macro (-DLOGIC_CORNER='"ss_cold"'), because Icarus 13 binds a string parameter
// override only to a literal.
`ifndef LOGIC_CORNER
`define LOGIC_CORNER "tt"
`endif

module logic_tb;

  parameter int N_RANDOM = 4000;

  localparam real T_CLK    = 5.0;     // 200 MHz
  localparam real T_LAUNCH = 1.0;     // chip's input flops, clock to Q
  localparam real EPS      = 0.0015;  // model delays rounded to 1 ps

  int seed = 1;

  logic CLK = 1'b0, SLP = 1'b0;
  logic RST_N, WE, REA, REB;
  logic [3:0] WA, RAA, RAB;
  logic [15:0] WD;
  wire [15:0] RDA, RDB;
  wire IBIAS;  // the model reads nothing from it

  maprf #(
      .CORNER(`LOGIC_CORNER)
  ) dut (
      .CLK  (CLK),
      .RST_N(RST_N),
      .SLP  (SLP),
      .WE   (WE),
      .WA   (WA),
      .WD   (WD),
      .REA  (REA),
      .RAA  (RAA),
      .REB  (REB),
      .RAB  (RAB),
      .RDA  (RDA),
      .RDB  (RDB),
      .IBIAS(IBIAS)
  );

  always #(T_CLK / 2) CLK = ~CLK;  // rising edges at 2.5 + 5k ns

  // --- scoreboard --------------------------------------------------------------------------------
  logic [15:0] sb[16];  // the array as the macro should hold it
  logic [15:0] exp_a = 'x, exp_b = 'x;  // RD as it should be at the next rising edge
  bit read_a = 0, read_b = 0;  // the cycle now running reads that port

  int failures = 0, cycles = 0, writes = 0, reads_a = 0, reads_b = 0;
  int n_same_cycle = 0, n_same_row = 0, n_opposite_a = 0, n_opposite_b = 0;
  int n_hold_a = 0, n_hold_b = 0, n_reset_cycles = 0, n_reset_blocked = 0, n_powerup = 0;
  int n_x_reads = 0;
  int n_standby_cycles = 0, n_standby_blocked = 0, n_rd_low = 0, n_kept = 0, n_wake_x = 0;
  int n_rule_x = 0;

  // standby as the pins ask for it: taken at the edge that sees SLP high, left when SLP falls,
  // no access until t_wake after that
  bit sb_standby = 0, sb_waking = 0, rd_free = 0, last_access = 0, rule_broken = 0;
  int standby_edges = 0;
  realtime t_exit = 0;

  // first and last change of RD in the running cycle, and its falling edge
  realtime t_fall = 0, first_a, last_a, first_b, last_b;
  bit chg_a = 0, chg_b = 0;
  always @(negedge CLK) t_fall = $realtime;
  always @(RDA) begin
    if (!chg_a) first_a = $realtime;
    last_a = $realtime;
    chg_a  = 1;
  end
  always @(RDB) begin
    if (!chg_b) first_b = $realtime;
    last_b = $realtime;
    chg_b  = 1;
  end

  task automatic fail(input string what);
    failures++;
    if (failures <= 20) $display("logic_tb: FAIL at %0t ps: %s", $time, what);
  endtask

  // RD against the expected word, X bits included, changing between rd_hold_ns and access_ns
  // after the falling edge, and not at all in a cycle without read
  task automatic check_port(input string p, input logic [15:0] rd, input logic [15:0] want,
                            input bit was_read, input bit chg, input realtime first,
                            input realtime last);
    if (rd !== want) fail($sformatf("RD%s = %h, expected %h", p, rd, want));
    if (was_read && chg) begin
      if (first < t_fall + dut.rd_hold_ns() - EPS)
        fail($sformatf("RD%s changed %.3f ns after the falling edge, before rd_hold_ns %.3f", p,
                       first - t_fall, dut.rd_hold_ns()));
      if (last > t_fall + dut.access_ns() + EPS)
        fail($sformatf("RD%s changed %.3f ns after the falling edge, after access_ns %.3f", p,
                       last - t_fall, dut.access_ns()));
    end
    if (!was_read && chg && !rd_free)
      fail($sformatf("RD%s changed at %.3f ns in a cycle without read", p, last));
  endtask

  // the whole array as the macro must show it once the pin rule is broken
  task automatic lose_all();
    for (int i = 0; i < 16; i++) sb[i] = 'x;
    rule_broken = 1;
  endtask

  // SLP may change only in a cycle whose edge took no access
  always @(SLP) begin
    if (last_access) lose_all();
    if (SLP === 1'b0 && sb_standby) begin
      sb_standby = 0;
      sb_waking = 1;
      t_exit = $realtime;
      exp_a = 'x;  // the sense latches wake in any state
      exp_b = 'x;
      rd_free = 1;
    end
  end

  // At each rising edge the cycle that ends is checked, then the pins are taken as the macro
  // should take them. The write lands before both reads, so a read of the row written in the same
  // cycle returns the new word. A port without read enable keeps RD, and nothing happens with
  // RST_N low at the edge.
  always @(posedge CLK) begin
    check_port("A", RDA, exp_a, read_a, chg_a, first_a, last_a);
    check_port("B", RDB, exp_b, read_b, chg_b, first_b, last_b);
    if (read_a && !$isunknown(exp_a)) reads_a++;
    if (read_b && !$isunknown(exp_b)) reads_b++;
    // RD X before the first read, checked once a word is in the array (a model that read it
    // anyway would show)
    if (!read_a && $isunknown(exp_a) && !$isunknown(sb[0])) n_powerup++;
    if (sb_standby && standby_edges > 1) begin
      if (RDA === '0) n_rd_low++;
      if (RDB === '0) n_rd_low++;
    end
    chg_a = 0;
    chg_b = 0;
    rd_free = 0;
    cycles++;
    if (sb_waking && $realtime > t_exit + dut.T_WAKE_NS) sb_waking = 0;

    if (SLP === 1'b1 || sb_standby) begin
      // Standby: no write and no read, whatever the pins ask. RD keeps its word until
      // dut.T_SLEEP_MIN_NS after the entry edge, is unknown until dut.T_SLEEP_MAX_NS and low from
      // then. The next edge, where RD is checked, comes standby_edges periods after the entry edge.
      if (!sb_standby) begin
        sb_standby = 1;
        standby_edges = 0;
      end
      standby_edges++;
      n_standby_cycles++;
      if ((WE === 1'b1 && WD !== sb[WA]) || REA === 1'b1 || REB === 1'b1) n_standby_blocked++;
      read_a = 0;
      read_b = 0;
      if (standby_edges * T_CLK > dut.T_SLEEP_MAX_NS) begin
        exp_a = '0;
        exp_b = '0;
      end else if (standby_edges * T_CLK > dut.T_SLEEP_MIN_NS) begin
        exp_a = 'x;
        exp_b = 'x;
      end
      rd_free = (standby_edges - 1) * T_CLK < dut.T_SLEEP_MAX_NS;
      last_access = 0;
    end else if (sb_waking) begin
      // an access sooner than t_wake after SLP fell may land anywhere
      if ({WE, REA, REB} !== 3'b000) lose_all();
      read_a = 0;
      read_b = 0;
      last_access = 0;
    end else if (RST_N === 1'b1) begin
      last_access = {WE, REA, REB} !== 3'b000;
      // cases the traffic covers, counted where they can tell a wrong macro from a right one
      if (WE && REA && RAA == WA && WD !== sb[WA]) n_same_cycle++;
      if (WE && REB && RAB == WA && WD !== sb[WA]) n_same_cycle++;
      // an unknown write enable or address may write any row, so the whole array goes X
      if (WE === 1'b1 && !$isunknown(WA)) begin
        sb[WA] = WD;
        writes++;
      end else if (WE !== 1'b0) begin
        for (int i = 0; i < 16; i++) sb[i] = 'x;
      end
      if (REA && REB && RAA == RAB) n_same_row++;
      if (REA && read_a && sb[RAA] === ~exp_a) n_opposite_a++;
      if (REB && read_b && sb[RAB] === ~exp_b) n_opposite_b++;
      if (!REA && !$isunknown(exp_a) && sb[RAA] !== exp_a) n_hold_a++;
      if (!REB && !$isunknown(exp_b) && sb[RAB] !== exp_b) n_hold_b++;
      // an unknown read enable or address may read anything, so RD goes X
      read_a = REA !== 1'b0;
      read_b = REB !== 1'b0;
      if (read_a) exp_a = REA === 1'b1 && !$isunknown(RAA) ? sb[RAA] : 'x;
      if (read_b) exp_b = REB === 1'b1 && !$isunknown(RAB) ? sb[RAB] : 'x;
      if (read_a && $isunknown(exp_a) && writes > 16) n_x_reads++;
      if (read_b && $isunknown(exp_b) && writes > 16) n_x_reads++;
      if (rule_broken && read_a && $isunknown(exp_a)) n_rule_x++;
      if (rule_broken && read_b && $isunknown(exp_b)) n_rule_x++;
    end else begin
      last_access = 0;
      n_reset_cycles++;
      if ((WE && WD !== sb[WA]) || (REA && sb[RAA] !== exp_a) || (REB && sb[RAB] !== exp_b))
        n_reset_blocked++;
      read_a = 0;
      read_b = 0;
    end
  end

  // --- driver ------------------------------------------------------------------------------------
  // one operation, launched after a rising edge and taken at the next
  task automatic put(input logic we, input logic [3:0] wa, input logic [15:0] wd,
                     input logic rea, input logic [3:0] raa, input logic reb,
                     input logic [3:0] rab);
    @(posedge CLK);
    #(T_LAUNCH);
    {WE, WA, WD, REA, RAA, REB, RAB} = {we, wa, wd, rea, raa, reb, rab};
  endtask

  task automatic idle();
    put(0, 0, 0, 0, 0, 0, 0);
  endtask

  function automatic int rnd(input int n);  // 0 .. n-1
    rnd = int'($unsigned($random(seed)) % n);
  endfunction

  // random operation, biased so that writes and reads meet on a row and data often flips every bit
  task automatic put_random(input bit enables_on);
    logic we, rea, reb;
    logic [3:0] wa, raa, rab;
    logic [15:0] wd;
    we  = enables_on || rnd(4) != 0;
    rea = enables_on || rnd(10) < 7;
    reb = enables_on || rnd(10) < 7;
    wa  = 4'(rnd(16));
    wd  = rnd(3) == 0 ? ~sb[wa] : 16'(rnd(65536));
    raa = rnd(4) == 0 ? wa : 4'(rnd(16));
    rab = rnd(5) == 0 ? raa : (rnd(4) == 0 ? wa : 4'(rnd(16)));
    put(we, wa, wd, rea, raa, reb, rab);
  endtask

  // reset asserted after the running cycle's read, held n cycles under traffic, released at a
  // falling edge
  task automatic reset_in_traffic(input int n);
    @(negedge CLK);
    if (dut.access_ns() + 0.1 >= T_CLK / 2) $fatal(1, "logic_tb: access_ns leaves no room");
    #(dut.access_ns() + 0.1);
    RST_N = 1'b0;
    repeat (n) put_random(1);
    @(negedge CLK);
    RST_N = 1'b1;
  endtask

  // SLP up in a cycle whose edge took no access, taken at the next edge
  task automatic enter_standby();
    idle();
    @(posedge CLK);
    #(T_LAUNCH);
    {WE, REA, REB} = '0;
    SLP = 1'b1;
  endtask

  // n cycles of standby under random traffic, SLP down at `delay` after a rising edge (in the high
  // or the low phase), then idle cycles past t_wake
  task automatic standby_cycles(input int n, input real delay);
    repeat (n) put_random(1);
    idle();
    @(posedge CLK);
    #(delay);
    SLP = 1'b0;
    #(T_LAUNCH > delay ? T_LAUNCH - delay : 0.0);
    {WE, REA, REB} = '0;
    repeat (int'(dut.T_WAKE_NS / T_CLK) + 2) idle();
  endtask

  // every row read back on both ports, RD checked at the next edge against the array
  task automatic read_back(input bit count_kept);
    for (int r = 0; r < 16; r++) begin
      put(0, 0, 0, 1, 4'(r), 1, 4'(15 - r));
      if (count_kept && !$isunknown(sb[r])) n_kept++;
    end
  endtask

  localparam logic [15:0] ONES = 16'hffff, ZEROS = 16'h0000, A5 = 16'ha5a5, C3 = 16'hc3c3;

  // a model delay from a rising edge that lands on a later edge
  function automatic bit on_edge(input real t);
    real r;
    r = t - T_CLK * $floor(t / T_CLK);
    on_edge = r < EPS || r > T_CLK - EPS;
  endfunction

  // --- cases -------------------------------------------------------------------------------------
  initial begin
    if (!$value$plusargs("seed=%d", seed)) seed = 1;
    // RD in standby is checked at the edges, and a change on an edge would race the check
    if (on_edge(dut.T_SLEEP_MIN_NS) || on_edge(dut.T_SLEEP_MAX_NS))
      $fatal(1, "logic_tb: T_SLEEP_MIN_NS or T_SLEEP_MAX_NS falls on a clock edge");
    {WE, WA, WD, REA, RAA, REB, RAB} = '0;
    RST_N = 1'bx;
    #0.5 RST_N = 1'b0;
    // the model loads its parameters at time 0
    $display("logic_tb: corner %s, seed %0d, access_ns %.3f, rd_hold_ns %.3f", `LOGIC_CORNER,
             seed, dut.access_ns(), dut.rd_hold_ns());
    repeat (2) @(posedge CLK);
    @(negedge CLK) RST_N = 1'b1;

    // RD X until a port's first read
    put(1, 0, A5, 0, 0, 0, 0);
    idle();
    idle();

    // every row written, then read back on both ports
    for (int r = 0; r < 16; r++) put(1, 4'(r), 16'h1111 * 16'(r) ^ A5, 0, 0, 0, 0);
    for (int r = 0; r < 16; r++) put(0, 0, 0, 1, 4'(r), 1, 4'(15 - r));

    // read of the row written in the same cycle, alternating data
    for (int i = 0; i < 8; i++) put(1, 3, i % 2 != 0 ? ONES : ZEROS, 1, 3, 1, 3);
    for (int i = 0; i < 8; i++) put(1, 4'(i), i % 2 != 0 ? C3 : ~C3, 1, 4'(i), 1, 4'(i));

    // both ports on one row, no write
    for (int r = 0; r < 16; r++) put(0, 0, 0, 1, 4'(r), 1, 4'(r));

    // back-to-back reads of opposite data
    put(1, 6, ONES, 0, 0, 0, 0);
    put(1, 7, ZEROS, 0, 0, 0, 0);
    put(1, 8, A5, 0, 0, 0, 0);
    put(1, 9, ~A5, 0, 0, 0, 0);
    for (int i = 0; i < 6; i++) put(0, 0, 0, 1, i % 2 != 0 ? 7 : 6, 1, i % 2 != 0 ? 6 : 7);
    for (int i = 0; i < 6; i++) put(0, 0, 0, 1, i % 2 != 0 ? 9 : 8, 1, i % 2 != 0 ? 8 : 9);
    // and the same row rewritten with the opposite word every cycle, read in that cycle
    for (int i = 0; i < 6; i++) put(1, 10, i % 2 != 0 ? ~C3 : C3, 1, 10, 1, 10);

    // enable low, RD holds while its row is rewritten and the address moves
    put(0, 0, 0, 1, 6, 1, 7);  // A reads ONES, B reads ZEROS
    for (int i = 0; i < 4; i++) put(1, 6, i % 2 != 0 ? ONES : ZEROS, 0, 7, 0, 6);
    put(1, 7, ONES, 0, 7, 0, 6);
    for (int i = 0; i < 4; i++) put(1, 4'(i), 16'(rnd(65536)), 0, 4'(i), 0, 4'(i + 1));
    put(0, 0, 0, 1, 6, 1, 7);

    // Standby: data kept across it, no access in it (random traffic on the pins), RD low in it and
    // unknown after it until the port's next read. SLP falls in the high phase, then in the low.
    for (int r = 0; r < 16; r++) put(1, 4'(r), 16'(rnd(65536)), 0, 0, 0, 0);
    read_back(0);
    enter_standby();
    standby_cycles(8, 2.0);
    read_back(1);
    enter_standby();
    standby_cycles(12, 3.7);
    read_back(1);
    // a read right after t_wake shows the word, on the port read first, and X words are seen only
    // where the pin rule breaks
    n_wake_x = n_x_reads;

    // random traffic, with resets in it
    for (int i = 0; i < N_RANDOM; i++) begin
      if (i == N_RANDOM / 3) reset_in_traffic(4);
      if (i == 2 * N_RANDOM / 3) reset_in_traffic(2);
      put_random(0);
    end

    // Broken pin rule, seen as X: SLP up in the cycle of a write, then an access sooner than t_wake
    // after SLP falls. Each ends with the whole array X, read back, and every row written again.
    read_back(0);
    put(1, 5, A5, 0, 0, 0, 0);
    @(posedge CLK);
    #(T_LAUNCH);
    {WE, REA, REB} = '0;
    SLP = 1'b1;
    standby_cycles(3, 1.5);
    read_back(0);
    for (int r = 0; r < 16; r++) put(1, 4'(r), 16'(rnd(65536)), 0, 0, 0, 0);
    read_back(0);
    enter_standby();
    repeat (3) put_random(1);
    idle();
    @(posedge CLK);
    #(1.5);
    SLP = 1'b0;
    put(1, 9, C3, 0, 0, 0, 0);
    repeat (int'(dut.T_WAKE_NS / T_CLK) + 2) idle();
    read_back(0);
    for (int r = 0; r < 16; r++) put(1, 4'(r), 16'h1111 * 16'(r), 0, 0, 0, 0);
    rule_broken = 0;

    // Unknowns come last, because the X write address makes the whole array X. Each X read follows
    // a read of a known word on that port, so RD must change to show it.
    put(1, 11, 16'b0101_xxxx_0101_xxxx, 0, 0, 0, 0);
    put(0, 0, 0, 1, 11, 1, 3);
    put(0, 0, 0, 1, 3, 1'bx, 3);
    put(0, 0, 0, 1, 4'b1x0x, 1, 4'bx011);
    put(0, 0, 0, 1, 3, 1, 3);
    put(0, 0, 0, 1'bx, 3, 1, 11);
    put(0, 0, 0, 1, 3, 1, 3);
    put(1, 4'bxx00, ONES, 1, 5, 0, 0);
    put(0, 0, 0, 1, 6, 1, 7);
    idle();
    idle();
    @(posedge CLK);

    // Each case must reach its count, or the bench counts a failure, because a bench that saw no
    // read shows nothing.
    need("writes", writes, 1000);
    need("reads checked on port A", reads_a, 1000);
    need("reads checked on port B", reads_b, 1000);
    need("reads of the row written in the same cycle", n_same_cycle, 20);
    need("reads of one row on both ports", n_same_row, 20);
    need("back-to-back opposite reads on port A", n_opposite_a, 10);
    need("back-to-back opposite reads on port B", n_opposite_b, 10);
    need("holds with the enable low on port A", n_hold_a, 10);
    need("holds with the enable low on port B", n_hold_b, 10);
    need("cycles in reset", n_reset_cycles, 6);
    need("cycles in reset where a write or read would show", n_reset_blocked, 5);
    need("cycles with RD X before the first read", n_powerup, 2);
    need("reads of X words or with an X enable or address", n_x_reads, 6);
    need("cycles in standby", n_standby_cycles, 20);
    need("accesses in standby that would show", n_standby_blocked, 5);
    need("RD bits low in standby (words, both ports)", n_rd_low, 10);
    need("words kept across standby", n_kept, 32);
    need("reads of X words once the pin rule was broken", n_rule_x, 8);
    if (n_wake_x != 0) fail($sformatf("%0d X reads before the pin rule was broken", n_wake_x));

    $display("logic_tb: %0d cycles, %0d writes, reads checked %0d on A and %0d on B", cycles,
             writes, reads_a, reads_b);
    $display("logic_tb: same-cycle write-read %0d, one row on both ports %0d", n_same_cycle,
             n_same_row);
    $display("logic_tb: opposite back-to-back %0d on A, %0d on B; holds %0d on A, %0d on B",
             n_opposite_a, n_opposite_b, n_hold_a, n_hold_b);
    $display("logic_tb: cycles in reset %0d (%0d with a write or read that would show)",
             n_reset_cycles, n_reset_blocked);
    $display("logic_tb: reads expecting X bits %0d", n_x_reads);
    $display("logic_tb: standby cycles %0d (%0d with an access that would show), RD low %0d",
             n_standby_cycles, n_standby_blocked, n_rd_low);
    $display("logic_tb: words kept across standby %0d, X reads after a broken pin rule %0d", n_kept,
             n_rule_x);
    // read by run.sh
    $display("logic_reads %0d", reads_a + reads_b);
    $display("logic_failures %0d", failures);
    $finish;
  end

  task automatic need(input string what, input int n, input int min);
    if (n < min) fail($sformatf("%s: %0d, fewer than %0d: the bench did not test it", what, n, min));
  endtask

  initial begin
    #(T_CLK * (N_RANDOM + 1000));
    $display("logic_tb: FAIL time-out");
    $display("logic_failures %0d", failures + 1);
    $finish;
  end

endmodule
