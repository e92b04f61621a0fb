# Aegna recording channel, SKY130

Aegna is one channel of biopotential recording as a hard macro: a fully
differential, capacitively coupled amplifier with 40 dB of midband gain from 0.1 Hz
to about 3 kHz, drawing about 590 nW at 1.0 V, with a power-down mode and a wake-up
sequencer that raises `ready` once the outputs have settled. Every block is kit
transistors and kit passives; the core (the OTA with its Miller capacitors and the
common-mode loop) is drawn in Magic and simulated from its extraction. All figures are
untrimmed.

The amplifier is a two-stage improved recycling folded-cascode OTA in weak inversion,
after "Ultra-low-power two-stage improved recycling folded-cascode operational
transconductance amplifier with feedforward compensation" (translated title), Tabriz
Journal of Electrical Engineering, vol. 50, no. 1, 2020. Each input couples through
Cin (125 units of cap_mim_m3_1) in series with a 150 kOhm res_high_po resistor, and Cf
(one unit) in parallel with a PMOS pseudo-resistor and a T-switch sets the gain
Cin/Cf.

## Ports

| port | direction | level | function |
|---|---|---|---|
| vdd, vss | supply | 0.9 to 1.1 V, 0 V | one supply for the analog and the sequencer |
| inp, inn | input | up to +-5 mV differential | electrodes, capacitively coupled |
| iref | input | 25 nA sunk to vss | reference current; clamped to vss with en low |
| clk | input | 32.768 kHz, rail to rail | sequencer clock |
| en | input | digital | 1 records, 0 powers down (acts without the clock) |
| rst_n | input | digital, active low | sequencer reset, asynchronous |
| outp, outn | output | vcm +- 250 mV, 2 pF each | differential output, inverting per side |
| ready | output | digital | 1 once the outputs have settled |

## Modes and timing

| en | rst_n | state | analog | input reset | ready |
|---|---|---|---|---|---|
| 0 | x | OFF | every branch off, outputs and iref at vss | closed | 0 |
| 1 | 0 | HOLD | on | closed | 0 |
| 1 | 1 | WAKE, 16 clocks after en is synchronised | on | closed | 0 |
| 1 | 1 | SETTLE, 10 clocks | on | open | 0 |
| 1 | 1 | READY | on | open | 1 |

en low sets the OFF state at once, without the clock, and clears the count and ready.
Leaving OFF goes through a two-flop synchroniser, so ready rises on the 28th clock edge
after en rises (0.85 ms at 32.768 kHz). A stopped clock holds the state. The
counts are parameters of the sequencer's RTL (N_R = 16, N_S = 10).

## Characteristics

Corners: tt (1.0 V, 27 C), ss_cold (ss, 0.9 V, 0 C), ff_hot (ff, 1.1 V, 70 C).
Sources: "extracted" is the channel with the core's extracted netlist and the other
blocks from their schematics; "schematic" is every block from its schematic; "model"
is the real-number model. Runs: S is `signoff sim signoff/aegna.toml BENCH --corner
tt,ss_cold,ff_hot` on the sources of commit d1caba6 (cmrr with 30 fixed-seed mismatch
samples at tt); C is `signoff run signoff/aegna_core.toml` on the same sources. The
full run of `.ci/run` on a clean clone of commit 1d8f81b gave the same figures, with
both configurations at SIGNOFF PASS.

| figure (limit) | tt | ss_cold | ff_hot | source | run |
|---|---|---|---|---|---|
| midband gain at 100 Hz, dB (39.5 to 40.5) | 39.997 | 39.978 | 40.003 | extracted | S, ac |
| upper -3 dB frequency, Hz (>= 2000) | 2817 | 2288 | 3354 | extracted | S, ac |
| lower -3 dB frequency, Hz (<= 0.5, stretch) | 0.094 | 0.080 | 0.216 | extracted | S, ac |
| input noise 1 Hz to 1 kHz, uVrms (<= 12; stretch <= 6 at tt) | 7.90 | 7.65 | 8.56 | extracted | S, noise |
| CMRR at 50 Hz, dB (>= 50, worst of 30 samples) | 63.7 | | | extracted | S, cmrr |
| enabled power, nW (<= 650 at tt) | 592.6 | 417.2 | 834.0 | extracted | S, tran |
| power-down current, nA (<= 20 at tt) | 0.44 | 0.006 | 51.3 | extracted | S, pdown |
| wake, en to ready, ms (<= 1) | 0.846 | 0.846 | 0.846 | extracted | S, tran |
| output error at ready, mV (<= 10) | 0.05 | 4.11 | 0.49 | extracted | S, tran |
| start-up error after power-on, mV (<= 10) | 0.04 | 1.78 | 0.36 | extracted | S, startup |
| gain of a 5 mV 100 Hz tone, dB (39.5 to 40.5) | 39.996 | 39.971 | 40.029 | extracted | S, tran |
| THD of that tone, % (<= 1) | 0.046 | 0.162 | 0.160 | extracted | S, tran |
| recording differential phase margin, deg (>= 45) | 98.0 | 97.9 | 97.2 | extracted | S, stab |
| recording common-mode phase margin, deg (>= 45) | 75.3 | 79.0 | 66.1 | extracted | S, stab |
| reset-mode phase margin, deg (>= 45) | 57.7 | 66.5 | 48.9 | extracted | S, stab |
| input-node shift under a full-scale tone, mV (<= 10) | 1.18 | 1.20 | 2.22 | schematic | S, pseudores |
| open switch's current times R, mV (<= 10) | 3.5e-6 | 2.5e-6 | 0.0016 | schematic | S, pseudores |
| Gm1/gma1 (6.3 to 7.7 at tt) | 6.464 | 6.429 | 6.468 | schematic | S, otaeq |
| Gmf/((1 + CL/Cc) Gm1) (0.75 to 1.33 at tt) | 0.840 | 0.897 | 0.790 | schematic | S, otaeq |
| core open-loop gain, dB (>= 80) | 97.7 | 96.0 | 93.3 | extracted | C, core_ol |
| core open-loop GBW as abs(A) f at 3 kHz, kHz | 322 | 259 | 382 | extracted | C, core_ol |

The rows of power and power-down current bind at tt only; the ff_hot figures are
given for the system's budget. At ff_hot the response peaks by 0.87 dB at 0.94 Hz,
above the lower corner (ac, run S); its cause has not been analysed, and no row reads
it.

## Model

model/aegna_model.sv is a real-number model of the channel with its OFF, WAKING and
READY states, driven by the sequencer's pd, rst_a and ready. Its band is
H(s) = -G s/(s + wL) / (1 + s/wH), with seeded white and 1/f input noise from a fit of the
core's .noise. At each corner the model bench simulates the blocks (the core open loop
for A0 and GBW as abs(A) f at 3 kHz, the input network for Cin, Cf, Cp, R1 and the
pseudo-resistance), runs the model in Icarus on a tone sweep and compares its upper
-3 dB frequency with the transistors' from the channel's ac deck in the same command.
Run M is `signoff sim signoff/aegna.toml model --corner tt,ss_cold,ff_hot` on commit
fdd9d58.

| figure (limit) | tt | ss_cold | ff_hot | source | run |
|---|---|---|---|---|---|
| model f_H, Hz | 2765 | 2244 | 3268 | model | M |
| transistor f_H, Hz | 2817 | 2288 | 3354 | extracted | M |
| f_H error, % (<= 10) | 1.86 | 1.94 | 2.56 | model against extracted | M |
| model gain, dB | 39.996 | 39.977 | 40.008 | model | M |
| GBW, abs(A) f at 3 kHz, kHz | 322 | 259 | 382 | extracted | M |
| GBW, Gm1/(2 pi Cc), kHz | 346 | 312 | 371 | schematic | M |
| model noise 1 Hz to 1 kHz, uVrms | 7.54 | 7.29 | 8.20 | model | M |

The model's noise leaves out R1 and the pseudo-resistors and reads about 5 % under the
channel's.

## Sequencer

The sequencer's self-checking testbench (tb/aegna_seqtb.sv) runs the RTL with the model
through en pulses of 10 ns, 1 us and 10 us in READY and mid-wake, a stopped clock in
each state, rst_n mid-wake and a power-on; the reset test (tb/aegna_seqreset.sv) starts
the RTL and the synthesised netlist from unknown flops and fails on any X or Z on an
output. Both read 0 failures (run M).

The sequencer goes through the stock OpenROAD flow for sky130_fd_sc_hd at 32.768 kHz
(flow/), routed with no DRC or antenna violation. The kit has no Liberty near 1 V, so
it is timed at ss_n40C_1v28 and ff_n40C_1v95 with a 5 % derate: worst setup slack
3039.6 ns, worst hold slack 0.151 ns (at ff), from `signoff sim signoff/aegna.toml flow`
on commit c6f2d61. The transistor runs of the sequencer at 0.9 to 1.1 V are the ones
that show the logic at the channel's supply (seq_smoke at every corner: ready on the
28th edge, rst_a on the 18th; the en-pulse runs at ss_cold in the design notes).

## Curves

![Gain and phase at three corners](plots/gain_phase.png)

![Input-referred noise density](plots/noise_density.png)

![Wake from en at three corners](plots/wake.png)

## Layout

The core covers 61,091 um2 (the plan allowed 30,000 um2), with 108 devices and
13 ports, clean in Magic's and KLayout's DRC and matched in LVS (run C).

![The drawn core](aegna_core_layout.png)
