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

This is the first circuit: every block as first-cut transistors, simulated from its
schematic. The model, the sequencer's flow and the drawn core are not built yet.

## Block diagram

```
 inp -Rs-[R1]-|Cin|-+- gp -+                               +- outp -+- 2 pF
                    +-|Cf || Mps || Srst|------------(outp)|        |
                                   +-----------------------+----+   |
                   gp, gn -------->| aegna_core                 |   |
                                   |  aegna_ota  TSIRFC, Cc x2, |   |
                                   |   feedforward, clamps      |   |
                                   |  aegna_cmfb  DDA, start-up |   |
                                   +-----------------------+----+   |
 inn -Rs-[R1]-|Cin|-+- gn -+                               +- outn -+- 2 pF
                    +-|Cf || Mps || Srst|------------(outn)
 iref --> aegna_bias -- vbp vbpc vbnc vbcm vcm vps --> core, inputs
 clk en rst_n --> aegna_seq -- pd pd_b --> bias, core; rst_a rst_a_b --> Srst; ready
```

Cin = 100 unit capacitors and Cf = 1 unit of cap_mim_m3_1; R1 (150 kOhm,
res_high_po) keeps the reset-mode loop stable; Mps is a source-coupled PMOS
pseudo-resistor with a level-shifted gate; Srst is the reset switch across Cf.

## Results

All figures below come from one run of `signoff run signoff/aegna.toml` on the sources
of this commit (2026-12-24; the run that CI repeats), simulated from the schematics (no
layout is extracted yet). Corners: tt (1.0 V, 27 C),
ss_cold (ss, 0.9 V, 0 C), ff_hot (ff, 1.1 V, 70 C). Only SIGNOFF PASS is signed off;
this circuit is not: the run ends SIGNOFF OPEN once the pending list holds its open
rows (the list is in signoff/pending, with each reason). The figures marked * come
instead from `signoff sim` runs of the whole-circuit benches (tran, startup at each
corner, pdown at tt) after those benches moved to the default reltol and the tone's
gain was fitted over its settled cycle; the full run was not repeated after that change.

| row (limit) | tt | ss_cold | ff_hot | source | status |
|---|---|---|---|---|---|
| gain, dB (39.5 to 40.5) | 39.68 | 39.70 | 38.14 | schematic | pending at ff_hot |
| f_high, Hz (>= 2000) | 2834 | 2377 | 4288 | schematic | met |
| noise, uVrms 1 Hz-1 kHz (<= 12) | 10.67 | 10.24 | 12.92 | schematic | pending at ff_hot |
| cmrr at 50 Hz, dB (>= 50, worst of 30 samples at tt) | 69.4 | | | schematic | met |
| power, nW (<= 650, tt) | 611.4 * | | | schematic | met |
| power-down current, nA (<= 20, tt) | 0.60 * | | | schematic | met |
| wake, ms (<= 1) | 0.663 * | 0.663 * | 0.663 * | schematic | met |
| wake_settled, mV (<= 10) | 0.205 * | 0.332 * | 0.006 * | schematic | met |
| function_tt, dB (39.5 to 40.5) | 39.42 * | | | schematic | pending |
| function, dB (39.5 to 40.5) | 39.42 * | 39.63 * | 37.86 * | schematic | pending at tt and ff_hot |
| dm_stability, deg (>= 45) | 95.4 | 95.5 | 93.5 | schematic | met |
| cm_stability, deg (>= 45) | 75.2 | 77.3 | 71.3 | schematic | met |
| reset_stability, deg (>= 45) | 48.3 | 53.6 | 44.4 | schematic | pending at ff_hot |
| startup, mV (<= 10) | 0.012 * | 0.633 * | 0.006 * | schematic | met |
| gm_ratio (6.3 to 7.7, tt) | 6.45 | | | schematic | met |
| ff_zero (0.75 to 1.33, tt) | 0.974 | | | schematic | met |
| model_fh, seq_bench, seq_reset, flow_* | not built | | | | pending |
| noise_stretch, uVrms (<= 6, tt; stretch) | 10.67 | | | schematic | missed (stretch) |
| f_low, Hz (<= 0.5; stretch) | 0.019 | 0.0013 | 49.6 | schematic | missed at ff_hot (stretch) |
| pseudo_shift, mV (<= 10; project's own row) | not measured | | | schematic | pending |
| thd, % (<= 1; project's own row) | 4.64 * | 2.61 * | 4.42 * | schematic | pending |

The technique at tt (otaeq): Gm1/gma1 = 6.45, Gmf/((1 + CL/Cc) Gm1) = 0.974,
n = 8.2, Cc = 2.59 pF, CL = 2.24 pF, GBW = 311 kHz, second pole 231 kHz against the
feedforward zero at 245 kHz, mirror poles fp3 = 419 kHz and fp4 = 192 kHz.

## Commands

The tools the project needs are on the machine: xschem, ngspice, Yosys (with
read_slang), Icarus Verilog, Magic, python3 with NumPy, the sky130A kit under PDK_ROOT, and
`signoff`, the project's sign-off command (`signoff help`); only its last line
SIGNOFF PASS means signed off.

- The main job, the whole channel with its sequencer at typical (the tran bench:
  wake, power, and the gain of a full-scale 100 Hz tone):

      make main

- The tests, as CI runs them (build from source, the project's own tests,
  `signoff run` on every configuration, the pending list):

      bash .ci/run

- The drawn core (layout/aegna_core.tcl, Magic): DRC, LVS, extraction and its open-loop
  gain on the extracted netlist (picture in doc/aegna_core_layout.png):

      make layout && signoff run signoff/aegna_core.toml

While designing: `make sim BENCH=ac CORNER=tt` runs one bench at one corner;
`make sim BENCH=seq_smoke CORNER=ff_hot` runs the sequencer alone and prints its clock
counts (ready_edges 22, rst_edges 18).

Outside CI, two studies write a table of every figure of every run, failed runs with
their reason, into build/:

- the block benches (otaeq, pseudores, ac, stab, seq_smoke) at the process crossings
  sf 0.9 V 0 C, fs 0.9 V 70 C, ff 0.9 V 70 C, ss 0.9 V 0 C with low passives and
  ff 1.1 V 70 C with high passives (benches/crossings.toml), into build/crossings:

      make crossings

- the wake (the tran deck stopped at 2 ms) on 10 fixed-seed mismatch samples at tt
  (benches/mismatch.toml), into build/mismatch:

      make mismatch

## Where things are

| folder | content |
|---|---|
| xschem/ | leaf schematics and symbols: aegna_ota, aegna_cmfb, aegna_core, aegna_bias, aegna_input |
| netlist/ | hand-written SPICE above the leaves: aegna_afe (bias, core, inputs, wire loads), aegna (afe and sequencer) |
| rtl/, tb/ | the sequencer in SystemVerilog and its en-glitch bench |
| scripts/ | the sequencer's synthesis (Yosys) and its SPICE writer |
| benches/ | ngspice decks, one per bench, and measure.py, which turns their data into figures |
| signoff/ | the sign-off configuration, the locked limits copy, the pending list |
| tests/ | tests of the measurements and scripts; faults/ holds the deliberate-bug patch |
| docs/ | design notes (each design failure) and the review table |
| doc/ | the cases of the second review of the plan |
