// aegna_seqtb: self-checking bench of aegna_seq driving the channel model.

`timescale 1ns / 1ps

module aegna_seqtb;

  // TIMELINE
  // The counts are the requirement (ready 28 edges after en), so the
  // sequencer keeps its own defaults here.
  localparam int N_SYNC = 2;   // en or rst_n synchroniser edges
  localparam int N_R    = 16;  // edges with rst_a high after the synchroniser
  localparam int N_S    = 10;  // edges in SETTLE
  localparam int N_ALL  = N_SYNC + N_R + N_S;
  localparam int K_WAKE   = N_SYNC + N_R / 2;
  localparam int K_SETTLE = N_SYNC + N_R + N_S / 2;
  localparam realtime HALF = 15258.789;  // 32.768 kHz

  // MODEL CHECK WINDOWS
  localparam realtime T_FOLLOW = 1000.0;  // model state and OFF outputs follow pd, ready
  localparam real V_OFF_MAX = 1e-3;       // outputs in OFF, V
  localparam real V_SETTLED = 10e-3;      // dm and cm at ready against READY, V
  localparam realtime T_REST = 1.0e6;     // READY rest after each wake
  localparam realtime T_MEAN = 0.25e6;    // averaging window at its end
  localparam realtime T_LIMIT = 200.0e6;  // simulated time limit
  localparam real T_SLOW_S = 1.5e-3;      // a second channel's outputs leave vss this late

  localparam logic [1:0] OFF = 2'd0, WAKING = 2'd1, READY = 2'd2;

  logic clk, en, rst_n, por, dead;
  logic pd, pd_b, rst_a, rst_a_b, ready;
  real  inp, inn, outp, outn;
  logic [1:0] state;

  aegna_seq seq (.clk, .en, .rst_n, .por, .dead, .pd, .pd_b, .rst_a, .rst_a_b, .ready);
  aegna_model model (.pd, .rst_a, .ready, .inp, .inn, .outp, .outn, .dead, .state);

  // A second channel on the same clock whose outputs rest at vss for T_SLOW_S after
  // power-down ends, past the stall code: its count must wait for them.
  logic en_slow, pd_slow, pd_b_slow, rst_a_slow, rst_a_b_slow, ready_slow, dead_slow;
  real  outp_slow, outn_slow;
  logic [1:0] state_slow;

  aegna_seq seq_slow (.clk, .en(en_slow), .rst_n, .por, .dead(dead_slow), .pd(pd_slow),
                      .pd_b(pd_b_slow), .rst_a(rst_a_slow), .rst_a_b(rst_a_b_slow),
                      .ready(ready_slow));
  aegna_model #(.T_START_S(T_SLOW_S)) model_slow (
      .pd(pd_slow), .rst_a(rst_a_slow), .ready(ready_slow), .inp, .inn, .outp(outp_slow),
      .outn(outn_slow), .dead(dead_slow), .state(state_slow));

  // Electrodes at rest.
  initial begin
    inp = 0.3;
    inn = 0.3;
  end

  int  failures = 0;
  realtime t_follow = 0;  // last change of pd or ready

  real dm_at_ready, cm_at_ready;
  realtime t_at_ready = -1;
  int n_settled = 0;
  real dm_worst = 0.0, cm_worst = 0.0;

  task automatic fail(input string what);
    failures++;
    $display("FAIL at %0t: %s (pd %b rst_a %b ready %b state %0d)", $realtime, what,
             pd, rst_a, ready, state);
  endtask

  `include "aegna_seq_checks.svh"

  // MODEL CHECKS
  // The state and the OFF outputs are judged every T_FOLLOW and on each
  // state change, once pd and ready have held for T_FOLLOW.
  function automatic logic [1:0] state_due();
    return pd ? OFF : (ready ? READY : WAKING);
  endfunction

  task automatic model_checks(input string when);
    if ($realtime - t_follow < T_FOLLOW) return;
    if (state !== state_due())
      fail($sformatf("model state %0d, due %0d (%s)", state, state_due(), when));
    if (pd === 1'b1 && (outp > V_OFF_MAX || outp < -V_OFF_MAX || outn > V_OFF_MAX || outn < -V_OFF_MAX))
      fail($sformatf("model outputs %.4f, %.4f V in OFF (%s)", outp, outn, when));
  endtask
  always @(pd or ready) t_follow = $realtime;
  always #(T_FOLLOW) if (armed) model_checks("periodic");
  always @(state) if (armed) #0.001 model_checks("state moved");

  // Outputs when ready rises.
  always @(posedge ready) if (armed) begin
    #0.001;
    dm_at_ready = outp - outn;
    cm_at_ready = (outp + outn) / 2.0;
    t_at_ready = $realtime;
  end

  // After a wake, READY is held for T_REST with the clock running, and the
  // outputs at ready are judged against their mean over its last T_MEAN.
  // Each wake needs its own READY values: the input reset samples the
  // model's noise onto the high-pass, which then decays over seconds.
  task automatic settled(input string what);
    real dm = 0.0, cm = 0.0, dm_err, cm_err;
    if (t_at_ready < 0) begin
      fail($sformatf("%s: ready never rose", what));
      return;
    end
    #(T_REST - T_MEAN);
    repeat (50) begin
      #(T_MEAN / 50);
      dm += (outp - outn) / 50;
      cm += (outp + outn) / 2.0 / 50;
    end
    if (ready !== 1'b1) fail($sformatf("%s: left READY during the rest", what));
    dm_err = dm_at_ready > dm ? dm_at_ready - dm : dm - dm_at_ready;
    cm_err = cm_at_ready > cm ? cm_at_ready - cm : cm - cm_at_ready;
    if (dm_err > V_SETTLED || cm_err > V_SETTLED)
      fail($sformatf("%s: outputs at ready (%0t) %.3f mV dm, %.3f mV cm off READY",
                     what, t_at_ready, dm_err * 1e3, cm_err * 1e3));
    if (dm_err > dm_worst) dm_worst = dm_err;
    if (cm_err > cm_worst) cm_worst = cm_err;
    n_settled++;
    t_at_ready = -1;
  endtask

  // STEPS
  task automatic expect_out(input logic e_pd, e_rst, e_rdy, input string what);
    if (pd !== e_pd || rst_a !== e_rst || ready !== e_rdy)
      fail($sformatf("%s: expected pd %b rst_a %b ready %b", what, e_pd, e_rst, e_rdy));
  endtask

  // Middle of the clock's low phase: the next rising edge is HALF/2 away.
  task automatic mid_low();
    @(negedge clk);
    #(HALF / 2);
  endtask

  // Edges first..last of a wake after an en rise (pd_edge = N_SYNC) or an
  // rst_n release in HOLD (pd_edge = 0), checked 1 ns after each edge. With
  // stop_at in that range the clock stops after that edge, at stop_level,
  // for stop_ns, and nothing may move meanwhile.
  task automatic edges(input int pd_edge, input int first, input int last, input string what,
                       input int stop_at = 0, input realtime stop_ns = 0,
                       input logic stop_level = 1'b1);
    for (int k = first; k <= last; k++) begin
      @(posedge clk);
      #1;
      expect_out(k < pd_edge, k < N_SYNC + N_R, k >= N_ALL, $sformatf("%s, edge %0d", what, k));
      if (k == stop_at) stop_clock(stop_ns, stop_level, what);
    end
  endtask

  task automatic wake(input int pd_edge, input string what, input int stop_at = 0,
                      input realtime stop_ns = 0, input logic stop_level = 1'b1);
    edges(pd_edge, 1, N_ALL + 3, what, stop_at, stop_ns, stop_level);
    settled(what);
  endtask

  task automatic stop_clock(input realtime stop_ns, input logic level, input string what);
    logic [2:0] held;
    logic [1:0] held_state;
    int n0;
    if (level == 1'b0) @(negedge clk);
    clk_on = 0;
    #(T_FOLLOW);
    held = {pd, rst_a, ready};
    held_state = state;
    n0 = n_edges;
    repeat (20) begin
      #((stop_ns - T_FOLLOW) / 20);
      if ({pd, rst_a, ready} !== held || state !== held_state)
        fail($sformatf("%s: moved with the clock stopped", what));
    end
    if (n_edges != n0) fail("bench: clock edge while stopped");
    clk_on = 1;
  endtask

  // en low for width ns from the middle of a low phase (it may span an
  // edge). OFF must show 1 ns after en falls, with no clock edge, and the
  // wake restarts in full from en rising.
  task automatic en_pulse(input realtime width, input string what);
    int n0;
    mid_low();
    n0 = n_edges;
    en = 1'b0;
    #1;
    if (n_edges != n0) fail("bench: clock edge inside the check window");
    expect_out(1'b1, 1'b1, 1'b0, $sformatf("%s, 1 ns after en fell", what));
    #(width - 1);
    en = 1'b1;
    wake(N_SYNC, $sformatf("%s, wake after it", what));
  endtask

  // rst_n low for width ns from the middle of a low phase: HOLD at once
  // (pd low, rst_a high), then a full count from its release.
  task automatic rst_pulse(input realtime width, input string what);
    mid_low();
    rst_n = 1'b0;
    #1 expect_out(1'b0, 1'b1, 1'b0, $sformatf("%s, 1 ns after rst_n fell", what));
    #(width - 1);
    expect_out(1'b0, 1'b1, 1'b0, $sformatf("%s, before rst_n rose", what));
    rst_n = 1'b1;
    wake(0, $sformatf("%s, wake after it", what));
  endtask

  // The slow channel from en rising: ready never high while dead, the count restarted
  // on the third edge after dead falls and run through two whole wakes, the reset's
  // last opening on outputs that have finished their start (common mode within
  // V_SETTLED of READY), ready N_S edges later, and the outputs at ready within
  // V_SETTLED of their READY values.
  task automatic slow_start();
    int k = 0, k_alive = -1, k_rst = -1, k_rdy = -1;
    logic rst_prev = 1'b1;
    real dm_rdy, cm_rdy, cm_rst, dm = 0.0, cm = 0.0;
    mid_low();
    en_slow = 1'b1;
    while (k_rdy < 0 && k < 200) begin
      @(posedge clk);
      #1;
      k++;
      if (ready_slow === 1'b1 && dead_slow === 1'b1) fail("slow start: ready high while dead");
      if (k_alive < 0 && dead_slow === 1'b0) k_alive = k;
      if (rst_a_slow === 1'b0 && rst_prev === 1'b1) begin
        k_rst = k;
        cm_rst = (outp_slow + outn_slow) / 2.0;
      end
      rst_prev = rst_a_slow;
      if (k_rdy < 0 && ready_slow === 1'b1) begin
        k_rdy = k;
        dm_rdy = outp_slow - outn_slow;
        cm_rdy = (outp_slow + outn_slow) / 2.0;
      end
    end
    if (k_rdy < 0) begin
      fail("slow start: ready never rose");
      return;
    end
    if (k_alive < N_SYNC + N_R)
      fail($sformatf("slow start: outputs up on edge %0d, before the stall code", k_alive));
    if (k_rst != k_alive + 2 + N_R + N_S + N_R)
      fail($sformatf("slow start: reset opened on edge %0d, outputs up on edge %0d", k_rst, k_alive));
    if (k_rdy != k_rst + N_S)
      fail($sformatf("slow start: ready on edge %0d, reset opened on edge %0d", k_rdy, k_rst));
    #(T_REST - T_MEAN);
    repeat (50) begin
      #(T_MEAN / 50);
      dm += (outp_slow - outn_slow) / 50;
      cm += (outp_slow + outn_slow) / 2.0 / 50;
    end
    if ((dm_rdy > dm ? dm_rdy - dm : dm - dm_rdy) > V_SETTLED ||
        (cm_rdy > cm ? cm_rdy - cm : cm - cm_rdy) > V_SETTLED)
      fail("slow start: outputs at ready off READY");
    if ((cm_rst > cm ? cm_rst - cm : cm - cm_rst) > V_SETTLED)
      fail($sformatf("slow start: reset opened with the common mode %0.1f mV off READY, still starting",
                     (cm_rst - cm) * 1e3));
    if (ready_slow !== 1'b1) fail("slow start: left READY during the rest");
    $display("slow start: outputs up on edge %0d, reset opened on edge %0d, ready on edge %0d",
             k_alive, k_rst, k_rdy);
  endtask

  realtime pulse_ns[3] = '{10, 1000, 10000};

  initial begin
    #(T_LIMIT);
    fail("bench: simulated time limit reached");
    $display("failures = %0d", failures);
    $fatal(1, "aegna_seqtb: time limit");
  end

  initial begin
    $timeformat(-9, 3, " ns", 0);

    // POWER-ON
    // The power-on reset holds both channels in OFF from the start; en and
    // rst_n go from X to low with the clock running, as in the channel (por
    // released at 10 us, rst_n at 20 us, en at 100 us).
    por = 1'b1;
    en_slow = 1'b0;
    #10;
    en = 1'b0;
    rst_n = 1'b0;
    #1 armed = 1;
    expect_out(1'b1, 1'b1, 1'b0, "power-on, en and rst_n low, no clock edge");
    #10000 por = 1'b0;
    clk_on = 1;
    #10000 rst_n = 1'b1;
    repeat (3) @(posedge clk);
    #1 expect_out(1'b1, 1'b1, 1'b0, "power-on, en low, rst_n released");
    mid_low();
    en = 1'b1;
    wake(N_SYNC, "power-on wake");

    // EN PULSES
    foreach (pulse_ns[i]) begin
      en_pulse(pulse_ns[i], $sformatf("en low %0.0f ns in READY", pulse_ns[i]));

      mid_low();
      en = 1'b0;
      #100 en = 1'b1;
      edges(N_SYNC, 1, K_WAKE, "to mid-WAKE");
      en_pulse(pulse_ns[i], $sformatf("en low %0.0f ns mid-WAKE", pulse_ns[i]));

      mid_low();
      en = 1'b0;
      #100 en = 1'b1;
      edges(N_SYNC, 1, K_SETTLE, "to mid-SETTLE");
      en_pulse(pulse_ns[i], $sformatf("en low %0.0f ns mid-SETTLE", pulse_ns[i]));
    end

    // STOPPED CLOCK
    // WAKE, SETTLE and READY, held high and held low for 1 ms.
    for (int level = 1; level >= 0; level--) begin
      mid_low();
      en = 1'b0;
      #100 en = 1'b1;
      wake(N_SYNC, $sformatf("clock held at %0d in WAKE", level), K_WAKE, 1.0e6, level[0]);
      mid_low();
      en = 1'b0;
      #100 en = 1'b1;
      wake(N_SYNC, $sformatf("clock held at %0d in SETTLE", level), K_SETTLE, 1.0e6, level[0]);
      mid_low();
      en = 1'b0;
      #100 en = 1'b1;
      wake(N_SYNC, $sformatf("clock held at %0d in READY", level), N_ALL + 1, 1.0e6, level[0]);
    end

    // OFF: en falls and rises again with the clock stopped. pd and rst_a
    // rise without an edge, and OFF holds until the clock runs.
    for (int level = 1; level >= 0; level--) begin
      int n0;
      if (level) @(posedge clk); else @(negedge clk);
      #100 clk_on = 0;
      n0 = n_edges;
      #1000 en = 1'b0;
      #1 expect_out(1'b1, 1'b1, 1'b0, $sformatf("en low, clock held at %0d", level));
      #100000 en = 1'b1;
      #1.0e6 expect_out(1'b1, 1'b1, 1'b0, $sformatf("en back high, clock held at %0d in OFF", level));
      if (state !== OFF) fail($sformatf("model not OFF with the clock held at %0d", level));
      if (n_edges != n0) fail("bench: clock edge while stopped");
      clk_on = 1;
      wake(N_SYNC, $sformatf("wake after the clock held at %0d in OFF", level));
    end

    // RST_N MID-WAKE
    foreach (pulse_ns[i]) begin
      mid_low();
      en = 1'b0;
      #100 en = 1'b1;
      edges(N_SYNC, 1, K_WAKE, "to mid-WAKE");
      rst_pulse(pulse_ns[i], $sformatf("rst_n low %0.0f ns mid-WAKE", pulse_ns[i]));
      mid_low();
      en = 1'b0;
      #100 en = 1'b1;
      edges(N_SYNC, 1, K_SETTLE, "to mid-SETTLE");
      rst_pulse(pulse_ns[i], $sformatf("rst_n low %0.0f ns mid-SETTLE", pulse_ns[i]));
    end
    rst_pulse(1.0e6, "rst_n low 1 ms in READY");

    // EN RISES WHILE RST_N IS LOW
    // As at a power-on with en tied high: HOLD after the en synchroniser,
    // ready counted from the rst_n release.
    mid_low();
    en = 1'b0;
    rst_n = 1'b0;
    #1 expect_out(1'b1, 1'b1, 1'b0, "en and rst_n low");
    #1000 en = 1'b1;
    repeat (N_SYNC - 1) @(posedge clk);
    #1 expect_out(1'b1, 1'b1, 1'b0, "en high, rst_n low, before the synchroniser");
    repeat (N_ALL) @(posedge clk);
    #1 expect_out(1'b0, 1'b1, 1'b0, "HOLD after the synchroniser");
    mid_low();
    rst_n = 1'b1;
    wake(0, "rst_n released after HOLD");

    // SLOW START
    slow_start();

    $display("%0d wakes, worst outputs at ready off READY: %.3f mV dm, %.3f mV cm",
             n_settled, dm_worst * 1e3, cm_worst * 1e3);
    $display("failures = %0d", failures);
    if (failures != 0) $fatal(1, "aegna_seqtb: %0d failures", failures);
    $finish;
  end

endmodule
