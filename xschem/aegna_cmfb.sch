v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {aegna_cmfb: continuous-time common-mode feedback on two differential-difference pairs.
Pair A compares outp with vcm, pair B outn with vcm; the vcm-side drains sum into the diode Nr, whose gate cmc
drives Mo in aegna_ota (the Mb tail and Mf1/Mf2): outputs above vcm raise cmc, more current into o1 turns M11/M12 on and pulls the outputs down.
Start-up aid: when the reference branch carries less than a ninth of the sense branch (outputs far below vcm, as after
power-down), u falls and Mup1/Mup2 pull the outputs up; at balance u sits at vdd and the aid is off.} -900 -900 0 0 0.3 0.3 {}
C {iopin.sym} -900 -700 0 0 {name=p1 lab=outp}
C {iopin.sym} -900 -670 0 0 {name=p2 lab=outn}
C {iopin.sym} -900 -640 0 0 {name=p3 lab=vcm}
C {iopin.sym} -900 -610 0 0 {name=p4 lab=cmc}
C {iopin.sym} -900 -580 0 0 {name=p5 lab=vbcm}
C {iopin.sym} -900 -550 0 0 {name=p6 lab=pd}
C {iopin.sym} -900 -520 0 0 {name=p7 lab=pd_b}
C {iopin.sym} -900 -490 0 0 {name=p8 lab=vdd}
C {iopin.sym} -900 -460 0 0 {name=p9 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -500 -700 0 0 {name=Mt1 L=4 W=2 nf=2 mult=1 ad="expr(int((@nf + 1)/2) * @W / @nf * 0.29)" as="expr(int((@nf + 2)/2) * @W / @nf * 0.29)" pd="expr(2*int((@nf + 1)/2) * (@W / @nf + 0.29))" ps="expr(2*int((@nf + 2)/2) * (@W / @nf + 0.29))" nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -480 -730 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -520 -700 0 0 {name=l2 lab=vbcm}
C {lab_pin.sym} -480 -670 0 0 {name=l3 lab=ta}
C {lab_pin.sym} -480 -700 0 0 {name=l4 lab=vdd}
T {Mt1/Mt2: pair tails It, 2 units of the vbcm diode (1/4, about 3 nA each): It ~ 6 nA} -440 -720 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -100 -700 0 0 {name=Mt2 L=4 W=2 nf=2 mult=1 ad="expr(int((@nf + 1)/2) * @W / @nf * 0.29)" as="expr(int((@nf + 2)/2) * @W / @nf * 0.29)" pd="expr(2*int((@nf + 1)/2) * (@W / @nf + 0.29))" ps="expr(2*int((@nf + 2)/2) * (@W / @nf + 0.29))" nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -80 -730 0 0 {name=l5 lab=vdd}
C {lab_pin.sym} -120 -700 0 0 {name=l6 lab=vbcm}
C {lab_pin.sym} -80 -670 0 0 {name=l7 lab=tb}
C {lab_pin.sym} -80 -700 0 0 {name=l8 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -600 -500 0 0 {name=MA1 L=1 W=4 nf=1 mult=1 ad="expr(int((@nf + 1)/2) * @W / @nf * 0.29)" as="expr(int((@nf + 2)/2) * @W / @nf * 0.29)" pd="expr(2*int((@nf + 1)/2) * (@W / @nf + 0.29))" ps="expr(2*int((@nf + 2)/2) * (@W / @nf + 0.29))" nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -580 -530 0 0 {name=l9 lab=ta}
C {lab_pin.sym} -620 -500 0 0 {name=l10 lab=outp}
C {lab_pin.sym} -580 -470 0 0 {name=l11 lab=s}
C {lab_pin.sym} -580 -500 0 0 {name=l12 lab=ta}
T {MA1..MB2: 4/1 weak inversion (IC ~ 0.01), well on the pair tail; linear over about +-70 mV of common mode} -540 -520 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -400 -500 0 0 {name=MA2 L=1 W=4 nf=1 mult=1 ad="expr(int((@nf + 1)/2) * @W / @nf * 0.29)" as="expr(int((@nf + 2)/2) * @W / @nf * 0.29)" pd="expr(2*int((@nf + 1)/2) * (@W / @nf + 0.29))" ps="expr(2*int((@nf + 2)/2) * (@W / @nf + 0.29))" nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -380 -530 0 0 {name=l13 lab=ta}
C {lab_pin.sym} -420 -500 0 0 {name=l14 lab=vcm}
C {lab_pin.sym} -380 -470 0 0 {name=l15 lab=cmc}
C {lab_pin.sym} -380 -500 0 0 {name=l16 lab=ta}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -200 -500 0 0 {name=MB1 L=1 W=4 nf=1 mult=1 ad="expr(int((@nf + 1)/2) * @W / @nf * 0.29)" as="expr(int((@nf + 2)/2) * @W / @nf * 0.29)" pd="expr(2*int((@nf + 1)/2) * (@W / @nf + 0.29))" ps="expr(2*int((@nf + 2)/2) * (@W / @nf + 0.29))" nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -180 -530 0 0 {name=l17 lab=tb}
C {lab_pin.sym} -220 -500 0 0 {name=l18 lab=outn}
C {lab_pin.sym} -180 -470 0 0 {name=l19 lab=s}
C {lab_pin.sym} -180 -500 0 0 {name=l20 lab=tb}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -500 0 0 {name=MB2 L=1 W=4 nf=1 mult=1 ad="expr(int((@nf + 1)/2) * @W / @nf * 0.29)" as="expr(int((@nf + 2)/2) * @W / @nf * 0.29)" pd="expr(2*int((@nf + 1)/2) * (@W / @nf + 0.29))" ps="expr(2*int((@nf + 2)/2) * (@W / @nf + 0.29))" nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -530 0 0 {name=l21 lab=tb}
C {lab_pin.sym} -20 -500 0 0 {name=l22 lab=vcm}
C {lab_pin.sym} 20 -470 0 0 {name=l23 lab=cmc}
C {lab_pin.sym} 20 -500 0 0 {name=l24 lab=tb}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -600 -300 0 0 {name=Ns L=4 W=5 nf=5 mult=1 ad="expr(int((@nf + 1)/2) * @W / @nf * 0.29)" as="expr(int((@nf + 2)/2) * @W / @nf * 0.29)" pd="expr(2*int((@nf + 1)/2) * (@W / @nf + 0.29))" ps="expr(2*int((@nf + 2)/2) * (@W / @nf + 0.29))" nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -580 -330 0 0 {name=l25 lab=s}
C {lab_pin.sym} -620 -300 0 0 {name=l26 lab=s}
C {lab_pin.sym} -580 -270 0 0 {name=l27 lab=vss}
C {lab_pin.sym} -580 -300 0 0 {name=l28 lab=vss}
T {Ns, Nr: sense and reference diodes, 5 units of 1/4 each; Nr sets cmc for Mo (7 units) in the OTA} -540 -320 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -400 -300 0 0 {name=Nr L=4 W=5 nf=5 mult=1 ad="expr(int((@nf + 1)/2) * @W / @nf * 0.29)" as="expr(int((@nf + 2)/2) * @W / @nf * 0.29)" pd="expr(2*int((@nf + 1)/2) * (@W / @nf + 0.29))" ps="expr(2*int((@nf + 2)/2) * (@W / @nf + 0.29))" nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -380 -330 0 0 {name=l29 lab=cmc}
C {lab_pin.sym} -420 -300 0 0 {name=l30 lab=cmc}
C {lab_pin.sym} -380 -270 0 0 {name=l31 lab=vss}
C {lab_pin.sym} -380 -300 0 0 {name=l32 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -100 -300 0 0 {name=Mx3 L=4 W=1 nf=1 mult=1 ad="expr(int((@nf + 1)/2) * @W / @nf * 0.29)" as="expr(int((@nf + 2)/2) * @W / @nf * 0.29)" pd="expr(2*int((@nf + 1)/2) * (@W / @nf + 0.29))" ps="expr(2*int((@nf + 2)/2) * (@W / @nf + 0.29))" nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -80 -330 0 0 {name=l33 lab=pr}
C {lab_pin.sym} -120 -300 0 0 {name=l34 lab=cmc}
C {lab_pin.sym} -80 -270 0 0 {name=l35 lab=vss}
C {lab_pin.sym} -80 -300 0 0 {name=l36 lab=vss}
T {Mx3/Mpr: r/5 into a PMOS unit diode; Mu = 9 units gives 9 r/5; Mx1 sinks s/5: u falls only when s > 9 r} -40 -320 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 -300 0 0 {name=Mpr L=4 W=1 nf=1 mult=1 ad="expr(int((@nf + 1)/2) * @W / @nf * 0.29)" as="expr(int((@nf + 2)/2) * @W / @nf * 0.29)" pd="expr(2*int((@nf + 1)/2) * (@W / @nf + 0.29))" ps="expr(2*int((@nf + 2)/2) * (@W / @nf + 0.29))" nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 120 -330 0 0 {name=l37 lab=vdd}
C {lab_pin.sym} 80 -300 0 0 {name=l38 lab=pr}
C {lab_pin.sym} 120 -270 0 0 {name=l39 lab=pr}
C {lab_pin.sym} 120 -300 0 0 {name=l40 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -300 0 0 {name=Mu L=4 W=9 nf=9 mult=1 ad="expr(int((@nf + 1)/2) * @W / @nf * 0.29)" as="expr(int((@nf + 2)/2) * @W / @nf * 0.29)" pd="expr(2*int((@nf + 1)/2) * (@W / @nf + 0.29))" ps="expr(2*int((@nf + 2)/2) * (@W / @nf + 0.29))" nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 -330 0 0 {name=l41 lab=vdd}
C {lab_pin.sym} 280 -300 0 0 {name=l42 lab=pr}
C {lab_pin.sym} 320 -270 0 0 {name=l43 lab=u}
C {lab_pin.sym} 320 -300 0 0 {name=l44 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 -300 0 0 {name=Mx1 L=4 W=1 nf=1 mult=1 ad="expr(int((@nf + 1)/2) * @W / @nf * 0.29)" as="expr(int((@nf + 2)/2) * @W / @nf * 0.29)" pd="expr(2*int((@nf + 1)/2) * (@W / @nf + 0.29))" ps="expr(2*int((@nf + 2)/2) * (@W / @nf + 0.29))" nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 520 -330 0 0 {name=l45 lab=u}
C {lab_pin.sym} 480 -300 0 0 {name=l46 lab=s}
C {lab_pin.sym} 520 -270 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 520 -300 0 0 {name=l48 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -600 -100 0 0 {name=Mup1 L=1 W=1 nf=1 mult=1 ad="expr(int((@nf + 1)/2) * @W / @nf * 0.29)" as="expr(int((@nf + 2)/2) * @W / @nf * 0.29)" pd="expr(2*int((@nf + 1)/2) * (@W / @nf + 0.29))" ps="expr(2*int((@nf + 2)/2) * (@W / @nf + 0.29))" nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -580 -130 0 0 {name=l49 lab=vdd}
C {lab_pin.sym} -620 -100 0 0 {name=l50 lab=u}
C {lab_pin.sym} -580 -70 0 0 {name=l51 lab=outp}
C {lab_pin.sym} -580 -100 0 0 {name=l52 lab=vdd}
T {Mup1/Mup2: start-up pull-ups, 1/1: a few hundred nA with u at 0, fA with u at vdd} -540 -120 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -400 -100 0 0 {name=Mup2 L=1 W=1 nf=1 mult=1 ad="expr(int((@nf + 1)/2) * @W / @nf * 0.29)" as="expr(int((@nf + 2)/2) * @W / @nf * 0.29)" pd="expr(2*int((@nf + 1)/2) * (@W / @nf + 0.29))" ps="expr(2*int((@nf + 2)/2) * (@W / @nf + 0.29))" nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -380 -130 0 0 {name=l53 lab=vdd}
C {lab_pin.sym} -420 -100 0 0 {name=l54 lab=u}
C {lab_pin.sym} -380 -70 0 0 {name=l55 lab=outn}
C {lab_pin.sym} -380 -100 0 0 {name=l56 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -100 -100 0 0 {name=Mz1 L=0.15 W=0.42 nf=1 mult=1 ad="expr(int((@nf + 1)/2) * @W / @nf * 0.29)" as="expr(int((@nf + 2)/2) * @W / @nf * 0.29)" pd="expr(2*int((@nf + 1)/2) * (@W / @nf + 0.29))" ps="expr(2*int((@nf + 2)/2) * (@W / @nf + 0.29))" nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -80 -130 0 0 {name=l57 lab=cmc}
C {lab_pin.sym} -120 -100 0 0 {name=l58 lab=pd}
C {lab_pin.sym} -80 -70 0 0 {name=l59 lab=vss}
C {lab_pin.sym} -80 -100 0 0 {name=l60 lab=vss}
T {Mz1: cmc to vss in power-down (Mo off); Mz2: u to vdd in power-down (start-up aid off, the clamps hold the outputs)} -40 -120 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -100 0 0 {name=Mz2 L=0.15 W=0.42 nf=1 mult=1 ad="expr(int((@nf + 1)/2) * @W / @nf * 0.29)" as="expr(int((@nf + 2)/2) * @W / @nf * 0.29)" pd="expr(2*int((@nf + 1)/2) * (@W / @nf + 0.29))" ps="expr(2*int((@nf + 2)/2) * (@W / @nf + 0.29))" nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -130 0 0 {name=l61 lab=vdd}
C {lab_pin.sym} 280 -100 0 0 {name=l62 lab=pd_b}
C {lab_pin.sym} 320 -70 0 0 {name=l63 lab=u}
C {lab_pin.sym} 320 -100 0 0 {name=l64 lab=vdd}
