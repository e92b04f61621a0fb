// Wake-up sequencer of the Aegna channel, clocked at 32.768 kHz.

module aegna_seq #(
    parameter int unsigned N_R = 16,  // clocks with the input reset closed
    parameter int unsigned N_S = 10   // clocks for the outputs to settle
) (
    input  logic clk,
    input  logic en,
    input  logic rst_n,
    input  logic por,      // power-on reset, high while the supply is low
    input  logic dead,     // start-up detector, high while both outputs sit near vss
    output logic pd,
    output logic pd_b,
    output logic rst_a,
    output logic rst_a_b,
    output logic ready
);

  localparam int unsigned N_T = N_R + N_S;
  localparam int unsigned CW  = $clog2(N_T + 1);

  logic          en1_q;       // en synchroniser, first stage
  logic          off_q;       // OFF flop, second stage
  logic          rs1_q, rs2_q;  // rst_n release synchroniser
  logic [CW-1:0] cnt_q;       // clocks counted since WAKE started
  logic          rst_q;       // registered rst_a of WAKE and SETTLE
  logic          rdy_q;       // registered ready
  logic          dead1_q;     // dead, set asynchronously, released on an edge
  logic          dead2_q;     // dead, synchronised
  logic          held_q;      // the count has waited on the stall code
  logic          again_q;     // a second wake is due after a held count

  // Counter and output flops are cleared by the OFF flop, or by rst_n
  // through its synchroniser, so that both clears release on a clock edge
  // and the counter never sees an asynchronous release.
  wire clr_n = ~off_q & rs2_q;

  // Codes above N_T are never reached in operation; if one appears, the
  // next edge sets OFF, which clears the counter, and the wake restarts.
  wire bad = (cnt_q > CW'(N_T));

  // START-UP DETECTOR
  // While both outputs still sit at vss the count holds on the last code of
  // WAKE, with the input reset closed. A core that only leaves vss there has
  // missed its start-up aid and comes up on the CMFB's slow path, still
  // moving when a WAKE has run: an input reset opened on it stores an offset
  // that moves when the core settles, and a large imbalance can take the
  // outputs to opposite rails. So once the outputs have left vss, a held
  // count restarts from zero and runs two whole wakes: the first lets the
  // core finish its start, with the reset closed and then open, and the
  // second resets the inputs on the settled core; only the second raises
  // ready. dead after the release restarts the count from zero too. A
  // normal wake leaves vss before the stall code (at ss 0.9 V 0 C about the
  // 11th edge after en, six before it), so ready still rises on edge
  // N_R + N_S + 2. The detector never sets OFF: OFF clamps the outputs to
  // vss, which would hold dead high for good.
  wire stall   = dead2_q & (cnt_q == CW'(N_R - 1));
  wire resume  = held_q & ~dead2_q;
  wire rerun   = again_q & (cnt_q == CW'(N_T - 1));
  wire restart = dead2_q & (cnt_q >= CW'(N_R)) & ~bad;

  logic [CW-1:0] cnt_d;
  always_comb begin
    cnt_d = cnt_q;
    if (restart || resume || rerun)      cnt_d = '0;
    else if (!stall && cnt_q < CW'(N_T)) cnt_d = cnt_q + 1'b1;
  end

  always_ff @(posedge clk or posedge dead)
    if (dead) dead1_q <= 1'b1;
    else      dead1_q <= 1'b0;

  always_ff @(posedge clk or negedge clr_n)
    if (!clr_n) dead2_q <= 1'b0;
    else        dead2_q <= dead1_q;

  // The power-on reset clears en1_q and sets the OFF flop like en low, so
  // every flop that can hold ready is cleared while the supply is low, and
  // the wake starts from the synchroniser once it is up.
  wire en1_clr_n = en & ~por;

  always_ff @(posedge clk or negedge en1_clr_n)
    if (!en1_clr_n) en1_q <= 1'b0;
    else           en1_q <= 1'b1;

  // The OFF flop is set by en low once en1_q has cleared: any en pulse that
  // moves pd has first cleared en1_q, which holds ready low until a clock
  // edge (see the outputs). A pulse that clears en1_q alone drops ready for
  // under one clock and restarts nothing.
  wire off_set_n = (en | en1_q) & ~por;

  always_ff @(posedge clk or negedge off_set_n)
    if (!off_set_n) off_q <= 1'b1;
    else            off_q <= (off_q & ~en1_q) | bad;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) {rs2_q, rs1_q} <= 2'b00;
    else        {rs2_q, rs1_q} <= {rs1_q, 1'b1};

  always_ff @(posedge clk or negedge clr_n)
    if (!clr_n) cnt_q <= '0;
    else        cnt_q <= cnt_d;

  always_ff @(posedge clk or negedge clr_n)
    if (!clr_n) held_q <= 1'b0;
    else        held_q <= stall | (held_q & dead2_q);

  always_ff @(posedge clk or negedge clr_n)
    if (!clr_n) again_q <= 1'b0;
    else        again_q <= resume | (again_q & ~rerun);

  // Output flops decode the next count, so each changes on the same edge as
  // the counter and never follows a counter glitch.
  always_ff @(posedge clk or negedge clr_n)
    if (!clr_n) rst_q <= 1'b1;
    else        rst_q <= bad | (cnt_d < CW'(N_R));

  always_ff @(posedge clk or negedge clr_n)
    if (!clr_n) rdy_q <= 1'b0;
    else        rdy_q <= ~bad & (cnt_d == CW'(N_T));

  // Outputs. pd is the OFF flop itself. rst_a is 1 while off_q is 1, and
  // rst_q is held set whenever off_q falls, so the OR cannot glitch low.
  // ready: en and rst_n take it low a gate or two after they fall, so en may
  // be back high before pd has moved. en1_q and rs2_q are cleared by en and
  // rst_n, and their clearing is what sets the OFF flop and rst_q; set again
  // only on a clock edge, they keep ready low until pd_b and rdy_q have
  // followed. ready rises only with rdy_q on a clock edge, the other inputs
  // already high. At ss 0.9 V 0 C (make r9, on the netlist of commit a1b6df4)
  // an en low pulse of 40 or 50 ns only dips ready, 60 to 79 ns clear en1_q and
  // hold ready low to the next edge, and from 80 ns the OFF flop sets and the
  // wake restarts; in none of these is ready high while pd or rst_a is. dead1_q
  // takes ready low a gate after dead rises, and dead2_q keeps it low until the
  // restart has cleared rdy_q.
  assign pd      = off_q;
  assign pd_b    = ~off_q;
  assign rst_a   = off_q | rst_q;
  assign rst_a_b = ~rst_a;
  assign ready   = rdy_q & ~off_q & en1_q & rs2_q & en & rst_n & ~dead1_q & ~dead2_q;

endmodule
