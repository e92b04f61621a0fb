v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {aegna_bias: master and local bias of one channel.
Master: the reference current sunk at iref flows through the 2-unit PMOS diode Mr (unit W/L 1/2,
12.5 nA); its gate vbp feeds every PMOS current source of the OTA. Local: vbn, vbpc, vbnc, vbcm and vcm.
Power-down: iref clamped to vss and cut from vbp, PMOS gate lines to vdd, NMOS gate lines and vcm to vss.} -900 -1400 0 0 0.3 0.3 {}
T {Typed out by xschem/schematics.py} -900 -1480 0 0 0.2 0.2 {}
C {iopin.sym} -1200 -1000 0 0 {name=p1 lab=iref}
C {iopin.sym} -1200 -970 0 0 {name=p2 lab=pd}
C {iopin.sym} -1200 -940 0 0 {name=p3 lab=pd_b}
C {iopin.sym} -1200 -910 0 0 {name=p4 lab=vbp}
C {iopin.sym} -1200 -880 0 0 {name=p5 lab=vbpc}
C {iopin.sym} -1200 -850 0 0 {name=p6 lab=vbn}
C {iopin.sym} -1200 -820 0 0 {name=p7 lab=vbnc}
C {iopin.sym} -1200 -790 0 0 {name=p8 lab=vbcm}
C {iopin.sym} -1200 -760 0 0 {name=p9 lab=vcm}
C {iopin.sym} -1200 -730 0 0 {name=p10 lab=vdd}
C {iopin.sym} -1200 -700 0 0 {name=p11 lab=vss}
T {MASTER
Mr: master diode, its drain on the iref pin. Msw and Msn close the diode (gate to drain) when pd = 0 and carry
no DC current; Msn is there because the lvt PMOS alone, at Vsg = V(iref), is near 1 GOhm at sf 0.9 V 0 C.
Mci: iref clamp. Mcp: vbp to vdd in power-down.} -900 -760 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -900 -700 0 0 {name=Mr L=2 W=2 nf=2 mult=1 ad="expr(int((@nf + 1)/2) * @W / @nf * 0.29)" as="expr(int((@nf + 2)/2) * @W / @nf * 0.29)" pd="expr(2*int((@nf + 1)/2) * (@W / @nf + 0.29))" ps="expr(2*int((@nf + 2)/2) * (@W / @nf + 0.29))" nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -880 -730 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -920 -700 0 0 {name=l2 lab=vbp}
C {lab_pin.sym} -880 -670 0 0 {name=l3 lab=iref}
C {lab_pin.sym} -880 -700 0 0 {name=l4 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -700 -700 0 0 {name=Msw L=0.5 W=1 nf=1 mult=1 ad="expr(int((@nf + 1)/2) * @W / @nf * 0.29)" as="expr(int((@nf + 2)/2) * @W / @nf * 0.29)" pd="expr(2*int((@nf + 1)/2) * (@W / @nf + 0.29))" ps="expr(2*int((@nf + 2)/2) * (@W / @nf + 0.29))" nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -680 -730 0 0 {name=l5 lab=iref}
C {lab_pin.sym} -720 -700 0 0 {name=l6 lab=pd}
C {lab_pin.sym} -680 -670 0 0 {name=l7 lab=vbp}
C {lab_pin.sym} -680 -700 0 0 {name=l8 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -500 -700 0 0 {name=Msn L=0.5 W=2 nf=1 mult=1 ad="expr(int((@nf + 1)/2) * @W / @nf * 0.29)" as="expr(int((@nf + 2)/2) * @W / @nf * 0.29)" pd="expr(2*int((@nf + 1)/2) * (@W / @nf + 0.29))" ps="expr(2*int((@nf + 2)/2) * (@W / @nf + 0.29))" nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -480 -730 0 0 {name=l9 lab=vbp}
C {lab_pin.sym} -520 -700 0 0 {name=l10 lab=pd_b}
C {lab_pin.sym} -480 -670 0 0 {name=l11 lab=iref}
C {lab_pin.sym} -480 -700 0 0 {name=l12 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -300 -700 0 0 {name=Mci L=0.15 W=0.42 nf=1 mult=1 ad="expr(int((@nf + 1)/2) * @W / @nf * 0.29)" as="expr(int((@nf + 2)/2) * @W / @nf * 0.29)" pd="expr(2*int((@nf + 1)/2) * (@W / @nf + 0.29))" ps="expr(2*int((@nf + 2)/2) * (@W / @nf + 0.29))" nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -280 -730 0 0 {name=l13 lab=iref}
C {lab_pin.sym} -320 -700 0 0 {name=l14 lab=pd}
C {lab_pin.sym} -280 -670 0 0 {name=l15 lab=vss}
C {lab_pin.sym} -280 -700 0 0 {name=l16 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -100 -700 0 0 {name=Mcp L=0.15 W=0.42 nf=1 mult=1 ad="expr(int((@nf + 1)/2) * @W / @nf * 0.29)" as="expr(int((@nf + 2)/2) * @W / @nf * 0.29)" pd="expr(2*int((@nf + 1)/2) * (@W / @nf + 0.29))" ps="expr(2*int((@nf + 2)/2) * (@W / @nf + 0.29))" nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -80 -730 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} -120 -700 0 0 {name=l18 lab=pd_b}
C {lab_pin.sym} -80 -670 0 0 {name=l19 lab=vbp}
C {lab_pin.sym} -80 -700 0 0 {name=l20 lab=vdd}
T {VBN
Mp1: 1/8 of the unit (L 8) into the vbn diode Mn1 (nfet_01v8_lvt 1/8): iref/8, also the gate line of
the input networks' pseudo-resistor drive. Mcn: vbn to vss in power-down.} -900 -460 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -900 -400 0 0 {name=Mp1 L=8 W=1 nf=1 mult=1 ad="expr(int((@nf + 1)/2) * @W / @nf * 0.29)" as="expr(int((@nf + 2)/2) * @W / @nf * 0.29)" pd="expr(2*int((@nf + 1)/2) * (@W / @nf + 0.29))" ps="expr(2*int((@nf + 2)/2) * (@W / @nf + 0.29))" nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -880 -430 0 0 {name=l21 lab=vdd}
C {lab_pin.sym} -920 -400 0 0 {name=l22 lab=vbp}
C {lab_pin.sym} -880 -370 0 0 {name=l23 lab=vbn}
C {lab_pin.sym} -880 -400 0 0 {name=l24 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -700 -400 0 0 {name=Mn1 L=8 W=1 nf=1 mult=1 ad="expr(int((@nf + 1)/2) * @W / @nf * 0.29)" as="expr(int((@nf + 2)/2) * @W / @nf * 0.29)" pd="expr(2*int((@nf + 1)/2) * (@W / @nf + 0.29))" ps="expr(2*int((@nf + 2)/2) * (@W / @nf + 0.29))" nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -680 -430 0 0 {name=l25 lab=vbn}
C {lab_pin.sym} -720 -400 0 0 {name=l26 lab=vbn}
C {lab_pin.sym} -680 -370 0 0 {name=l27 lab=vss}
C {lab_pin.sym} -680 -400 0 0 {name=l28 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -500 -400 0 0 {name=Mcn L=0.15 W=0.42 nf=1 mult=1 ad="expr(int((@nf + 1)/2) * @W / @nf * 0.29)" as="expr(int((@nf + 2)/2) * @W / @nf * 0.29)" pd="expr(2*int((@nf + 1)/2) * (@W / @nf + 0.29))" ps="expr(2*int((@nf + 2)/2) * (@W / @nf + 0.29))" nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -480 -430 0 0 {name=l29 lab=vbn}
C {lab_pin.sym} -520 -400 0 0 {name=l30 lab=pd}
C {lab_pin.sym} -480 -370 0 0 {name=l31 lab=vss}
C {lab_pin.sym} -480 -400 0 0 {name=l32 lab=vss}
T {VBPC
Mpd: diode at the density of the top cascodes; Mpx1 + Mpx2 (W/L 0.42/40), K about 40 weaker, keep the top
mirror's Vds near n UT ln K.} -900 -160 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -900 -100 0 0 {name=Mn2 L=8 W=1 nf=1 mult=1 ad="expr(int((@nf + 1)/2) * @W / @nf * 0.29)" as="expr(int((@nf + 2)/2) * @W / @nf * 0.29)" pd="expr(2*int((@nf + 1)/2) * (@W / @nf + 0.29))" ps="expr(2*int((@nf + 2)/2) * (@W / @nf + 0.29))" nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -880 -130 0 0 {name=l33 lab=vbpc}
C {lab_pin.sym} -920 -100 0 0 {name=l34 lab=vbn}
C {lab_pin.sym} -880 -70 0 0 {name=l35 lab=vss}
C {lab_pin.sym} -880 -100 0 0 {name=l36 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -700 -100 0 0 {name=Mpd L=0.93 W=0.42 nf=1 mult=1 ad="expr(int((@nf + 1)/2) * @W / @nf * 0.29)" as="expr(int((@nf + 2)/2) * @W / @nf * 0.29)" pd="expr(2*int((@nf + 1)/2) * (@W / @nf + 0.29))" ps="expr(2*int((@nf + 2)/2) * (@W / @nf + 0.29))" nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -680 -130 0 0 {name=l37 lab=ax}
C {lab_pin.sym} -720 -100 0 0 {name=l38 lab=vbpc}
C {lab_pin.sym} -680 -70 0 0 {name=l39 lab=vbpc}
C {lab_pin.sym} -680 -100 0 0 {name=l40 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -500 -100 0 0 {name=Mpx1 L=20 W=0.42 nf=1 mult=1 ad="expr(int((@nf + 1)/2) * @W / @nf * 0.29)" as="expr(int((@nf + 2)/2) * @W / @nf * 0.29)" pd="expr(2*int((@nf + 1)/2) * (@W / @nf + 0.29))" ps="expr(2*int((@nf + 2)/2) * (@W / @nf + 0.29))" nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -480 -130 0 0 {name=l41 lab=ay}
C {lab_pin.sym} -520 -100 0 0 {name=l42 lab=vbpc}
C {lab_pin.sym} -480 -70 0 0 {name=l43 lab=ax}
C {lab_pin.sym} -480 -100 0 0 {name=l44 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -300 -100 0 0 {name=Mpx2 L=20 W=0.42 nf=1 mult=1 ad="expr(int((@nf + 1)/2) * @W / @nf * 0.29)" as="expr(int((@nf + 2)/2) * @W / @nf * 0.29)" pd="expr(2*int((@nf + 1)/2) * (@W / @nf + 0.29))" ps="expr(2*int((@nf + 2)/2) * (@W / @nf + 0.29))" nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -280 -130 0 0 {name=l45 lab=vdd}
C {lab_pin.sym} -320 -100 0 0 {name=l46 lab=vbpc}
C {lab_pin.sym} -280 -70 0 0 {name=l47 lab=ay}
C {lab_pin.sym} -280 -100 0 0 {name=l48 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} -100 -100 0 0 {name=Mcpc L=0.15 W=0.42 nf=1 mult=1 ad="expr(int((@nf + 1)/2) * @W / @nf * 0.29)" as="expr(int((@nf + 2)/2) * @W / @nf * 0.29)" pd="expr(2*int((@nf + 1)/2) * (@W / @nf + 0.29))" ps="expr(2*int((@nf + 2)/2) * (@W / @nf + 0.29))" nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -80 -130 0 0 {name=l49 lab=vdd}
C {lab_pin.sym} -120 -100 0 0 {name=l50 lab=pd_b}
C {lab_pin.sym} -80 -70 0 0 {name=l51 lab=vbpc}
C {lab_pin.sym} -80 -100 0 0 {name=l52 lab=vdd}
T {VBNC
Mnd: diode at the density of the NMOS cascodes; Mnx1..Mnx5 (W/L 0.42/20 each) below it put the folding
mirror's drains about 0.1 V above its degeneration drop at ss 0.9 V 0 C.} -900 140 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -900 200 0 0 {name=Mp3 L=2 W=1 nf=1 mult=1 ad="expr(int((@nf + 1)/2) * @W / @nf * 0.29)" as="expr(int((@nf + 2)/2) * @W / @nf * 0.29)" pd="expr(2*int((@nf + 1)/2) * (@W / @nf + 0.29))" ps="expr(2*int((@nf + 2)/2) * (@W / @nf + 0.29))" nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -880 170 0 0 {name=l53 lab=vdd}
C {lab_pin.sym} -920 200 0 0 {name=l54 lab=vbp}
C {lab_pin.sym} -880 230 0 0 {name=l55 lab=vbnc}
C {lab_pin.sym} -880 200 0 0 {name=l56 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -700 200 0 0 {name=Mnd L=0.5 W=1 nf=1 mult=1 ad="expr(int((@nf + 1)/2) * @W / @nf * 0.29)" as="expr(int((@nf + 2)/2) * @W / @nf * 0.29)" pd="expr(2*int((@nf + 1)/2) * (@W / @nf + 0.29))" ps="expr(2*int((@nf + 2)/2) * (@W / @nf + 0.29))" nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -680 170 0 0 {name=l57 lab=vbnc}
C {lab_pin.sym} -720 200 0 0 {name=l58 lab=vbnc}
C {lab_pin.sym} -680 230 0 0 {name=l59 lab=bx1}
C {lab_pin.sym} -680 200 0 0 {name=l60 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -500 200 0 0 {name=Mnx1 L=20 W=0.42 nf=1 mult=1 ad="expr(int((@nf + 1)/2) * @W / @nf * 0.29)" as="expr(int((@nf + 2)/2) * @W / @nf * 0.29)" pd="expr(2*int((@nf + 1)/2) * (@W / @nf + 0.29))" ps="expr(2*int((@nf + 2)/2) * (@W / @nf + 0.29))" nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -480 170 0 0 {name=l61 lab=bx1}
C {lab_pin.sym} -520 200 0 0 {name=l62 lab=vbnc}
C {lab_pin.sym} -480 230 0 0 {name=l63 lab=bx2}
C {lab_pin.sym} -480 200 0 0 {name=l64 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -300 200 0 0 {name=Mnx2 L=20 W=0.42 nf=1 mult=1 ad="expr(int((@nf + 1)/2) * @W / @nf * 0.29)" as="expr(int((@nf + 2)/2) * @W / @nf * 0.29)" pd="expr(2*int((@nf + 1)/2) * (@W / @nf + 0.29))" ps="expr(2*int((@nf + 2)/2) * (@W / @nf + 0.29))" nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -280 170 0 0 {name=l65 lab=bx2}
C {lab_pin.sym} -320 200 0 0 {name=l66 lab=vbnc}
C {lab_pin.sym} -280 230 0 0 {name=l67 lab=bx3}
C {lab_pin.sym} -280 200 0 0 {name=l68 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -100 200 0 0 {name=Mnx3 L=20 W=0.42 nf=1 mult=1 ad="expr(int((@nf + 1)/2) * @W / @nf * 0.29)" as="expr(int((@nf + 2)/2) * @W / @nf * 0.29)" pd="expr(2*int((@nf + 1)/2) * (@W / @nf + 0.29))" ps="expr(2*int((@nf + 2)/2) * (@W / @nf + 0.29))" nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -80 170 0 0 {name=l69 lab=bx3}
C {lab_pin.sym} -120 200 0 0 {name=l70 lab=vbnc}
C {lab_pin.sym} -80 230 0 0 {name=l71 lab=bx4}
C {lab_pin.sym} -80 200 0 0 {name=l72 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 200 0 0 {name=Mnx4 L=20 W=0.42 nf=1 mult=1 ad="expr(int((@nf + 1)/2) * @W / @nf * 0.29)" as="expr(int((@nf + 2)/2) * @W / @nf * 0.29)" pd="expr(2*int((@nf + 1)/2) * (@W / @nf + 0.29))" ps="expr(2*int((@nf + 2)/2) * (@W / @nf + 0.29))" nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 120 170 0 0 {name=l73 lab=bx4}
C {lab_pin.sym} 80 200 0 0 {name=l74 lab=vbnc}
C {lab_pin.sym} 120 230 0 0 {name=l75 lab=bx5}
C {lab_pin.sym} 120 200 0 0 {name=l76 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 200 0 0 {name=Mnx5 L=20 W=0.42 nf=1 mult=1 ad="expr(int((@nf + 1)/2) * @W / @nf * 0.29)" as="expr(int((@nf + 2)/2) * @W / @nf * 0.29)" pd="expr(2*int((@nf + 1)/2) * (@W / @nf + 0.29))" ps="expr(2*int((@nf + 2)/2) * (@W / @nf + 0.29))" nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 170 0 0 {name=l77 lab=bx5}
C {lab_pin.sym} 280 200 0 0 {name=l78 lab=vbnc}
C {lab_pin.sym} 320 230 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 320 200 0 0 {name=l80 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 500 200 0 0 {name=Mcnc L=0.15 W=0.42 nf=1 mult=1 ad="expr(int((@nf + 1)/2) * @W / @nf * 0.29)" as="expr(int((@nf + 2)/2) * @W / @nf * 0.29)" pd="expr(2*int((@nf + 1)/2) * (@W / @nf + 0.29))" ps="expr(2*int((@nf + 2)/2) * (@W / @nf + 0.29))" nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 170 0 0 {name=l81 lab=vbnc}
C {lab_pin.sym} 480 200 0 0 {name=l82 lab=pd}
C {lab_pin.sym} 520 230 0 0 {name=l83 lab=vss}
C {lab_pin.sym} 520 200 0 0 {name=l84 lab=vss}
T {VBCM
Mn4: iref/8 into the vbcm diode Mp4 (PMOS 1/4); the CMFB's currents are made of its units.} -900 440 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -900 500 0 0 {name=Mn4 L=8 W=1 nf=1 mult=1 ad="expr(int((@nf + 1)/2) * @W / @nf * 0.29)" as="expr(int((@nf + 2)/2) * @W / @nf * 0.29)" pd="expr(2*int((@nf + 1)/2) * (@W / @nf + 0.29))" ps="expr(2*int((@nf + 2)/2) * (@W / @nf + 0.29))" nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -880 470 0 0 {name=l85 lab=vbcm}
C {lab_pin.sym} -920 500 0 0 {name=l86 lab=vbn}
C {lab_pin.sym} -880 530 0 0 {name=l87 lab=vss}
C {lab_pin.sym} -880 500 0 0 {name=l88 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -700 500 0 0 {name=Mp4 L=4 W=1 nf=1 mult=1 ad="expr(int((@nf + 1)/2) * @W / @nf * 0.29)" as="expr(int((@nf + 2)/2) * @W / @nf * 0.29)" pd="expr(2*int((@nf + 1)/2) * (@W / @nf + 0.29))" ps="expr(2*int((@nf + 2)/2) * (@W / @nf + 0.29))" nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -680 470 0 0 {name=l89 lab=vdd}
C {lab_pin.sym} -720 500 0 0 {name=l90 lab=vbcm}
C {lab_pin.sym} -680 530 0 0 {name=l91 lab=vbcm}
C {lab_pin.sym} -680 500 0 0 {name=l92 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} -500 500 0 0 {name=Mccm L=0.15 W=0.42 nf=1 mult=1 ad="expr(int((@nf + 1)/2) * @W / @nf * 0.29)" as="expr(int((@nf + 2)/2) * @W / @nf * 0.29)" pd="expr(2*int((@nf + 1)/2) * (@W / @nf + 0.29))" ps="expr(2*int((@nf + 2)/2) * (@W / @nf + 0.29))" nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -480 470 0 0 {name=l93 lab=vdd}
C {lab_pin.sym} -520 500 0 0 {name=l94 lab=pd_b}
C {lab_pin.sym} -480 530 0 0 {name=l95 lab=vbcm}
C {lab_pin.sym} -480 500 0 0 {name=l96 lab=vdd}
T {VCM
Input-branch replica: Ms1 (2/8) over Ms2 (10/4, ten times stronger, same gate) puts xr at vdd - UT ln(K/(1 - r)),
r = Ir/Ms1 (a fourth). Mar (4/4) hangs vcm one input-like Vsg under xr, so the OTA's tail keeps about 0.15 V at
the slow corners (sf 0.9 V 0 C: 0.15 V with vcm at 0.37 V). F2 (three Mar units) caps xr at d + Vsg, so vcm stays
near d = vdd/2 (Pa, Pb) at the fast corners, where the replica would aim far higher: vcm 0.37 to 0.43 V at 0.9 V.
No loop: vcm is a diode output. Power-down: Mcv clamps vcm, Mvs opens the divider from below (d rises, F2 off).} -900 740 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -900 800 0 0 {name=Ms1 L=8 W=2 nf=2 mult=1 ad="expr(int((@nf + 1)/2) * @W / @nf * 0.29)" as="expr(int((@nf + 2)/2) * @W / @nf * 0.29)" pd="expr(2*int((@nf + 1)/2) * (@W / @nf + 0.29))" ps="expr(2*int((@nf + 2)/2) * (@W / @nf + 0.29))" nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -880 770 0 0 {name=l97 lab=vdd}
C {lab_pin.sym} -920 800 0 0 {name=l98 lab=vbp}
C {lab_pin.sym} -880 830 0 0 {name=l99 lab=xr}
C {lab_pin.sym} -880 800 0 0 {name=l100 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -700 800 0 0 {name=Ms2 L=4 W=10 nf=2 mult=1 ad="expr(int((@nf + 1)/2) * @W / @nf * 0.29)" as="expr(int((@nf + 2)/2) * @W / @nf * 0.29)" pd="expr(2*int((@nf + 1)/2) * (@W / @nf + 0.29))" ps="expr(2*int((@nf + 2)/2) * (@W / @nf + 0.29))" nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -680 770 0 0 {name=l101 lab=xr}
C {lab_pin.sym} -720 800 0 0 {name=l102 lab=vbp}
C {lab_pin.sym} -680 830 0 0 {name=l103 lab=vss}
C {lab_pin.sym} -680 800 0 0 {name=l104 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -500 800 0 0 {name=Mar L=4 W=4 nf=1 mult=1 ad="expr(int((@nf + 1)/2) * @W / @nf * 0.29)" as="expr(int((@nf + 2)/2) * @W / @nf * 0.29)" pd="expr(2*int((@nf + 1)/2) * (@W / @nf + 0.29))" ps="expr(2*int((@nf + 2)/2) * (@W / @nf + 0.29))" nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -480 770 0 0 {name=l105 lab=xr}
C {lab_pin.sym} -520 800 0 0 {name=l106 lab=vcm}
C {lab_pin.sym} -480 830 0 0 {name=l107 lab=vcm}
C {lab_pin.sym} -480 800 0 0 {name=l108 lab=xr}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -300 800 0 0 {name=Ir L=16 W=1 nf=1 mult=1 ad="expr(int((@nf + 1)/2) * @W / @nf * 0.29)" as="expr(int((@nf + 2)/2) * @W / @nf * 0.29)" pd="expr(2*int((@nf + 1)/2) * (@W / @nf + 0.29))" ps="expr(2*int((@nf + 2)/2) * (@W / @nf + 0.29))" nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -280 770 0 0 {name=l109 lab=vcm}
C {lab_pin.sym} -320 800 0 0 {name=l110 lab=vbn}
C {lab_pin.sym} -280 830 0 0 {name=l111 lab=vss}
C {lab_pin.sym} -280 800 0 0 {name=l112 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -100 800 0 0 {name=F2 L=4 W=12 nf=3 mult=1 ad="expr(int((@nf + 1)/2) * @W / @nf * 0.29)" as="expr(int((@nf + 2)/2) * @W / @nf * 0.29)" pd="expr(2*int((@nf + 1)/2) * (@W / @nf + 0.29))" ps="expr(2*int((@nf + 2)/2) * (@W / @nf + 0.29))" nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -80 770 0 0 {name=l113 lab=xr}
C {lab_pin.sym} -120 800 0 0 {name=l114 lab=d}
C {lab_pin.sym} -80 830 0 0 {name=l115 lab=vss}
C {lab_pin.sym} -80 800 0 0 {name=l116 lab=xr}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 800 0 0 {name=Pa L=20 W=0.84 nf=1 mult=1 ad="expr(int((@nf + 1)/2) * @W / @nf * 0.29)" as="expr(int((@nf + 2)/2) * @W / @nf * 0.29)" pd="expr(2*int((@nf + 1)/2) * (@W / @nf + 0.29))" ps="expr(2*int((@nf + 2)/2) * (@W / @nf + 0.29))" nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 120 770 0 0 {name=l117 lab=vdd}
C {lab_pin.sym} 80 800 0 0 {name=l118 lab=d}
C {lab_pin.sym} 120 830 0 0 {name=l119 lab=d}
C {lab_pin.sym} 120 800 0 0 {name=l120 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 800 0 0 {name=Pb L=20 W=0.84 nf=1 mult=1 ad="expr(int((@nf + 1)/2) * @W / @nf * 0.29)" as="expr(int((@nf + 2)/2) * @W / @nf * 0.29)" pd="expr(2*int((@nf + 1)/2) * (@W / @nf + 0.29))" ps="expr(2*int((@nf + 2)/2) * (@W / @nf + 0.29))" nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 770 0 0 {name=l121 lab=d}
C {lab_pin.sym} 280 800 0 0 {name=l122 lab=pb}
C {lab_pin.sym} 320 830 0 0 {name=l123 lab=pb}
C {lab_pin.sym} 320 800 0 0 {name=l124 lab=d}
C {sky130_fd_pr/nfet_01v8.sym} 500 800 0 0 {name=Mvs L=0.5 W=1 nf=1 mult=1 ad="expr(int((@nf + 1)/2) * @W / @nf * 0.29)" as="expr(int((@nf + 2)/2) * @W / @nf * 0.29)" pd="expr(2*int((@nf + 1)/2) * (@W / @nf + 0.29))" ps="expr(2*int((@nf + 2)/2) * (@W / @nf + 0.29))" nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 770 0 0 {name=l125 lab=pb}
C {lab_pin.sym} 480 800 0 0 {name=l126 lab=pd_b}
C {lab_pin.sym} 520 830 0 0 {name=l127 lab=vss}
C {lab_pin.sym} 520 800 0 0 {name=l128 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 800 0 0 {name=Cv model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 700 770 0 0 {name=l129 lab=vcm}
C {lab_pin.sym} 700 830 0 0 {name=l130 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 800 0 0 {name=Mcv L=0.15 W=0.42 nf=1 mult=1 ad="expr(int((@nf + 1)/2) * @W / @nf * 0.29)" as="expr(int((@nf + 2)/2) * @W / @nf * 0.29)" pd="expr(2*int((@nf + 1)/2) * (@W / @nf + 0.29))" ps="expr(2*int((@nf + 2)/2) * (@W / @nf + 0.29))" nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 770 0 0 {name=l131 lab=vcm}
C {lab_pin.sym} 880 800 0 0 {name=l132 lab=pd}
C {lab_pin.sym} 920 830 0 0 {name=l133 lab=vss}
C {lab_pin.sym} 920 800 0 0 {name=l134 lab=vss}
