// aegna_model_tb: tone sweep of aegna_model in READY, printing the gain at each tone.

`timescale 1ns / 1ps

module aegna_model_tb;

  parameter real GAIN_DB      = 40.0;
  parameter real FL_HZ        = 0.1;
  parameter real FH_HZ        = 2800.0;
  parameter real F_REF_HZ     = 100.0;
  parameter real F_START_HZ   = 300.0;
  parameter real F_STOP_HZ    = 30.0e3;
  parameter int  PER_DECADE   = 24;
  parameter real AMPLITUDE_V  = 1.0e-3;  // differential, 0.1 V out at 40 dB
  parameter real DT_S         = 1.0e-6;

  localparam real PI = 3.14159265358979;

  logic       pd, rst_a, ready, dead;
  real        inp, inn, outp, outn;
  logic [1:0] state;

  // The tones are measured with the noise off.
  aegna_model #(
      .GAIN_DB(GAIN_DB), .FL_HZ(FL_HZ), .FH_HZ(FH_HZ),
      .NOISE_SEED(0), .DT_S(DT_S)
  ) dut (.*);

  // One tone, whole periods: settle, then the in-phase and quadrature sums of the
  // differential output over an exact number of periods. Samples fall half a step after
  // the model's own, so the input is steady across each of its steps.
  task automatic tone(input real f_asked, output real f, output real gain_db);
    int  periods, n_settle, n_meas;
    real t_meas, s_sum, c_sum, x, y, w;
    t_meas = (10.0 / f_asked > 2.0e-3) ? 10.0 / f_asked : 2.0e-3;
    periods = $rtoi(t_meas * f_asked + 0.5);
    n_meas = $rtoi(periods / (f_asked * DT_S) + 0.5);
    f = periods / (n_meas * DT_S);
    w = 2.0 * PI * f;
    n_settle = $rtoi(((3.0 / f > 2.0e-3) ? 3.0 / f : 2.0e-3) * f + 0.5);
    n_settle = $rtoi(n_settle / (f * DT_S) + 0.5);
    s_sum = 0.0;
    c_sum = 0.0;
    for (int k = 0; k < n_settle + n_meas; k++) begin
      x = AMPLITUDE_V * $sin(w * k * DT_S);
      inp = 0.5 * x;
      inn = -0.5 * x;
      #(DT_S * 1.0e9);
      if (k >= n_settle) begin
        y = outp - outn;
        s_sum += y * $sin(w * k * DT_S);
        c_sum += y * $cos(w * k * DT_S);
      end
    end
    inp = 0.0;
    inn = 0.0;
    gain_db = 20.0 * $log10(2.0 * $sqrt(s_sum * s_sum + c_sum * c_sum) / n_meas / AMPLITUDE_V);
  endtask

  initial begin
    real f, g, f_asked;
    int  n;
    pd = 1'b1;
    rst_a = 1'b1;
    ready = 1'b0;
    inp = 0.0;
    inn = 0.0;
    #(0.5 * DT_S * 1.0e9);

    // WAKE BY HAND
    #(10.0e3);
    pd = 1'b0;
    #(10.0e3);
    rst_a = 1'b0;
    ready = 1'b1;
    #(10.0e3);
    if (state !== 2'd2) $display("error: the model is not READY (state %0d)", state);

    // REFERENCE, THEN THE SWEEP
    tone(F_REF_HZ, f, g);
    $display("ref %.6e %.6f", f, g);
    n = $rtoi($log10(F_STOP_HZ / F_START_HZ) * PER_DECADE + 0.5);
    for (int k = 0; k <= n; k++) begin
      f_asked = F_START_HZ * 10.0 ** (real'(k) / PER_DECADE);
      tone(f_asked, f, g);
      $display("tone %.6e %.6f", f, g);
    end
    $display("done");
    $finish;
  end

endmodule
