// Self-checking bench of aegna_seq against en glitches, a stopped clock, rst_n, por, dead and unused codes.

`timescale 1ns / 1ps

module aegna_seq_en_tb;

  parameter int N_R = 16;
  parameter int N_S = 10;
  localparam int N_SYNC = 2;  // en (or rst_n) synchroniser edges
  localparam int N_ALL  = N_SYNC + N_R + N_S;
  localparam int K_WAKE   = N_SYNC + N_R / 2;            // an edge in WAKE
  localparam int K_SETTLE = N_SYNC + N_R + (N_S - 1) / 2;  // one in SETTLE
  localparam realtime HALF = 15258.789;  // 32.768 kHz

  logic clk, en, rst_n, por, dead;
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
  // N_SYNC + N_R, and also from edge open1 to edge close1 where a first
  // wake runs before it, ready from edge N_ALL, checked 1 ns after
  // every edge. With stop_at > 0 the clock stops after that edge, at level
  // stop_lvl, for stop_ns, and the outputs must not move meanwhile.
  task automatic wake(input int pd_edge, input string what, input int stop_at = 0,
                      input realtime stop_ns = 0, input logic stop_lvl = 1'b1,
                      input int rst_edge = N_SYNC + N_R, input int rdy_edge = N_ALL,
                      input int open1 = 0, input int close1 = 0);
    for (int k = 1; k <= rdy_edge + 3; k++) begin
      @(posedge clk);
      #1;
      expect_out(k < pd_edge, k < rst_edge && !(k >= open1 && k < close1), k >= rdy_edge,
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

  // The start-up detector high for hold_edges clock edges from the middle of a low
  // phase after edge from_edge of a wake after en rose. Held past the stall code, the
  // count waits there, restarts from zero on the third edge after dead falls, and runs
  // two whole wakes, rst_a low in the SETTLE of each, ready at the end of the second.
  task automatic dead_in_wake(input int from_edge, input int hold_edges, input string what);
    int e;
    mid_low();
    en = 1'b0;
    #1000 en = 1'b1;
    e = from_edge + hold_edges + 3;
    fork
      if (e <= N_SYNC + N_R) wake(N_SYNC, what);
      else wake(N_SYNC, what, 0, 0, 1'b1, e + N_R + N_S + N_R, e + 2 * (N_R + N_S),
                e + N_R, e + N_R + N_S);
      begin
        repeat (from_edge) @(posedge clk);
        #(HALF / 2) dead = 1'b1;
        repeat (hold_edges) @(posedge clk);
        #(HALF / 2) dead = 1'b0;
      end
    join
  endtask

  initial begin
    $timeformat(-9, 3, " ns", 0);
    por = 1'b0;
    dead = 1'b0;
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

    // POWER-ON RESET
    // por alone defines OFF with en and rst_n high, with or without the clock,
    // and its release starts a wake through the en synchroniser.
    mid_low();
    clk_on = 0;
    por = 1'b1;
    #0.5 expect_out(1'b1, 1'b1, 1'b0, "por high in READY, clock stopped");
    #100000 expect_out(1'b1, 1'b1, 1'b0, "por high, clock stopped");
    clk_on = 1;
    repeat (5) @(posedge clk);
    #1 expect_out(1'b1, 1'b1, 1'b0, "por high, clock running");
    mid_low();
    por = 1'b0;
    wake(N_SYNC, "por released");
    mid_low();
    por = 1'b1;
    #2 por = 1'b0;
    wake(N_SYNC, "a 2 ns por pulse in READY");
    mid_low();
    en = 1'b0;
    #1000 en = 1'b1;
    repeat (K_WAKE) @(posedge clk);
    mid_low();
    por = 1'b1;
    #40000 por = 1'b0;
    wake(N_SYNC, "a 40 us por pulse mid-WAKE");

    // START-UP DETECTOR
    // Released before the stall code, dead changes nothing; held past it, the
    // count waits and then runs two whole wakes; in SETTLE or READY it restarts
    // the count from zero.
    dead_in_wake(1, 10, "dead to edge 11 of a wake");
    dead_in_wake(1, 40, "dead to edge 41 of a wake");
    dead_in_wake(N_SYNC + N_R - 2, 1, "dead for one edge at the stall code");
    for (int k = 0; k < 2; k++) begin
      mid_low();
      if (k == 0) begin
        en = 1'b0;
        #1000 en = 1'b1;
        repeat (K_SETTLE) @(posedge clk);
        mid_low();
      end
      // ready low at once; the restart on the second edge closes the reset for
      // N_R clocks and SETTLE follows
      dead = 1'b1;
      #0.5 expect_out(1'b0, 1'b0, 1'b0, "right after dead rose");
      #1000 dead = 1'b0;
      @(posedge clk);
      #1 expect_out(1'b0, 1'b0, 1'b0, "first edge after a dead pulse");
      wake(0, k == 0 ? "dead pulse mid-SETTLE" : "dead pulse in READY", 0, 0, 1'b1,
           N_R + 1, N_R + N_S + 1);
    end
    // dead held 30 edges in READY: the restart on the second edge, the count waits
    // on the stall code, restarts on the third edge after dead falls, and runs two
    // whole wakes.
    mid_low();
    dead = 1'b1;
    @(posedge clk);
    #1 expect_out(1'b0, 1'b0, 1'b0, "first edge of dead held in READY");
    fork
      wake(0, "dead held 30 edges in READY", 0, 0, 1'b1, 32 + N_R + N_S + N_R,
           32 + 2 * (N_R + N_S), 32 + N_R, 32 + N_R + N_S);
      begin
        repeat (29) @(posedge clk);
        #(HALF / 2) dead = 1'b0;
      end
    join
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
