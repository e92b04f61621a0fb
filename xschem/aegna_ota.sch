v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {aegna_ota: two-stage improved recycling folded cascode (TSIRFC), weak inversion, feedforward compensation.
Stage 1: six pfet_01v8_lvt inputs Ma (I/2), Mb (I/4), Mc (I/4); bottom mirror 1:k:m = Ma:Mc:Mb = 1:1:2,
top mirror 1:P:n = Mc10:M10:M14 = 1:3:8, so Gm1 = (m + kP + (P+1)/2) gma1 = 7 gma1.
Stage 2: common-source M11/M12 with the n-ratio copies M13/M14 of the top diodes as loads: the feedforward
Gmf = (k + 1/2) n gma1 = 12 gma1 ~ (1 + CL/Cc) Gm1 puts the Miller zero on the second pole.
Tail M0 of 8 bias units (12.5 nA each, 100 nA) shared by Ma and Mc: Ia ~ 33 nA, Ic ~ 18 nA at tt (otaeq); Mb has its own tail M0b; M0b and Mf1/Mf2
are the common-mode loop's actuators, set through cmc. Power-down: outputs, o1 and cmc-driven nodes clamped.} -1200 -1400 0 0 0.3 0.3 {}
C {iopin.sym} -1200 -1000 0 0 {name=p1 lab=gp}
C {iopin.sym} -1200 -970 0 0 {name=p2 lab=gn}
C {iopin.sym} -1200 -940 0 0 {name=p3 lab=outp}
C {iopin.sym} -1200 -910 0 0 {name=p4 lab=outn}
C {iopin.sym} -1200 -880 0 0 {name=p5 lab=cmc}
C {iopin.sym} -1200 -850 0 0 {name=p6 lab=vbp}
C {iopin.sym} -1200 -820 0 0 {name=p7 lab=vbpc}
C {iopin.sym} -1200 -790 0 0 {name=p8 lab=vbnc}
C {iopin.sym} -1200 -760 0 0 {name=p9 lab=pd}
C {iopin.sym} -1200 -730 0 0 {name=p10 lab=pd_b}
C {iopin.sym} -1200 -700 0 0 {name=p11 lab=vdd}
C {iopin.sym} -1200 -670 0 0 {name=p12 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -800 -1000 0 0 {name=M0 L=2 W=8 nf=8 mult=1 ad="expr(int((@nf + 1)/2) * @W / @nf * 0.29)" as="expr(int((@nf + 2)/2) * @W / @nf * 0.29)" pd="expr(2*int((@nf + 1)/2) * (@W / @nf + 0.29))" ps="expr(2*int((@nf + 2)/2) * (@W / @nf + 0.29))" nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -780 -1030 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -820 -1000 0 0 {name=l2 lab=vbp}
C {lab_pin.sym} -780 -970 0 0 {name=l3 lab=ts}
C {lab_pin.sym} -780 -1000 0 0 {name=l4 lab=vdd}
T {M0: tail of Ma and Mc, 8 bias units (W/L 1/2 each, 12.5 nA): 100 nA = 2x I/2 + 2x I/4; long L for output resistance, weak inversion keeps its Vds >= 0.1 V at ss_cold} -740 -1020 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -300 -1000 0 0 {name=M0b L=2 W=3 nf=3 mult=1 ad="expr(int((@nf + 1)/2) * @W / @nf * 0.29)" as="expr(int((@nf + 2)/2) * @W / @nf * 0.29)" pd="expr(2*int((@nf + 1)/2) * (@W / @nf + 0.29))" ps="expr(2*int((@nf + 2)/2) * (@W / @nf + 0.29))" nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -280 -1030 0 0 {name=l5 lab=vdd}
C {lab_pin.sym} -320 -1000 0 0 {name=l6 lab=tg}
C {lab_pin.sym} -280 -970 0 0 {name=l7 lab=tsb}
C {lab_pin.sym} -280 -1000 0 0 {name=l8 lab=vdd}
T {M0b: tail of Mb, 3x the Mtg diode, set by the common-mode loop (about I/3 at tt)} -240 -1020 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -100 -1000 0 0 {name=Mtg L=2 W=1 nf=1 mult=1 ad="expr(int((@nf + 1)/2) * @W / @nf * 0.29)" as="expr(int((@nf + 2)/2) * @W / @nf * 0.29)" pd="expr(2*int((@nf + 1)/2) * (@W / @nf + 0.29))" ps="expr(2*int((@nf + 2)/2) * (@W / @nf + 0.29))" nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -80 -1030 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} -120 -1000 0 0 {name=l10 lab=tg}
C {lab_pin.sym} -80 -970 0 0 {name=l11 lab=tg}
C {lab_pin.sym} -80 -1000 0 0 {name=l12 lab=vdd}
T {Mtg: diode of the Mb tail mirror, same unit as the bias (W/L 1/2)} -40 -1020 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 -1000 0 0 {name=Mo L=4 W=7 nf=7 mult=1 ad="expr(int((@nf + 1)/2) * @W / @nf * 0.29)" as="expr(int((@nf + 2)/2) * @W / @nf * 0.29)" pd="expr(2*int((@nf + 1)/2) * (@W / @nf + 0.29))" ps="expr(2*int((@nf + 2)/2) * (@W / @nf + 0.29))" nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 120 -1030 0 0 {name=l13 lab=tg}
C {lab_pin.sym} 80 -1000 0 0 {name=l14 lab=cmc}
C {lab_pin.sym} 120 -970 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 120 -1000 0 0 {name=l16 lab=vss}
T {Mo: 7 units of the CMFB reference diode (5 units): 1.4x its current into Mtg, which feeds the Mb tail M0b (x3) and Mf1/Mf2 (x1 each); sized so that the loop is balanced (output common mode on vcm) at tt: a static error there would turn into a common-mode drift under a full-scale tone, when the pairs saturate (design notes)} 160 -1020 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -1000 0 0 {name=Mf1 L=2 W=1 nf=1 mult=1 ad="expr(int((@nf + 1)/2) * @W / @nf * 0.29)" as="expr(int((@nf + 2)/2) * @W / @nf * 0.29)" pd="expr(2*int((@nf + 1)/2) * (@W / @nf + 0.29))" ps="expr(2*int((@nf + 2)/2) * (@W / @nf + 0.29))" nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 -1030 0 0 {name=lMf1s lab=vdd}
C {lab_pin.sym} 280 -1000 0 0 {name=lMf1g lab=tg}
C {lab_pin.sym} 320 -970 0 0 {name=lMf1d lab=o1p}
C {lab_pin.sym} 320 -1000 0 0 {name=lMf1b lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 -1000 0 0 {name=Mf2 L=2 W=1 nf=1 mult=1 ad="expr(int((@nf + 1)/2) * @W / @nf * 0.29)" as="expr(int((@nf + 2)/2) * @W / @nf * 0.29)" pd="expr(2*int((@nf + 1)/2) * (@W / @nf + 0.29))" ps="expr(2*int((@nf + 2)/2) * (@W / @nf + 0.29))" nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 520 -1030 0 0 {name=lMf2s lab=vdd}
C {lab_pin.sym} 480 -1000 0 0 {name=lMf2g lab=tg}
C {lab_pin.sym} 520 -970 0 0 {name=lMf2d lab=o1n}
C {lab_pin.sym} 520 -1000 0 0 {name=lMf2b lab=vdd}
T {Mf1/Mf2: common-mode current into o1p/o1n from the same mirror, one unit each: it acts even when a high input common mode starves the tails, so the state with both outputs near vdd is not an equilibrium} 560 -1020 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -900 -800 0 0 {name=Ma1 L=1 W=40 nf=8 mult=1 ad="expr(int((@nf + 1)/2) * @W / @nf * 0.29)" as="expr(int((@nf + 2)/2) * @W / @nf * 0.29)" pd="expr(2*int((@nf + 1)/2) * (@W / @nf + 0.29))" ps="expr(2*int((@nf + 2)/2) * (@W / @nf + 0.29))" nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -880 -830 0 0 {name=l17 lab=ts}
C {lab_pin.sym} -920 -800 0 0 {name=l18 lab=gp}
C {lab_pin.sym} -880 -770 0 0 {name=l19 lab=da1}
C {lab_pin.sym} -880 -800 0 0 {name=l20 lab=ts}
T {Ma1/Ma2: I/2 each, W/L 40/1 in 8 fingers: IC ~ 0.01, 40 um2 for 1/f; L = 1 um against DIBL, which sets the Ma:Mc split; well on ts} -840 -820 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -500 -800 0 0 {name=Ma2 L=1 W=40 nf=8 mult=1 ad="expr(int((@nf + 1)/2) * @W / @nf * 0.29)" as="expr(int((@nf + 2)/2) * @W / @nf * 0.29)" pd="expr(2*int((@nf + 1)/2) * (@W / @nf + 0.29))" ps="expr(2*int((@nf + 2)/2) * (@W / @nf + 0.29))" nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -480 -830 0 0 {name=l21 lab=ts}
C {lab_pin.sym} -520 -800 0 0 {name=l22 lab=gn}
C {lab_pin.sym} -480 -770 0 0 {name=l23 lab=da2}
C {lab_pin.sym} -480 -800 0 0 {name=l24 lab=ts}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -100 -800 0 0 {name=Mc1 L=1 W=20 nf=4 mult=1 ad="expr(int((@nf + 1)/2) * @W / @nf * 0.29)" as="expr(int((@nf + 2)/2) * @W / @nf * 0.29)" pd="expr(2*int((@nf + 1)/2) * (@W / @nf + 0.29))" ps="expr(2*int((@nf + 2)/2) * (@W / @nf + 0.29))" nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -80 -830 0 0 {name=l25 lab=ts}
C {lab_pin.sym} -120 -800 0 0 {name=l26 lab=gp}
C {lab_pin.sym} -80 -770 0 0 {name=l27 lab=yp}
C {lab_pin.sym} -80 -800 0 0 {name=l28 lab=ts}
T {Mc1/Mc2: I/4 each, half of Ma in the same 5 um fingers (same current density)} -40 -820 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -800 0 0 {name=Mc2 L=1 W=20 nf=4 mult=1 ad="expr(int((@nf + 1)/2) * @W / @nf * 0.29)" as="expr(int((@nf + 2)/2) * @W / @nf * 0.29)" pd="expr(2*int((@nf + 1)/2) * (@W / @nf + 0.29))" ps="expr(2*int((@nf + 2)/2) * (@W / @nf + 0.29))" nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 -830 0 0 {name=l29 lab=ts}
C {lab_pin.sym} 280 -800 0 0 {name=l30 lab=gn}
C {lab_pin.sym} 320 -770 0 0 {name=l31 lab=yn}
C {lab_pin.sym} 320 -800 0 0 {name=l32 lab=ts}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 -800 0 0 {name=Mb1 L=1 W=20 nf=4 mult=1 ad="expr(int((@nf + 1)/2) * @W / @nf * 0.29)" as="expr(int((@nf + 2)/2) * @W / @nf * 0.29)" pd="expr(2*int((@nf + 1)/2) * (@W / @nf + 0.29))" ps="expr(2*int((@nf + 2)/2) * (@W / @nf + 0.29))" nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 720 -830 0 0 {name=l33 lab=tsb}
C {lab_pin.sym} 680 -800 0 0 {name=l34 lab=gp}
C {lab_pin.sym} 720 -770 0 0 {name=l35 lab=fn}
C {lab_pin.sym} 720 -800 0 0 {name=l36 lab=tsb}
T {Mb1/Mb2: I/4 each, straight into the folding nodes; own tail M0b, well on tsb} 760 -820 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 -800 0 0 {name=Mb2 L=1 W=20 nf=4 mult=1 ad="expr(int((@nf + 1)/2) * @W / @nf * 0.29)" as="expr(int((@nf + 2)/2) * @W / @nf * 0.29)" pd="expr(2*int((@nf + 1)/2) * (@W / @nf + 0.29))" ps="expr(2*int((@nf + 2)/2) * (@W / @nf + 0.29))" nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1120 -830 0 0 {name=l37 lab=tsb}
C {lab_pin.sym} 1080 -800 0 0 {name=l38 lab=gn}
C {lab_pin.sym} 1120 -770 0 0 {name=l39 lab=fp}
C {lab_pin.sym} 1120 -800 0 0 {name=l40 lab=tsb}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -900 -500 0 0 {name=Md1 L=0.5 W=2 nf=1 mult=1 ad="expr(int((@nf + 1)/2) * @W / @nf * 0.29)" as="expr(int((@nf + 2)/2) * @W / @nf * 0.29)" pd="expr(2*int((@nf + 1)/2) * (@W / @nf + 0.29))" ps="expr(2*int((@nf + 2)/2) * (@W / @nf + 0.29))" nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -880 -530 0 0 {name=l41 lab=da1}
C {lab_pin.sym} -920 -500 0 0 {name=l42 lab=vbnc}
C {lab_pin.sym} -880 -470 0 0 {name=l43 lab=ea1}
C {lab_pin.sym} -880 -500 0 0 {name=l44 lab=vss}
T {Md1/Md2: cascode of the folding diode (low-voltage cascode): the diode Ma4 sees the same Vds as its copies Mb4, Mc3} -840 -520 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -900 -350 0 0 {name=Ma4 L=1 W=30 nf=1 mult=1 ad="expr(int((@nf + 1)/2) * @W / @nf * 0.29)" as="expr(int((@nf + 2)/2) * @W / @nf * 0.29)" pd="expr(2*int((@nf + 1)/2) * (@W / @nf + 0.29))" ps="expr(2*int((@nf + 2)/2) * (@W / @nf + 0.29))" nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -880 -380 0 0 {name=l45 lab=ea1}
C {lab_pin.sym} -920 -350 0 0 {name=l46 lab=da1}
C {lab_pin.sym} -880 -320 0 0 {name=l47 lab=vss}
C {lab_pin.sym} -880 -350 0 0 {name=l48 lab=vss}
T {Ma4/Ma3: folding diodes, unit 30/1 (30 um2): wide and short keeps the mirror pole near 3x the reset-mode crossover while its 1/f stays near 3 uVrms} -840 -370 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -700 -350 0 0 {name=Mb4 L=1 W=60 nf=2 mult=1 ad="expr(int((@nf + 1)/2) * @W / @nf * 0.29)" as="expr(int((@nf + 2)/2) * @W / @nf * 0.29)" pd="expr(2*int((@nf + 1)/2) * (@W / @nf + 0.29))" ps="expr(2*int((@nf + 2)/2) * (@W / @nf + 0.29))" nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -680 -380 0 0 {name=l49 lab=fp}
C {lab_pin.sym} -720 -350 0 0 {name=l50 lab=da1}
C {lab_pin.sym} -680 -320 0 0 {name=l51 lab=vss}
C {lab_pin.sym} -680 -350 0 0 {name=l52 lab=vss}
T {Mb4/Mb3: m = 2 units} -640 -370 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -500 -350 0 0 {name=Mc4 L=1 W=30 nf=1 mult=1 ad="expr(int((@nf + 1)/2) * @W / @nf * 0.29)" as="expr(int((@nf + 2)/2) * @W / @nf * 0.29)" pd="expr(2*int((@nf + 1)/2) * (@W / @nf + 0.29))" ps="expr(2*int((@nf + 2)/2) * (@W / @nf + 0.29))" nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -480 -380 0 0 {name=l53 lab=yn}
C {lab_pin.sym} -520 -350 0 0 {name=l54 lab=da1}
C {lab_pin.sym} -480 -320 0 0 {name=l55 lab=vss}
C {lab_pin.sym} -480 -350 0 0 {name=l56 lab=vss}
T {Mc4/Mc3: k = 1 unit, into the other side's top diode branch} -440 -370 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -100 -500 0 0 {name=Md2 L=0.5 W=2 nf=1 mult=1 ad="expr(int((@nf + 1)/2) * @W / @nf * 0.29)" as="expr(int((@nf + 2)/2) * @W / @nf * 0.29)" pd="expr(2*int((@nf + 1)/2) * (@W / @nf + 0.29))" ps="expr(2*int((@nf + 2)/2) * (@W / @nf + 0.29))" nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -80 -530 0 0 {name=l57 lab=da2}
C {lab_pin.sym} -120 -500 0 0 {name=l58 lab=vbnc}
C {lab_pin.sym} -80 -470 0 0 {name=l59 lab=ea2}
C {lab_pin.sym} -80 -500 0 0 {name=l60 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -100 -350 0 0 {name=Ma3 L=1 W=30 nf=1 mult=1 ad="expr(int((@nf + 1)/2) * @W / @nf * 0.29)" as="expr(int((@nf + 2)/2) * @W / @nf * 0.29)" pd="expr(2*int((@nf + 1)/2) * (@W / @nf + 0.29))" ps="expr(2*int((@nf + 2)/2) * (@W / @nf + 0.29))" nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -80 -380 0 0 {name=l61 lab=ea2}
C {lab_pin.sym} -120 -350 0 0 {name=l62 lab=da2}
C {lab_pin.sym} -80 -320 0 0 {name=l63 lab=vss}
C {lab_pin.sym} -80 -350 0 0 {name=l64 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 -350 0 0 {name=Mb3 L=1 W=60 nf=2 mult=1 ad="expr(int((@nf + 1)/2) * @W / @nf * 0.29)" as="expr(int((@nf + 2)/2) * @W / @nf * 0.29)" pd="expr(2*int((@nf + 1)/2) * (@W / @nf + 0.29))" ps="expr(2*int((@nf + 2)/2) * (@W / @nf + 0.29))" nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 120 -380 0 0 {name=l65 lab=fn}
C {lab_pin.sym} 80 -350 0 0 {name=l66 lab=da2}
C {lab_pin.sym} 120 -320 0 0 {name=l67 lab=vss}
C {lab_pin.sym} 120 -350 0 0 {name=l68 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 -350 0 0 {name=Mc3 L=1 W=30 nf=1 mult=1 ad="expr(int((@nf + 1)/2) * @W / @nf * 0.29)" as="expr(int((@nf + 2)/2) * @W / @nf * 0.29)" pd="expr(2*int((@nf + 1)/2) * (@W / @nf + 0.29))" ps="expr(2*int((@nf + 2)/2) * (@W / @nf + 0.29))" nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 -380 0 0 {name=l69 lab=yp}
C {lab_pin.sym} 280 -350 0 0 {name=l70 lab=da2}
C {lab_pin.sym} 320 -320 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 320 -350 0 0 {name=l72 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 -500 0 0 {name=Mn7 L=0.5 W=3 nf=1 mult=1 ad="expr(int((@nf + 1)/2) * @W / @nf * 0.29)" as="expr(int((@nf + 2)/2) * @W / @nf * 0.29)" pd="expr(2*int((@nf + 1)/2) * (@W / @nf + 0.29))" ps="expr(2*int((@nf + 2)/2) * (@W / @nf + 0.29))" nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 -530 0 0 {name=l73 lab=o1p}
C {lab_pin.sym} 580 -500 0 0 {name=l74 lab=vbnc}
C {lab_pin.sym} 620 -470 0 0 {name=l75 lab=fp}
C {lab_pin.sym} 620 -500 0 0 {name=l76 lab=vss}
T {Mn7/Mn8: folding cascodes, 3I/4 at the density of the bias diode (about 12 nA per um at L 0.5)} 660 -520 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 -500 0 0 {name=Mn8 L=0.5 W=3 nf=1 mult=1 ad="expr(int((@nf + 1)/2) * @W / @nf * 0.29)" as="expr(int((@nf + 2)/2) * @W / @nf * 0.29)" pd="expr(2*int((@nf + 1)/2) * (@W / @nf + 0.29))" ps="expr(2*int((@nf + 2)/2) * (@W / @nf + 0.29))" nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 -530 0 0 {name=l77 lab=o1n}
C {lab_pin.sym} 980 -500 0 0 {name=l78 lab=vbnc}
C {lab_pin.sym} 1020 -470 0 0 {name=l79 lab=fn}
C {lab_pin.sym} 1020 -500 0 0 {name=l80 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 -350 0 0 {name=Mc5 L=0.5 W=1 nf=1 mult=1 ad="expr(int((@nf + 1)/2) * @W / @nf * 0.29)" as="expr(int((@nf + 2)/2) * @W / @nf * 0.29)" pd="expr(2*int((@nf + 1)/2) * (@W / @nf + 0.29))" ps="expr(2*int((@nf + 2)/2) * (@W / @nf + 0.29))" nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 -380 0 0 {name=l81 lab=xp}
C {lab_pin.sym} 580 -350 0 0 {name=l82 lab=vbnc}
C {lab_pin.sym} 620 -320 0 0 {name=l83 lab=yp}
C {lab_pin.sym} 620 -350 0 0 {name=l84 lab=vss}
T {Mc5/Mc6: cascodes of the top-diode branches (I/4)} 660 -370 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 -350 0 0 {name=Mc6 L=0.5 W=1 nf=1 mult=1 ad="expr(int((@nf + 1)/2) * @W / @nf * 0.29)" as="expr(int((@nf + 2)/2) * @W / @nf * 0.29)" pd="expr(2*int((@nf + 1)/2) * (@W / @nf + 0.29))" ps="expr(2*int((@nf + 2)/2) * (@W / @nf + 0.29))" nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 -380 0 0 {name=l85 lab=xn}
C {lab_pin.sym} 980 -350 0 0 {name=l86 lab=vbnc}
C {lab_pin.sym} 1020 -320 0 0 {name=l87 lab=yn}
C {lab_pin.sym} 1020 -350 0 0 {name=l88 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -900 -100 0 0 {name=Mc10 L=3 W=3 nf=1 mult=1 ad="expr(int((@nf + 1)/2) * @W / @nf * 0.29)" as="expr(int((@nf + 2)/2) * @W / @nf * 0.29)" pd="expr(2*int((@nf + 1)/2) * (@W / @nf + 0.29))" ps="expr(2*int((@nf + 2)/2) * (@W / @nf + 0.29))" nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -880 -130 0 0 {name=l89 lab=vdd}
C {lab_pin.sym} -920 -100 0 0 {name=l90 lab=xp}
C {lab_pin.sym} -880 -70 0 0 {name=l91 lab=xp}
C {lab_pin.sym} -880 -100 0 0 {name=l92 lab=vdd}
T {Mc10/Mc9: top diodes, unit 3/3 (9 um2): its 1/f against the pole fp4 = gm/((1+P+n) Cg)} -840 -120 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -700 -100 0 0 {name=M10 L=3 W=9 nf=3 mult=1 ad="expr(int((@nf + 1)/2) * @W / @nf * 0.29)" as="expr(int((@nf + 2)/2) * @W / @nf * 0.29)" pd="expr(2*int((@nf + 1)/2) * (@W / @nf + 0.29))" ps="expr(2*int((@nf + 2)/2) * (@W / @nf + 0.29))" nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -680 -130 0 0 {name=l93 lab=vdd}
C {lab_pin.sym} -720 -100 0 0 {name=l94 lab=xp}
C {lab_pin.sym} -680 -70 0 0 {name=l95 lab=zp}
C {lab_pin.sym} -680 -100 0 0 {name=l96 lab=vdd}
T {M10/M9: P = 3 units} -640 -120 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -500 -100 0 0 {name=M14 L=3 W=24 nf=8 mult=1 ad="expr(int((@nf + 1)/2) * @W / @nf * 0.29)" as="expr(int((@nf + 2)/2) * @W / @nf * 0.29)" pd="expr(2*int((@nf + 1)/2) * (@W / @nf + 0.29))" ps="expr(2*int((@nf + 2)/2) * (@W / @nf + 0.29))" nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -480 -130 0 0 {name=l97 lab=vdd}
C {lab_pin.sym} -520 -100 0 0 {name=l98 lab=xp}
C {lab_pin.sym} -480 -70 0 0 {name=l99 lab=outn}
C {lab_pin.sym} -480 -100 0 0 {name=l100 lab=vdd}
T {M14/M13: n = 8 units, load of stage 2 and the feedforward: a copy of the diode whose current falls with the input driving this output's gate stage; Gmf/((1+CL/Cc) Gm1) near 1 with Cc 2.6 pF, CL ~ 2.3 pF} -440 -120 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -100 -100 0 0 {name=Mc9 L=3 W=3 nf=1 mult=1 ad="expr(int((@nf + 1)/2) * @W / @nf * 0.29)" as="expr(int((@nf + 2)/2) * @W / @nf * 0.29)" pd="expr(2*int((@nf + 1)/2) * (@W / @nf + 0.29))" ps="expr(2*int((@nf + 2)/2) * (@W / @nf + 0.29))" nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -80 -130 0 0 {name=l101 lab=vdd}
C {lab_pin.sym} -120 -100 0 0 {name=l102 lab=xn}
C {lab_pin.sym} -80 -70 0 0 {name=l103 lab=xn}
C {lab_pin.sym} -80 -100 0 0 {name=l104 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 -100 0 0 {name=M9 L=3 W=9 nf=3 mult=1 ad="expr(int((@nf + 1)/2) * @W / @nf * 0.29)" as="expr(int((@nf + 2)/2) * @W / @nf * 0.29)" pd="expr(2*int((@nf + 1)/2) * (@W / @nf + 0.29))" ps="expr(2*int((@nf + 2)/2) * (@W / @nf + 0.29))" nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 120 -130 0 0 {name=l105 lab=vdd}
C {lab_pin.sym} 80 -100 0 0 {name=l106 lab=xn}
C {lab_pin.sym} 120 -70 0 0 {name=l107 lab=zn}
C {lab_pin.sym} 120 -100 0 0 {name=l108 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -100 0 0 {name=M13 L=3 W=24 nf=8 mult=1 ad="expr(int((@nf + 1)/2) * @W / @nf * 0.29)" as="expr(int((@nf + 2)/2) * @W / @nf * 0.29)" pd="expr(2*int((@nf + 1)/2) * (@W / @nf + 0.29))" ps="expr(2*int((@nf + 2)/2) * (@W / @nf + 0.29))" nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 -130 0 0 {name=l109 lab=vdd}
C {lab_pin.sym} 280 -100 0 0 {name=l110 lab=xn}
C {lab_pin.sym} 320 -70 0 0 {name=l111 lab=outp}
C {lab_pin.sym} 320 -100 0 0 {name=l112 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -100 0 0 {name=Mp10 L=0.5 W=3 nf=1 mult=1 ad="expr(int((@nf + 1)/2) * @W / @nf * 0.29)" as="expr(int((@nf + 2)/2) * @W / @nf * 0.29)" pd="expr(2*int((@nf + 1)/2) * (@W / @nf + 0.29))" ps="expr(2*int((@nf + 2)/2) * (@W / @nf + 0.29))" nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 -130 0 0 {name=l113 lab=zp}
C {lab_pin.sym} 580 -100 0 0 {name=l114 lab=vbpc}
C {lab_pin.sym} 620 -70 0 0 {name=l115 lab=o1p}
C {lab_pin.sym} 620 -100 0 0 {name=l116 lab=vdd}
T {Mp10/Mp9: top cascodes (3I/4) at the density of the vbpc bias diode} 660 -120 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 -100 0 0 {name=Mp9 L=0.5 W=3 nf=1 mult=1 ad="expr(int((@nf + 1)/2) * @W / @nf * 0.29)" as="expr(int((@nf + 2)/2) * @W / @nf * 0.29)" pd="expr(2*int((@nf + 1)/2) * (@W / @nf + 0.29))" ps="expr(2*int((@nf + 2)/2) * (@W / @nf + 0.29))" nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 -130 0 0 {name=l117 lab=zn}
C {lab_pin.sym} 980 -100 0 0 {name=l118 lab=vbpc}
C {lab_pin.sym} 1020 -70 0 0 {name=l119 lab=o1n}
C {lab_pin.sym} 1020 -100 0 0 {name=l120 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -900 200 0 0 {name=M11 L=1 W=8 nf=4 mult=1 ad="expr(int((@nf + 1)/2) * @W / @nf * 0.29)" as="expr(int((@nf + 2)/2) * @W / @nf * 0.29)" pd="expr(2*int((@nf + 1)/2) * (@W / @nf + 0.29))" ps="expr(2*int((@nf + 2)/2) * (@W / @nf + 0.29))" nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -880 170 0 0 {name=l121 lab=outp}
C {lab_pin.sym} -920 200 0 0 {name=l122 lab=o1p}
C {lab_pin.sym} -880 230 0 0 {name=l123 lab=vss}
C {lab_pin.sym} -880 200 0 0 {name=l124 lab=vss}
T {M11/M12: stage 2 (Gm2 = gm11), 8/1 in 4 fingers: Vgs ~ 0.35 V keeps o1 inside the cascode window at 0.9 V} -840 180 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -500 200 0 0 {name=M12 L=1 W=8 nf=4 mult=1 ad="expr(int((@nf + 1)/2) * @W / @nf * 0.29)" as="expr(int((@nf + 2)/2) * @W / @nf * 0.29)" pd="expr(2*int((@nf + 1)/2) * (@W / @nf + 0.29))" ps="expr(2*int((@nf + 2)/2) * (@W / @nf + 0.29))" nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -480 170 0 0 {name=l125 lab=outn}
C {lab_pin.sym} -520 200 0 0 {name=l126 lab=o1n}
C {lab_pin.sym} -480 230 0 0 {name=l127 lab=vss}
C {lab_pin.sym} -480 200 0 0 {name=l128 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} -100 200 0 0 {name=Cc1 model=cap_mim_m3_1 W=36 L=36 MF=1 spiceprefix=X}
C {lab_pin.sym} -100 170 0 0 {name=l129 lab=o1p}
C {lab_pin.sym} -100 230 0 0 {name=l130 lab=outp}
T {Cc1/Cc2: Miller capacitors, 36x36 um = 2.6 pF: GBW = Gm1/Cc ~ 300 kHz; top plate on o1, bottom plate (substrate parasitic) on the output} -60 180 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 200 0 0 {name=Cc2 model=cap_mim_m3_1 W=36 L=36 MF=1 spiceprefix=X}
C {lab_pin.sym} 300 170 0 0 {name=l131 lab=o1n}
C {lab_pin.sym} 300 230 0 0 {name=l132 lab=outn}
C {sky130_fd_pr/nfet_01v8.sym} -900 500 0 0 {name=Mz1 L=0.15 W=0.42 nf=1 mult=1 ad="expr(int((@nf + 1)/2) * @W / @nf * 0.29)" as="expr(int((@nf + 2)/2) * @W / @nf * 0.29)" pd="expr(2*int((@nf + 1)/2) * (@W / @nf + 0.29))" ps="expr(2*int((@nf + 2)/2) * (@W / @nf + 0.29))" nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -880 470 0 0 {name=l133 lab=outp}
C {lab_pin.sym} -920 500 0 0 {name=l134 lab=pd}
C {lab_pin.sym} -880 530 0 0 {name=l135 lab=vss}
C {lab_pin.sym} -880 500 0 0 {name=l136 lab=vss}
T {Mz1..Mz4: power-down clamps of outp, outn, o1p, o1n to vss (minimum standard-Vt devices: little leakage, little load)} -840 480 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} -700 500 0 0 {name=Mz2 L=0.15 W=0.42 nf=1 mult=1 ad="expr(int((@nf + 1)/2) * @W / @nf * 0.29)" as="expr(int((@nf + 2)/2) * @W / @nf * 0.29)" pd="expr(2*int((@nf + 1)/2) * (@W / @nf + 0.29))" ps="expr(2*int((@nf + 2)/2) * (@W / @nf + 0.29))" nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -680 470 0 0 {name=l137 lab=outn}
C {lab_pin.sym} -720 500 0 0 {name=l138 lab=pd}
C {lab_pin.sym} -680 530 0 0 {name=l139 lab=vss}
C {lab_pin.sym} -680 500 0 0 {name=l140 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -500 500 0 0 {name=Mz3 L=0.15 W=0.42 nf=1 mult=1 ad="expr(int((@nf + 1)/2) * @W / @nf * 0.29)" as="expr(int((@nf + 2)/2) * @W / @nf * 0.29)" pd="expr(2*int((@nf + 1)/2) * (@W / @nf + 0.29))" ps="expr(2*int((@nf + 2)/2) * (@W / @nf + 0.29))" nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -480 470 0 0 {name=l141 lab=o1p}
C {lab_pin.sym} -520 500 0 0 {name=l142 lab=pd}
C {lab_pin.sym} -480 530 0 0 {name=l143 lab=vss}
C {lab_pin.sym} -480 500 0 0 {name=l144 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -300 500 0 0 {name=Mz4 L=0.15 W=0.42 nf=1 mult=1 ad="expr(int((@nf + 1)/2) * @W / @nf * 0.29)" as="expr(int((@nf + 2)/2) * @W / @nf * 0.29)" pd="expr(2*int((@nf + 1)/2) * (@W / @nf + 0.29))" ps="expr(2*int((@nf + 2)/2) * (@W / @nf + 0.29))" nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -280 470 0 0 {name=l145 lab=o1n}
C {lab_pin.sym} -320 500 0 0 {name=l146 lab=pd}
C {lab_pin.sym} -280 530 0 0 {name=l147 lab=vss}
C {lab_pin.sym} -280 500 0 0 {name=l148 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 500 0 0 {name=Mz5 L=0.15 W=0.42 nf=1 mult=1 ad="expr(int((@nf + 1)/2) * @W / @nf * 0.29)" as="expr(int((@nf + 2)/2) * @W / @nf * 0.29)" pd="expr(2*int((@nf + 1)/2) * (@W / @nf + 0.29))" ps="expr(2*int((@nf + 2)/2) * (@W / @nf + 0.29))" nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 470 0 0 {name=l149 lab=vdd}
C {lab_pin.sym} -20 500 0 0 {name=l150 lab=pd_b}
C {lab_pin.sym} 20 530 0 0 {name=l151 lab=xp}
C {lab_pin.sym} 20 500 0 0 {name=l152 lab=vdd}
T {Mz5..Mz7: power-down pull-ups of the top diodes and of the Mb-tail diode: M9, M10, M13, M14 and M0b off} 60 480 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 500 0 0 {name=Mz6 L=0.15 W=0.42 nf=1 mult=1 ad="expr(int((@nf + 1)/2) * @W / @nf * 0.29)" as="expr(int((@nf + 2)/2) * @W / @nf * 0.29)" pd="expr(2*int((@nf + 1)/2) * (@W / @nf + 0.29))" ps="expr(2*int((@nf + 2)/2) * (@W / @nf + 0.29))" nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 470 0 0 {name=l153 lab=vdd}
C {lab_pin.sym} 180 500 0 0 {name=l154 lab=pd_b}
C {lab_pin.sym} 220 530 0 0 {name=l155 lab=xn}
C {lab_pin.sym} 220 500 0 0 {name=l156 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 400 500 0 0 {name=Mz7 L=0.15 W=0.42 nf=1 mult=1 ad="expr(int((@nf + 1)/2) * @W / @nf * 0.29)" as="expr(int((@nf + 2)/2) * @W / @nf * 0.29)" pd="expr(2*int((@nf + 1)/2) * (@W / @nf + 0.29))" ps="expr(2*int((@nf + 2)/2) * (@W / @nf + 0.29))" nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 470 0 0 {name=l157 lab=vdd}
C {lab_pin.sym} 380 500 0 0 {name=l158 lab=pd_b}
C {lab_pin.sym} 420 530 0 0 {name=l159 lab=tg}
C {lab_pin.sym} 420 500 0 0 {name=l160 lab=vdd}
