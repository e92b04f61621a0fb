# Aegna design notes

Each design failure met while building the first circuit: symptom, cause, fix, and
the run that showed it. "Scratch deck" means an ngspice deck of the block's first
sizes, run outside the project at the named corner before the schematic was drawn;
those decks are not kept. Runs named `signoff sim ... BENCH --corner C` are the
project's benches. Corners: tt (1.0 V, 27 C), ss_cold (ss, 0.9 V, 0 C), ff_hot
(ff, 1.1 V, 70 C).

## Kit and tool facts found on the way

- **nf > 1 needs ngspice's hsa mode.** A device with nf = 2 stopped the first
  scratch run ("Pclm = -0.14 is not positive"): without `ngbehavior=hsa` ngspice
  bins the finger width as the whole width. signoff runs in that mode; scratch
  decks need it in `.spiceinit`.
- **abstol.** With ngspice's default abstol (1 pA) a branch carrying pA is
  "converged" with pA of KCL error: the vcm divider read 0.07 V instead of 0.41 V in a
  scratch reset-mode deck at ss_cold. Every bench sets `abstol=1e-15` beside
  `gmin=1e-15` (R5).
- **xschem.** `expr(0.29 / @W)` is left unevaluated; `expr(0.29 / @W )` (a space
  before the parenthesis) is evaluated. A symbol pin box off the label point by half a
  unit opens the pin (the core's first netlist had nets `net1..net19`). A symbol pin
  whose direction differs from the schematic's pin makes xschem exit 10 while it
  still writes the netlist; the Makefile treats that as a failure. `make netlist`
  also fails on any `@` left in a netlist.

## Operational amplifier (aegna_ota)

1. **Mirror ratios off by 30 %.** Symptom: M13/Mc9 = 6.5 and M10/Mc10 = 3.7 for
   9 and 3, tail 43 nA for 72 nA (scratch open-loop deck, tt). Cause: the copies
   were drawn with other finger widths than their diodes (0.5 um against 1.5 um),
   and narrow-width effects move the threshold. Fix: every mirror is made of equal
   fingers of one unit (nf multiples); the bias and the tail share the unit W/L 1/2.
2. **The Mc:Ma split set by DIBL.** Symptom: Mc carried 0.6 of Ma instead of 0.5,
   so the top diodes (Ia - Ic, a difference) carried 35 % less, and with them
   stage 2 (scratch deck, tt, L = 0.5 um inputs). Cause: the Ma drains sit at the
   folding-diode voltage, the Mc drains 0.15 V lower; at L = 0.5 um the inputs'
   Early voltage is 0.65 V. Fix: inputs at L = 1 um, folding diodes with a
   low-voltage cascode (Md1, Md2) so that the diode and its copies see the same Vds.
   The split is still 0.55 at tt (otaeq prints the branch currents).
3. **Noise of the folding mirror.** Symptom: 22 uVrms input-referred (1 Hz-1 kHz,
   scratch closed-loop deck, tt), 1/f of the folding diodes Ma3/Ma4 (2 um2 units)
   alone 16 uVrms; thermal 8 uVrms, 70 % of it from the NMOS mirror. Cause: the
   folding mirror carries the input current with a noise gain of 5 of the 7 of
   Gm1, and the kit's nfet_01v8_lvt (tnoimod = 1) gives a weak-inversion diode
   2.4 times the thermal current noise of a pfet_01v8_lvt at the same current.
   Attempts: longer units (W/L 2/10, 2/20: 1/f down, thermal unchanged, the mirror
   pole fp3 falls and the reset loop with it, to 24 deg at tt with 2/20);
   narrow-long units for moderate inversion (0.42/20: 1/f up); wide-short units
   30/1 (30 um2, weak inversion: fp3 stays at 420 kHz). Fix taken: units 30/1, tail
   raised from 6 to 8 bias units (I ~ 66 nA), top mirror units 3/3. Result: see
   the noise row; at ff_hot the row is not met (pending, with its figure).
4. **Reset-mode instability (design review R6, second review case 2).** Symptom: the
   loop with the reset switch closed had 28 deg of phase margin with a 10 Ohm
   electrode (scratch reset deck, tt, no series resistor) and 60 deg with 80 kOhm in
   series with Cin; with the noise-sized folding mirror, 24 to 40 deg with 80 kOhm.
   Cause: closing the switch puts Cin on the output; the second pole falls below
   the crossover and the feedforward zero no longer cancels it. Fix: a kit
   resistor (res_high_po) in series with each Cin inside the IP, 150 kOhm (zero
   near 50 kHz); its noise is counted by the noise bench.
5. **A second operating point with both outputs near vdd.** Symptom: the operating
   point at ss_cold, and one of three mismatch samples at tt (cmrr bench), had
   outp = outn = 0.93 V, the OTA's tail with 1 mV across it, gain 0.2. Cause: the
   input common mode follows the output common mode (pseudo-resistors, reset
   switch); a high input common mode starves the tails, and the common-mode loop's
   only actuator, the Mb tail, starves with them: a latched state. Attempts: a
   weak pull-up on o1 (too weak to break it); a second comparator pulling the
   outputs down when the reference branch dominates (it fought the start-up aid at
   ff_hot, 68 uA); moving the actuator to the top diodes (left o1 undefined, outputs
   stuck low). Fix: Mf1/Mf2, PMOS sources from vdd into o1p/o1n on the same mirror
   as the Mb tail: they need no input headroom, so a high output common mode always
   raises o1 and pulls the outputs down. After the fix: no latched state in the ac
   bench at the three corners without a node set, and 30 mismatch samples of the
   cmrr bench at tt in the recording state (see the cmrr row).
6. **Start-up from power-down.** Symptom: with the outputs and the inputs at 0 V
   (as the power-down clamps leave them) the outputs could not rise (scratch deck,
   ff_hot): with the inputs at 0 V, Ma sits in triode, the top diodes carry
   nothing, and M13/M14 with them. Fix: a start-up aid in aegna_cmfb: when the
   reference branch carries less than a ninth of the sense branch, u falls and
   Mup1/Mup2 pull the outputs up. A first threshold (sense branch above 5/3 of the
   tail) tripped in normal operation at ff_hot, where the loop's static common-mode
   error alone puts 1.4 tails in the sense branch; the ratio threshold does not.
7. **Static common-mode error.** Symptom: the output common mode sat 34 to 77 mV
   from vcm at the corners (scratch decks). Cause: the current the folding nodes
   need from the common-mode actuators moves with the Ma:Mc split (item 2) by a
   third across corners, and the weak-inversion CMFB needs tens of mV to follow.
   Fix: Mo sized so that the three corners straddle the centre (Mo = 10 units); the
   error stays within about 60 mV, printed by the ac bench (out_cm_v against vcm_v).

## Bias (aegna_bias)

8. **iref pin at -0.4 V.** Symptom: at ss_cold the master diode carried 11.8 nA of
   the 25 nA reference and the iref pin went to -0.41 V, with the clamp conducting
   backwards (scratch deck). Cause: a PMOS switch in series with the diode, at
   Vsg = 0.44 V, could not pass 25 nA. Fix: the diode's drain is the pin; the switch
   only closes the gate-to-drain connection and carries no DC current.
9. **vcm divider.** A divider of two long lvt diodes settles fast enough at
   ss_cold (0.1 nA) and costs 15 nA at ff_hot; the input-branch replica of the plan
   is not built yet (pending, R1).

## Input network (aegna_input)

10. **Pseudo-resistor and reset switch (block bench pseudores at tt, ss_cold,
    ff_hot).** The source-coupled pair with a follower level shifter meets R at tt
    and ss_cold but not at ff_hot (4 GOhm); its cycle-averaged shift of g under a
    full-scale tone is 23 to 58 mV (budget 10 mV); the reset switch's channel
    leakage when off (gate at vdd) dominates the feedback element at tt and ff_hot
    and rectifies. Cause (from the bench): a follower's shift anti-tracks the
    pseudo-resistor's threshold, and a 0-to-vdd gate cannot turn an lvt switch of
    a few kOhm off to the pA level at 70 C. Not fixed in this circuit: pending.
11. **Gain 1.5 dB low.** Symptom: ac gain_db 38.5 at tt (ac bench). Cause: the reset
    switch (W = 40 um) and its dummy have their wells on o, so their drain junctions
    on g sit across Cf (about 25 fF on 200 fF). Fix: switch 20/0.35 (Ron still a
    fifth of the series resistor at ss_cold), dummy removed: 39.68 dB. Release charge
    injection without the dummy is common to both sides; its differential part is
    read by tran's wake_err_mv.
12. **Full-scale tone compressed.** Symptom: in the tran bench at tt the outputs'
    upper excursion stopped near 0.5 V while the lower went to 0.03 V; the common mode
    moved by 168 mV and the tone's gain read 39.50 dB against 39.68 dB small-signal.
    Cause, read from the inner nodes of that run: the output common mode drifts under
    the tone once the CMFB's weak-inversion pairs saturate (R8), and the low output
    then reaches the bottom of its range. Two changes moved the figure: 3 nA instead of
    1 nA in each level shifter (bias Mps, 39.61 dB) and Mo from 10 to 7 units so that
    the loop is balanced at tt (39.58 dB, common-mode excursion 117 mV); longer CMFB
    tails (L = 16 um) gave 39.55 dB and were not kept. The CMFB's range is still open
    (R8, pending); function_tt is met with 0.08 dB of margin.

## Benches

13. **Startup bench restarted the sequencer.** Symptom: the startup bench read
    439 to 474 mV at every corner (full run); ready rose at 0.65 ms and fell again,
    pd pulsed with en high. Cause: the bench's clock was a behavioural source
    switching on the sign of a sine, which chattered at each zero crossing and gave
    the sequencer bursts of edges. Fix: a 0/1 pulse with 10 ns edges scaled by the
    ramping supply. After it: 0.11 mV (tt), 0.73 mV (ss_cold), 428 mV (ff_hot, open).
14. **Sequencer miscount in ngspice (found by the sequencer's smoke bench).** At the
    default reltol the kit cells' flops let data through on a long time step across a
    10 ns clock edge (0 to 3, 7 to 14); with reltol 1e-5 the count is right. The
    transient benches that hold the sequencer (tran, pdown, startup) set it until
    the cure of item 16. The full run of commit c19b3d6 was made before this: its wake (1.15 ms) and
    its output drop after ready at ff_hot came from it; the startup bench at ff_hot went
    from 428 mV to 0.006 mV.
15. **reltol 1e-5 cost the wake reference its operating point (R14).** Symptom:
    wake_settled 152 mV at tt and startup 150 mV over a channel that sits still. Cause:
    at reltol 1e-5 the reference channel's operating point failed every homotopy and
    ngspice took its transient operating point, where the TOhm nodes do not settle
    (output common mode 0.305 V against 0.4556 V). Fix: the benches run at the default
    reltol and the miscount is cured where it arises (item 16). The reference is now
    solved by true gmin stepping with no fallback: fin_cm 0.45556 V, wake_err_mv
    0.205 mV at tt (tran at tt, ss_cold, ff_hot).
16. **Where the flops miscount.** The kit cells carry no wiring or junction
    capacitance, so a flop's internal charges lie under ngspice's chgtol (1e-14 C) and
    the step control cannot see a flop switch; a long step through a switching flop
    passes data through both latches. Runs of seq_smoke at the default reltol, with the
    counter read at every edge:
    - plain 10 ns edges: rst_edges 20 for 18 at tt;
    - edges as a repeating PWL source with 1 ns corners: right at tt and ss_cold, but
      at ff_hot the source lost its corners on one edge, the solver took a 2.7 ns step
      and the counter went from 3 to 5;
    - edges as ten 1 ns pulse pieces in series (every corner kept, at most 0.52 ns a
      step through any edge of a 17 ms tran): right at tt, ss_cold, ff_hot and four
      crossings, but at sf 0.9 V 0 C the counter went from 4 to 21 and from 4 to 13.
      There the flops switch 30 to 40 ns after the edge, on steps of 8 to 10 ns. The
      same run at reltol 1e-5 counted right;
    - chgtol 1e-16 alone with plain edges: right at sf 0.9 V 0 C, eleven jumps at
      ff_hot (the step through the edge is still 2.4 ns).
    Fix: both, in benches/edges.inc (1 ns pieces and chgtol 1e-15), which every deck
    that holds the sequencer includes: right at the three corners and at every
    crossing. No global step limit is set; the tran's 2 us output step is the only
    cap between edges.
17. **A figure read from a fallen-back operating point.** Symptom: at sf 0.9 V 0 C
    the ac bench printed gain and band edges from an operating point that ngspice had
    reached only through its transient fallback (R14). Fix: every bench's post
    (benches/measure.py) reads the run's log first and gives no figure, exit 1, when it
    says "source stepping failed" or "Transient op started"; pseudores and seq_smoke
    have a post for this alone. The test suite forces a fallback in a small ngspice run
    (tests/cases/op_fallback.sp) and checks that it is refused. First catches: ac and
    stab at sf 0.9 V 0 C (make crossings).
18. **The tone's gain was read over its first cycle (R15).** The gain of the 100 Hz
    tone is now fitted over one whole cycle after its first half-cycle (7 to 17 ms),
    with harmonics 2 to 5 in the same fit for thd_pct. At tt: 39.42 dB (39.58 dB over
    the first cycle in the previous bench), THD 4.6 %, common-mode excursion 117 mV:
    function_tt is no longer met. The tran bench takes 12.5 min (tt and ss_cold) and
    13.2 min (ff_hot) a corner, against about 5 min for the 12 ms bench at reltol 1e-3.
19. **pseudores stops on an ngspice error.** Its noise expression names a device
    xm6 that the input network's netlist does not hold, so the run is void at every
    corner and crossing ("RHS ... invalid"); pseudo_shift is not measured. The deck
    belongs to the input network's designer.
20. **The wake reference does not hold on mismatch samples.** Symptom: make mismatch
    (the wake on 10 samples at tt) read wake_err_mv from 1.5 to 42 mV, 6 samples over
    10 mV, while each channel sat still after ready. Cause: the reference aegna_afe is
    another instance in the deck and draws its own mismatch, so its READY operating
    point differs from the channel's (output common mode 0.415 to 0.467 V against 0.416
    to 0.475 V in the channels; sample 2: 0.458 V against 0.416 V). The figure is the
    difference of two channels, not a settling error. Fix: the mismatch study runs its
    own deck (wake_self) with the tran's stimulus, in which aegna's two blocks are linked
    through 1 Ohm; for one operating point before the transient the links open and bench
    sources hold the front end in READY, so the final values come from the same sample.
    Two samples at tt then read 1.1 and 5.1 mV, with the output common mode at 2 ms
    within 0.5 mV of its READY value. The offsets of the first run, for the record: differential
    output at 2 ms from -2.2 to 1.3 mV, the reference's from -2.8 to 4.1 mV; power
    from 513 to 765 nW (611 nW without mismatch).

## Input network, second circuit (aegna_input)

The input network was redrawn for R16, R17, R21 and R22: a replica loop sets the
pseudo-resistor's gate, the gate node floats on a capacitor from the mid node and is
pre-set while the reset is closed, and the reset switch is a T with its middle node on
vcm. Figures are pseudores unless named, at tt, ss_cold, ff_hot and the five crossings.

21. **Scratch decks without the kit's start-up file.** A four-finger nfet stopped a
    scratch run ("Pclm not positive"). Cause: signoff runs ngspice with
    `ngbehavior=hsa`, plain ngspice does not. Fix: the same setting in scratch runs
    (the first of the kit facts above).
22. **Replica at the pair's own current density.** A replica of M1 at its own W/L
    carries pA, so its nodes settle in milliseconds. Fix: the replica is two lvt 2/0.5
    devices; the short device's lower threshold adds about 13x to the W/L ratio, so it
    runs at 72 pA (about 5000:1 against M1) and settles in tens of us.
23. **lvt mirror in the drive.** The drive output vr stuck at vdd at ff and fs, because
    an lvt pfet mirror conducts with no gate drive at 70 C (first DC runs at the five
    corners). Fix: standard-Vt pfets in the drive's mirrors.
24. **Replica referred to o.** vr followed o's swing down to about 0 V, the pre-set
    switch conducted and the gate was pumped about 20 mV a cycle (gshift at tt). Fix:
    the replica's source on vcm, its current returned to vcm by MPI.
25. **vcm loaded by that return.** 16 to 23 pA at ff_hot from the mirror's drain
    voltage difference. Fix: the cascode MNC (gate on vcm) and half the replica
    current: at most 5 pA.
26. **Shift of g at 70 C: 16 mV.** The pre-set switch's junctions pull the floating
    gate toward the quiet vr near the peaks of a full-scale swing, and the pair
    rectifies. A bootstrapped two-device switch did not help (the junctions clamp at
    large signal). Fix: CG (200 fF, vgp to m) and CA, CB (98 fF): 2.2 mV at ff_hot.
27. **Operating point of the floating gate.** At abstol 1e-18 the operating point fell
    back to the transient one; at 1e-15 with a node set the gate sat up to 0.1 V off.
    Fix: the bench takes the operating point at 1e-15 and checks that the gate equals
    vr, and runs its transients at 1e-18.
28. **The cycle-average measure was +-30 fA noisy.** Fix: a charge meter on g and a
    Newton search on (offset of g, m, gate) for the periodic balance, 6 to 10 s a corner.
29. **A DC sweep of o fell back to the transient operating point at ss_cold.** Fix:
    the open switch's current is taken from a balanced 100 Hz transient.
30. **The power-down detector locked the channel at ff_hot.** pdn stayed high, vr was
    held at 0 and vcm settled at 0.35 V (scratch wake run). Fix: MDT a full copy of the
    bias block's 1/8 diode, MPU two devices in series.
31. **Release dumped MS2's charge into vcm.** -94 mV at ss_cold, about 1 ms to recover
    (scratch wake run). Fix: MSD, a half-size dummy on t with the complementary gate.
32. **Concurrent `signoff sim` runs of one configuration overwrite each other's
    folders.** Crossing results were corrupt until rerun one at a time; runs that must
    go side by side take their own `--out`.

## Core, second circuit (aegna_ota, aegna_cmfb)

The CMFB senses the outputs through a capacitive average (Ca1, Ca2) onto ocm, held at
vcm by pseudo-resistor pairs, with a fast pair (MA1, MA2) and a slow integrating path
(MA3 to MA6 on Ch) that carries the loop's DC. The folding mirror is degenerated by
res_high_po, and vcm comes from an input-branch replica in the bias block.

33. **A latched state on one mismatch sample.** Symptom: cmrr read 38.3 dB at tt,
    sample 26 (full run of the previous landing attempt, CI); its operating point had
    both outputs and g at 0.75 V, the tail M0 with 90 mV across it, h at vss (the slow
    path at its limit) and cmc at 0.271 V. Cause: at the limit, cmc carries only MA2's
    half of the fast tail plus Mfx, about twice the nominal current, so Mf1/Mf2 gave
    8.5 nA each. At that sample the balance of o1 (folding copies against the top
    mirror, Mb's pair and Mf) held with the outputs high: the actuators' range did not
    cover the mismatch of what o1 needs (about 8 nA sigma). Fix: Mfx four units, so at
    the limit Nr and the actuators carry about five times their nominal current; the
    nominal take moves to Nq (Mhr, which sets it, now Mfx's twin). Run: `signoff sim cmrr --corner tt
    --samples 30` on that revision: 63.4 to 99.1 dB, every sample in the recording
    state; with the start-up hold of item 37, 62.3 to 102.9 dB (full run of commit
    9407733).
34. **First try: Mb's whole tail on the loop.** M0b four units and M0f removed, with the
    Mfx change. stab: common-mode margin 55.0, 62.3, 44.0 deg and reset-mode 30.7, 44.6,
    16.7 deg at tt, ss_cold, ff_hot. Reverted to M0b two units beside the fixed M0f.
35. **The slow path's gain grew with Mfx.** With Mfx alone, stab read a common-mode
    margin of 47.5, 54.5, 36.5 deg and reset-mode 27.1, 40.7, 13.7 deg. Cause: Nq
    now carries four times the current at nominal, so its transconductance and the
    integrator's unity gain frequency rose four times, into the fast loop's crossover.
    Fix: Ch from 20 x 20 to 40 x 40 um (3.3 pF). stab: common-mode 72.7, 76.0,
    67.2 deg, reset-mode 54.1, 58.8, 48.8 deg.
36. **CMRR at ff_hot over mismatch.** The same 30 seeds at ff_hot read 45.6 dB at
    sample 6 (ss_cold 63.3 dB worst); its operating point is the recording state with a
    19 mV output offset. The row is judged at tt only, so this stays a recorded figure.
37. **Start-up stuck with Nhr one unit.** The first cut of item 33 kept Mhr one unit
    and made Nhr a quarter of Nq. Symptom: startup err_mv 487, 407, 529 mV at tt,
    ss_cold, ff_hot and tran at ff_hot 37.7 dB with 5.9 % THD; the outputs sat at vss
    until 1.7 ms after power-down ended (tran at tt). Cause: a 1 um Nhr against the
    4 um Nq is no 1:4 ratio in this kit, so at the one-shot's hold Nq's take missed
    Mfx by nA; the reference branch kept current with the outputs at vss and the
    start-up aid (sense over nine times the reference) never fired. h then slewed on
    the larger Ch. Fix: Mhr the same device as Mfx and Nhr the same as Nq, so the hold
    take equals Mfx. startup err_mv 0.30, 5.77, 0.72 mV; tran wake_err_mv 4.09 (tt),
    5.18 (ff_hot), but 13.17 mV at ss_cold, over the 10 mV of the row.
    Cause of the ss_cold miss (a 1.6 ms scratch run of that tran deck, h, hr, cmc and the
    outputs written out): while the one-shot held h on hr, Ch's charge came through hr,
    so Nq took less than Mfx, cmc sat high and the outputs were pushed to vss until the
    one-shot ended; Nql in Nq's source and nothing in Nhr's made the hold take 20 %
    short as well. Fix: Mfs and Nqw open Mfx and Nq while the one-shot runs (cmc then
    carries MA2 alone, the nominal), and Nhl under Nhr is Nql's twin. The scratch run
    then read the output common mode 3 mV off its final value at ready. Full run of
    commit 9407733: startup err_mv 0.11, 1.91, 0.79; wake_settled 1.07, 3.97, 0.73 mV.

## Core layout (aegna_core)

layout/aegna_core.tcl drives Magic: the kit's device generators placed in rows, one
metal2 track per net in the channel between two rows, metal3 drops from every source
and drain stripe down to the channel below and from every gate up to the channel above,
metal4 trunks in a street on each side for nets that reach more than one channel, and
an m1 rail under each vdd or vss row for the guard rings. From the bottom: the CMFB rows
(own-well pfets, nfets, two pfet rows), the resistor bank with the CMFB capacitors over
its lower half and Cc1, Cc2 over its upper half, the folding mirror, the second stage,
the bias pfets, and the two input rows. The six inputs of each side are 16 units of
W = 25 um (nf 5) in two rows, F B A D C A B E over E A B C D B A F, every device's
centroid at the array's centre, with a dummy at each row end tied to tsb. Every pair of
devices sits mirror-symmetric about the vertical axis.

Between the rows, the channels keep an empty track beside each of the fast internal
nets (ea, da, y, x, cmc, tg) and the trunk street an empty pitch beside their trunks
(item 38). Rz1 and Rz2 are the first and last resistors of the bank, Cx1
and Cx2 sit with Cc1 and Cc2 over its upper half.

Results of `signoff run signoff/aegna_core.toml` on commit d1caba6, which
adds Cx, Rz, the spaced tracks and wbb (SIGNOFF PASS: DRC clean in Magic and KLayout, LVS
108 devices and 13 ports, wiring 2679 fF, 61 091 um2 against the plan's 30 000 um2).
The area grew from 48 658 um2 with Cx1, Cx2, Rz1, Rz2 and the spaced tracks; from
43 248 um2 before that with the CMFB's later devices (Mfs, Nqw, Nhl, the four-unit Mfx
and Mhr, Ch of 40 um), each an edit of the script's device table and rows. The area
budget is not met.

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| core_ol a0_db, extracted | 97.75 | 95.96 | 93.27 |
| core_ol gbw_ol_hz, extracted | 322 k | 259 k | 382 k |
| core_ol a0_db, schematic (commit 9407733) | 97.77 | 96.47 | 91.46 |
| core_ol gbw_ol_hz, schematic (commit 9407733) | 339 k | 306 k | 362 k |

- **GBW at ss_cold falls 14% in the extracted netlist.** Without any wiring
  capacitance the extracted core still gives 273 kHz (scratch deck of the ss_cold run
  with the C lines removed), and its supply current is 461 nA against 514 nA from the
  schematic. Magic extracts every finger as its own device, and a diode-connected
  pfet_01v8_lvt L = 2 at 96 nA and 0 C needs 5 mV more Vsg as seven W = 1 devices than
  as one W = 7, nf = 7 device (scratch deck), so the tail and current sources,
  mirrored from aegna_bias's schematic devices, carry less. The wiring costs the other
  4% (outp, outn 216 fF; o1p, o1n 131 fF, most of it coupling between 0.6 um tracks).
  The row on the core gates a0 only; the plan's 300 kHz GBW at every corner is not met
  by the extracted core at ss_cold until the bias block is drawn and extracted the same
  way.
- **Stale top cell.** Magic's `load` of an existing name reads the last build's .mag,
  and the script painted over it: the first extraction showed shorts between nets that
  no longer touched. Fix: the script deletes aegna_core.mag first.
- **Instance frame.** A generated MOS carries a FIXED_BBOX 0.265 um inside its well,
  while Magic places and moves cells by their painted extent; terminals computed from
  FIXED_BBOX missed their stripes, and on the L = 0.15 um switches a gate via landed on
  the drain (LVS: pd shorted to outp, o1p, cmc, h, w). Fix: the frame comes from the
  painted extent.
- **Generator limits.** cap_mim_m3_1 clamps w and l to 30 um unless wmax and lmax are
  raised (Cc is 33 um); snake res_high_po cells have no mcon, so the script adds one on
  each end. A bent resistor of 40 legs of 87.5 um extracts as L = 3499.35 um.
- **Short gates.** The two stripes of an L = 0.15 um device are 0.44 um apart, too
  close for two metal3 drops; each stripe's drop is moved 0.5 um aside on metal2.

## Core, extracted

With the drawn core in the channel, stab first read the reset-mode loops well under the
limit, while the recording-mode loops kept their margin (items 38, 39), and the channel
failed its wake (item 41). The channel's configuration then simulated the core's
schematic, and a second configuration judged the channel with the drawn core. Items
38 and 39 are mended (Cx, spaced tracks, Rz), and the channel's configuration now
simulates the extracted core; the second configuration is gone. "Scratch" runs below
are the bench's own deck from `signoff sim`, edited in a scratch folder and rerun.

38. **Reset-mode differential loop rings on the extracted core.** Symptom: rst_dm_pm_deg
    -6.2 deg at ss_cold and -19.7 deg at ff_hot (schematic 58.8 and 52.6 deg); the loop
    gain shows a notch and a phase fall of about 100 deg between 60 and 150 kHz, and the
    recording-mode loop, which crosses at 3 to 4 kHz, shows the same notch far under its
    crossover (97 deg). Cause: the folding mirror's flipped-voltage follower. Its input
    node ea looks inductive above a few kHz (the loop through Md1, about 1 nA, and the
    mirror gates on da integrates), so with the capacitance on ea it resonates near
    100 kHz, where the reset-mode loop (feedback factor near one) crosses. The
    extraction adds about 75 fF to each ea (26 fF from ea1 to ea2 on neighbouring tracks,
    18 fF to ts) and splits every finger into its own device, which shifts the mirrored
    currents: removing all wiring capacitance from the extracted deck at ff_hot gives
    44.5 deg, removing only the capacitance of ea, da and the folding nodes 47.8 deg.
    Attempts, each on the extracted stab deck at ff_hot and ss_cold:
    - Ib four times larger (Mib, Mxb, Mxc): -9.5 deg at ff_hot. Mib alone two and four
      times: worse than one.
    - A series resistor in the reset path (0.3, 1, 3 MOhm): 38 to 44 deg differential
      at ff_hot, 19 to 31 deg with the 100 Ohm electrode; the resistor's own pole costs
      what the lower crossover gains.
    - Capacitance or an RC on da, an RC snubber on ea: -14 to 26 deg (a capacitor on ea
      lowers the resonance further).
    - A bypass current through Md1 alone (sources into da, sinks at ea, 4 to 20 nA):
      +50 deg at ss_cold, but at ff_hot the operating point moves to outputs at vss.
    - A capacitor from ea to da, which makes the mirror a plain diode above the
      follower's loop bandwidth: 1 pF gives 38.5 deg (ff_hot) and 47.6 deg (ss_cold),
      with the 100 Ohm electrode 39.7 and 44.3 deg; the recording-mode loop keeps 95 deg.
      1 to 2 pF: 39.9 to 40.4 deg at ff_hot. Kept: Cx1, Cx2 of 22 x 22 um.
    - The degeneration resistors halved or doubled, Ca larger or smaller: no gain or
      worse. Mo moved beside Nr (cmc short, tg long): no gain.
    - The wiring's share, each net's capacitance removed from the deck in turn at
      ff_hot: ea +5.5 deg, y +7, x +5.4 (differential), cmc +5 and tg +2.5 (common
      mode); all wiring removed, 59.5 deg differential and 49.8 deg common mode.
      Kept: an empty track (or trunk) beside each of ea, da, y, x, cmc and tg in the
      script (`spaced`): 45.3, 47.0, 41.8 deg at tt, ss_cold, ff_hot.
    - An ideal resistor in series with each Cc (a left-half-plane zero), 100 kOhm to
      1.4 MOhm at ff_hot: 400 kOhm 44.1 deg (the common-mode loop then sets the
      minimum), 600 kOhm 45.3, 800 kOhm 46.4, 1 MOhm 47.6 (differential 50.4), 1.4 MOhm
      37.5 (differential, the zero now past the crossover). Kept: Rz1, Rz2 of 1050 um of
      res_high_po (12 legs of the bank, about 1 MOhm), zero near 70 kHz.
    Result, `signoff sim stab --corner tt,ss_cold,ff_hot` on the extracted core of
    commit d1caba6 (with the start-up fix of item 48): rst_pm_deg 57.7, 66.5,
    48.9 deg; differential 58.6, 67.1, 55.4 (100 Ohm electrode 70.7, 77.3, 67.8);
    recording-mode 98.0, 97.9, 97.2 deg; common mode 75.3, 79.0, 66.1 deg. The
    schematic core with the same Cx and Rz reads 61.8, 68.1, 53.8 deg.
39. **Reset-mode common-mode loop at ff_hot on the extracted core.** rst_cm_pm_deg 42.6
    and 40.8 deg (100 kOhm and 100 Ohm electrodes) against 49.9 and 47.9 deg on the
    schematic, at the same crossover (9 kHz). Cause: the wiring on cmc (about 60 fF, of
    which 14 fF to pd) and tg (about 50 fF, 13 fF of it to outp alone); cmc runs from the
    CMFB rows across the resistor bank to Mo. Mo beside Nr gained nothing (item 38). Fix:
    the spaced tracks and Rz of item 38: 50.6 and 48.9 deg at ff_hot.
40. **The extracted GBW at ss_cold.** core_ol reads 263 kHz against 306 kHz on the
    schematic (the layout section above); the closed-loop f_high at ss_cold is 2288 Hz
    on the extracted core (ac on commit d1caba6) against 2639 Hz on the schematic,
    still over the 2000 Hz limit.
41. **The channel with the extracted core fails its wake.** With the drawn core in the
    channel (a full run before items 38 and 39 were mended), the reset phase rang:
    startup err_mv 384 (tt), 2.1 (ss_cold), 454 (ff_hot); tran wake_err_mv 42.5 (tt)
    and 449 (ff_hot, with 5.5 % THD), and at ss_cold the tran bench had not finished
    after its 40 minutes. Cause: item 38. With items 38, 39 and 48 mended: see the
    results in the README.
46. **Ch doubled: start-up stuck.** An attempt at more common-mode margin, Ch 80 x 40 um
    (6.5 pF), gave 7 deg more in the reset-mode common-mode loop, but at the end of the
    one-shot h had reached only 0.256 V of its 0.363 V hold (ss_cold): the outputs
    stayed at vss, startup err_mv 407 mV at ss_cold and ff_hot. Reverted to 40 x 40 um.
47. **Trunk landing on a drop.** With Rz1, Rz2 the bank grew by two resistors and the
    outp trunk's metal3 landing sat on Rc4's rc1 drop at x = -85.3 um: LVS 59 nets
    against 60. Fix: the script keeps every trunk at least 0.8 um clear of the bank's
    drops (`clear_of`).
48. **Start-up error at ss_cold on the extracted core.** Symptom: startup err_mv 12.04
    at ss_cold (limit 10; tt 0.05, ff_hot 1.61), the output common mode 14 mV under its
    final value at ready and still rising; the schematic core read 0.49 mV. A scratch
    run of the startup deck with h, hr, w, cmc, ocm, u, s and vcm written out showed the
    cause: while w rose slowly through Nqw's threshold (0.38 to 0.45 ms), Nqw let Nq
    take Mfx's share from cmc, but Mfx came back only when wb fell at the inverter's
    trip. cmc fell to zero, the start-up aid (u low) kept pulling, and the outputs ran
    to 0.89 V; the pumped charge on ocm then took the slow path 0.3 ms to clear. Why
    the window costs more on the drawn core than on the schematic (0.49 mV) was not
    established: the scratch run of the schematic deck with the same nodes stopped
    before it wrote its data. Fix:
    Mwj1, Mwj2 invert wb into wbb for Nqw, so Nq and Mfx come back on one edge. The
    scratch run read 6.45 mV (outputs to 0.66 V, the aid's own lag); `signoff sim
    startup --corner tt,ss_cold,ff_hot` with SETTLE still at 4 clocks: 0.08, 8.01,
    1.57 mV, and 0.04, 1.78, 0.36 mV with the 10 clocks of item 51 (commit d1caba6).
    The remaining overshoot is the aid's lag in stopping (item 51).
49. **Drops from both sides at one x.** Mwj1 first added after Mwk in its row put a gate
    drop from below and a stripe drop from above at x = -16.8 um on adjacent tracks:
    their via2 landings were 0.27 um apart (metal3 spacing 0.3, Magic and KLayout DRC).
    The script does not check this case; placing Mwj1 at the head of its row moved the
    drops apart, and DRC is the check that finds the next one.
50. **otaeq read Cc through Rz.** With Rz1, Rz2 in series with Cc, otaeq read cc_pf
    0.49 pF and zp_ratio 0.354 at tt (row ff_zero missed): the bench took Cc as
    |I(o1)/V(out)|/w at 300 kHz, where Rz (1 MOhm) is four times Cc's reactance. At
    3 kHz the single-ended drive let the common-mode loop's current into o1 count as
    capacitance (cc_pf 3.32). Fix: the bench drives outp and outn differentially at
    30 kHz and reads the branch as a series RC, Cc = 1/(w |Im(1/Y)|), with its own
    susceptance taken off the output's before CL. Scratch decks of the tt run: 2.2008 pF
    at 3 kHz and 2.2003 pF at 30 kHz. `signoff sim otaeq --corner tt,ss_cold,ff_hot` on
    commit d1caba6: cc_pf 2.200, 2.467, 1.948; cl_pf 2.627, 2.710, 2.551 (the differential
    drive counts Ca to the quiet ocm in full: 2.43 pF at tt on commit 9407733 with the
    single-ended reading); zp_ratio 0.840, 0.897, 0.790.
51. **Wake at ss_cold after the wbb fix.** Symptom: tran wake_err_mv 21.77 mV at ss_cold
    and 4.20 mV at ff_hot (0.36 mV at tt), against 7.64 and 0.73 mV before item 48's fix
    (`signoff sim tran` on both). A scratch run of the tran deck to 2 ms with the CMFB's
    nodes written out: the start-up aid stops only as w trips (u rose 20 us after cmc),
    and from 0.48 to 0.51 ms the outputs ran up at 12 mV/us, faster than the aid's 12 nA
    alone, to 0.63 V; the output common mode then fell back with a time constant of about
    0.13 ms, the slow path's, and sat 22 mV high at ready (0.763 ms). Attempts, each a
    scratch run of the same deck at ss_cold:
    - Mpr and Mu at L = 1 um (a quarter of the gate area on pr): u 6 us earlier, 17.4 mV.
    - The aid's current halved (two of Mwl's four units): 24.5 mV.
    - One pseudo-resistor pair from ocm to vcm in place of two: the outputs stuck,
      389 mV.
    Before item 48's fix the same overshoot reached 0.77 V and fell faster, with an
    undershoot of 7.5 mV that stayed past 1 ms, so that circuit met the wake at 0.763 ms
    by its timing and missed start-up. Fix: SETTLE from 4 to 10 clocks (N_S), so ready
    comes 28 clock edges after en, 0.85 ms at 32.768 kHz, and the slow path has 0.18 ms
    more. The wake row allows 1 ms; the plan's timeline budget (ready at 23 T, 0.70 ms,
    30 % under the row) is not kept, the margin is now 15 %. `signoff sim tran
    --corner tt,ss_cold,ff_hot` with N_S = 10 on commit d1caba6: wake_ms 0.846 at every
    corner, wake_err_mv 0.05, 4.11, 0.49; startup err_mv 0.04, 1.78, 0.36.
52. **Peaking near the lower corner at ff_hot.** The ac sweep of commit d1caba6 peaks at
    40.87 dB at 0.94 Hz at ff_hot (tt and ss_cold stay flat at 40.00 and 39.99 dB, at
    16 and 13 Hz), read off the bench's ac_h.txt when the datasheet's curves were made.
    No row reads it, and its cause (the pseudo-resistor's drive, whose mid node is
    carried onto the gate by CG, is the first suspect) has not been analysed.

## Power-on (aegna_por, aegna_startup, aegna_seq)

The channel used to trust that its analog had started: the CMFB's start-up aid is a
one-shot armed by pd, and the sequencer counted clock edges. A power-on with en high
never raised pd with the supply up. The power-on bench (benches/poweron.sp) powers the
whole channel from 0 V: vdd ramps in 1 ms, en, clk and rst_n come from kit inverters on
the ramping supply, iref is a 25 nA sink with 1 GOhm and 5 pF whose current falls to
zero under about 50 mV, and each electrode is 10 kOhm to 0 V.

53. **ready over outputs at vss after a slow power-on.** Symptom: `signoff sim poweron
    --corner tt,ss_cold,ff_hot --at rst_hold=0,1` on the circuit of commit e24475f read
    18.8, 4.74 and 529.2 mV with rst_n high and 0.06, 0.15 and 38.1 mV with rst_n held
    low to 100 us after the ramp (row poweron_settled, 10 mV). A scratch copy of the deck
    at ff_hot on the schematic, with the CMFB's nodes written out, showed the cause. pd
    never rose with the supply up, and the one-shot's w had charged by 0.3 ms, at 0.33 V of
    supply. h, clamped at vss until then, left Nq taking nothing of Mfx, so cmc sat at
    0.22 V and the OTA's actuators pulled the outputs down; u, whose reference branch
    carried Mfx, never fired the aid. The outputs sat at vss from 0.5 to 1.5 ms, until h
    had slewed on Ch (about 0.08 V/ms) to where Nq takes Mfx, and ready rose at 1.05 ms
    on the count alone. With rst_n held low the same recovery came at 1.6 ms with an
    overshoot to 0.9 V, and ready rose 38 mV off.
54. **Lowest supply of a wake.** The wake deck (wake_self, no mismatch, `signoff sim
    benches/mismatch.toml wake --samples 0 --at vdd=...`) on the same circuit: the outputs
    leave vss and settle at 0.6 V but stay there at 0.5 V at ff_hot, at 0.7 V but not
    0.6 V at tt, at 0.8 V but not 0.7 V at ss_cold. A power-on reset that releases the
    wake under these levels on a slow ramp spends the one-shot again.
55. **Power-on reset, first cuts.** Scratch decks of the detector alone on a 10 ms ramp
    to 1.1 V at tt, ss 0 C, ff 70 C, sf 0 C, fs 70 C, fs 0 C, ss 70 C and ff 0 C, a zero-Vgs
    leak under a diode stack and a comparator against copies of the stack's current:
    - lvt diodes over an nfet_01v8 leak: the lvt diodes leak as much as the nfet, so
      they dropped 50 mV at 70 C; release at 0.25 to 0.29 V at every hot point.
    - pfet_01v8 diodes: release at 0.28 V at ff 70 C, and none up to 1.1 V at sf 0 C.
    - one pfet_01v8_hvt diode: 0.25 to 0.80 V.
    Fix (the committed sizes): two lvt diodes 0.42/20 over an nfet_01v8_lvt leak 4/0.5,
    read by a standard nfet 0.42/8 against eight copies of the top diode. The lvt leak
    follows the diodes' own current with temperature, so the release tracks the lvt
    thresholds that decide where the amplifier starts: 0.60, 0.75, 0.48, 0.76, 0.42,
    0.53, 0.81, 0.53 V at the same eight points (scratch). `signoff sim por --corner
    tt,ss_cold,ff_hot`: release 0.623, 0.777, 0.480 V; current 0.077, 0.002, 1.41 nA.
    At the crossings (`signoff sim benches/crossings.toml por`): release 0.783 (sf 0.9 V
    0 C), 0.492 (fs 0.9 V 70 C), 0.477 (ff 0.9 V 70 C), 0.762 (ss 0.9 V 0 C, low
    passives) and 0.482 V (ff 1.1 V 70 C, high passives); the current reaches 1.98 nA
    at fs 0.9 V 70 C. Node a follows a falling supply only through the leak: on a
    100 ms fall to 0.1 V, por rises again at 0.44 V at tt and 0.38 V at ff_hot, and at
    ss_cold not at all. A slow brown-out at cold is not caught by the power-on reset.
56. **Start-up detector.** A first cut pulled k up with a zero-Vgs lvt leak: its level
    ran from 0.05 to 0.44 V over the corners (fs 0.9 V 70 C above the output common mode
    there), and at the cold corners the pull-up was too weak to set one (scratch DC
    sweeps). Fix: a pull-up from vbcm (pfet_01v8_lvt 0.42/8) against two nfet_01v8_lvt
    2/1 on the outputs in parallel. The dead bench sweeps both outputs together on the
    bias block: `signoff sim dead --corner tt,ss_cold,ff_hot` reads dead's level at
    0.195, 0.246 and 0.143 V, and at the crossings 0.189 (sf 0.9 V 0 C), 0.214 (fs 0.9 V
    70 C), 0.141 (ff 0.9 V 70 C), 0.246 (ss 0.9 V 0 C, low passives) and 0.143 V (ff
    1.1 V 70 C, high passives). One output in a full-scale trough does not fire it
    while the other is high.
57. **Stall, not retry.** The first cut of the sequencer set OFF for one clock after 16
    clocks stalled on dead, to arm the one-shot again. It was dropped before any
    transistor run: every retry clamps iref to vss, so with a slow reference pin each
    attempt starts from the same state and the channel could retry for ever, where the
    slow path (h on Ch) pulls a channel at vss up within a few ms. dead only holds the
    count, as the plan has it.
58. **Fix.** aegna_por sets the sequencer's OFF flop and clears its en synchroniser while
    the supply is under its release level, so the flops leave their power-up states and
    the wake starts from OFF with the supply up: the one-shot, the start-up hold and
    SETTLE run as after an en rise. aegna_startup's dead holds the count on WAKE's last
    code while both outputs sit near vss, restarts it after the release and takes ready
    low at once. The normal wake is untouched: wake_ms 0.846 at ss_cold with wake_err_mv
    3.49 mV (`signoff sim benches/mismatch.toml wake --corner ss_cold --samples 0`), and
    seq_smoke counts 28 and 18 edges at the three corners. The margin is the time the
    outputs take to leave vss: in tran at ss_cold they pass dead's level on about the
    11th edge after en, six before the stall code (`make signoff` on commit 97a2b03).
    `signoff sim poweron --corner tt,ss_cold,ff_hot --at rst_hold=0,1`: 0.10, 3.61 and
    0.24 mV with rst_n high, 0.01, 3.61 and 0.25 mV with rst_n held low; ready at 1.60,
    1.97 and 1.39 ms with rst_n high.
59. **ready under the supply's range.** During a 10 us ramp at ss_cold the kit cells do
    not switch yet: ready sat at about 60 % of the supply up to 0.65 V (7.5 us) and fell
    to 0 V at 0.73 V, before the supply reached its range. The first cut of the bench
    judged ready from 0.45 V and read 403 mV at that point. The bench now judges ready
    from the supply's lowest specified level, 0.9 V (less 1 %), where every run holds it
    low until the count: 3.65 mV at ss_cold with the 10 us ramp.
60. **Ramps of 10 us and 10 ms.** Outside CI, the same deck with `--at tramp=10u --at
    tstop=1.6m` and `--at tramp=10m --at tstop=12m` (rst_n high): with the 10 us ramp
    0.13, 3.65 and 0.28 mV at tt, ss_cold and ff_hot, ready at 0.87, 1.05 and 0.84 ms. On
    the 10 ms ramp the power-on reset releases at 0.62 V (tt) and 0.78 V (ss_cold), and
    ready rises below the supply's range, before the ramp ends; the outputs follow the supply (0.5 V/V in common
    mode at tt, 0.8 V/V at ss_cold), so at 0.891 V they stand 56.9 mV (tt) and 11.7 mV
    (ss_cold) from the READY point of the corner's final supply. Against the READY point
    at the supply of that moment (the deck's refs, READY points 50 mV apart), 2.65 mV at
    tt and 4.26 mV at ss_cold. ff_hot was not measured on this ramp: the reference's
    operating point at 1.0 V and under at ff 70 C falls back to the transient one, as in
    item 42.
61. **The solver's step.** The 10 us ramp at ss_cold again with a ten times finer
    largest step (`--at tmax=0.05u`): ready at 1.053 ms against 1.05297 ms, 3.69 mV
    against 3.65 mV, the same clock edge.

62. **ready over outputs at opposite rails after a power-on on mismatch samples.**
    Symptom: the rows poweron_mismatch_0v9 and poweron_mismatch_1v1 (bench
    poweron_self, `signoff sim signoff/aegna.toml poweron_self`) on the circuit of
    commit 5418ad3: 6.42, 473.6, 907.5 and 596.7 mV at ff 0.9 V 70 C on a 1 ms ramp
    (samples 1 to 4), 755.9 and 1090.1 mV at ff_hot on a 2 ms ramp, the outputs at
    opposite rails on every failing sample. Cause: at 70 C on fast transistors the
    power-on reset releases (0.48 V) under the supply at which the core starts (about
    0.6 V, item 54), so the CMFB's one-shot is spent on a core that cannot start yet.
    The outputs rest at vss and the start-up detector holds the count until the slow
    path has started the core, about 1 ms after the supply is up. The count then went
    on, and the input reset opened on the third clock edge after the detector
    released, on a core still starting: the imbalance of its inputs held on Cf
    reaches the outputs 1 + Cin/Cf times and took them to opposite rails. Without
    mismatch both halves start alike and nothing shows; the power-on bench runs without mismatch, and the mismatch
    runs wake from en, where the one-shot starts the core and the count never waits.
63. **A whole WAKE after the release is not enough.** First cut: a held count restarts
    from zero once the outputs leave vss, so the reset stays closed 16 more clocks.
    Same rows: 6.39, 29.12, 8.10 (wake from en 11.44) and 11.71 mV at 0.9 V, 3.99 and
    3.80 mV at 1.1 V; no rails, but two samples over 10 mV. On sample 2 the output
    common mode, rising about 0.1 V/ms on the slow path with the reset closed, was still
    107 mV under its READY value when the reset opened at 2.55 ms and reached it
    0.25 ms later; the differential output moved 27 mV as it did and stayed there. The
    offset that the reset stores moves when the core's operating point does.
64. **Fix: two wakes after a held count.** Once the outputs leave vss a held count
    restarts from zero and runs a whole WAKE and SETTLE, in which the core finishes its
    start, then a second WAKE and SETTLE that resets the inputs on the settled core;
    only the second raises ready, 55 clock edges after the detector releases. A normal
    wake never holds the count and is unchanged. `signoff sim signoff/aegna.toml
    poweron_self` on the sources of commit 863b6cf: 6.39, 4.74, 8.02 and 0.26 mV at
    0.9 V, ready at 1.48, 3.59, 3.49 and 3.56 ms (sample 1 starts on the release and
    never holds the count); 4.01 and 3.68 mV at 1.1 V, ready at 4.26 and 4.44 ms. Sample
    3's own wake from en ends 11.17 mV from its READY point at ff 0.9 V 70 C, so the
    row holds it to that (6.85 mV against 10); the wake row binds without mismatch at
    the three corners and over mismatch at tt, so this is a recorded figure. The
    sequencer's en-pulse runs (make r9) were not repeated on this netlist. The margin is thin:
    on sample 2 at 0.9 V the common mode, which fell again when the second WAKE closed
    the reset, was still 32 mV under READY 0.28 ms before the second opening and
    2.3 mV under it 0.03 ms before. The cure at the root is the
    architecture's start-up aid that acts without a pd edge, not built yet.
65. **The READY point at ff 0.9 V 70 C.** ngspice solves no READY operating point of
    the channel there (as item 42): a direct op falls back to the transient one, on
    outputs at vss; a DC sweep of the supply down from 1.1 V in 10 mV steps needs gmin
    stepping at nearly every point and loses it near 1.04 V; sweeps of the temperature
    up from 27 C and of the reset's gate from closed to open need it as well, the
    latter losing it once; more gmin steps or a finer gmin factor do not help, and the
    front end alone fails too. In
    the supply sweep the sequencer's flops hopped between states, and with pd_b and
    rst_a_b held at 0.9 V under a 1.1 V supply the sweep started on a state with both
    outputs at the supply (scratch decks, outside CI). Fix: the bench reaches the
    READY point in time. Its sources wake the front end and hold it in READY for 60 s,
    and the run fails unless the outputs stay within 0.1 mV of their end values over
    the last 15 s, and unless both outputs of the READY point are more than 100 mV from
    a rail: a reference resting at vss would put the power-on and the wake from en
    equally far off, and the row would pass on the wake's allowance. With a 20 s hold, sample 2's differential output still moved
    0.12 mV over the last 5 s, and 0.10 mV more by 60 s.

## Crossings (make crossings)

`make crossings` on the sources of commit d1caba6 (the extracted core in the channel),
each block's shortest bench once at the five crossings. Misses are listed here and stay
open; they are outside CI. The table on commit 9407733 (schematic core) read the same
misses.

| figure | sf 0.9 V 0 C | fs 0.9 V 70 C | ff 0.9 V 70 C | ss 0.9 V 0 C, low passives | ff 1.1 V 70 C, high passives |
|---|---|---|---|---|---|
| ac gain_db | 39.990 | void | void | 40.008 | 39.971 |
| ac fh_hz | 2427 | void | void | 2955 | 2574 |
| ac fl_hz | 0.132 | void | void | 0.105 | 0.166 |
| stab dm / cm / rst, deg | 96.7 / 73.5 / 63.7 | void | void | 96.0 / 75.8 / 63.6 | 99.2 / 71.5 / 50.8 |
| otaeq gm_ratio | 6.445 | 5.187 | 6.370 | 6.469 | 6.447 |
| otaeq zp_ratio | 0.883 | 0.755 | 0.817 | 0.814 | 0.871 |
| otaeq gbw_ol_hz | 338 k | 188 k | 294 k | 383 k | 280 k |
| otaeq worst headroom, mV | 51.8 (bias Ms1) | -11.7 (CMFB MA3) | 5.0 (Mn7) | 64.1 (bias Ms1) | 4.2 (Mn7) |
| otaeq tail M0 Vds, mV | 155 | 560 | 476 | 172 | 581 |
| pseudores r0_tohm | 3.33 | 2.68 | 2.10 | 4.93 | 2.13 |
| pseudores gshift_abs_mv | 1.17 | 1.95 | 1.83 | 1.43 | 1.45 |
| pseudores sw_shift_mv | 2.5e-7 | 0.145 | 0.020 | 2.5e-6 | 0.0016 |
| seq_smoke ready / rst edges | 28 / 18 | 28 / 18 | 28 / 18 | 28 / 18 | 28 / 18 |

Open misses:

42. **ac and stab at fs 0.9 V 70 C and ff 0.9 V 70 C: no solved operating point.**
    Both runs report "source stepping failed", so the benches refuse their figures.
    otaeq, which builds the same core at those corners, solves; the difference is the
    input networks and their pseudo-resistor nodes. Not analysed yet.
43. **Slow path pair out of headroom at fs 0.9 V 70 C.** The CMFB's MA3 (outp against
    vcm) sits 11.7 mV inside its saturation limit, and gm_ratio reads 5.19 against the
    6.3 to 7.7 of the row at tt (the row binds at tt only). Not mended yet.
44. **Mn7 near triode at 70 C.** 5.0 and 4.2 mV of headroom at ff 0.9 V 70 C and ff 1.1 V
    70 C (4.3 mV at ff_hot); the cascode's gate line vbnc sits too close to fp. Not mended
    yet; the gain and its margins at ff_hot are met.

## Mismatch (make mismatch)

`make mismatch` on the sources of commit d1caba6 (the extracted core in the channel):
the wake (tran to 2 ms) on 10 fixed-seed mismatch samples at tt, each against its own
READY operating point.

| sample | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 |
|---|---|---|---|---|---|---|---|---|---|---|
| wake_err_mv | 0.91 | 0.24 | 0.38 | 2.03 | 1.52 | 0.24 | 0.17 | 1.51 | 0.87 | 0.37 |
| output offset, mV (READY) | 6.41 | -0.88 | -0.48 | -1.41 | -0.76 | 1.50 | -0.01 | 2.58 | 2.38 | -3.19 |
| output common mode, V | 0.488 | 0.486 | 0.484 | 0.502 | 0.478 | 0.477 | 0.497 | 0.477 | 0.479 | 0.486 |
| power, nW | 699 | 637 | 620 | 598 | 491 | 618 | 538 | 591 | 648 | 659 |

Every sample settles within the 10 mV of the wake row (worst 2.03 mV, sample 4); wake
0.846 ms on each. On commit 9407733 (schematic core, SETTLE 4 clocks) the worst was
4.20 mV. Mismatch enters the extracted core as well, since its devices are the kit's.

45. **Power over mismatch.** Two of the ten samples draw more than the 650 nW that the
    power row allows at typical (699 and 659 nW, with 648 nW next; on commit 9407733
    three, at 672, 711 and 652 nW; 593 nW without mismatch). The row is judged without
    mismatch, so this is a recorded figure; the spread comes from the bias mirrors'
    ratios and is the next budget item to look at.

## Sequencer en pulses (make r9)

The r9 bench puts one en low pulse on the sequencer's transistors at ss_cold (ss, 0.9 V,
0 C), a quarter period after a clock edge, in READY (edge 31) or mid-WAKE (edge 12).
`make r9 JOBS=1` on commit a1b6df4, with the power-on reset and the start-up detector's
inputs held low: 30 runs, 0 failed, the table of every run written by
`scripts/r9_pulses.py` into build/r9. The netlist before them (commit fa52fc5) switched
a few ns earlier: 40 ns dipped ready, 50 to 77 ns cleared en1_q, 78 ns restarted.

| state at the pulse | en low, ns | what follows |
|---|---|---|
| READY | 10 to 30 | nothing moves (ready dips to 0.72 V at 30 ns) |
| READY | 40, 50 | ready dips for 72 and 89 ns and is back before the next edge |
| READY | 60 to 79 | en1_q clears, ready low 23 us, high again on the first edge after en returns; no restart |
| READY | 80 to 10 000 | pd high 53 us, rst_a high 541 us, ready back on edge 28: a clean restart |
| WAKE | 10, 60, 78 | the wake goes on as if no pulse came |
| WAKE | 90 to 10 000 | a clean restart, ready on edge 28 |

In no run was ready high while pd or rst_a was (the closest, 0.002 V, at 1 and 10 us).
Pulses that end on a clock edge and the other corners were not run.

Found by the reset test (tb/aegna_seqreset.sv): with en high from power-on and the power-on
reset already released, pd and pd_b are unknown in the RTL and in the synthesised
netlist until the en synchroniser's second clock edge, because rst_n never touches the
OFF flop; ready and rst_a are known throughout. The reset test checks that case from the
third edge. In the channel the power-on reset sets the OFF flop while the supply is low,
and the reset test's power-on cases, with por, know every output from the start. The
self-checking bench runs the RTL at zero delay, so it cannot tell whether ready's direct
gating by en and rst_n is there; the transistor runs above are what show it.
