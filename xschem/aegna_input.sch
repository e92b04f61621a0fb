v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {aegna_input: one side of the channel input network.
e - R1 - Cin - g ; Cf, pseudo-resistor M1-M2 and reset switch M5 between g and o.
Closed-loop gain Cin/Cf = 100 units / 1 unit of cap_mim_m3_1 (10 um x 10 um, about 200 fF).
Pseudo-resistor: M1, M2 source-coupled at m, wells on m, gates on vgp = m + Vsh from the
follower M3 (current from M4, gate vps), so the I-V curve is odd in V(g) - V(o).
CA/CB split o to m by two, so that m follows (g + o)/2 at 100 Hz and the cycle average stays symmetric.
Limits found by bench pseudores (tt, ss_cold, ff_hot): M5's off-state channel leakage (gate at vdd) dominates
the feedback element at tt and ff_hot and rectifies under a full-scale tone; M3's shift falls to about 10 mV at
ff_hot (R0 about 4 GOhm) and leaves M4 no headroom at ss_cold.} -560 -560 0 0 0.35 0.35 {}
C {ipin.sym} -560 -360 0 0 {name=p1 lab=e}
C {iopin.sym} -560 -320 0 0 {name=p2 lab=g}
C {iopin.sym} -560 -280 0 0 {name=p3 lab=o}
C {ipin.sym} -560 -240 0 0 {name=p4 lab=vps}
C {ipin.sym} -560 -200 0 0 {name=p5 lab=rst}
C {ipin.sym} -560 -160 0 0 {name=p6 lab=rst_b}
C {iopin.sym} -560 -120 0 0 {name=p7 lab=vdd}
C {iopin.sym} -560 -80 0 0 {name=p8 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 0 0 0 {name=R1
L=161
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 -30 0 1 {name=l1 lab=e}
C {lab_pin.sym} 0 30 0 1 {name=l2 lab=ec}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=vss}
T {R1: 150 kOhm (res_high_po, 325 Ohm/sq, L = 161 um at W = 0.35 um).
With the reset switch closed the OTA drives Cin directly;
the zero at 1/(2 pi R1 Cin), near 50 kHz, keeps the reset-mode
loop stable for a low-impedance electrode (80 kOhm left the
reset loop near 40 deg with the noise-sized folding mirror).
Thermal noise about 1.6 uVrms per side, 1 Hz to 1 kHz, budgeted.} -60 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 0 0 0 {name=C1[99:0] model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 200 -30 0 1 {name=l4 lab=g}
C {lab_pin.sym} 200 30 0 1 {name=l5 lab=ec}
T {Cin: 100 units, each its own instance
(separate mismatch draws).
Top plate on g, bottom plate (substrate
parasitic) on the driven side ec.} 160 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 0 0 0 {name=C2 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 -30 0 1 {name=l6 lab=g}
C {lab_pin.sym} 400 30 0 1 {name=l7 lab=o}
T {Cf: 1 unit, gain 100.
Bottom plate on o.} 380 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 0 0 0 {name=M1 L=20 W=0.42 nf=1 mult=1
ad="expr(int((@nf + 1)/2) * @W / @nf * 0.29)"
as="expr(int((@nf + 2)/2) * @W / @nf * 0.29)"
pd="expr(2*int((@nf + 1)/2) * (@W / @nf + 0.29))"
ps="expr(2*int((@nf + 2)/2) * (@W / @nf + 0.29))"
nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )"
sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l8 lab=m}
C {lab_pin.sym} 580 0 0 0 {name=l9 lab=vgp}
C {lab_pin.sym} 620 30 0 1 {name=l10 lab=g}
C {lab_pin.sym} 620 0 0 1 {name=l11 lab=m}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 0 0 0 {name=M2 L=20 W=0.42 nf=1 mult=1
ad="expr(int((@nf + 1)/2) * @W / @nf * 0.29)"
as="expr(int((@nf + 2)/2) * @W / @nf * 0.29)"
pd="expr(2*int((@nf + 1)/2) * (@W / @nf + 0.29))"
ps="expr(2*int((@nf + 2)/2) * (@W / @nf + 0.29))"
nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )"
sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l12 lab=m}
C {lab_pin.sym} 780 0 0 0 {name=l13 lab=vgp}
C {lab_pin.sym} 820 30 0 1 {name=l14 lab=o}
C {lab_pin.sym} 820 0 0 1 {name=l15 lab=m}
T {M1, M2: pseudo-resistor, W/L 0.42/20 (longest lvt bin, least
channel leakage per Vsh). Wells on m: the drain junctions on g and o
face m, which sits at V(g) at DC (no DC across them, R13), and are
equal, so they keep the curve odd. lvt: its drain sidewall leaks
5.5x less than pfet_01v8 (12 fA at ff 70 C, about 4.7 TOhm per pair).
Gate at m + Vsh: with Vsh = 0.19 V at tt, K = 1-2 fA, R0 >> 1.6 TOhm.} 560 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 0 0 0 {name=M3 L=2 W=4 nf=1 mult=1
ad="expr(int((@nf + 1)/2) * @W / @nf * 0.29)"
as="expr(int((@nf + 2)/2) * @W / @nf * 0.29)"
pd="expr(2*int((@nf + 1)/2) * (@W / @nf + 0.29))"
ps="expr(2*int((@nf + 2)/2) * (@W / @nf + 0.29))"
nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )"
sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 1 {name=l16 lab=vgp}
C {lab_pin.sym} 980 0 0 0 {name=l17 lab=m}
C {lab_pin.sym} 1020 30 0 1 {name=l18 lab=vss}
C {lab_pin.sym} 1020 0 0 1 {name=l19 lab=vgp}
T {M3: level shifter, source follower of m (gate only: m is
not loaded). Well on its source: no body effect, Vsh does
not move with m. W/L 4/2: Vsg = Vsh = 0.19 V at 1 nA, tt,
the most that leaves M4 0.1 V at the top of m's swing.} 960 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 0 0 0 {name=M4 L=8 W=0.42 nf=1 mult=1
ad="expr(int((@nf + 1)/2) * @W / @nf * 0.29)"
as="expr(int((@nf + 2)/2) * @W / @nf * 0.29)"
pd="expr(2*int((@nf + 1)/2) * (@W / @nf + 0.29))"
ps="expr(2*int((@nf + 2)/2) * (@W / @nf + 0.29))"
nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )"
sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l20 lab=vdd}
C {lab_pin.sym} 1180 0 0 0 {name=l21 lab=vps}
C {lab_pin.sym} 1220 30 0 1 {name=l22 lab=vgp}
C {lab_pin.sym} 1220 0 0 1 {name=l23 lab=vdd}
T {M4: follower current, 1 nA at tt (budget 2 nA).
Mirror of a pfet_01v8_lvt 0.42/8 diode in the bias
block (vps). L = 8 for output resistance: Vsh must not
move by more than 2 mV over m's 0.25 V swing.} 1160 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 300 0 0 {name=CA model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 270 0 1 {name=l24 lab=m}
C {lab_pin.sym} 600 330 0 1 {name=l25 lab=o}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 300 0 0 {name=CB model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 270 0 1 {name=l26 lab=m}
C {lab_pin.sym} 800 330 0 1 {name=l27 lab=vss}
T {CA, CB: 50 fF each, o-to-m-to-vss divider (loads o only, not Cf).
m carries fA: without them m holds near the peak of o and the stack
pumps g up by about 0.2 V under a full-scale tone. Split by two, m
follows (g + o)/2 and both halves conduct alike. 50 fF keeps the
split within 2% against about 1 fF of device parasitics on m; the
layout's n-well of M1/M2 adds to CB and must be taken off it.} 560 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 300 0 0 {name=M5 L=0.35 W=20 nf=2 mult=1
ad="expr(int((@nf + 1)/2) * @W / @nf * 0.29)"
as="expr(int((@nf + 2)/2) * @W / @nf * 0.29)"
pd="expr(2*int((@nf + 1)/2) * (@W / @nf + 0.29))"
ps="expr(2*int((@nf + 2)/2) * (@W / @nf + 0.29))"
nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )"
sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 270 0 1 {name=l28 lab=o}
C {lab_pin.sym} 980 300 0 0 {name=l29 lab=rst_b}
C {lab_pin.sym} 1020 330 0 1 {name=l30 lab=g}
C {lab_pin.sym} 1020 300 0 1 {name=l31 lab=o}
T {M5: reset switch, closed with rst = 1 (gate rst_b low).
Well on o: its junction on g faces o, no DC across it.
W/L 20/0.35, nf = 2 (10 um fingers): Ron 31 kOhm at ss 0.9 V 0 C
with g = o = 0.45 V, a fifth of the 150 kOhm of R1; its drain junction
on g (well on o) adds to Cf, so it is no wider than that. Minimum L for
the least channel charge.} 960 360 0 0 0.2 0.2 {}
