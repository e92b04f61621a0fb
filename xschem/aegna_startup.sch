v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {aegna_startup: start-up detector. dead is high while both outputs sit near vss (the larger one under
0.14 V at ff 1.1 V 70 C to 0.25 V at ss 0.9 V 0 C, bench dead), and in OFF. One output in a full-scale
trough leaves the other high and never fires it.} -900 -1400 0 0 0.3 0.3 {}
T {Typed out by xschem/schematics.py} -900 -1480 0 0 0.2 0.2 {}
C {iopin.sym} -1200 -1000 0 0 {name=p1 lab=outp}
C {iopin.sym} -1200 -970 0 0 {name=p2 lab=outn}
C {iopin.sym} -1200 -940 0 0 {name=p3 lab=vbcm}
C {iopin.sym} -1200 -910 0 0 {name=p4 lab=pd_b}
C {iopin.sym} -1200 -880 0 0 {name=p5 lab=dead}
C {iopin.sym} -1200 -850 0 0 {name=p6 lab=vdd}
C {iopin.sym} -1200 -820 0 0 {name=p7 lab=vss}
T {SENSE
Ms1/Ms2: nfet_01v8_lvt 2/1 on the outputs, in parallel, so the higher output decides. Mb: pfet_01v8_lvt
0.42/8 on vbcm, a fraction of a nA, well over the sense pair's leakage with the outputs at vss at every
corner. Mz: k to vdd in OFF, where vbcm is off and the outputs are clamped.} -900 -760 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -900 -700 0 0 {name=Ms1 L=1 W=2 nf=1 mult=1 ad="expr(int((@nf + 1)/2) * @W / @nf * 0.29)" as="expr(int((@nf + 2)/2) * @W / @nf * 0.29)" pd="expr(2*int((@nf + 1)/2) * (@W / @nf + 0.29))" ps="expr(2*int((@nf + 2)/2) * (@W / @nf + 0.29))" nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -880 -730 0 0 {name=l1 lab=k}
C {lab_pin.sym} -920 -700 0 0 {name=l2 lab=outp}
C {lab_pin.sym} -880 -670 0 0 {name=l3 lab=vss}
C {lab_pin.sym} -880 -700 0 0 {name=l4 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -700 -700 0 0 {name=Ms2 L=1 W=2 nf=1 mult=1 ad="expr(int((@nf + 1)/2) * @W / @nf * 0.29)" as="expr(int((@nf + 2)/2) * @W / @nf * 0.29)" pd="expr(2*int((@nf + 1)/2) * (@W / @nf + 0.29))" ps="expr(2*int((@nf + 2)/2) * (@W / @nf + 0.29))" nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -680 -730 0 0 {name=l5 lab=k}
C {lab_pin.sym} -720 -700 0 0 {name=l6 lab=outn}
C {lab_pin.sym} -680 -670 0 0 {name=l7 lab=vss}
C {lab_pin.sym} -680 -700 0 0 {name=l8 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -500 -700 0 0 {name=Mb L=8 W=0.42 nf=1 mult=1 ad="expr(int((@nf + 1)/2) * @W / @nf * 0.29)" as="expr(int((@nf + 2)/2) * @W / @nf * 0.29)" pd="expr(2*int((@nf + 1)/2) * (@W / @nf + 0.29))" ps="expr(2*int((@nf + 2)/2) * (@W / @nf + 0.29))" nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -480 -730 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} -520 -700 0 0 {name=l10 lab=vbcm}
C {lab_pin.sym} -480 -670 0 0 {name=l11 lab=k}
C {lab_pin.sym} -480 -700 0 0 {name=l12 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} -300 -700 0 0 {name=Mz L=0.15 W=0.42 nf=1 mult=1 ad="expr(int((@nf + 1)/2) * @W / @nf * 0.29)" as="expr(int((@nf + 2)/2) * @W / @nf * 0.29)" pd="expr(2*int((@nf + 1)/2) * (@W / @nf + 0.29))" ps="expr(2*int((@nf + 2)/2) * (@W / @nf + 0.29))" nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -280 -730 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} -320 -700 0 0 {name=l14 lab=pd_b}
C {lab_pin.sym} -280 -670 0 0 {name=l15 lab=k}
C {lab_pin.sym} -280 -700 0 0 {name=l16 lab=vdd}
T {OUTPUT
Mi1p/Mi1n: L = 1 um, less current while the slow k passes mid-supply. Mi2p/Mi2n: dead, to the
sequencer's synchroniser.} -900 -460 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} -900 -400 0 0 {name=Mi1p L=1 W=0.42 nf=1 mult=1 ad="expr(int((@nf + 1)/2) * @W / @nf * 0.29)" as="expr(int((@nf + 2)/2) * @W / @nf * 0.29)" pd="expr(2*int((@nf + 1)/2) * (@W / @nf + 0.29))" ps="expr(2*int((@nf + 2)/2) * (@W / @nf + 0.29))" nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -880 -430 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} -920 -400 0 0 {name=l18 lab=k}
C {lab_pin.sym} -880 -370 0 0 {name=l19 lab=alive}
C {lab_pin.sym} -880 -400 0 0 {name=l20 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -700 -400 0 0 {name=Mi1n L=1 W=0.42 nf=1 mult=1 ad="expr(int((@nf + 1)/2) * @W / @nf * 0.29)" as="expr(int((@nf + 2)/2) * @W / @nf * 0.29)" pd="expr(2*int((@nf + 1)/2) * (@W / @nf + 0.29))" ps="expr(2*int((@nf + 2)/2) * (@W / @nf + 0.29))" nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -680 -430 0 0 {name=l21 lab=alive}
C {lab_pin.sym} -720 -400 0 0 {name=l22 lab=k}
C {lab_pin.sym} -680 -370 0 0 {name=l23 lab=vss}
C {lab_pin.sym} -680 -400 0 0 {name=l24 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -500 -400 0 0 {name=Mi2p L=0.15 W=0.42 nf=1 mult=1 ad="expr(int((@nf + 1)/2) * @W / @nf * 0.29)" as="expr(int((@nf + 2)/2) * @W / @nf * 0.29)" pd="expr(2*int((@nf + 1)/2) * (@W / @nf + 0.29))" ps="expr(2*int((@nf + 2)/2) * (@W / @nf + 0.29))" nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -480 -430 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} -520 -400 0 0 {name=l26 lab=alive}
C {lab_pin.sym} -480 -370 0 0 {name=l27 lab=dead}
C {lab_pin.sym} -480 -400 0 0 {name=l28 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -300 -400 0 0 {name=Mi2n L=0.15 W=0.42 nf=1 mult=1 ad="expr(int((@nf + 1)/2) * @W / @nf * 0.29)" as="expr(int((@nf + 2)/2) * @W / @nf * 0.29)" pd="expr(2*int((@nf + 1)/2) * (@W / @nf + 0.29))" ps="expr(2*int((@nf + 2)/2) * (@W / @nf + 0.29))" nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -280 -430 0 0 {name=l29 lab=dead}
C {lab_pin.sym} -320 -400 0 0 {name=l30 lab=alive}
C {lab_pin.sym} -280 -370 0 0 {name=l31 lab=vss}
C {lab_pin.sym} -280 -400 0 0 {name=l32 lab=vss}
