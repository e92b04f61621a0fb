// aegna_model: real-number model of one Aegna channel, driven by aegna_seq.

`timescale 1ns / 1ps

module aegna_model #(
    parameter real    GAIN_DB       = 40.0,     // midband gain, inverting
    parameter real    FL_HZ         = 0.1,      // lower -3 dB frequency
    parameter real    FH_HZ         = 2800.0,   // upper -3 dB frequency, 100 kOhm electrodes
    parameter real    NOISE_V_RTHZ  = 80.0e-9,  // white input-referred density, differential
    parameter real    NOISE_FC_HZ   = 50.0,     // 1/f corner of the input-referred noise
    parameter integer NOISE_SEED    = 1,        // 0 turns the noise off
    parameter real    VCM_V         = 0.45,     // output common mode in WAKING and READY
    parameter real    T_START_S     = 0.0,      // pd falling to the outputs leaving vss
    parameter real    T_SETTLE_S    = 0.2e-3,   // outputs leaving vss to VCM_V, within 1 %
    parameter real    V_DEAD_V      = 0.2,      // start-up detector: both outputs under it
    parameter real    VOUT_MAX_V    = 0.45,     // differential clip, half a supply per side
    parameter real    DT_S          = 1.0e-6    // model time step
) (
    input  logic       pd,
    input  logic       rst_a,
    input  logic       ready,
    input  real        inp,
    input  real        inn,
    output real        outp,
    output real        outn,
    output logic       dead,
    output logic [1:0] state
);

  localparam logic [1:0] OFF = 2'd0, WAKING = 2'd1, READY = 2'd2;
  localparam real PI = 3.14159265358979;

  // BAND EQUATIONS
  // H(s) = -G * s/(s + wL) * 1/(1 + s/wH), each pole stepped exactly. The loop's time
  // constant 1/(beta wGBW) and the input's (R1 + Rs) Cin add in 1/wH: the series resistance
  // slows the charge into g, and so the feedback, rather than adding a pole of its own.
  localparam real GAIN   = 10.0 ** (GAIN_DB / 20.0);
  localparam real A_LOW  = $exp(-2.0 * PI * FL_HZ * DT_S);
  localparam real A_HIGH = $exp(-2.0 * PI * FH_HZ * DT_S);
  localparam real A_CM   = $exp(-5.0 * DT_S / T_SETTLE_S);  // five time constants in T_SETTLE_S

  // NOISE
  // White: variance S fs/2 a sample. 1/f: one-pole sections two a decade from 10 mHz, each of
  // variance S fc ln(r) with r = sqrt(10), whose Lorentzians sum to S fc / f.
  localparam int  N_PINK   = 14;
  localparam real SIGMA_W  = NOISE_V_RTHZ * $sqrt(0.5 / DT_S);
  localparam real LN_STEP  = 0.5 * $ln(10.0);
  localparam real VAR_PINK = NOISE_V_RTHZ * NOISE_V_RTHZ * NOISE_FC_HZ * LN_STEP;

  real    pink[N_PINK];
  real    pole_pink[N_PINK];
  real    gain_pink[N_PINK];
  integer seed;

  function automatic real gaussian();
    real u1, u2;
    u1 = ($unsigned($random(seed)) + 1.0) / 4294967297.0;
    u2 = ($unsigned($random(seed)) + 1.0) / 4294967297.0;
    return $sqrt(-2.0 * $ln(u1)) * $cos(2.0 * PI * u2);
  endfunction

  function automatic real input_noise();
    real sum;
    if (NOISE_SEED == 0) return 0.0;
    sum = SIGMA_W * gaussian();
    for (int k = 0; k < N_PINK; k++) begin
      pink[k] = pole_pink[k] * pink[k] + gain_pink[k] * gaussian();
      sum += pink[k];
    end
    return sum;
  endfunction

  // STATE
  always_comb begin
    if (pd)         state = OFF;
    else if (ready) state = READY;
    else            state = WAKING;
  end

  // START-UP DETECTOR
  assign dead = (outp < V_DEAD_V) && (outn < V_DEAD_V);

  // SIGNAL PATH
  real v_in, v_low, v_band, v_out, v_cm, t_on;

  initial begin
    seed = NOISE_SEED;
    for (int k = 0; k < N_PINK; k++) begin
      pole_pink[k] = $exp(-2.0 * PI * 0.01 * (10.0 ** (0.5 * k)) * DT_S);
      gain_pink[k] = $sqrt(VAR_PINK * (1.0 - pole_pink[k] * pole_pink[k]));
      pink[k] = 0.0;
    end
    v_in = 0.0;
    v_low = 0.0;
    v_band = 0.0;
    v_out = 0.0;
    v_cm = 0.0;
    t_on = 0.0;
    outp = 0.0;
    outn = 0.0;
    forever begin
      #(DT_S * 1.0e9);
      step();
    end
  end

  task automatic step();
    v_in = inp - inn + input_noise();

    // While rst_a is high the reset switches keep the output at zero and the input charge
    // follows the electrodes within the loop's band, so the baseline tracks the input
    // through the f_H pole. At release it keeps what it held (sampled noise and offset),
    // which then decays with f_L.
    if (pd || rst_a) v_low = A_HIGH * v_low + (1.0 - A_HIGH) * v_in;
    else v_low = A_LOW * v_low + (1.0 - A_LOW) * v_in;

    v_band = A_HIGH * v_band + (1.0 - A_HIGH) * (v_in - v_low);
    if (pd || rst_a) v_band = 0.0;

    v_out = -GAIN * v_band;
    if (v_out > VOUT_MAX_V) v_out = VOUT_MAX_V;
    if (v_out < -VOUT_MAX_V) v_out = -VOUT_MAX_V;

    // The outputs rest at vss for T_START_S after power-down ends (bias and start-up
    // aid), then settle to VCM_V.
    if (pd) t_on = 0.0;
    else t_on += DT_S;
    if (pd || t_on < T_START_S) v_cm = 0.0;
    else v_cm = A_CM * v_cm + (1.0 - A_CM) * VCM_V;

    if (pd) begin
      outp = 0.0;
      outn = 0.0;
    end else begin
      outp = v_cm + 0.5 * v_out;
      outn = v_cm - 0.5 * v_out;
    end
  endtask

endmodule
