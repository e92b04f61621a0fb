v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {aegna_bias: master and local bias of one channel.
Master: the reference current sunk at iref flows through the 2-unit PMOS diode Mr (unit W/L 1/2, 12.5 nA):
its gate is vbp, the gate of every PMOS current source of the OTA (tail M0 = 8 units).
Local: vbn (NMOS diode from a 1/8 PMOS copy, about 3 nA) feeds the vbpc, vbcm and vps branches;
vbpc and vbnc are wide-swing cascode biases (a diode on a K-times weaker device of the same gate: Vds = n UT ln K,
about 0.13 V, on the mirror under each cascode); vcm is half the supply less n UT ln(4)/2 from two diode-connected
PMOS (the lower one 4x wider), each well on its own source.
Power-down: iref clamped to vss and cut from vbp; every PMOS gate line to vdd, every NMOS gate line to vss.} -900 -1100 0 0 0.3 0.3 {}
C {iopin.sym} -900 -800 0 0 {name=p1 lab=iref}
C {iopin.sym} -900 -770 0 0 {name=p2 lab=pd}
C {iopin.sym} -900 -740 0 0 {name=p3 lab=pd_b}
C {iopin.sym} -900 -710 0 0 {name=p4 lab=vbp}
C {iopin.sym} -900 -680 0 0 {name=p5 lab=vbpc}
C {iopin.sym} -900 -650 0 0 {name=p6 lab=vbn}
C {iopin.sym} -900 -620 0 0 {name=p7 lab=vbnc}
C {iopin.sym} -900 -590 0 0 {name=p8 lab=vbcm}
C {iopin.sym} -900 -560 0 0 {name=p9 lab=vcm}
C {iopin.sym} -900 -530 0 0 {name=p10 lab=vps}
C {iopin.sym} -900 -500 0 0 {name=p11 lab=vdd}
C {iopin.sym} -900 -470 0 0 {name=p12 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -400 -800 0 0 {name=Mr L=2 W=2 nf=2 mult=1 ad="expr(int((@nf + 1)/2) * @W / @nf * 0.29)" as="expr(int((@nf + 2)/2) * @W / @nf * 0.29)" pd="expr(2*int((@nf + 1)/2) * (@W / @nf + 0.29))" ps="expr(2*int((@nf + 2)/2) * (@W / @nf + 0.29))" nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -380 -830 0 0 {name=lMrs lab=vdd}
C {lab_pin.sym} -380 -770 0 0 {name=lMrd lab=iref}
C {lab_pin.sym} -420 -800 0 0 {name=lMrg lab=vbp}
C {lab_pin.sym} -380 -800 0 0 {name=lMrb lab=vdd}
T {Mr: master diode, 2 units of W/L 1/2 (12.5 nA each at 25 nA), its drain on the iref pin} -360 -820 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -200 -800 0 0 {name=Msw L=0.5 W=1 nf=1 mult=1 ad="expr(int((@nf + 1)/2) * @W / @nf * 0.29)" as="expr(int((@nf + 2)/2) * @W / @nf * 0.29)" pd="expr(2*int((@nf + 1)/2) * (@W / @nf + 0.29))" ps="expr(2*int((@nf + 2)/2) * (@W / @nf + 0.29))" nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -180 -830 0 0 {name=lMsws lab=iref}
C {lab_pin.sym} -180 -770 0 0 {name=lMswd lab=vbp}
C {lab_pin.sym} -220 -800 0 0 {name=lMswg lab=pd}
C {lab_pin.sym} -180 -800 0 0 {name=lMswb lab=vdd}
T {Msw: closes the diode (gate to drain) when pd = 0; carries no DC current} -160 -820 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -800 0 0 {name=Mci L=0.15 W=0.42 nf=1 mult=1 ad="expr(int((@nf + 1)/2) * @W / @nf * 0.29)" as="expr(int((@nf + 2)/2) * @W / @nf * 0.29)" pd="expr(2*int((@nf + 1)/2) * (@W / @nf + 0.29))" ps="expr(2*int((@nf + 2)/2) * (@W / @nf + 0.29))" nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -830 0 0 {name=lMcid lab=iref}
C {lab_pin.sym} 20 -770 0 0 {name=lMcis lab=vss}
C {lab_pin.sym} -20 -800 0 0 {name=lMcig lab=pd}
C {lab_pin.sym} 20 -800 0 0 {name=lMcib lab=vss}
T {Mci: iref clamp to vss in power-down} 40 -820 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -800 0 0 {name=Mcp L=0.15 W=0.42 nf=1 mult=1 ad="expr(int((@nf + 1)/2) * @W / @nf * 0.29)" as="expr(int((@nf + 2)/2) * @W / @nf * 0.29)" pd="expr(2*int((@nf + 1)/2) * (@W / @nf + 0.29))" ps="expr(2*int((@nf + 2)/2) * (@W / @nf + 0.29))" nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -830 0 0 {name=lMcps lab=vdd}
C {lab_pin.sym} 220 -770 0 0 {name=lMcpd lab=vbp}
C {lab_pin.sym} 180 -800 0 0 {name=lMcpg lab=pd_b}
C {lab_pin.sym} 220 -800 0 0 {name=lMcpb lab=vdd}
T {Mcp: vbp to vdd in power-down (every PMOS source off)} 240 -820 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -400 -550 0 0 {name=Mp1 L=8 W=1 nf=1 mult=1 ad="expr(int((@nf + 1)/2) * @W / @nf * 0.29)" as="expr(int((@nf + 2)/2) * @W / @nf * 0.29)" pd="expr(2*int((@nf + 1)/2) * (@W / @nf + 0.29))" ps="expr(2*int((@nf + 2)/2) * (@W / @nf + 0.29))" nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -380 -580 0 0 {name=lMp1s lab=vdd}
C {lab_pin.sym} -380 -520 0 0 {name=lMp1d lab=vbn}
C {lab_pin.sym} -420 -550 0 0 {name=lMp1g lab=vbp}
C {lab_pin.sym} -380 -550 0 0 {name=lMp1b lab=vdd}
T {Mp1: 1/8 copy of the unit (L 8): about 3 nA into the vbn diode} -360 -570 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -200 -550 0 0 {name=Mn1 L=8 W=1 nf=1 mult=1 ad="expr(int((@nf + 1)/2) * @W / @nf * 0.29)" as="expr(int((@nf + 2)/2) * @W / @nf * 0.29)" pd="expr(2*int((@nf + 1)/2) * (@W / @nf + 0.29))" ps="expr(2*int((@nf + 2)/2) * (@W / @nf + 0.29))" nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -180 -580 0 0 {name=lMn1d lab=vbn}
C {lab_pin.sym} -180 -520 0 0 {name=lMn1s lab=vss}
C {lab_pin.sym} -220 -550 0 0 {name=lMn1g lab=vbn}
C {lab_pin.sym} -180 -550 0 0 {name=lMn1b lab=vss}
T {Mn1: vbn diode, NMOS unit W/L 1/8 (about 3 nA)} -160 -570 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -550 0 0 {name=Mcn L=0.15 W=0.42 nf=1 mult=1 ad="expr(int((@nf + 1)/2) * @W / @nf * 0.29)" as="expr(int((@nf + 2)/2) * @W / @nf * 0.29)" pd="expr(2*int((@nf + 1)/2) * (@W / @nf + 0.29))" ps="expr(2*int((@nf + 2)/2) * (@W / @nf + 0.29))" nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -580 0 0 {name=lMcnd lab=vbn}
C {lab_pin.sym} 20 -520 0 0 {name=lMcns lab=vss}
C {lab_pin.sym} -20 -550 0 0 {name=lMcng lab=pd}
C {lab_pin.sym} 20 -550 0 0 {name=lMcnb lab=vss}
T {Mcn: vbn to vss in power-down} 40 -570 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -400 -300 0 0 {name=Mn2 L=8 W=1 nf=1 mult=1 ad="expr(int((@nf + 1)/2) * @W / @nf * 0.29)" as="expr(int((@nf + 2)/2) * @W / @nf * 0.29)" pd="expr(2*int((@nf + 1)/2) * (@W / @nf + 0.29))" ps="expr(2*int((@nf + 2)/2) * (@W / @nf + 0.29))" nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -380 -330 0 0 {name=lMn2d lab=vbpc}
C {lab_pin.sym} -380 -270 0 0 {name=lMn2s lab=vss}
C {lab_pin.sym} -420 -300 0 0 {name=lMn2g lab=vbn}
C {lab_pin.sym} -380 -300 0 0 {name=lMn2b lab=vss}
T {Mn2: about 3 nA for the vbpc stack} -360 -320 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -200 -300 0 0 {name=Mpd L=0.93 W=0.42 nf=1 mult=1 ad="expr(int((@nf + 1)/2) * @W / @nf * 0.29)" as="expr(int((@nf + 2)/2) * @W / @nf * 0.29)" pd="expr(2*int((@nf + 1)/2) * (@W / @nf + 0.29))" ps="expr(2*int((@nf + 2)/2) * (@W / @nf + 0.29))" nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -180 -330 0 0 {name=lMpds lab=ax}
C {lab_pin.sym} -180 -270 0 0 {name=lMpdd lab=vbpc}
C {lab_pin.sym} -220 -300 0 0 {name=lMpdg lab=vbpc}
C {lab_pin.sym} -180 -300 0 0 {name=lMpdb lab=vdd}
T {Mpd: diode at the density of the top cascodes Mp9/Mp10 (3I/4 in W/L 3/0.5)} -160 -320 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -300 0 0 {name=Mpx1 L=20 W=0.42 nf=1 mult=1 ad="expr(int((@nf + 1)/2) * @W / @nf * 0.29)" as="expr(int((@nf + 2)/2) * @W / @nf * 0.29)" pd="expr(2*int((@nf + 1)/2) * (@W / @nf + 0.29))" ps="expr(2*int((@nf + 2)/2) * (@W / @nf + 0.29))" nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -330 0 0 {name=lMpx1s lab=ay}
C {lab_pin.sym} 20 -270 0 0 {name=lMpx1d lab=ax}
C {lab_pin.sym} -20 -300 0 0 {name=lMpx1g lab=vbpc}
C {lab_pin.sym} 20 -300 0 0 {name=lMpx1b lab=vdd}
T {Mpx1+Mpx2: W/L 0.42/40, K ~ 40 weaker than Mpd: the top mirror keeps Vds ~ n UT ln K ~ 0.13 V} 40 -320 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -300 0 0 {name=Mpx2 L=20 W=0.42 nf=1 mult=1 ad="expr(int((@nf + 1)/2) * @W / @nf * 0.29)" as="expr(int((@nf + 2)/2) * @W / @nf * 0.29)" pd="expr(2*int((@nf + 1)/2) * (@W / @nf + 0.29))" ps="expr(2*int((@nf + 2)/2) * (@W / @nf + 0.29))" nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 -330 0 0 {name=lMpx2s lab=vdd}
C {lab_pin.sym} 220 -270 0 0 {name=lMpx2d lab=ay}
C {lab_pin.sym} 180 -300 0 0 {name=lMpx2g lab=vbpc}
C {lab_pin.sym} 220 -300 0 0 {name=lMpx2b lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 400 -300 0 0 {name=Mcpc L=0.15 W=0.42 nf=1 mult=1 ad="expr(int((@nf + 1)/2) * @W / @nf * 0.29)" as="expr(int((@nf + 2)/2) * @W / @nf * 0.29)" pd="expr(2*int((@nf + 1)/2) * (@W / @nf + 0.29))" ps="expr(2*int((@nf + 2)/2) * (@W / @nf + 0.29))" nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -330 0 0 {name=lMcpcs lab=vdd}
C {lab_pin.sym} 420 -270 0 0 {name=lMcpcd lab=vbpc}
C {lab_pin.sym} 380 -300 0 0 {name=lMcpcg lab=pd_b}
C {lab_pin.sym} 420 -300 0 0 {name=lMcpcb lab=vdd}
T {Mcpc: vbpc to vdd in power-down} 440 -320 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -400 -50 0 0 {name=Mp3 L=2 W=1 nf=1 mult=1 ad="expr(int((@nf + 1)/2) * @W / @nf * 0.29)" as="expr(int((@nf + 2)/2) * @W / @nf * 0.29)" pd="expr(2*int((@nf + 1)/2) * (@W / @nf + 0.29))" ps="expr(2*int((@nf + 2)/2) * (@W / @nf + 0.29))" nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -380 -80 0 0 {name=lMp3s lab=vdd}
C {lab_pin.sym} -380 -20 0 0 {name=lMp3d lab=vbnc}
C {lab_pin.sym} -420 -50 0 0 {name=lMp3g lab=vbp}
C {lab_pin.sym} -380 -50 0 0 {name=lMp3b lab=vdd}
T {Mp3: one unit (12.5 nA) into the vbnc stack} -360 -70 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -200 -50 0 0 {name=Mnd L=0.5 W=1 nf=1 mult=1 ad="expr(int((@nf + 1)/2) * @W / @nf * 0.29)" as="expr(int((@nf + 2)/2) * @W / @nf * 0.29)" pd="expr(2*int((@nf + 1)/2) * (@W / @nf + 0.29))" ps="expr(2*int((@nf + 2)/2) * (@W / @nf + 0.29))" nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -180 -80 0 0 {name=lMndd lab=vbnc}
C {lab_pin.sym} -180 -20 0 0 {name=lMnds lab=bx}
C {lab_pin.sym} -220 -50 0 0 {name=lMndg lab=vbnc}
C {lab_pin.sym} -180 -50 0 0 {name=lMndb lab=vss}
T {Mnd: diode at the density of the NMOS cascodes (about 12 nA per um at L 0.5)} -160 -70 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -50 0 0 {name=Mnx1 L=10 W=0.42 nf=1 mult=1 ad="expr(int((@nf + 1)/2) * @W / @nf * 0.29)" as="expr(int((@nf + 2)/2) * @W / @nf * 0.29)" pd="expr(2*int((@nf + 1)/2) * (@W / @nf + 0.29))" ps="expr(2*int((@nf + 2)/2) * (@W / @nf + 0.29))" nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -80 0 0 {name=lMnx1d lab=bx}
C {lab_pin.sym} 20 -20 0 0 {name=lMnx1s lab=by}
C {lab_pin.sym} -20 -50 0 0 {name=lMnx1g lab=vbnc}
C {lab_pin.sym} 20 -50 0 0 {name=lMnx1b lab=vss}
T {Mnx1+Mnx2: W/L 0.42/20, K ~ 48 weaker than Mnd: the folding mirror keeps Vds ~ 0.13 V} 40 -70 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 -50 0 0 {name=Mnx2 L=10 W=0.42 nf=1 mult=1 ad="expr(int((@nf + 1)/2) * @W / @nf * 0.29)" as="expr(int((@nf + 2)/2) * @W / @nf * 0.29)" pd="expr(2*int((@nf + 1)/2) * (@W / @nf + 0.29))" ps="expr(2*int((@nf + 2)/2) * (@W / @nf + 0.29))" nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 -80 0 0 {name=lMnx2d lab=by}
C {lab_pin.sym} 220 -20 0 0 {name=lMnx2s lab=vss}
C {lab_pin.sym} 180 -50 0 0 {name=lMnx2g lab=vbnc}
C {lab_pin.sym} 220 -50 0 0 {name=lMnx2b lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 -50 0 0 {name=Mcnc L=0.15 W=0.42 nf=1 mult=1 ad="expr(int((@nf + 1)/2) * @W / @nf * 0.29)" as="expr(int((@nf + 2)/2) * @W / @nf * 0.29)" pd="expr(2*int((@nf + 1)/2) * (@W / @nf + 0.29))" ps="expr(2*int((@nf + 2)/2) * (@W / @nf + 0.29))" nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -80 0 0 {name=lMcncd lab=vbnc}
C {lab_pin.sym} 420 -20 0 0 {name=lMcncs lab=vss}
C {lab_pin.sym} 380 -50 0 0 {name=lMcncg lab=pd}
C {lab_pin.sym} 420 -50 0 0 {name=lMcncb lab=vss}
T {Mcnc: vbnc to vss in power-down} 440 -70 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -400 200 0 0 {name=Mn4 L=8 W=1 nf=1 mult=1 ad="expr(int((@nf + 1)/2) * @W / @nf * 0.29)" as="expr(int((@nf + 2)/2) * @W / @nf * 0.29)" pd="expr(2*int((@nf + 1)/2) * (@W / @nf + 0.29))" ps="expr(2*int((@nf + 2)/2) * (@W / @nf + 0.29))" nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -380 170 0 0 {name=lMn4d lab=vbcm}
C {lab_pin.sym} -380 230 0 0 {name=lMn4s lab=vss}
C {lab_pin.sym} -420 200 0 0 {name=lMn4g lab=vbn}
C {lab_pin.sym} -380 200 0 0 {name=lMn4b lab=vss}
T {Mn4: about 3 nA into the vbcm diode} -360 180 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -200 200 0 0 {name=Mp4 L=4 W=1 nf=1 mult=1 ad="expr(int((@nf + 1)/2) * @W / @nf * 0.29)" as="expr(int((@nf + 2)/2) * @W / @nf * 0.29)" pd="expr(2*int((@nf + 1)/2) * (@W / @nf + 0.29))" ps="expr(2*int((@nf + 2)/2) * (@W / @nf + 0.29))" nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -180 170 0 0 {name=lMp4s lab=vdd}
C {lab_pin.sym} -180 230 0 0 {name=lMp4d lab=vbcm}
C {lab_pin.sym} -220 200 0 0 {name=lMp4g lab=vbcm}
C {lab_pin.sym} -180 200 0 0 {name=lMp4b lab=vdd}
T {Mp4: vbcm diode, PMOS unit W/L 1/4; the CMFB tails are 2 units (about 6 nA)} -160 180 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=Mccm L=0.15 W=0.42 nf=1 mult=1 ad="expr(int((@nf + 1)/2) * @W / @nf * 0.29)" as="expr(int((@nf + 2)/2) * @W / @nf * 0.29)" pd="expr(2*int((@nf + 1)/2) * (@W / @nf + 0.29))" ps="expr(2*int((@nf + 2)/2) * (@W / @nf + 0.29))" nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=lMccms lab=vdd}
C {lab_pin.sym} 20 230 0 0 {name=lMccmd lab=vbcm}
C {lab_pin.sym} -20 200 0 0 {name=lMccmg lab=pd_b}
C {lab_pin.sym} 20 200 0 0 {name=lMccmb lab=vdd}
T {Mccm: vbcm to vdd in power-down} 40 180 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -400 450 0 0 {name=Mn5 L=8 W=1 nf=1 mult=1 ad="expr(int((@nf + 1)/2) * @W / @nf * 0.29)" as="expr(int((@nf + 2)/2) * @W / @nf * 0.29)" pd="expr(2*int((@nf + 1)/2) * (@W / @nf + 0.29))" ps="expr(2*int((@nf + 2)/2) * (@W / @nf + 0.29))" nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -380 420 0 0 {name=lMn5d lab=vps}
C {lab_pin.sym} -380 480 0 0 {name=lMn5s lab=vss}
C {lab_pin.sym} -420 450 0 0 {name=lMn5g lab=vbn}
C {lab_pin.sym} -380 450 0 0 {name=lMn5b lab=vss}
T {Mn5: about 3 nA into the vps diode} -360 430 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -200 450 0 0 {name=Mps L=8 W=0.42 nf=1 mult=1 ad="expr(int((@nf + 1)/2) * @W / @nf * 0.29)" as="expr(int((@nf + 2)/2) * @W / @nf * 0.29)" pd="expr(2*int((@nf + 1)/2) * (@W / @nf + 0.29))" ps="expr(2*int((@nf + 2)/2) * (@W / @nf + 0.29))" nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -180 420 0 0 {name=lMpss lab=vdd}
C {lab_pin.sym} -180 480 0 0 {name=lMpsd lab=vps}
C {lab_pin.sym} -220 450 0 0 {name=lMpsg lab=vps}
C {lab_pin.sym} -180 450 0 0 {name=lMpsb lab=vdd}
T {Mps: vps diode, one finger of the level-shifter source unit (0.42/8) at about 3 nA: each level shifter carries about 3 nA, for a shift large enough that the pseudo-resistors stay off at full-scale output} -160 430 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 450 0 0 {name=Mcps L=0.15 W=0.42 nf=1 mult=1 ad="expr(int((@nf + 1)/2) * @W / @nf * 0.29)" as="expr(int((@nf + 2)/2) * @W / @nf * 0.29)" pd="expr(2*int((@nf + 1)/2) * (@W / @nf + 0.29))" ps="expr(2*int((@nf + 2)/2) * (@W / @nf + 0.29))" nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 420 0 0 {name=lMcpss lab=vdd}
C {lab_pin.sym} 20 480 0 0 {name=lMcpsd lab=vps}
C {lab_pin.sym} -20 450 0 0 {name=lMcpsg lab=pd_b}
C {lab_pin.sym} 20 450 0 0 {name=lMcpsb lab=vdd}
T {Mcps: vps to vdd in power-down (level shifters off)} 40 430 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -400 700 0 0 {name=Mvs L=0.5 W=1 nf=1 mult=1 ad="expr(int((@nf + 1)/2) * @W / @nf * 0.29)" as="expr(int((@nf + 2)/2) * @W / @nf * 0.29)" pd="expr(2*int((@nf + 1)/2) * (@W / @nf + 0.29))" ps="expr(2*int((@nf + 2)/2) * (@W / @nf + 0.29))" nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -380 670 0 0 {name=lMvss lab=vdd}
C {lab_pin.sym} -380 730 0 0 {name=lMvsd lab=vtop}
C {lab_pin.sym} -420 700 0 0 {name=lMvsg lab=pd}
C {lab_pin.sym} -380 700 0 0 {name=lMvsb lab=vdd}
T {Mvs: cuts the vcm divider in power-down} -360 680 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -200 700 0 0 {name=Mv1 L=20 W=0.42 nf=1 mult=1 ad="expr(int((@nf + 1)/2) * @W / @nf * 0.29)" as="expr(int((@nf + 2)/2) * @W / @nf * 0.29)" pd="expr(2*int((@nf + 1)/2) * (@W / @nf + 0.29))" ps="expr(2*int((@nf + 2)/2) * (@W / @nf + 0.29))" nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -180 670 0 0 {name=lMv1s lab=vtop}
C {lab_pin.sym} -180 730 0 0 {name=lMv1d lab=vcm}
C {lab_pin.sym} -220 700 0 0 {name=lMv1g lab=vcm}
C {lab_pin.sym} -180 700 0 0 {name=lMv1b lab=vtop}
T {Mv1, Mv2: vcm divider; long lvt diodes: 2 nA at tt, 0.1 nA at ss_cold; the lower one 4x wider: vcm = vdd/2 - n UT ln(4)/2} -160 680 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 700 0 0 {name=Mv2 L=20 W=1.68 nf=4 mult=1 ad="expr(int((@nf + 1)/2) * @W / @nf * 0.29)" as="expr(int((@nf + 2)/2) * @W / @nf * 0.29)" pd="expr(2*int((@nf + 1)/2) * (@W / @nf + 0.29))" ps="expr(2*int((@nf + 2)/2) * (@W / @nf + 0.29))" nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 670 0 0 {name=lMv2s lab=vcm}
C {lab_pin.sym} 20 730 0 0 {name=lMv2d lab=vss}
C {lab_pin.sym} -20 700 0 0 {name=lMv2g lab=vss}
C {lab_pin.sym} 20 700 0 0 {name=lMv2b lab=vcm}
C {sky130_fd_pr/nfet_01v8.sym} 200 700 0 0 {name=Mcv L=0.15 W=0.42 nf=1 mult=1 ad="expr(int((@nf + 1)/2) * @W / @nf * 0.29)" as="expr(int((@nf + 2)/2) * @W / @nf * 0.29)" pd="expr(2*int((@nf + 1)/2) * (@W / @nf + 0.29))" ps="expr(2*int((@nf + 2)/2) * (@W / @nf + 0.29))" nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 670 0 0 {name=lMcvd lab=vcm}
C {lab_pin.sym} 220 730 0 0 {name=lMcvs lab=vss}
C {lab_pin.sym} 180 700 0 0 {name=lMcvg lab=pd}
C {lab_pin.sym} 220 700 0 0 {name=lMcvb lab=vss}
T {Mcv: vcm to vss in power-down} 240 680 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 700 0 0 {name=Cv model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 670 0 0 {name=lCv0 lab=vcm}
C {lab_pin.sym} 400 730 0 0 {name=lCv1 lab=vss}
T {Cv: 50 fF on vcm against kick-back from the CMFB reference gates; small, so vcm settles at wake} 440 680 0 0 0.15 0.15 {}
