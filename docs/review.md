# Aegna review table

Each finding of the plan's design review ("Aegna design review of the plan",
findings R1 to R13) with the test or run that shows it in this project and its
result now. Runs: "full run" is `signoff run signoff/aegna.toml` on the sources of the landing
commit (2026-12-24, schematics); "sim" is `signoff sim signoff/aegna.toml BENCH --corner C`
on the same sources.

| id | finding | test or run | result now |
|---|---|---|---|
| R1 | headroom of the first stage at 0.9 V, cold | otaeq prints the worst \|Vds\| - \|Vdsat\| with its device and the tails' Vds; sim otaeq at ss_cold; the otaeq deck of that run with the kit's sf section at 0.9 V, 0 C (run by hand from the run folder, not a configured corner) | tt: worst 67 mV (folding diode Ma4), tail 331 mV. ss_cold: worst 46 mV at the tail M0 (Vds 94 mV), under the 50 mV budget. sf 0.9 V 0 C: worst 14 mV at the tail (Vds 60 mV). Not met at the slow corners: vcm is a supply divider, not the input-branch replica of the plan (pending). V(gp) - V(outp): ac prints it, under 3.4 mV at the three corners |
| R2 | stage-2 current against the feedforward equation | otaeq prints n, Cc, CL and the branch currents | tt: n = 8.2, Cc = 2.59 pF, CL = 2.24 pF, I(M13) = 124 nA, I(M0) = 102 nA; zp_ratio 0.974 (met); power 612 nW at tt (met) |
| R3 | mirror poles and mirror noise | otaeq prints fp3, fp4 (eq. 23-24, with the diodes' total gate capacitance); noise prints each block's and the largest devices' shares | tt: fp3 419 kHz, fp4 192 kHz against a GBW of 311 kHz (below the 3 x GBW of the plan: the folding mirror was sized for noise, design notes item 3). Noise at ff_hot 12.9 uVrms: folding diodes Ma3/Ma4 5.9 uVrms each, the series resistors 2.3 uVrms each side. Not met at ff_hot (pending) |
| R4 | pseudo-resistor when hot | block bench pseudores at tt, ss_cold, ff_hot (run by the block's designer from its run folder; not a configured row); ac fl_hz at the corners | R at 0 V: 5.1 TOhm (tt), 161 TOhm (ss_cold), 0.004 TOhm (ff_hot, fails the 1.6 TOhm budget); f_low 49.6 Hz and gain 38.1 dB at ff_hot (full run). Pending |
| R5 | gmin sets the input node | ac at tt, its run deck of the full run re-run by hand once with ngspice's default gmin (1e-12) and once as committed (1e-15) | default gmin: fl_hz 1.13 Hz, V(gp) - V(outp) -0.008 mV; gmin 1e-15: fl_hz 0.019 Hz, -0.39 mV; gain 39.68 dB both. gmin, not the circuit, set f_low; every bench holding a pseudo-resistor node sets 1e-15 (and abstol 1e-15) |
| R6 | reset-mode stability | stab: rst_pm_deg, the worst of the differential and common-mode loops with rst_a closed, with the 100 kOhm bench electrode and a 100 Ohm one | 48.3 deg (tt), 53.6 (ss_cold), 44.4 (ff_hot: pending) |
| R7 | wake error against the READY operating point | tran: wake_err_mv against an identical aegna_afe in the same deck held in READY; the planted case (4 fF from rst_a to gp) | 152 mV at tt and 86 mV at ss_cold came from the reference's operating point at reltol 1e-5 (at tt reached through ngspice's transient fallback). At the default reltol it is solved directly (fin_cm 0.4556 V at tt) and wake_settled reads 0.205 mV (tt), 0.332 mV (ss_cold), 0.006 mV (ff_hot) (sim, tran). The planted case (tests/faults/r7_rst_coupling.patch, 4 fF from rst_a to gp on one side, applied to a copy; tran at tt, once, before the reltol change) read wake_err_mv = 9.49 mV, under the 10 mV limit: not caught (a listed miss); the review's estimate was 18 mV |
| R8 | CMFB input range | tran prints the output common-mode excursion during the tone (cm_excursion_mv) | 117 mV (tt), 193 mV (ss_cold), 110 mV (ff_hot): the weak-inversion pairs saturate at full scale; function_tt is met at tt (39.58 dB) with 0.08 dB of margin. The 20 % sensing-gain budget line is not met: pending |
| R9 | en glitches | the OFF flop in rtl/aegna_seq.sv; the RTL bench tb/aegna_seq_en_tb.sv (en pulses in READY and mid-WAKE, stopped clock), run by `make test` | failures = 0. The transistor-level glitch run at ss_cold (outside CI) was not made: pending |
| R10 | model GBW | (model not built) | not built yet |
| R11 | CMRR over mismatch | cmrr, 30 fixed-seed samples at tt (full run) | worst 69.4 dB (sample 17); all 30 in the recording state |
| R12 | CI time of the whole-circuit transient | tran at each corner (sim) | with the 17 ms bench at the default reltol (1 ns edge pieces, chgtol 1e-15, 2 us output step): 12.5 min at tt, 12.5 min at ss_cold, 13.2 min at ff_hot, two runs side by side on a shared machine; before, 5 min at tt for the 12 ms bench at reltol 1e-3 |
| R13 | junction leakage on the input node | ac prints V(gp) - V(outp) at each corner | -0.39 mV (tt), -0.98 mV (ss_cold), 0.00 mV (ff_hot); the reset switch's channel leakage when off dominates the feedback element (pseudores), pending with R4 |
