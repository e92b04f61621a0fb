# Aegna recording channel, SKY130

Aegna is one channel of biopotential recording as a hard macro: a fully
differential, capacitively coupled amplifier with 40 dB of midband gain from 0.1 Hz
to about 3 kHz, drawing about 590 nW at 1.0 V, with a power-down mode and a wake-up
sequencer that raises `ready` once the outputs have settled, from en or from power-on.
Every block is kit transistors and kit passives; the core (the OTA with its Miller
capacitors and the common-mode loop) is drawn in Magic and simulated from its
extraction. All figures are untrimmed.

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
| inp, inn | input | up to +-5 mV differential, from electrodes of up to 100 kOhm per side, as in the benches | electrodes, capacitively coupled |
| iref | input | 25 nA sunk to vss, from a source of 1 GOhm or more with no more than 2 pF on the pin, as in the wake and recording benches | reference current, clamped to vss with en low and recharged from 25 nA at every wake; more capacitance on iref delays the bias, and the outputs can be unsettled when ready rises |
| clk | input | 32.768 kHz, rail to rail, edges of 10 ns or faster from a logic gate, as in the benches | sequencer clock, taken by the flops without a buffer; slower edges can make the sequencer miscount at fast corners |
| en | input | digital | 1 records, 0 powers down (acts without the clock) |
| rst_n | input | digital, active low | sequencer reset, asynchronous |
| outp, outn | output | vcm +- 250 mV, 2 pF each | differential output, inverting per side |
| ready | output | digital | 1 once the outputs have settled |

## Modes and timing

| en | rst_n | state | analog | input reset | ready |
|---|---|---|---|---|---|
| 0 | x | OFF | every branch off, outputs and iref at vss | closed | 0 |
| x | x | OFF while vdd is under the power-on reset's release level | as OFF | closed | 0 |
| 1 | 0 | HOLD | on | closed | 0 |
| 1 | 1 | WAKE, 16 clocks after en is synchronised | on | closed | 0 |
| 1 | 1 | SETTLE, 10 clocks | on | open | 0 |
| 1 | 1 | READY | on | open | 1 |

en low sets the OFF state at once, without the clock, and clears the count and ready.
Leaving OFF goes through a two-flop synchroniser, so ready rises on the 28th clock edge
after en rises (0.85 ms at 32.768 kHz). A stopped clock holds the state. The
counts are parameters of the sequencer's RTL (N_R = 16, N_S = 10).

At power-on a supply-level reset holds the sequencer in OFF, whatever en, rst_n and the
flops' power-up states are, until vdd passes its release level (table below; 0.48 to
0.78 V at the crossings, run X). With en high the wake then runs as after an en rise,
and ready comes 28 clock edges after the release when the amplifier starts on it.
Where the release comes below the supply at which the amplifier starts (fast
transistors, hot, slower ramps), the CMFB's start-up aid is spent first, the start-up
detector holds ready until the amplifier has started on its slow path, and ready comes
on the 55th clock edge after the outputs leave vss (below). On a 1 ms ramp at ff 0.9 V
70 C that was 3.49 to 3.59 ms from the ramp's start on three of four mismatch samples
and 1.48 ms on the fourth, whose count never waited; on a 2 ms ramp at ff_hot, 4.26
and 4.44 ms (run Q). A system should wait for ready, not for a fixed time. The reset
draws 0.08 nA at tt and up to 2 nA hot. It follows a falling supply slowly: on a 100 ms
fall it takes the sequencer back to OFF at 0.44 V at tt and 0.38 V at ff_hot, and not
at all at ss_cold (run F, por), so a brown-out is not a reset the system can rely on.

A start-up detector watches both outputs. While both sit near vss (under 0.195 V at tt,
0.246 V at ss_cold and 0.143 V at ff_hot, run D), the count holds on the last clock of
WAKE with the input reset closed. Once they leave vss the count starts again and runs
two whole wakes: in the first the amplifier finishes its start, and the second resets
the inputs on the settled amplifier; only the second raises ready. If they fall there
after the reset opens, ready drops at once and the count starts again from WAKE. A
normal wake leaves vss before that last clock of WAKE (at ss_cold on about the 11th
edge after en, six edges before it; tran, run F), so ready still rises on the 28th
edge.

ready is defined once vdd is within its range (0.9 V and above). On a supply ramp
slower than the wake (about 1 ms), ready can rise before the ramp ends; the outputs
then follow the supply, by about 0.5 V/V in common mode at tt, and stand within 5 mV
of the READY point at the supply of the moment (10 ms ramps at tt and ss_cold, design
notes).

## Characteristics

Every figure below holds for the sources of the benches given in the ports table, with
electrodes of up to 100 kOhm per side. A higher electrode impedance lowers the gain and
the upper -3 dB frequency, and can take them below the specification's limits. A
resistive electrode adds to the 150 kOhm in series with Cin and lowers f_H and the
reset-mode phase margin, and a capacitive one divides against Cin and lowers the gain.
No bench runs an electrode above 100 kOhm.

Corners: tt (1.0 V, 27 C), ss_cold (ss, 0.9 V, 0 C), ff_hot (ff, 1.1 V, 70 C).
Sources: "extracted" is the channel with the core's extracted netlist and the other
blocks from their schematics; "schematic" is every block from its schematic; "model"
is the real-number model. Runs: F is `make signoff` (`signoff run` on
signoff/aegna.toml and signoff/aegna_core.toml, as CI runs them) on commit 97a2b03,
both configurations at SIGNOFF PASS; cmrr there takes 30 fixed-seed mismatch samples
at tt. S is `signoff sim signoff/aegna.toml BENCH --corner tt,ss_cold,ff_hot` on the
sources of commit d1caba6, for the figures that F makes at tt alone (otaeq) and whose
blocks have not changed since. P is `signoff sim signoff/aegna.toml pdown --corner ss_cold,ff_hot` and D
`signoff sim signoff/aegna.toml dead --corner tt,ss_cold,ff_hot`, both on the sources
of commit a1b6df4; X is `signoff sim benches/crossings.toml por dead` at the five
crossings on the same sources. Q is `signoff sim signoff/aegna.toml poweron_self` on
the sources of commit 863b6cf: 4 fixed-seed mismatch samples at ff 0.9 V 70 C and 2 at
ff_hot.

| figure (limit) | tt | ss_cold | ff_hot | source | run |
|---|---|---|---|---|---|
| midband gain at 100 Hz, dB (39.5 to 40.5) | 39.997 | 39.978 | 40.003 | extracted | F, ac |
| upper -3 dB frequency, Hz (>= 2000) | 2817 | 2288 | 3354 | extracted | F, ac |
| lower -3 dB frequency, Hz (<= 0.5, stretch) | 0.094 | 0.080 | 0.216 | extracted | F, ac |
| input noise 1 Hz to 1 kHz, uVrms (<= 12; stretch <= 6 at tt) | 7.90 | 7.65 | 8.56 | extracted | F, noise |
| CMRR at 50 Hz, dB (>= 50, worst of 30 samples) | 63.7 | | | extracted | F, cmrr |
| enabled power, nW (<= 650 at tt) | 593.4 | 416.8 | 838.7 | extracted | F, tran |
| power-down current, nA (<= 20 at tt) | 0.47 | 0.009 | 52.9 | extracted | F (tt), P, pdown |
| wake, en to ready, ms (<= 1) | 0.846 | 0.846 | 0.846 | extracted | F, tran |
| output error at ready, mV (<= 10) | 0.05 | 3.91 | 0.49 | extracted | F, tran |
| start-up error, 100 us ramp with en high and rst_n released at 0.2 ms, mV (<= 10) | 0.05 | 4.35 | 0.34 | extracted | F, startup |
| power-on, 1 ms ramp with en high: output error at ready, rst_n high, mV (<= 10) | 0.10 | 3.61 | 0.24 | extracted | F, poweron |
| the same with rst_n held low to 100 us after the ramp, mV (<= 10) | 0.01 | 3.61 | 0.25 | extracted | F, poweron |
| power-on, 1 ms ramp with en high: ready from the start of the ramp, rst_n high, ms | 1.60 | 1.97 | 1.39 | extracted | F, poweron |
| power-on reset release on a 10 ms ramp, V (<= 0.85) | 0.623 | 0.777 | 0.480 | schematic | F, por |
| power-on with en high on mismatch samples, output error at ready, worst of 4 samples at ff 0.9 V 70 C on a 1 ms ramp, mV (<= 10, or the sample's own wake from en) | | | 8.02 (its wake 11.17) | extracted | Q, poweron_self |
| the same, worst of 2 samples at ff_hot on a 2 ms ramp, mV | | | 4.01 | extracted | Q, poweron_self |
| gain of a 5 mV 100 Hz tone, dB (39.5 to 40.5) | 39.996 | 39.970 | 40.029 | extracted | F, tran |
| THD of that tone, % (<= 1) | 0.047 | 0.168 | 0.160 | extracted | F, tran |
| recording differential phase margin, deg (>= 45) | 98.0 | 97.9 | 97.2 | extracted | F, stab |
| recording common-mode phase margin, deg (>= 45) | 75.3 | 78.9 | 66.0 | extracted | F, stab |
| reset-mode phase margin, deg (>= 45) | 57.7 | 66.5 | 48.9 | extracted | F, stab |
| input-node shift under a full-scale tone, mV (<= 10) | 1.18 | 1.20 | 2.22 | schematic | F, pseudores |
| open switch's current times R, mV (<= 10) | 3.5e-6 | 2.5e-6 | 0.0016 | schematic | F, pseudores |
| Gm1/gma1 (6.3 to 7.7 at tt) | 6.464 | 6.429 | 6.468 | schematic | F (tt), S, otaeq |
| Gmf/((1 + CL/Cc) Gm1) (0.75 to 1.33 at tt) | 0.840 | 0.897 | 0.790 | schematic | F (tt), S, otaeq |
| core open-loop gain, dB (>= 80) | 97.7 | 96.0 | 93.3 | extracted | F, core_ol |
| core open-loop GBW as abs(A) f at 3 kHz, kHz | 322 | 259 | 382 | extracted | F, core_ol |

The rows of power and power-down current bind at tt only; the ff_hot figures are
given for the system's budget. At ff_hot the response peaks by 0.87 dB at 0.94 Hz,
above the lower corner (ac, run F); its cause has not been analysed, and no row reads
it.

## Model

model/aegna_model.sv is a real-number model of the channel with its OFF, WAKING and
READY states, driven by the sequencer's pd, rst_a and ready. In WAKING its outputs rest
at vss for T_START_S (0 by default) and then settle to the output common mode; its
start-up detector output dead is high while both outputs are under V_DEAD_V (0.2 V).
Its band is H(s) = -G s/(s + wL) / (1 + s/wH), with seeded white and 1/f input noise from a fit of the
core's .noise. At each corner the model bench simulates the blocks (the core open loop
for A0 and GBW as abs(A) f at 3 kHz, the input network for Cin, Cf, Cp, R1 and the
pseudo-resistance), runs the model in Icarus on a tone sweep and compares its upper
-3 dB frequency with the transistors' from the channel's ac deck in the same command
(run F).

| figure (limit) | tt | ss_cold | ff_hot | source | run |
|---|---|---|---|---|---|
| model f_H, Hz | 2765 | 2244 | 3268 | model | F |
| transistor f_H, Hz | 2817 | 2288 | 3354 | extracted | F |
| f_H error, % (<= 10) | 1.86 | 1.94 | 2.57 | model against extracted | F |
| model gain, dB | 39.996 | 39.977 | 40.009 | model | F |
| GBW, abs(A) f at 3 kHz, kHz | 322 | 259 | 382 | extracted | F |
| GBW, Gm1/(2 pi Cc), kHz | 346 | 312 | 371 | schematic | F |
| model noise 1 Hz to 1 kHz, uVrms | 7.54 | 7.29 | 8.20 | model | F |

The model's noise leaves out R1 and the pseudo-resistors and reads about 5 % under the
channel's.

## Sequencer

The sequencer's self-checking testbench (tb/aegna_seqtb.sv) runs the RTL with the model
through en pulses of 10 ns, 1 us and 10 us in READY and mid-wake, a stopped clock in
each state, rst_n mid-wake, a power-on with the power-on reset, and a second channel
whose outputs stay at vss for 1.5 ms, past the stall code, whose input reset must open
last on outputs within 10 mV of their READY common mode; the reset test
(tb/aegna_seqreset.sv) starts the RTL and the synthesised netlist from unknown flops,
with and without the power-on reset, and fails on any X or Z on an output. Both read
0 failures (run F, and on the sources of commit 863b6cf with its two-wake restart).

The sequencer goes through the stock OpenROAD flow for sky130_fd_sc_hd at 32.768 kHz
(flow/), routed with no DRC or antenna violation. The kit has no Liberty near 1 V, so
it is timed at ss_n40C_1v28 and ff_n40C_1v95 with a 5 % derate: worst setup slack
3038.5 ns, worst hold slack 0.138 ns (at ff), run F. The transistor runs of the
sequencer at 0.9 to 1.1 V are the ones that show the logic at the channel's supply
(`signoff sim signoff/aegna.toml seq_smoke --corner tt,ss_cold,ff_hot` on the sources of
commit a1b6df4: ready on the 28th edge, rst_a on the 18th, at every corner; the en-pulse
runs at ss_cold in the design notes).

## Curves

![Gain and phase at three corners](plots/gain_phase.png)

![Input-referred noise density](plots/noise_density.png)

![Wake from en at three corners](plots/wake.png)

## Layout

The core covers 61,091 um2 (the plan allowed 30,000 um2), with 108 devices and
13 ports, clean in Magic's and KLayout's DRC and matched in LVS (run F). The power-on
reset and the start-up detector are not drawn.

![The drawn core](aegna_core_layout.png)
