# Aegna: biopotential recording channel (SKY130)

Aegna is a hard-macro recording channel for implantable neural recording, at
transistor level on the open SKY130 kit: a fully differential, capacitively coupled
amplifier with 40 dB of midband gain, a few hundred nanowatts, a power-down mode and
a wake-up sequencer that raises `ready` once the outputs have settled. Its amplifier
is a two-stage improved recycling folded cascode (TSIRFC) in weak inversion, after
"Ultra-low-power two-stage improved recycling folded-cascode operational
transconductance amplifier with feedforward compensation" (translated title), Tabriz
Journal of Electrical Engineering, vol. 50, no. 1, 2020: six pfet_01v8_lvt inputs
folded through mirrors of ratios P = 3, m = 2, k = 1, so that
Gm1 = (m + kP + (P+1)/2) gma1 = 7 gma1, and a feedforward path sized so that
Gmf = (1 + CL/Cc) Gm1 puts the Miller zero on the second pole.

Every block is built as transistors and the core (the OTA with its Miller capacitors
and the common-mode loop) is drawn in Magic. The drawn core is clean in DRC and
matches in LVS, and the channel's sign-off simulates its extracted netlist in place of
its schematic. A real-number model in SystemVerilog takes its parameters from the block
benches at each corner and runs with the sequencer's RTL. The datasheet
(doc/datasheet.md) lists every figure with its source and run, and the main curves.

## Block diagram

```
 inp -Rs-[R1]-|Cin|-+- gp -+                               +- outp -+- 2 pF
                    +-|Cf || Mps || Srst|------------(outp)|        |
                                   +-----------------------+----+   |
                   gp, gn -------->| aegna_core (drawn)         |   |
                                   |  aegna_ota  TSIRFC, Cc x2, |   |
                                   |   feedforward, clamps      |   |
                                   |  aegna_cmfb  capacitive    |   |
                                   |   average, fast pair, slow |   |
                                   |   integrator, start-up aid |   |
                                   +-----------------------+----+   |
 inn -Rs-[R1]-|Cin|-+- gn -+                               +- outn -+- 2 pF
                    +-|Cf || Mps || Srst|------------(outn)
 iref --> aegna_bias -- vbp vbpc vbnc vbcm vcm vbn --> core, inputs
 outp, outn --> aegna_startup -- dead --+
 vdd --> aegna_por -- por --------------+
 clk en rst_n --------------------------+--> aegna_seq -- pd pd_b --> bias, core, inputs;
                                             rst_a rst_a_b --> Srst; ready
```

Cin = 125 unit capacitors and Cf = 1 unit of cap_mim_m3_1; R1 (150 kOhm,
res_high_po) keeps the reset-mode loop stable behind a low-impedance electrode. Mps
is a PMOS pseudo-resistor whose gate is set by a current-biased replica referred to
vcm, with its mid node's signal carried onto the gate by a capacitor. Srst is a
T-switch whose middle node is held at vcm while open.

The sequencer counts clock edges, and two small analog blocks keep that count honest.
aegna_por, a supply-level power-on reset, holds the sequencer in OFF while vdd is low;
a power-on with en high then wakes like an en rise when the amplifier starts on the
reset's release, and later where it does not (fast transistors, hot, slower ramps; the
datasheet's "Modes and timing"). aegna_startup
senses both outputs and holds the count before the reset opens while both still sit
at vss, so ready never rises over a channel that has not started; once they leave vss
the sequencer runs two whole wakes, so the input reset last opens on a settled
amplifier.

## Results

The figures come from `make signoff` (`signoff run` on signoff/aegna.toml and
signoff/aegna_core.toml, as CI runs them) on commit 97a2b03, 2026-12-26, where both the
channel (aegna) and the drawn core alone (aegna_core) end SIGNOFF PASS and
signoff/pending is empty. Only SIGNOFF PASS is signed off. The two poweron_mismatch
rows came later; their figures (Q) come from `signoff sim signoff/aegna.toml
poweron_self` on the sources of commit 863b6cf, which also changed the sequencer.
Corners: tt (1.0 V, 27 C), ss_cold (ss, 0.9 V, 0 C), ff_hot (ff, 1.1 V, 70 C).
"extracted" means the core's extracted netlist from its Magic layout, with the bias,
input networks, start-up detector, power-on reset and sequencer from their schematics
(junction areas and estimated wire loads); "schematic" means every block from its
schematic.

| row (limit) | tt | ss_cold | ff_hot | source | status |
|---|---|---|---|---|---|
| gain, dB (39.5 to 40.5) | 39.997 | 39.978 | 40.003 | extracted | met |
| f_high, Hz (>= 2000) | 2817 | 2288 | 3354 | extracted | met |
| noise, uVrms 1 Hz to 1 kHz (<= 12) | 7.90 | 7.65 | 8.56 | extracted | met |
| cmrr at 50 Hz, dB (>= 50, worst of 30 samples at tt) | 63.7 | | | extracted | met |
| power, nW (<= 650, tt) | 593.4 | | | extracted | met |
| power-down current, nA (<= 20, tt) | 0.47 | | | extracted | met |
| wake, ms (<= 1) | 0.846 | 0.846 | 0.846 | extracted | met |
| wake_settled, mV (<= 10) | 0.05 | 3.91 | 0.49 | extracted | met |
| function_tt, dB (39.5 to 40.5) | 39.996 | | | extracted | met |
| function, dB (39.5 to 40.5) | 39.996 | 39.970 | 40.029 | extracted | met |
| dm_stability, deg (>= 45) | 98.0 | 97.9 | 97.2 | extracted | met |
| cm_stability, deg (>= 45) | 75.3 | 78.9 | 66.0 | extracted | met |
| reset_stability, deg (>= 45) | 57.7 | 66.5 | 48.9 | extracted | met |
| startup, mV (<= 10; 100 us ramp, en high, rst_n released at 0.2 ms) | 0.05 | 4.35 | 0.34 | extracted | met |
| gm_ratio (6.3 to 7.7, tt) | 6.464 | | | schematic | met |
| ff_zero (0.75 to 1.33, tt) | 0.840 | | | schematic | met |
| model_fh, % (<= 10) | 1.86 | 1.94 | 2.57 | model against extracted | met |
| seq_bench, failures (0) | 0 | | | RTL with the model | met |
| seq_reset, failures (0) | 0 | | | RTL and synthesised netlist | met |
| flow_route, violations (0) | 0 | | | stock OpenROAD flow | met |
| flow_setup, ns (>= 0; ss_n40C_1v28 and ff_n40C_1v95, 5 % derate) | 3038.5 | | | stock OpenROAD flow | met |
| flow_hold, ns (>= 0; same corners) | 0.138 | | | stock OpenROAD flow | met |
| noise_stretch, uVrms (<= 6, tt; stretch) | 7.90 | | | extracted | missed (stretch) |
| f_low, Hz (<= 0.5; stretch) | 0.094 | 0.080 | 0.216 | extracted | met |
| pseudo_shift, mV (<= 10; project's own) | 1.18 | 1.20 | 2.22 | schematic | met |
| switch_shift, mV (<= 10; project's own) | 3.5e-6 | 2.5e-6 | 0.0016 | schematic | met |
| thd, % (<= 1; project's own) | 0.047 | 0.168 | 0.160 | extracted | met |
| poweron_settled, mV (<= 10; project's own; 1 ms ramp, en high, rst_n high / held low) | 0.10 / 0.01 | 3.61 / 3.61 | 0.24 / 0.25 | extracted | met |
| por_release, V (<= 0.85; project's own; 10 ms ramp) | 0.623 | 0.777 | 0.480 | schematic | met |
| poweron_mismatch_0v9, mV (<= 10, or the sample's own wake from en; project's own; ff 0.9 V 70 C, 1 ms ramp, 4 samples) | | | 6.85 (Q) | extracted | met |
| poweron_mismatch_1v1, mV (the same; ff_hot, 2 ms ramp, 2 samples) | | | 4.01 (Q) | extracted | met |
| core_a0, dB (>= 80; project's own, core alone) | 97.7 | 96.0 | 93.3 | extracted | met |

The drawn core is clean in Magic's and KLayout's DRC and matches its schematic in LVS
(108 devices, 13 ports); it covers 61,091 um2 against the plan's 30,000 um2, with
2679 fF of extracted wiring. The planted faults are caught in the full run: the CMFB's
sense polarity swapped in schematic and layout alike (gain reads -40.6 to -38.0 dB), the
output wire loads entered as 25 pF for 25 fF (model_fh 12.0 to 14.0 %), ready decoded
one count late (seq_bench, 27 failures) and a metal2 strap between gp and gn in the
layout (LVS: gp and gn shorted).

The technique at tt (otaeq, schematic, the same run): Gm1/gma1 = 6.46,
Gmf/((1 + CL/Cc) Gm1) = 0.840, n = 8.34, Cc = 2.20 pF, CL = 2.63 pF, GBW = 334 kHz
(abs(A) f at 3 kHz) against 346 kHz from Gm1/Cc, second pole 188 kHz against the
feedforward zero at 267 kHz, mirror poles fp3 = 512 kHz and fp4 = 407 kHz, open-loop
gain 97.8 dB. Rz in series with each Cc adds a left-half-plane zero near 70 kHz for the
reset-mode loops.

## Commands

The tools the project needs are on the machine: xschem, ngspice, Yosys (with
read_slang), Icarus Verilog, Magic, KLayout's Python module, python3 with NumPy, the
sky130A kit under PDK_ROOT, and `signoff`, the project's sign-off command (`signoff
help`). Its last line SIGNOFF PASS is the only signed-off verdict.

- The main job, the whole channel with its sequencer at typical (the tran bench:
  wake, power, and the gain of a full-scale 100 Hz tone):

      make main

- The tests, as CI runs them (build from source, the project's own tests,
  `signoff run` on every configuration, the pending list):

      bash .ci/run

While designing: `make sim BENCH=ac CORNER=tt` runs one bench at one corner;
`make layout && signoff run signoff/aegna_core.toml` draws the core and checks it
(DRC, LVS, extraction, its open-loop gain); `make picture` redraws
doc/aegna_core_layout.png.

Outside CI, two studies write a table of every figure of every run, failed runs with
their reason, into build/ (their results are in the design notes):

- the block benches (otaeq, pseudores, ac, stab, seq_smoke, por, dead) at the process
  crossings sf 0.9 V 0 C, fs 0.9 V 70 C, ff 0.9 V 70 C, ss 0.9 V 0 C with low passives
  and ff 1.1 V 70 C with high passives, into build/crossings:

      make crossings

- the wake (the tran deck stopped at 2 ms) on 10 fixed-seed mismatch samples at tt,
  into build/mismatch:

      make mismatch

## Where things are

| folder | content |
|---|---|
| xschem/ | leaf schematics and symbols, typed out by schematics.py and aegna_input_sch.py |
| netlist/ | hand-written SPICE above the leaves: aegna_afe (bias, core, inputs, start-up detector, wire loads), aegna (afe, power-on reset and sequencer) |
| layout/ | aegna_core.tcl, the Magic script that draws the core |
| rtl/, tb/ | the sequencer in SystemVerilog; its en-glitch bench, the self-checking bench with the model (seqtb), the reset test (seqreset), the model's tone sweep |
| model/ | aegna_model.sv, the channel's real-number model |
| flow/ | the sequencer through the stock OpenROAD flow (sky130_fd_sc_hd) |
| scripts/ | the sequencer's synthesis and SPICE writer, the study tables, the layout picture, the datasheet's curves |
| benches/ | ngspice decks, one per bench, measure.py, which turns their data into figures, and the command benches (model, seqtb and seqreset, flow) |
| signoff/ | the configurations (aegna: the channel, with the drawn core extracted; aegna_core: the drawn core alone), the locked limits copy, the pending list |
| tests/ | tests of the measurements and scripts; faults/ holds the deliberate-bug patches |
| doc/ | the datasheet with its curves (plots/), design notes (each design failure), the design review table, the layout picture |
