// Self-checking bench of aegna_seq against en glitches, a stopped clock, rst_n and unused codes.

`timescale 1ns / 1ps

module aegna_seq_en_tb;

  parameter int N_R = 16;
  parameter int N_S = 10;
  localparam int N_SYNC = 2;  // en (or rst_n) synchroniser edges
  localparam int N_ALL  = N_SYNC + N_R + N_S;
  localparam int K_WAKE   = N_SYNC + N_R / 2;            // an edge in WAKE
  localparam int K_SETTLE = N_SYNC + N_R + (N_S - 1) / 2;  // one in SETTLE
  localparam realtime HALF = 15258.789;  // 32.768 kHz

  logic clk, en, rst_n;
  logic pd, pd_b, rst_a, rst_a_b, ready;

  aegna_seq #(.N_R(N_R), .N_S(N_S)) dut (.*);

  // en low widths in READY: sub-ns to three clock periods.
  realtime glitch_ns[8] = '{0.2, 2, 5, 50, 1000, 20000, 45000, 100000};

  int  failures = 0;

  task automatic fail(input string what);
    failures++;
    $display("FAIL at %0t: %s (pd=%b rst_a=%b ready=%b)", $realtime, what,
             pd, rst_a, ready);
  endtask

  `include "aegna_seq_checks.svh"

  task automatic expect_out(input logic e_pd, e_rst, e_rdy, input string what);
    if (pd !== e_pd || rst_a !== e_rst || ready !== e_rdy)
      fail($sformatf("%s: expected pd=%b rst_a=%b ready=%b", what, e_pd, e_rst, e_rdy));
  endtask

  // Middle of the clock's low phase: the next rising edge is HALF/2 away.
  task automatic mid_low();
    @(negedge clk);
    #(HALF / 2);
  endtask

  // From an en rise or rst_n release just done: pd low from edge pd_edge
  // (N_SYNC after en, 0 after rst_n in HOLD), rst_a low from edge
  // N_SYNC + N_R, ready from edge N_ALL, checked 1 ns after
  // every edge. With stop_at > 0 the clock stops after that edge, at level
  // stop_lvl, for stop_ns, and the outputs must not move meanwhile.
  task automatic wake(input int pd_edge, input string what, input int stop_at = 0,
                      input realtime stop_ns = 0, input logic stop_lvl = 1'b1);
    for (int k = 1; k <= N_ALL + 3; k++) begin
      @(posedge clk);
      #1;
      expect_out(k < pd_edge, k < N_SYNC + N_R, k >= N_ALL,
                 $sformatf("%s, edge %0d", what, k));
      if (k == stop_at) begin
        logic [2:0] held;
        int n0;
        if (stop_lvl == 1'b0) @(negedge clk);
        clk_on = 0;
        held = {pd, rst_a, ready};
        n0 = n_edges;
        repeat (20) begin
          #(stop_ns / 20);
          if ({pd, rst_a, ready} !== held) fail($sformatf("%s: state moved with the clock stopped", what));
        end
        if (n_edges != n0) fail("bench: clock edge while stopped");
        clk_on = 1;
      end
    end
  endtask

  // en low for w ns from the middle of a low phase (w may span edges):
  // OFF must show 0.5 ns after en falls, without a clock edge.
  task automatic en_glitch(input realtime w, input string what);
    int n0;
    mid_low();
    n0 = n_edges;
    en = 1'b0;
    #(w < 1.0 ? w / 2 : 0.5);
    if (n_edges != n0) fail("bench: clock edge inside the check window");
    expect_out(1'b1, 1'b1, 1'b0, $sformatf("%s, right after en fell", what));
    #(w < 1.0 ? w / 2 : w - 0.5);
    en = 1'b1;
    wake(N_SYNC, $sformatf("%s, wake after it", what));
  endtask

  initial begin
    $timeformat(-9, 3, " ns", 0);
    en = 1'b0;
    rst_n = 1'b0;
    #1 armed = 1;
    // No clock yet: en low alone must define OFF.
    expect_out(1'b1, 1'b1, 1'b0, "power-up, en low, no clock");

    // rst_n released with en low: OFF holds with the clock running.
    #100 rst_n = 1'b1;
    clk_on = 1;
    repeat (5) @(posedge clk);
    #1 expect_out(1'b1, 1'b1, 1'b0, "en low, clock running");

    // First wake.
    mid_low();
    en = 1'b1;
    wake(N_SYNC, "first wake");

    // en glitches in READY, from ps to over three clock periods.
    foreach (glitch_ns[i]) en_glitch(glitch_ns[i], $sformatf("en low %0.3f ns in READY", glitch_ns[i]));

    // en glitches mid-WAKE and mid-SETTLE: the wake restarts in full.
    mid_low();
    en = 1'b0;
    #5 en = 1'b1;
    repeat (K_WAKE) @(posedge clk);
    #1 expect_out(1'b0, 1'b1, 1'b0, "mid-WAKE");
    en_glitch(3, "en low 3 ns mid-WAKE");
    mid_low();
    en = 1'b0;
    #5 en = 1'b1;
    repeat (K_SETTLE) @(posedge clk);
    #1 expect_out(1'b0, 1'b0, 1'b0, "mid-SETTLE");
    en_glitch(40000, "en low 40 us mid-SETTLE");

    // A stopped clock holds the state, high or low, in WAKE and SETTLE.
    mid_low();
    en = 1'b0;
    #1000 en = 1'b1;
    wake(N_SYNC, "clock held high 1 ms in WAKE", K_WAKE, 1.0e6, 1'b1);
    mid_low();
    en = 1'b0;
    #1000 en = 1'b1;
    wake(N_SYNC, "clock held low 1 ms in SETTLE", K_SETTLE, 1.0e6, 1'b0);

    // en falls with the clock stopped: OFF without any edge; OFF holds
    // while en is back high with the clock still stopped.
    for (int lvl = 0; lvl < 2; lvl++) begin
      int n0;
      if (lvl) @(posedge clk); else @(negedge clk);
      #100 clk_on = 0;
      n0 = n_edges;
      #1000 en = 1'b0;
      #0.5 expect_out(1'b1, 1'b1, 1'b0, $sformatf("en low, clock held at %0d", lvl));
      #100000 en = 1'b1;
      #500000 expect_out(1'b1, 1'b1, 1'b0, $sformatf("en back high, clock held at %0d", lvl));
      if (n_edges != n0) fail("bench: clock edge while stopped");
      // Restart the clock away from its edge: held low, the first edge is
      // HALF later; held high, a falling edge comes first.
      clk_on = 1;
      wake(N_SYNC, $sformatf("wake after the clock held at %0d", lvl));
    end

    // rst_n low in READY: HOLD (pd stays low) at once, for many edges.
    mid_low();
    rst_n = 1'b0;
    #0.5 expect_out(1'b0, 1'b1, 1'b0, "rst_n low in READY");
    repeat (30) @(posedge clk);
    #1 expect_out(1'b0, 1'b1, 1'b0, "HOLD, 30 edges");
    mid_low();
    rst_n = 1'b1;
    wake(0, "rst_n released in HOLD");

    // A 2 ns rst_n glitch in READY restarts the count as well.
    mid_low();
    rst_n = 1'b0;
    #1 expect_out(1'b0, 1'b1, 1'b0, "rst_n glitch in READY");
    #1 rst_n = 1'b1;
    wake(0, "after a 2 ns rst_n glitch");

    // en rises while rst_n is low: OFF through the synchroniser into HOLD;
    // ready only after rst_n is released and counted.
    mid_low();
    en = 1'b0;
    rst_n = 1'b0;
    #0.5 expect_out(1'b1, 1'b1, 1'b0, "en and rst_n low");
    #1000 en = 1'b1;
    repeat (N_SYNC - 1) @(posedge clk);
    #1 expect_out(1'b1, 1'b1, 1'b0, "en high, rst_n low, before the synchroniser");
    repeat (N_ALL + 5) @(posedge clk);
    #1 expect_out(1'b0, 1'b1, 1'b0, "HOLD after the synchroniser");
    mid_low();
    rst_n = 1'b1;
    wake(0, "rst_n released after HOLD");

    // Unused counter codes: the next edge decodes OFF, then a full wake.
    for (int c = N_R + N_S + 1; c < 2 ** $bits(dut.cnt_q); c++) begin
      mid_low();
      dut.cnt_q = c;
      wake(N_SYNC, $sformatf("unused code %0d", c));
    end

    $display("failures = %0d", failures);
    if (failures != 0) $fatal(1, "aegna_seq_en_tb: %0d failures", failures);
    $finish;
  end

endmodule
