// states_tb: OFF, WAKING and READY of aegna_model, its start-up detector, and its seeded noise.

`timescale 1ns / 1ps

module states_tb;

  localparam real PI = 3.14159265358979;
  localparam real DT = 1.0e-6;

  logic       pd, rst_a, ready, dead;
  real        inp, inn, outp, outn, zero, np_a, nn_a, np_b, nn_b, np_c, nn_c;
  logic [1:0] state, state_a, state_b, state_c;
  int         failures = 0;

  aegna_model #(.NOISE_SEED(0), .VCM_V(0.45), .T_SETTLE_S(0.2e-3)) dut (.*);

  // Outputs at vss for 0.3 ms after pd falls, then the same settling.
  logic dead_late;
  real  outp_late, outn_late;
  logic [1:0] state_late;
  aegna_model #(.NOISE_SEED(0), .VCM_V(0.45), .T_START_S(0.3e-3), .T_SETTLE_S(0.2e-3))
      late (.pd(pd), .rst_a(rst_a), .ready(ready), .inp(inp), .inn(inn), .outp(outp_late),
            .outn(outn_late), .dead(dead_late), .state(state_late));

  // Noise: two of one seed, one of another; white only, 100 nV/rtHz, f_H 1 kHz. f_L at
  // 10 Hz lets the offset sampled at release die out before the noise is read.
  localparam real DT_NOISE = 10.0e-6;
  aegna_model #(.NOISE_SEED(7), .NOISE_V_RTHZ(100e-9), .NOISE_FC_HZ(0.0), .FH_HZ(1000.0), .FL_HZ(10.0), .DT_S(DT_NOISE))
      noise_a (.pd(pd), .rst_a(rst_a), .ready(ready), .inp(zero), .inn(zero), .outp(np_a), .outn(nn_a), .state(state_a));
  aegna_model #(.NOISE_SEED(7), .NOISE_V_RTHZ(100e-9), .NOISE_FC_HZ(0.0), .FH_HZ(1000.0), .FL_HZ(10.0), .DT_S(DT_NOISE))
      noise_b (.pd(pd), .rst_a(rst_a), .ready(ready), .inp(zero), .inn(zero), .outp(np_b), .outn(nn_b), .state(state_b));
  aegna_model #(.NOISE_SEED(8), .NOISE_V_RTHZ(100e-9), .NOISE_FC_HZ(0.0), .FH_HZ(1000.0), .FL_HZ(10.0), .DT_S(DT_NOISE))
      noise_c (.pd(pd), .rst_a(rst_a), .ready(ready), .inp(zero), .inn(zero), .outp(np_c), .outn(nn_c), .state(state_c));

  task automatic check(input bit ok, input string what);
    if (!ok) begin
      failures++;
      $display("FAIL at %0t: %s (state %0d, outp %g, outn %g)", $realtime, what, state, outp, outn);
    end
  endtask

  // 1 mV offset plus a 1 mV, 100 Hz tone, differential
  real t_s;
  always #(DT * 1.0e9) begin
    t_s = $realtime * 1.0e-9;
    inp = 0.5e-3 + 0.5e-3 * $sin(2.0 * PI * 100.0 * t_s);
    inn = -0.5e-3 - 0.5e-3 * $sin(2.0 * PI * 100.0 * t_s);
  end

  initial begin
    real peak, high, low, sum_sq, same, differ;
    int  n;
    zero = 0.0;
    pd = 1'b1;
    rst_a = 1'b1;
    ready = 1'b0;

    // OFF
    #(100.5e3);
    check(state == 2'd0, "OFF while pd is high");
    check(outp == 0.0 && outn == 0.0, "outputs at 0 V in OFF");
    check(dead === 1'b1 && dead_late === 1'b1, "dead in OFF");

    // WAKING, reset closed
    pd = 1'b0;
    #(10.0e3);
    check(state == 2'd1, "WAKING after pd falls");
    check(outp < 0.1 && outn < 0.1, "outputs still rising 10 us after pd falls");
    check(dead === 1'b1, "dead while the outputs are under V_DEAD_V");
    #(190.0e3);
    check(state == 2'd1, "WAKING until ready");
    check(((outp + outn) / 2 - 0.45) ** 2 < (0.01 * 0.45) ** 2, "common mode within 1 % of VCM_V at T_SETTLE_S");
    check(dead === 1'b0, "not dead once the outputs are up");
    check(outp_late == 0.0 && outn_late == 0.0 && dead_late === 1'b1, "late outputs at vss before T_START_S");
    #(300.0e3);
    check(((outp_late + outn_late) / 2 - 0.45) ** 2 < (0.01 * 0.45) ** 2 && dead_late === 1'b0,
          "late common mode within 1 % of VCM_V at T_START_S + T_SETTLE_S");
    peak = 0.0;
    repeat (10000) begin
      #(1.0e3);
      if ((outp - outn) ** 2 > peak ** 2) peak = outp - outn;
    end
    check(peak ** 2 < 1.0e-12, "no differential output while rst_a is high");

    // WAKING, reset open: the tone comes through, the offset does not
    rst_a = 1'b0;
    #(10.0e6);
    ready = 1'b1;
    #(1.0e3);
    check(state == 2'd2, "READY with ready");
    high = -1.0;
    low = 1.0;
    repeat (10000) begin
      #(1.0e3);
      if (outp - outn > high) high = outp - outn;
      if (outp - outn < low) low = outp - outn;
    end
    // 40 dB of the 1 mV tone; release left a step of the tone's value then, decaying with f_L
    check((high - low) / 2 > 0.098 && (high - low) / 2 < 0.1005, $sformatf("READY amplitude %g V, 0.1 V expected", (high - low) / 2));

    // NOISE: rms G rho sqrt(pi f_H / 2) = 0.396 mV; the seeds decide the samples
    sum_sq = 0.0;
    same = 0.0;
    differ = 0.0;
    n = 0;
    #(100.0e6);
    repeat (20000) begin
      #(DT_NOISE * 1.0e9);
      sum_sq += (np_a - nn_a) ** 2;
      same += (np_a - np_b) ** 2;
      differ += (np_a - np_c) ** 2;
      n++;
    end
    $display("noise rms %g V", $sqrt(sum_sq / n));
    check($sqrt(sum_sq / n) > 0.9 * 0.396e-3 && $sqrt(sum_sq / n) < 1.1 * 0.396e-3, "output noise rms");
    check(same == 0.0, "one seed gives one noise");
    check(differ > 0.0, "two seeds give two noises");

    // OFF again
    pd = 1'b1;
    ready = 1'b0;
    rst_a = 1'b1;
    #(2.0e3);
    check(state == 2'd0 && outp == 0.0 && outn == 0.0, "OFF at once when pd rises");

    $display("failures = %0d", failures);
    $finish;
  end

endmodule
