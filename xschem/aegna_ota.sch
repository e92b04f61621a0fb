v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {aegna_ota: two-stage improved recycling folded cascode in weak inversion, feedforward compensation.
Stage 1: six pfet_01v8_lvt inputs Ma (I/2), Mc (I/4), Mb; bottom mirror 1:k:m = Ma4:Mc4:Mb4 = 1:1:2,
top mirror 1:P:n = Mc10:M10:M14 = 1:3:8, so Gm1 = (m + kP + (P+1)/2) gma1 = 7 gma1.
Stage 2: common-source M11/M12 with the n-ratio copies M13/M14 of the top diodes as loads,
so Gmf = (k + 1/2) n gma1 ~ (1 + CL/Cc) Gm1 puts the Miller zero near the second pole.} -900 -1400 0 0 0.3 0.3 {}
T {Typed out by xschem/schematics.py} -900 -1480 0 0 0.2 0.2 {}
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
T {TAILS AND COMMON-MODE ACTUATORS
M0: 7 bias units (W/L 1/2, 12.5 nA each) for Ma and Mc, sized for noise. Mb's tail is M0f (one bias unit, fixed)
plus M0b (two Mtg units, set by the common-mode loop through Mo and cmc). Mf1/Mf2: one Mtg unit into o1p/o1n,
so a high output common mode always raises o1 even when the tails are starved (no latched state near vdd).} -900 -760 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -900 -700 0 0 {name=M0 L=2 W=7 nf=7 mult=1 ad="expr(int((@nf + 1)/2) * @W / @nf * 0.29)" as="expr(int((@nf + 2)/2) * @W / @nf * 0.29)" pd="expr(2*int((@nf + 1)/2) * (@W / @nf + 0.29))" ps="expr(2*int((@nf + 2)/2) * (@W / @nf + 0.29))" nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -880 -730 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -920 -700 0 0 {name=l2 lab=vbp}
C {lab_pin.sym} -880 -670 0 0 {name=l3 lab=ts}
C {lab_pin.sym} -880 -700 0 0 {name=l4 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -700 -700 0 0 {name=M0b L=2 W=2 nf=2 mult=1 ad="expr(int((@nf + 1)/2) * @W / @nf * 0.29)" as="expr(int((@nf + 2)/2) * @W / @nf * 0.29)" pd="expr(2*int((@nf + 1)/2) * (@W / @nf + 0.29))" ps="expr(2*int((@nf + 2)/2) * (@W / @nf + 0.29))" nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -680 -730 0 0 {name=l5 lab=vdd}
C {lab_pin.sym} -720 -700 0 0 {name=l6 lab=tg}
C {lab_pin.sym} -680 -670 0 0 {name=l7 lab=tsb}
C {lab_pin.sym} -680 -700 0 0 {name=l8 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -500 -700 0 0 {name=M0f L=2 W=1 nf=1 mult=1 ad="expr(int((@nf + 1)/2) * @W / @nf * 0.29)" as="expr(int((@nf + 2)/2) * @W / @nf * 0.29)" pd="expr(2*int((@nf + 1)/2) * (@W / @nf + 0.29))" ps="expr(2*int((@nf + 2)/2) * (@W / @nf + 0.29))" nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -480 -730 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} -520 -700 0 0 {name=l10 lab=vbp}
C {lab_pin.sym} -480 -670 0 0 {name=l11 lab=tsb}
C {lab_pin.sym} -480 -700 0 0 {name=l12 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -300 -700 0 0 {name=Mtg L=2 W=1 nf=1 mult=1 ad="expr(int((@nf + 1)/2) * @W / @nf * 0.29)" as="expr(int((@nf + 2)/2) * @W / @nf * 0.29)" pd="expr(2*int((@nf + 1)/2) * (@W / @nf + 0.29))" ps="expr(2*int((@nf + 2)/2) * (@W / @nf + 0.29))" nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -280 -730 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} -320 -700 0 0 {name=l14 lab=tg}
C {lab_pin.sym} -280 -670 0 0 {name=l15 lab=tg}
C {lab_pin.sym} -280 -700 0 0 {name=l16 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -100 -700 0 0 {name=Mo L=0.5 W=8 nf=4 mult=1 ad="expr(int((@nf + 1)/2) * @W / @nf * 0.29)" as="expr(int((@nf + 2)/2) * @W / @nf * 0.29)" pd="expr(2*int((@nf + 1)/2) * (@W / @nf + 0.29))" ps="expr(2*int((@nf + 2)/2) * (@W / @nf + 0.29))" nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -80 -730 0 0 {name=l17 lab=tg}
C {lab_pin.sym} -120 -700 0 0 {name=l18 lab=cmc}
C {lab_pin.sym} -80 -670 0 0 {name=l19 lab=vss}
C {lab_pin.sym} -80 -700 0 0 {name=l20 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 -700 0 0 {name=Mf1 L=2 W=1 nf=1 mult=1 ad="expr(int((@nf + 1)/2) * @W / @nf * 0.29)" as="expr(int((@nf + 2)/2) * @W / @nf * 0.29)" pd="expr(2*int((@nf + 1)/2) * (@W / @nf + 0.29))" ps="expr(2*int((@nf + 2)/2) * (@W / @nf + 0.29))" nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 120 -730 0 0 {name=l21 lab=vdd}
C {lab_pin.sym} 80 -700 0 0 {name=l22 lab=tg}
C {lab_pin.sym} 120 -670 0 0 {name=l23 lab=o1p}
C {lab_pin.sym} 120 -700 0 0 {name=l24 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -700 0 0 {name=Mf2 L=2 W=1 nf=1 mult=1 ad="expr(int((@nf + 1)/2) * @W / @nf * 0.29)" as="expr(int((@nf + 2)/2) * @W / @nf * 0.29)" pd="expr(2*int((@nf + 1)/2) * (@W / @nf + 0.29))" ps="expr(2*int((@nf + 2)/2) * (@W / @nf + 0.29))" nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 -730 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} 280 -700 0 0 {name=l26 lab=tg}
C {lab_pin.sym} 320 -670 0 0 {name=l27 lab=o1n}
C {lab_pin.sym} 320 -700 0 0 {name=l28 lab=vdd}
T {INPUTS
One finger unit 5/1 for all six, so Ma and Mc share a density; common-centroid in layout, wells on ts and tsb.
Ma 100/1 at I/2 (about 30 nA): wide for 1/f and for Vsg, which sets the tail's headroom at sf 0.9 V 0 C.} -900 -460 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -900 -400 0 0 {name=Ma1 L=1 W=100 nf=20 mult=1 ad="expr(int((@nf + 1)/2) * @W / @nf * 0.29)" as="expr(int((@nf + 2)/2) * @W / @nf * 0.29)" pd="expr(2*int((@nf + 1)/2) * (@W / @nf + 0.29))" ps="expr(2*int((@nf + 2)/2) * (@W / @nf + 0.29))" nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -880 -430 0 0 {name=l29 lab=ts}
C {lab_pin.sym} -920 -400 0 0 {name=l30 lab=gp}
C {lab_pin.sym} -880 -370 0 0 {name=l31 lab=ea1}
C {lab_pin.sym} -880 -400 0 0 {name=l32 lab=ts}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -700 -400 0 0 {name=Ma2 L=1 W=100 nf=20 mult=1 ad="expr(int((@nf + 1)/2) * @W / @nf * 0.29)" as="expr(int((@nf + 2)/2) * @W / @nf * 0.29)" pd="expr(2*int((@nf + 1)/2) * (@W / @nf + 0.29))" ps="expr(2*int((@nf + 2)/2) * (@W / @nf + 0.29))" nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -680 -430 0 0 {name=l33 lab=ts}
C {lab_pin.sym} -720 -400 0 0 {name=l34 lab=gn}
C {lab_pin.sym} -680 -370 0 0 {name=l35 lab=ea2}
C {lab_pin.sym} -680 -400 0 0 {name=l36 lab=ts}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -500 -400 0 0 {name=Mc1 L=1 W=50 nf=10 mult=1 ad="expr(int((@nf + 1)/2) * @W / @nf * 0.29)" as="expr(int((@nf + 2)/2) * @W / @nf * 0.29)" pd="expr(2*int((@nf + 1)/2) * (@W / @nf + 0.29))" ps="expr(2*int((@nf + 2)/2) * (@W / @nf + 0.29))" nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -480 -430 0 0 {name=l37 lab=ts}
C {lab_pin.sym} -520 -400 0 0 {name=l38 lab=gp}
C {lab_pin.sym} -480 -370 0 0 {name=l39 lab=yp}
C {lab_pin.sym} -480 -400 0 0 {name=l40 lab=ts}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -300 -400 0 0 {name=Mc2 L=1 W=50 nf=10 mult=1 ad="expr(int((@nf + 1)/2) * @W / @nf * 0.29)" as="expr(int((@nf + 2)/2) * @W / @nf * 0.29)" pd="expr(2*int((@nf + 1)/2) * (@W / @nf + 0.29))" ps="expr(2*int((@nf + 2)/2) * (@W / @nf + 0.29))" nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -280 -430 0 0 {name=l41 lab=ts}
C {lab_pin.sym} -320 -400 0 0 {name=l42 lab=gn}
C {lab_pin.sym} -280 -370 0 0 {name=l43 lab=yn}
C {lab_pin.sym} -280 -400 0 0 {name=l44 lab=ts}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -100 -400 0 0 {name=Mb1 L=1 W=50 nf=10 mult=1 ad="expr(int((@nf + 1)/2) * @W / @nf * 0.29)" as="expr(int((@nf + 2)/2) * @W / @nf * 0.29)" pd="expr(2*int((@nf + 1)/2) * (@W / @nf + 0.29))" ps="expr(2*int((@nf + 2)/2) * (@W / @nf + 0.29))" nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -80 -430 0 0 {name=l45 lab=tsb}
C {lab_pin.sym} -120 -400 0 0 {name=l46 lab=gp}
C {lab_pin.sym} -80 -370 0 0 {name=l47 lab=fn}
C {lab_pin.sym} -80 -400 0 0 {name=l48 lab=tsb}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 -400 0 0 {name=Mb2 L=1 W=50 nf=10 mult=1 ad="expr(int((@nf + 1)/2) * @W / @nf * 0.29)" as="expr(int((@nf + 2)/2) * @W / @nf * 0.29)" pd="expr(2*int((@nf + 1)/2) * (@W / @nf + 0.29))" ps="expr(2*int((@nf + 2)/2) * (@W / @nf + 0.29))" nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 120 -430 0 0 {name=l49 lab=tsb}
C {lab_pin.sym} 80 -400 0 0 {name=l50 lab=gn}
C {lab_pin.sym} 120 -370 0 0 {name=l51 lab=fp}
C {lab_pin.sym} 120 -400 0 0 {name=l52 lab=tsb}
T {FOLDING MIRROR, DEGENERATED
Unit 5/1 nfet_01v8_lvt over 3.5 MOhm of res_high_po (L 3500 um): gm R about 3, so the unit's thermal and 1/f
noise reach the output divided by (1 + gm R)^2 and the resistor adds less than the unit saved. Mb4/Mb3: two units
over R/2. Ma drains into ea, the mirror's own drain level, and Md with the small current of Mib holds the gate
da where the mirror needs it (a flipped voltage follower): the inputs keep their Vds at the fast-pfet,
slow-nfet corner, and Ma and Mc see the same drain voltage, so DIBL leaves the Ma:Mc split at 2:1.
The mirror carries Ia + Ib; Mxb (2 Ib) and Mxc (Ib), the same unit as Mib, return the copies' extra current.
Cx1/Cx2: 22x22 um (about 1 pF) from ea to da, top plate on ea. Above the follower's own loop bandwidth (Md at
about 1 nA) they make Ma4/Ma3 a plain diode: without them ea looks inductive and rings near 100 kHz with its
wiring, where the reset-mode loop crosses (design notes, item 38).} -900 -160 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -900 -100 0 0 {name=Md1 L=1 W=0.42 nf=1 mult=1 ad="expr(int((@nf + 1)/2) * @W / @nf * 0.29)" as="expr(int((@nf + 2)/2) * @W / @nf * 0.29)" pd="expr(2*int((@nf + 1)/2) * (@W / @nf + 0.29))" ps="expr(2*int((@nf + 2)/2) * (@W / @nf + 0.29))" nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -880 -130 0 0 {name=l53 lab=da1}
C {lab_pin.sym} -920 -100 0 0 {name=l54 lab=vbnc}
C {lab_pin.sym} -880 -70 0 0 {name=l55 lab=ea1}
C {lab_pin.sym} -880 -100 0 0 {name=l56 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -700 -100 0 0 {name=Mib1 L=8 W=0.42 nf=1 mult=1 ad="expr(int((@nf + 1)/2) * @W / @nf * 0.29)" as="expr(int((@nf + 2)/2) * @W / @nf * 0.29)" pd="expr(2*int((@nf + 1)/2) * (@W / @nf + 0.29))" ps="expr(2*int((@nf + 2)/2) * (@W / @nf + 0.29))" nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -680 -130 0 0 {name=l57 lab=vdd}
C {lab_pin.sym} -720 -100 0 0 {name=l58 lab=vbp}
C {lab_pin.sym} -680 -70 0 0 {name=l59 lab=da1}
C {lab_pin.sym} -680 -100 0 0 {name=l60 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -500 -100 0 0 {name=Ma4 L=1 W=5 nf=1 mult=1 ad="expr(int((@nf + 1)/2) * @W / @nf * 0.29)" as="expr(int((@nf + 2)/2) * @W / @nf * 0.29)" pd="expr(2*int((@nf + 1)/2) * (@W / @nf + 0.29))" ps="expr(2*int((@nf + 2)/2) * (@W / @nf + 0.29))" nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -480 -130 0 0 {name=l61 lab=ea1}
C {lab_pin.sym} -520 -100 0 0 {name=l62 lab=da1}
C {lab_pin.sym} -480 -70 0 0 {name=l63 lab=ra1}
C {lab_pin.sym} -480 -100 0 0 {name=l64 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} -300 -100 0 0 {name=Ra4
L=3500
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} -300 -130 0 0 {name=l65 lab=ra1}
C {lab_pin.sym} -300 -70 0 0 {name=l66 lab=vss}
C {lab_pin.sym} -320 -100 0 0 {name=l67 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -100 -100 0 0 {name=Mb4 L=1 W=10 nf=2 mult=1 ad="expr(int((@nf + 1)/2) * @W / @nf * 0.29)" as="expr(int((@nf + 2)/2) * @W / @nf * 0.29)" pd="expr(2*int((@nf + 1)/2) * (@W / @nf + 0.29))" ps="expr(2*int((@nf + 2)/2) * (@W / @nf + 0.29))" nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -80 -130 0 0 {name=l68 lab=fp}
C {lab_pin.sym} -120 -100 0 0 {name=l69 lab=da1}
C {lab_pin.sym} -80 -70 0 0 {name=l70 lab=rb1}
C {lab_pin.sym} -80 -100 0 0 {name=l71 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 100 -100 0 0 {name=Rb4
L=1750
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 100 -130 0 0 {name=l72 lab=rb1}
C {lab_pin.sym} 100 -70 0 0 {name=l73 lab=vss}
C {lab_pin.sym} 80 -100 0 0 {name=l74 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 -100 0 0 {name=Mc4 L=1 W=5 nf=1 mult=1 ad="expr(int((@nf + 1)/2) * @W / @nf * 0.29)" as="expr(int((@nf + 2)/2) * @W / @nf * 0.29)" pd="expr(2*int((@nf + 1)/2) * (@W / @nf + 0.29))" ps="expr(2*int((@nf + 2)/2) * (@W / @nf + 0.29))" nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 -130 0 0 {name=l75 lab=yn}
C {lab_pin.sym} 280 -100 0 0 {name=l76 lab=da1}
C {lab_pin.sym} 320 -70 0 0 {name=l77 lab=rc1}
C {lab_pin.sym} 320 -100 0 0 {name=l78 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 500 -100 0 0 {name=Rc4
L=3500
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 500 -130 0 0 {name=l79 lab=rc1}
C {lab_pin.sym} 500 -70 0 0 {name=l80 lab=vss}
C {lab_pin.sym} 480 -100 0 0 {name=l81 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 -100 0 0 {name=Mxb1 L=8 W=0.84 nf=2 mult=1 ad="expr(int((@nf + 1)/2) * @W / @nf * 0.29)" as="expr(int((@nf + 2)/2) * @W / @nf * 0.29)" pd="expr(2*int((@nf + 1)/2) * (@W / @nf + 0.29))" ps="expr(2*int((@nf + 2)/2) * (@W / @nf + 0.29))" nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 720 -130 0 0 {name=l82 lab=vdd}
C {lab_pin.sym} 680 -100 0 0 {name=l83 lab=vbp}
C {lab_pin.sym} 720 -70 0 0 {name=l84 lab=fp}
C {lab_pin.sym} 720 -100 0 0 {name=l85 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 -100 0 0 {name=Mxc1 L=8 W=0.42 nf=1 mult=1 ad="expr(int((@nf + 1)/2) * @W / @nf * 0.29)" as="expr(int((@nf + 2)/2) * @W / @nf * 0.29)" pd="expr(2*int((@nf + 1)/2) * (@W / @nf + 0.29))" ps="expr(2*int((@nf + 2)/2) * (@W / @nf + 0.29))" nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 -130 0 0 {name=l86 lab=vdd}
C {lab_pin.sym} 880 -100 0 0 {name=l87 lab=vbp}
C {lab_pin.sym} 920 -70 0 0 {name=l88 lab=yn}
C {lab_pin.sym} 920 -100 0 0 {name=l89 lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 -100 0 0 {name=Cx1 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {lab_pin.sym} 1100 -130 0 0 {name=l90 lab=ea1}
C {lab_pin.sym} 1100 -70 0 0 {name=l91 lab=da1}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1300 -100 0 0 {name=Md2 L=1 W=0.42 nf=1 mult=1 ad="expr(int((@nf + 1)/2) * @W / @nf * 0.29)" as="expr(int((@nf + 2)/2) * @W / @nf * 0.29)" pd="expr(2*int((@nf + 1)/2) * (@W / @nf + 0.29))" ps="expr(2*int((@nf + 2)/2) * (@W / @nf + 0.29))" nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1320 -130 0 0 {name=l92 lab=da2}
C {lab_pin.sym} 1280 -100 0 0 {name=l93 lab=vbnc}
C {lab_pin.sym} 1320 -70 0 0 {name=l94 lab=ea2}
C {lab_pin.sym} 1320 -100 0 0 {name=l95 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 -100 0 0 {name=Mib2 L=8 W=0.42 nf=1 mult=1 ad="expr(int((@nf + 1)/2) * @W / @nf * 0.29)" as="expr(int((@nf + 2)/2) * @W / @nf * 0.29)" pd="expr(2*int((@nf + 1)/2) * (@W / @nf + 0.29))" ps="expr(2*int((@nf + 2)/2) * (@W / @nf + 0.29))" nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1520 -130 0 0 {name=l96 lab=vdd}
C {lab_pin.sym} 1480 -100 0 0 {name=l97 lab=vbp}
C {lab_pin.sym} 1520 -70 0 0 {name=l98 lab=da2}
C {lab_pin.sym} 1520 -100 0 0 {name=l99 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1700 -100 0 0 {name=Ma3 L=1 W=5 nf=1 mult=1 ad="expr(int((@nf + 1)/2) * @W / @nf * 0.29)" as="expr(int((@nf + 2)/2) * @W / @nf * 0.29)" pd="expr(2*int((@nf + 1)/2) * (@W / @nf + 0.29))" ps="expr(2*int((@nf + 2)/2) * (@W / @nf + 0.29))" nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1720 -130 0 0 {name=l100 lab=ea2}
C {lab_pin.sym} 1680 -100 0 0 {name=l101 lab=da2}
C {lab_pin.sym} 1720 -70 0 0 {name=l102 lab=ra2}
C {lab_pin.sym} 1720 -100 0 0 {name=l103 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1900 -100 0 0 {name=Ra3
L=3500
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 1900 -130 0 0 {name=l104 lab=ra2}
C {lab_pin.sym} 1900 -70 0 0 {name=l105 lab=vss}
C {lab_pin.sym} 1880 -100 0 0 {name=l106 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2100 -100 0 0 {name=Mb3 L=1 W=10 nf=2 mult=1 ad="expr(int((@nf + 1)/2) * @W / @nf * 0.29)" as="expr(int((@nf + 2)/2) * @W / @nf * 0.29)" pd="expr(2*int((@nf + 1)/2) * (@W / @nf + 0.29))" ps="expr(2*int((@nf + 2)/2) * (@W / @nf + 0.29))" nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2120 -130 0 0 {name=l107 lab=fn}
C {lab_pin.sym} 2080 -100 0 0 {name=l108 lab=da2}
C {lab_pin.sym} 2120 -70 0 0 {name=l109 lab=rb2}
C {lab_pin.sym} 2120 -100 0 0 {name=l110 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 2300 -100 0 0 {name=Rb3
L=1750
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 2300 -130 0 0 {name=l111 lab=rb2}
C {lab_pin.sym} 2300 -70 0 0 {name=l112 lab=vss}
C {lab_pin.sym} 2280 -100 0 0 {name=l113 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2500 -100 0 0 {name=Mc3 L=1 W=5 nf=1 mult=1 ad="expr(int((@nf + 1)/2) * @W / @nf * 0.29)" as="expr(int((@nf + 2)/2) * @W / @nf * 0.29)" pd="expr(2*int((@nf + 1)/2) * (@W / @nf + 0.29))" ps="expr(2*int((@nf + 2)/2) * (@W / @nf + 0.29))" nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2520 -130 0 0 {name=l114 lab=yp}
C {lab_pin.sym} 2480 -100 0 0 {name=l115 lab=da2}
C {lab_pin.sym} 2520 -70 0 0 {name=l116 lab=rc2}
C {lab_pin.sym} 2520 -100 0 0 {name=l117 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 2700 -100 0 0 {name=Rc3
L=3500
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 2700 -130 0 0 {name=l118 lab=rc2}
C {lab_pin.sym} 2700 -70 0 0 {name=l119 lab=vss}
C {lab_pin.sym} 2680 -100 0 0 {name=l120 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2900 -100 0 0 {name=Mxb2 L=8 W=0.84 nf=2 mult=1 ad="expr(int((@nf + 1)/2) * @W / @nf * 0.29)" as="expr(int((@nf + 2)/2) * @W / @nf * 0.29)" pd="expr(2*int((@nf + 1)/2) * (@W / @nf + 0.29))" ps="expr(2*int((@nf + 2)/2) * (@W / @nf + 0.29))" nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2920 -130 0 0 {name=l121 lab=vdd}
C {lab_pin.sym} 2880 -100 0 0 {name=l122 lab=vbp}
C {lab_pin.sym} 2920 -70 0 0 {name=l123 lab=fn}
C {lab_pin.sym} 2920 -100 0 0 {name=l124 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3100 -100 0 0 {name=Mxc2 L=8 W=0.42 nf=1 mult=1 ad="expr(int((@nf + 1)/2) * @W / @nf * 0.29)" as="expr(int((@nf + 2)/2) * @W / @nf * 0.29)" pd="expr(2*int((@nf + 1)/2) * (@W / @nf + 0.29))" ps="expr(2*int((@nf + 2)/2) * (@W / @nf + 0.29))" nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3120 -130 0 0 {name=l125 lab=vdd}
C {lab_pin.sym} 3080 -100 0 0 {name=l126 lab=vbp}
C {lab_pin.sym} 3120 -70 0 0 {name=l127 lab=yp}
C {lab_pin.sym} 3120 -100 0 0 {name=l128 lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3300 -100 0 0 {name=Cx2 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {lab_pin.sym} 3300 -130 0 0 {name=l129 lab=ea2}
C {lab_pin.sym} 3300 -70 0 0 {name=l130 lab=da2}
T {CASCODES
Mn7/Mn8: folding cascodes. Mc5/Mc6: cascodes of the top-diode branches. Mp10/Mp9: top cascodes.} -900 140 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -900 200 0 0 {name=Mn7 L=0.5 W=6 nf=2 mult=1 ad="expr(int((@nf + 1)/2) * @W / @nf * 0.29)" as="expr(int((@nf + 2)/2) * @W / @nf * 0.29)" pd="expr(2*int((@nf + 1)/2) * (@W / @nf + 0.29))" ps="expr(2*int((@nf + 2)/2) * (@W / @nf + 0.29))" nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -880 170 0 0 {name=l131 lab=o1p}
C {lab_pin.sym} -920 200 0 0 {name=l132 lab=vbnc}
C {lab_pin.sym} -880 230 0 0 {name=l133 lab=fp}
C {lab_pin.sym} -880 200 0 0 {name=l134 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -700 200 0 0 {name=Mn8 L=0.5 W=6 nf=2 mult=1 ad="expr(int((@nf + 1)/2) * @W / @nf * 0.29)" as="expr(int((@nf + 2)/2) * @W / @nf * 0.29)" pd="expr(2*int((@nf + 1)/2) * (@W / @nf + 0.29))" ps="expr(2*int((@nf + 2)/2) * (@W / @nf + 0.29))" nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -680 170 0 0 {name=l135 lab=o1n}
C {lab_pin.sym} -720 200 0 0 {name=l136 lab=vbnc}
C {lab_pin.sym} -680 230 0 0 {name=l137 lab=fn}
C {lab_pin.sym} -680 200 0 0 {name=l138 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -500 200 0 0 {name=Mc5 L=0.5 W=2 nf=2 mult=1 ad="expr(int((@nf + 1)/2) * @W / @nf * 0.29)" as="expr(int((@nf + 2)/2) * @W / @nf * 0.29)" pd="expr(2*int((@nf + 1)/2) * (@W / @nf + 0.29))" ps="expr(2*int((@nf + 2)/2) * (@W / @nf + 0.29))" nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -480 170 0 0 {name=l139 lab=xp}
C {lab_pin.sym} -520 200 0 0 {name=l140 lab=vbnc}
C {lab_pin.sym} -480 230 0 0 {name=l141 lab=yp}
C {lab_pin.sym} -480 200 0 0 {name=l142 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -300 200 0 0 {name=Mc6 L=0.5 W=2 nf=2 mult=1 ad="expr(int((@nf + 1)/2) * @W / @nf * 0.29)" as="expr(int((@nf + 2)/2) * @W / @nf * 0.29)" pd="expr(2*int((@nf + 1)/2) * (@W / @nf + 0.29))" ps="expr(2*int((@nf + 2)/2) * (@W / @nf + 0.29))" nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -280 170 0 0 {name=l143 lab=xn}
C {lab_pin.sym} -320 200 0 0 {name=l144 lab=vbnc}
C {lab_pin.sym} -280 230 0 0 {name=l145 lab=yn}
C {lab_pin.sym} -280 200 0 0 {name=l146 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -100 200 0 0 {name=Mp10 L=0.5 W=3 nf=1 mult=1 ad="expr(int((@nf + 1)/2) * @W / @nf * 0.29)" as="expr(int((@nf + 2)/2) * @W / @nf * 0.29)" pd="expr(2*int((@nf + 1)/2) * (@W / @nf + 0.29))" ps="expr(2*int((@nf + 2)/2) * (@W / @nf + 0.29))" nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -80 170 0 0 {name=l147 lab=zp}
C {lab_pin.sym} -120 200 0 0 {name=l148 lab=vbpc}
C {lab_pin.sym} -80 230 0 0 {name=l149 lab=o1p}
C {lab_pin.sym} -80 200 0 0 {name=l150 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 200 0 0 {name=Mp9 L=0.5 W=3 nf=1 mult=1 ad="expr(int((@nf + 1)/2) * @W / @nf * 0.29)" as="expr(int((@nf + 2)/2) * @W / @nf * 0.29)" pd="expr(2*int((@nf + 1)/2) * (@W / @nf + 0.29))" ps="expr(2*int((@nf + 2)/2) * (@W / @nf + 0.29))" nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 120 170 0 0 {name=l151 lab=zn}
C {lab_pin.sym} 80 200 0 0 {name=l152 lab=vbpc}
C {lab_pin.sym} 120 230 0 0 {name=l153 lab=o1n}
C {lab_pin.sym} 120 200 0 0 {name=l154 lab=vdd}
T {TOP MIRROR
Mc10/Mc9: top diodes, unit 2/2; M10/M9: P = 3 units; M14/M13: n = 8 units, the stage-2 load and the
feedforward path. The unit's area trades its 1/f noise against fp4 = gm/((1+P+n) Cg), which the reset-mode
loop needs well above 300 kHz.} -900 440 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -900 500 0 0 {name=Mc10 L=2 W=2 nf=1 mult=1 ad="expr(int((@nf + 1)/2) * @W / @nf * 0.29)" as="expr(int((@nf + 2)/2) * @W / @nf * 0.29)" pd="expr(2*int((@nf + 1)/2) * (@W / @nf + 0.29))" ps="expr(2*int((@nf + 2)/2) * (@W / @nf + 0.29))" nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -880 470 0 0 {name=l155 lab=vdd}
C {lab_pin.sym} -920 500 0 0 {name=l156 lab=xp}
C {lab_pin.sym} -880 530 0 0 {name=l157 lab=xp}
C {lab_pin.sym} -880 500 0 0 {name=l158 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -700 500 0 0 {name=M10 L=2 W=6 nf=3 mult=1 ad="expr(int((@nf + 1)/2) * @W / @nf * 0.29)" as="expr(int((@nf + 2)/2) * @W / @nf * 0.29)" pd="expr(2*int((@nf + 1)/2) * (@W / @nf + 0.29))" ps="expr(2*int((@nf + 2)/2) * (@W / @nf + 0.29))" nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -680 470 0 0 {name=l159 lab=vdd}
C {lab_pin.sym} -720 500 0 0 {name=l160 lab=xp}
C {lab_pin.sym} -680 530 0 0 {name=l161 lab=zp}
C {lab_pin.sym} -680 500 0 0 {name=l162 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -500 500 0 0 {name=M14 L=2 W=16 nf=8 mult=1 ad="expr(int((@nf + 1)/2) * @W / @nf * 0.29)" as="expr(int((@nf + 2)/2) * @W / @nf * 0.29)" pd="expr(2*int((@nf + 1)/2) * (@W / @nf + 0.29))" ps="expr(2*int((@nf + 2)/2) * (@W / @nf + 0.29))" nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -480 470 0 0 {name=l163 lab=vdd}
C {lab_pin.sym} -520 500 0 0 {name=l164 lab=xp}
C {lab_pin.sym} -480 530 0 0 {name=l165 lab=outn}
C {lab_pin.sym} -480 500 0 0 {name=l166 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -300 500 0 0 {name=Mc9 L=2 W=2 nf=1 mult=1 ad="expr(int((@nf + 1)/2) * @W / @nf * 0.29)" as="expr(int((@nf + 2)/2) * @W / @nf * 0.29)" pd="expr(2*int((@nf + 1)/2) * (@W / @nf + 0.29))" ps="expr(2*int((@nf + 2)/2) * (@W / @nf + 0.29))" nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -280 470 0 0 {name=l167 lab=vdd}
C {lab_pin.sym} -320 500 0 0 {name=l168 lab=xn}
C {lab_pin.sym} -280 530 0 0 {name=l169 lab=xn}
C {lab_pin.sym} -280 500 0 0 {name=l170 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -100 500 0 0 {name=M9 L=2 W=6 nf=3 mult=1 ad="expr(int((@nf + 1)/2) * @W / @nf * 0.29)" as="expr(int((@nf + 2)/2) * @W / @nf * 0.29)" pd="expr(2*int((@nf + 1)/2) * (@W / @nf + 0.29))" ps="expr(2*int((@nf + 2)/2) * (@W / @nf + 0.29))" nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -80 470 0 0 {name=l171 lab=vdd}
C {lab_pin.sym} -120 500 0 0 {name=l172 lab=xn}
C {lab_pin.sym} -80 530 0 0 {name=l173 lab=zn}
C {lab_pin.sym} -80 500 0 0 {name=l174 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 500 0 0 {name=M13 L=2 W=16 nf=8 mult=1 ad="expr(int((@nf + 1)/2) * @W / @nf * 0.29)" as="expr(int((@nf + 2)/2) * @W / @nf * 0.29)" pd="expr(2*int((@nf + 1)/2) * (@W / @nf + 0.29))" ps="expr(2*int((@nf + 2)/2) * (@W / @nf + 0.29))" nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 120 470 0 0 {name=l175 lab=vdd}
C {lab_pin.sym} 80 500 0 0 {name=l176 lab=xn}
C {lab_pin.sym} 120 530 0 0 {name=l177 lab=outp}
C {lab_pin.sym} 120 500 0 0 {name=l178 lab=vdd}
T {STAGE 2 AND MILLER CAPACITORS
M11/M12: 8/1 in 4 fingers. Cc1/Cc2: 33x33 um (about 2.2 pF), top plate on o1's side, bottom plate on the output;
GBW = Gm1/Cc near 340 kHz at tt, with the zero-pole ratio near 0.87.
Rz1/Rz2: 1050 um of res_high_po (about 1 MOhm) between o1 and Cc, a left-half-plane zero near 70 kHz. It
leaves the recording loop (3 kHz) alone and gives the reset-mode loops, which cross near 120 kHz (differential)
and 10 kHz (common mode) with the drawn core's wiring, their margin back (design notes, item 38).} -900 740 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -900 800 0 0 {name=M11 L=1 W=8 nf=4 mult=1 ad="expr(int((@nf + 1)/2) * @W / @nf * 0.29)" as="expr(int((@nf + 2)/2) * @W / @nf * 0.29)" pd="expr(2*int((@nf + 1)/2) * (@W / @nf + 0.29))" ps="expr(2*int((@nf + 2)/2) * (@W / @nf + 0.29))" nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -880 770 0 0 {name=l179 lab=outp}
C {lab_pin.sym} -920 800 0 0 {name=l180 lab=o1p}
C {lab_pin.sym} -880 830 0 0 {name=l181 lab=vss}
C {lab_pin.sym} -880 800 0 0 {name=l182 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -700 800 0 0 {name=M12 L=1 W=8 nf=4 mult=1 ad="expr(int((@nf + 1)/2) * @W / @nf * 0.29)" as="expr(int((@nf + 2)/2) * @W / @nf * 0.29)" pd="expr(2*int((@nf + 1)/2) * (@W / @nf + 0.29))" ps="expr(2*int((@nf + 2)/2) * (@W / @nf + 0.29))" nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -680 770 0 0 {name=l183 lab=outn}
C {lab_pin.sym} -720 800 0 0 {name=l184 lab=o1n}
C {lab_pin.sym} -680 830 0 0 {name=l185 lab=vss}
C {lab_pin.sym} -680 800 0 0 {name=l186 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} -500 800 0 0 {name=Rz1
L=1050
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} -500 770 0 0 {name=l187 lab=o1p}
C {lab_pin.sym} -500 830 0 0 {name=l188 lab=czp}
C {lab_pin.sym} -520 800 0 0 {name=l189 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} -300 800 0 0 {name=Rz2
L=1050
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} -300 770 0 0 {name=l190 lab=o1n}
C {lab_pin.sym} -300 830 0 0 {name=l191 lab=czn}
C {lab_pin.sym} -320 800 0 0 {name=l192 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} -100 800 0 0 {name=Cc1 model=cap_mim_m3_1 W=33 L=33 MF=1 spiceprefix=X}
C {lab_pin.sym} -100 770 0 0 {name=l193 lab=czp}
C {lab_pin.sym} -100 830 0 0 {name=l194 lab=outp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 800 0 0 {name=Cc2 model=cap_mim_m3_1 W=33 L=33 MF=1 spiceprefix=X}
C {lab_pin.sym} 100 770 0 0 {name=l195 lab=czn}
C {lab_pin.sym} 100 830 0 0 {name=l196 lab=outn}
T {POWER-DOWN
Mz1..Mz4: outputs and o1 to vss. Mz5..Mz7: top diodes and Mtg to vdd (M9, M10, M13, M14, M0b, Mf off).} -900 1040 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} -900 1100 0 0 {name=Mz1 L=0.15 W=0.42 nf=1 mult=1 ad="expr(int((@nf + 1)/2) * @W / @nf * 0.29)" as="expr(int((@nf + 2)/2) * @W / @nf * 0.29)" pd="expr(2*int((@nf + 1)/2) * (@W / @nf + 0.29))" ps="expr(2*int((@nf + 2)/2) * (@W / @nf + 0.29))" nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -880 1070 0 0 {name=l197 lab=outp}
C {lab_pin.sym} -920 1100 0 0 {name=l198 lab=pd}
C {lab_pin.sym} -880 1130 0 0 {name=l199 lab=vss}
C {lab_pin.sym} -880 1100 0 0 {name=l200 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -700 1100 0 0 {name=Mz2 L=0.15 W=0.42 nf=1 mult=1 ad="expr(int((@nf + 1)/2) * @W / @nf * 0.29)" as="expr(int((@nf + 2)/2) * @W / @nf * 0.29)" pd="expr(2*int((@nf + 1)/2) * (@W / @nf + 0.29))" ps="expr(2*int((@nf + 2)/2) * (@W / @nf + 0.29))" nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -680 1070 0 0 {name=l201 lab=outn}
C {lab_pin.sym} -720 1100 0 0 {name=l202 lab=pd}
C {lab_pin.sym} -680 1130 0 0 {name=l203 lab=vss}
C {lab_pin.sym} -680 1100 0 0 {name=l204 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -500 1100 0 0 {name=Mz3 L=0.15 W=0.42 nf=1 mult=1 ad="expr(int((@nf + 1)/2) * @W / @nf * 0.29)" as="expr(int((@nf + 2)/2) * @W / @nf * 0.29)" pd="expr(2*int((@nf + 1)/2) * (@W / @nf + 0.29))" ps="expr(2*int((@nf + 2)/2) * (@W / @nf + 0.29))" nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -480 1070 0 0 {name=l205 lab=o1p}
C {lab_pin.sym} -520 1100 0 0 {name=l206 lab=pd}
C {lab_pin.sym} -480 1130 0 0 {name=l207 lab=vss}
C {lab_pin.sym} -480 1100 0 0 {name=l208 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -300 1100 0 0 {name=Mz4 L=0.15 W=0.42 nf=1 mult=1 ad="expr(int((@nf + 1)/2) * @W / @nf * 0.29)" as="expr(int((@nf + 2)/2) * @W / @nf * 0.29)" pd="expr(2*int((@nf + 1)/2) * (@W / @nf + 0.29))" ps="expr(2*int((@nf + 2)/2) * (@W / @nf + 0.29))" nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -280 1070 0 0 {name=l209 lab=o1n}
C {lab_pin.sym} -320 1100 0 0 {name=l210 lab=pd}
C {lab_pin.sym} -280 1130 0 0 {name=l211 lab=vss}
C {lab_pin.sym} -280 1100 0 0 {name=l212 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -100 1100 0 0 {name=Mz5 L=0.15 W=0.42 nf=1 mult=1 ad="expr(int((@nf + 1)/2) * @W / @nf * 0.29)" as="expr(int((@nf + 2)/2) * @W / @nf * 0.29)" pd="expr(2*int((@nf + 1)/2) * (@W / @nf + 0.29))" ps="expr(2*int((@nf + 2)/2) * (@W / @nf + 0.29))" nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -80 1070 0 0 {name=l213 lab=vdd}
C {lab_pin.sym} -120 1100 0 0 {name=l214 lab=pd_b}
C {lab_pin.sym} -80 1130 0 0 {name=l215 lab=xp}
C {lab_pin.sym} -80 1100 0 0 {name=l216 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 100 1100 0 0 {name=Mz6 L=0.15 W=0.42 nf=1 mult=1 ad="expr(int((@nf + 1)/2) * @W / @nf * 0.29)" as="expr(int((@nf + 2)/2) * @W / @nf * 0.29)" pd="expr(2*int((@nf + 1)/2) * (@W / @nf + 0.29))" ps="expr(2*int((@nf + 2)/2) * (@W / @nf + 0.29))" nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 1070 0 0 {name=l217 lab=vdd}
C {lab_pin.sym} 80 1100 0 0 {name=l218 lab=pd_b}
C {lab_pin.sym} 120 1130 0 0 {name=l219 lab=xn}
C {lab_pin.sym} 120 1100 0 0 {name=l220 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 300 1100 0 0 {name=Mz7 L=0.15 W=0.42 nf=1 mult=1 ad="expr(int((@nf + 1)/2) * @W / @nf * 0.29)" as="expr(int((@nf + 2)/2) * @W / @nf * 0.29)" pd="expr(2*int((@nf + 1)/2) * (@W / @nf + 0.29))" ps="expr(2*int((@nf + 2)/2) * (@W / @nf + 0.29))" nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 1070 0 0 {name=l221 lab=vdd}
C {lab_pin.sym} 280 1100 0 0 {name=l222 lab=pd_b}
C {lab_pin.sym} 320 1130 0 0 {name=l223 lab=tg}
C {lab_pin.sym} 320 1100 0 0 {name=l224 lab=vdd}
