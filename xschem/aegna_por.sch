v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {aegna_por: supply-level power-on reset of one channel, independent of iref and clk.
por is high while vdd is under the release level (0.48 V at ff 1.1 V 70 C to 0.78 V at ss 0.9 V 0 C,
bench por) and sets the sequencer's OFF state; it falls once vdd is above it.} -900 -1400 0 0 0.3 0.3 {}
T {Typed out by xschem/schematics.py} -900 -1480 0 0 0.2 0.2 {}
C {iopin.sym} -1200 -1000 0 0 {name=p1 lab=por}
C {iopin.sym} -1200 -970 0 0 {name=p2 lab=vdd}
C {iopin.sym} -1200 -940 0 0 {name=p3 lab=vss}
T {SENSE
Ml: zero-Vgs nfet_01v8_lvt, its leakage (pA) the stack's current. Md1/Md2: pfet_01v8_lvt diodes 0.42/20,
each well on its own source, so a sits two diode drops at that current under vdd. Both drops track the
lvt thresholds that set where the amplifier can start.} -900 -760 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -900 -700 0 0 {name=Md1 L=20 W=0.42 nf=1 mult=1 ad="expr(int((@nf + 1)/2) * @W / @nf * 0.29)" as="expr(int((@nf + 2)/2) * @W / @nf * 0.29)" pd="expr(2*int((@nf + 1)/2) * (@W / @nf + 0.29))" ps="expr(2*int((@nf + 2)/2) * (@W / @nf + 0.29))" nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -880 -730 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -920 -700 0 0 {name=l2 lab=s}
C {lab_pin.sym} -880 -670 0 0 {name=l3 lab=s}
C {lab_pin.sym} -880 -700 0 0 {name=l4 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -700 -700 0 0 {name=Md2 L=20 W=0.42 nf=1 mult=1 ad="expr(int((@nf + 1)/2) * @W / @nf * 0.29)" as="expr(int((@nf + 2)/2) * @W / @nf * 0.29)" pd="expr(2*int((@nf + 1)/2) * (@W / @nf + 0.29))" ps="expr(2*int((@nf + 2)/2) * (@W / @nf + 0.29))" nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -680 -730 0 0 {name=l5 lab=s}
C {lab_pin.sym} -720 -700 0 0 {name=l6 lab=a}
C {lab_pin.sym} -680 -670 0 0 {name=l7 lab=a}
C {lab_pin.sym} -680 -700 0 0 {name=l8 lab=s}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -500 -700 0 0 {name=Ml L=0.5 W=4 nf=1 mult=1 ad="expr(int((@nf + 1)/2) * @W / @nf * 0.29)" as="expr(int((@nf + 2)/2) * @W / @nf * 0.29)" pd="expr(2*int((@nf + 1)/2) * (@W / @nf + 0.29))" ps="expr(2*int((@nf + 2)/2) * (@W / @nf + 0.29))" nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -480 -730 0 0 {name=l9 lab=a}
C {lab_pin.sym} -520 -700 0 0 {name=l10 lab=vss}
C {lab_pin.sym} -480 -670 0 0 {name=l11 lab=vss}
C {lab_pin.sym} -480 -700 0 0 {name=l12 lab=vss}
T {COMPARATOR
Mu1..Mu8: copies of Md1, eight times the stack's current into k. Mc: nfet_01v8 0.42/8 on a, far weaker
than Ml at the same gate voltage, so k falls only once a stands a few hundred mV over vss, where Mc
carries the eight copies' current. Ck (about 30 fF) holds k at vdd while a fast ramp outruns the pA currents.} -900 -460 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -900 -400 0 0 {name=Mu1 L=20 W=0.42 nf=1 mult=1 ad="expr(int((@nf + 1)/2) * @W / @nf * 0.29)" as="expr(int((@nf + 2)/2) * @W / @nf * 0.29)" pd="expr(2*int((@nf + 1)/2) * (@W / @nf + 0.29))" ps="expr(2*int((@nf + 2)/2) * (@W / @nf + 0.29))" nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -880 -430 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} -920 -400 0 0 {name=l14 lab=s}
C {lab_pin.sym} -880 -370 0 0 {name=l15 lab=k}
C {lab_pin.sym} -880 -400 0 0 {name=l16 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -700 -400 0 0 {name=Mu2 L=20 W=0.42 nf=1 mult=1 ad="expr(int((@nf + 1)/2) * @W / @nf * 0.29)" as="expr(int((@nf + 2)/2) * @W / @nf * 0.29)" pd="expr(2*int((@nf + 1)/2) * (@W / @nf + 0.29))" ps="expr(2*int((@nf + 2)/2) * (@W / @nf + 0.29))" nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -680 -430 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} -720 -400 0 0 {name=l18 lab=s}
C {lab_pin.sym} -680 -370 0 0 {name=l19 lab=k}
C {lab_pin.sym} -680 -400 0 0 {name=l20 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -500 -400 0 0 {name=Mu3 L=20 W=0.42 nf=1 mult=1 ad="expr(int((@nf + 1)/2) * @W / @nf * 0.29)" as="expr(int((@nf + 2)/2) * @W / @nf * 0.29)" pd="expr(2*int((@nf + 1)/2) * (@W / @nf + 0.29))" ps="expr(2*int((@nf + 2)/2) * (@W / @nf + 0.29))" nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -480 -430 0 0 {name=l21 lab=vdd}
C {lab_pin.sym} -520 -400 0 0 {name=l22 lab=s}
C {lab_pin.sym} -480 -370 0 0 {name=l23 lab=k}
C {lab_pin.sym} -480 -400 0 0 {name=l24 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -300 -400 0 0 {name=Mu4 L=20 W=0.42 nf=1 mult=1 ad="expr(int((@nf + 1)/2) * @W / @nf * 0.29)" as="expr(int((@nf + 2)/2) * @W / @nf * 0.29)" pd="expr(2*int((@nf + 1)/2) * (@W / @nf + 0.29))" ps="expr(2*int((@nf + 2)/2) * (@W / @nf + 0.29))" nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -280 -430 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} -320 -400 0 0 {name=l26 lab=s}
C {lab_pin.sym} -280 -370 0 0 {name=l27 lab=k}
C {lab_pin.sym} -280 -400 0 0 {name=l28 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -100 -400 0 0 {name=Mu5 L=20 W=0.42 nf=1 mult=1 ad="expr(int((@nf + 1)/2) * @W / @nf * 0.29)" as="expr(int((@nf + 2)/2) * @W / @nf * 0.29)" pd="expr(2*int((@nf + 1)/2) * (@W / @nf + 0.29))" ps="expr(2*int((@nf + 2)/2) * (@W / @nf + 0.29))" nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -80 -430 0 0 {name=l29 lab=vdd}
C {lab_pin.sym} -120 -400 0 0 {name=l30 lab=s}
C {lab_pin.sym} -80 -370 0 0 {name=l31 lab=k}
C {lab_pin.sym} -80 -400 0 0 {name=l32 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 -400 0 0 {name=Mu6 L=20 W=0.42 nf=1 mult=1 ad="expr(int((@nf + 1)/2) * @W / @nf * 0.29)" as="expr(int((@nf + 2)/2) * @W / @nf * 0.29)" pd="expr(2*int((@nf + 1)/2) * (@W / @nf + 0.29))" ps="expr(2*int((@nf + 2)/2) * (@W / @nf + 0.29))" nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 120 -430 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} 80 -400 0 0 {name=l34 lab=s}
C {lab_pin.sym} 120 -370 0 0 {name=l35 lab=k}
C {lab_pin.sym} 120 -400 0 0 {name=l36 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -400 0 0 {name=Mu7 L=20 W=0.42 nf=1 mult=1 ad="expr(int((@nf + 1)/2) * @W / @nf * 0.29)" as="expr(int((@nf + 2)/2) * @W / @nf * 0.29)" pd="expr(2*int((@nf + 1)/2) * (@W / @nf + 0.29))" ps="expr(2*int((@nf + 2)/2) * (@W / @nf + 0.29))" nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 -430 0 0 {name=l37 lab=vdd}
C {lab_pin.sym} 280 -400 0 0 {name=l38 lab=s}
C {lab_pin.sym} 320 -370 0 0 {name=l39 lab=k}
C {lab_pin.sym} 320 -400 0 0 {name=l40 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 -400 0 0 {name=Mu8 L=20 W=0.42 nf=1 mult=1 ad="expr(int((@nf + 1)/2) * @W / @nf * 0.29)" as="expr(int((@nf + 2)/2) * @W / @nf * 0.29)" pd="expr(2*int((@nf + 1)/2) * (@W / @nf + 0.29))" ps="expr(2*int((@nf + 2)/2) * (@W / @nf + 0.29))" nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 520 -430 0 0 {name=l41 lab=vdd}
C {lab_pin.sym} 480 -400 0 0 {name=l42 lab=s}
C {lab_pin.sym} 520 -370 0 0 {name=l43 lab=k}
C {lab_pin.sym} 520 -400 0 0 {name=l44 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 700 -400 0 0 {name=Mc L=8 W=0.42 nf=1 mult=1 ad="expr(int((@nf + 1)/2) * @W / @nf * 0.29)" as="expr(int((@nf + 2)/2) * @W / @nf * 0.29)" pd="expr(2*int((@nf + 1)/2) * (@W / @nf + 0.29))" ps="expr(2*int((@nf + 2)/2) * (@W / @nf + 0.29))" nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 -430 0 0 {name=l45 lab=k}
C {lab_pin.sym} 680 -400 0 0 {name=l46 lab=a}
C {lab_pin.sym} 720 -370 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 720 -400 0 0 {name=l48 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 -400 0 0 {name=Ck model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {lab_pin.sym} 900 -430 0 0 {name=l49 lab=vdd}
C {lab_pin.sym} 900 -370 0 0 {name=l50 lab=k}
T {HYSTERESIS
Mh1..Mh3: three more Mc units, switched in by Mhs once released: the level on a falling supply is
nUT ln 4 (about 50 mV of a, estimated) lower. a follows a falling supply only through Ml's pA, so on a
slow fall por rises again well under the release level, and at ss 0.9 V 0 C not at all.} -900 -160 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} -900 -100 0 0 {name=Mh1 L=8 W=0.42 nf=1 mult=1 ad="expr(int((@nf + 1)/2) * @W / @nf * 0.29)" as="expr(int((@nf + 2)/2) * @W / @nf * 0.29)" pd="expr(2*int((@nf + 1)/2) * (@W / @nf + 0.29))" ps="expr(2*int((@nf + 2)/2) * (@W / @nf + 0.29))" nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -880 -130 0 0 {name=l51 lab=kh}
C {lab_pin.sym} -920 -100 0 0 {name=l52 lab=a}
C {lab_pin.sym} -880 -70 0 0 {name=l53 lab=vss}
C {lab_pin.sym} -880 -100 0 0 {name=l54 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -700 -100 0 0 {name=Mh2 L=8 W=0.42 nf=1 mult=1 ad="expr(int((@nf + 1)/2) * @W / @nf * 0.29)" as="expr(int((@nf + 2)/2) * @W / @nf * 0.29)" pd="expr(2*int((@nf + 1)/2) * (@W / @nf + 0.29))" ps="expr(2*int((@nf + 2)/2) * (@W / @nf + 0.29))" nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -680 -130 0 0 {name=l55 lab=kh}
C {lab_pin.sym} -720 -100 0 0 {name=l56 lab=a}
C {lab_pin.sym} -680 -70 0 0 {name=l57 lab=vss}
C {lab_pin.sym} -680 -100 0 0 {name=l58 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -500 -100 0 0 {name=Mh3 L=8 W=0.42 nf=1 mult=1 ad="expr(int((@nf + 1)/2) * @W / @nf * 0.29)" as="expr(int((@nf + 2)/2) * @W / @nf * 0.29)" pd="expr(2*int((@nf + 1)/2) * (@W / @nf + 0.29))" ps="expr(2*int((@nf + 2)/2) * (@W / @nf + 0.29))" nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -480 -130 0 0 {name=l59 lab=kh}
C {lab_pin.sym} -520 -100 0 0 {name=l60 lab=a}
C {lab_pin.sym} -480 -70 0 0 {name=l61 lab=vss}
C {lab_pin.sym} -480 -100 0 0 {name=l62 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -300 -100 0 0 {name=Mhs L=0.5 W=0.42 nf=1 mult=1 ad="expr(int((@nf + 1)/2) * @W / @nf * 0.29)" as="expr(int((@nf + 2)/2) * @W / @nf * 0.29)" pd="expr(2*int((@nf + 1)/2) * (@W / @nf + 0.29))" ps="expr(2*int((@nf + 2)/2) * (@W / @nf + 0.29))" nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -280 -130 0 0 {name=l63 lab=k}
C {lab_pin.sym} -320 -100 0 0 {name=l64 lab=por_b}
C {lab_pin.sym} -280 -70 0 0 {name=l65 lab=kh}
C {lab_pin.sym} -280 -100 0 0 {name=l66 lab=vss}
T {OUTPUT
Mi1p/Mi1n: L = 1 um, less current while the slow k passes mid-supply. Mi2p/Mi2n: por.} -900 140 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} -900 200 0 0 {name=Mi1p L=1 W=0.42 nf=1 mult=1 ad="expr(int((@nf + 1)/2) * @W / @nf * 0.29)" as="expr(int((@nf + 2)/2) * @W / @nf * 0.29)" pd="expr(2*int((@nf + 1)/2) * (@W / @nf + 0.29))" ps="expr(2*int((@nf + 2)/2) * (@W / @nf + 0.29))" nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -880 170 0 0 {name=l67 lab=vdd}
C {lab_pin.sym} -920 200 0 0 {name=l68 lab=k}
C {lab_pin.sym} -880 230 0 0 {name=l69 lab=por_b}
C {lab_pin.sym} -880 200 0 0 {name=l70 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -700 200 0 0 {name=Mi1n L=1 W=0.42 nf=1 mult=1 ad="expr(int((@nf + 1)/2) * @W / @nf * 0.29)" as="expr(int((@nf + 2)/2) * @W / @nf * 0.29)" pd="expr(2*int((@nf + 1)/2) * (@W / @nf + 0.29))" ps="expr(2*int((@nf + 2)/2) * (@W / @nf + 0.29))" nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -680 170 0 0 {name=l71 lab=por_b}
C {lab_pin.sym} -720 200 0 0 {name=l72 lab=k}
C {lab_pin.sym} -680 230 0 0 {name=l73 lab=vss}
C {lab_pin.sym} -680 200 0 0 {name=l74 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -500 200 0 0 {name=Mi2p L=0.15 W=0.42 nf=1 mult=1 ad="expr(int((@nf + 1)/2) * @W / @nf * 0.29)" as="expr(int((@nf + 2)/2) * @W / @nf * 0.29)" pd="expr(2*int((@nf + 1)/2) * (@W / @nf + 0.29))" ps="expr(2*int((@nf + 2)/2) * (@W / @nf + 0.29))" nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -480 170 0 0 {name=l75 lab=vdd}
C {lab_pin.sym} -520 200 0 0 {name=l76 lab=por_b}
C {lab_pin.sym} -480 230 0 0 {name=l77 lab=por}
C {lab_pin.sym} -480 200 0 0 {name=l78 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -300 200 0 0 {name=Mi2n L=0.15 W=0.42 nf=1 mult=1 ad="expr(int((@nf + 1)/2) * @W / @nf * 0.29)" as="expr(int((@nf + 2)/2) * @W / @nf * 0.29)" pd="expr(2*int((@nf + 1)/2) * (@W / @nf + 0.29))" ps="expr(2*int((@nf + 2)/2) * (@W / @nf + 0.29))" nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -280 170 0 0 {name=l79 lab=por}
C {lab_pin.sym} -320 200 0 0 {name=l80 lab=por_b}
C {lab_pin.sym} -280 230 0 0 {name=l81 lab=vss}
C {lab_pin.sym} -280 200 0 0 {name=l82 lab=vss}
