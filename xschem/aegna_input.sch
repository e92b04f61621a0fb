v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 -400 0 0 {name=p1 lab=e}
C {iopin.sym} -600 -360 0 0 {name=p2 lab=g}
C {iopin.sym} -600 -320 0 0 {name=p3 lab=o}
C {ipin.sym} -600 -280 0 0 {name=p4 lab=vcm}
C {ipin.sym} -600 -240 0 0 {name=p5 lab=vbn}
C {ipin.sym} -600 -200 0 0 {name=p6 lab=pd}
C {ipin.sym} -600 -160 0 0 {name=p7 lab=rst}
C {ipin.sym} -600 -120 0 0 {name=p8 lab=rst_b}
C {iopin.sym} -600 -80 0 0 {name=p9 lab=vdd}
C {iopin.sym} -600 -40 0 0 {name=p10 lab=vss}
T {Typed out by xschem/aegna_input_sch.py} -600 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 0 0 0 {name=R1
L=161
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 -30 0 1 {name=l1 lab=e}
C {lab_pin.sym} 0 30 0 1 {name=l2 lab=ec}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=vss}
T {R1 150 kOhm (325 Ohm/sq, 161 um at 0.35 um):
the zero with Cin keeps the reset loop stable
behind a low-impedance electrode} -60 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 250 0 0 0 {name=C1[124:0] model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 250 -30 0 1 {name=l4 lab=g}
C {lab_pin.sym} 250 30 0 1 {name=l5 lab=ec}
T {Cin 125 units, one instance each
(own mismatch draws); top plate on g.
125 units centre the gain at 40.0 dB
at tt against Cf, CA in series with CB,
the junctions on g and the loop gain} 210 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 0 0 0 {name=C2 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 500 -30 0 1 {name=l6 lab=g}
C {lab_pin.sym} 500 30 0 1 {name=l7 lab=o}
T {Cf 1 unit} 460 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 0 0 0 {name=CA model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {lab_pin.sym} 700 -30 0 1 {name=l8 lab=m}
C {lab_pin.sym} 700 30 0 1 {name=l9 lab=o}
C {sky130_fd_pr/cap_mim_m3_1.sym} 850 0 0 0 {name=CB model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {lab_pin.sym} 850 -30 0 1 {name=l10 lab=m}
C {lab_pin.sym} 850 30 0 1 {name=l11 lab=g}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 0 0 0 {name=CG model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 1000 -30 0 1 {name=l12 lab=vgp}
C {lab_pin.sym} 1000 30 0 1 {name=l13 lab=m}
T {CA, CB 98 fF: m at (g + o)/2, so that both halves of the pair see the same swing,
and m rises with g and o at wake. In series they add 49 fF to Cf.
CG 200 fF carries m's swing onto the floating gate vgp. At 70 C the hold switch's
junctions pull vgp toward the quiet vr near the peaks of a full-scale swing and the
pair rectifies: 16 mV of shift of g with the gates' 35 fF alone, 2.2 mV with CG.
At wake vgp moves by vcm - V(gate) against g and o, and about half of that stays on m
(up to 0.3 V at 70 C, common to both sides); the pair bleeds it off after release} 660 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 350 0 0 {name=M1 L=20 W=0.42 nf=1 mult=1
ad="expr(int((@nf + 1)/2) * @W / @nf * 0.29)"
as="expr(int((@nf + 2)/2) * @W / @nf * 0.29)"
pd="expr(2*int((@nf + 1)/2) * (@W / @nf + 0.29))"
ps="expr(2*int((@nf + 2)/2) * (@W / @nf + 0.29))"
nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 320 0 1 {name=l14 lab=m}
C {lab_pin.sym} 20 380 0 1 {name=l15 lab=g}
C {lab_pin.sym} -20 350 0 0 {name=l16 lab=vgp}
C {lab_pin.sym} 20 350 0 1 {name=l17 lab=m}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 250 350 0 0 {name=M2 L=20 W=0.42 nf=1 mult=1
ad="expr(int((@nf + 1)/2) * @W / @nf * 0.29)"
as="expr(int((@nf + 2)/2) * @W / @nf * 0.29)"
pd="expr(2*int((@nf + 1)/2) * (@W / @nf + 0.29))"
ps="expr(2*int((@nf + 2)/2) * (@W / @nf + 0.29))"
nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 270 320 0 1 {name=l18 lab=m}
C {lab_pin.sym} 270 380 0 1 {name=l19 lab=o}
C {lab_pin.sym} 230 350 0 0 {name=l20 lab=vgp}
C {lab_pin.sym} 270 350 0 1 {name=l21 lab=m}
T {M1, M2 pseudo-resistor: longest, narrowest lvt (least current per gate voltage).
Wells on m, so every junction on g faces a node at its own DC level.
R = 2 Vt / I with I set by the replica: 4 TOhm at tt, 2.2 TOhm at ff_hot} -40 410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 350 0 0 {name=MS1 L=0.6 W=3 nf=2 mult=1
ad="expr(int((@nf + 1)/2) * @W / @nf * 0.29)"
as="expr(int((@nf + 2)/2) * @W / @nf * 0.29)"
pd="expr(2*int((@nf + 1)/2) * (@W / @nf + 0.29))"
ps="expr(2*int((@nf + 2)/2) * (@W / @nf + 0.29))"
nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 320 0 1 {name=l22 lab=g}
C {lab_pin.sym} 620 380 0 1 {name=l23 lab=t}
C {lab_pin.sym} 580 350 0 0 {name=l24 lab=rst}
C {lab_pin.sym} 620 350 0 1 {name=l25 lab=t}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 350 0 0 {name=MS2 L=0.6 W=40 nf=10 mult=1
ad="expr(int((@nf + 1)/2) * @W / @nf * 0.29)"
as="expr(int((@nf + 2)/2) * @W / @nf * 0.29)"
pd="expr(2*int((@nf + 1)/2) * (@W / @nf + 0.29))"
ps="expr(2*int((@nf + 2)/2) * (@W / @nf + 0.29))"
nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 320 0 1 {name=l26 lab=o}
C {lab_pin.sym} 820 380 0 1 {name=l27 lab=t}
C {lab_pin.sym} 780 350 0 0 {name=l28 lab=rst}
C {lab_pin.sym} 820 350 0 1 {name=l29 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 350 0 0 {name=MS3 L=0.6 W=0.42 nf=1 mult=1
ad="expr(int((@nf + 1)/2) * @W / @nf * 0.29)"
as="expr(int((@nf + 2)/2) * @W / @nf * 0.29)"
pd="expr(2*int((@nf + 1)/2) * (@W / @nf + 0.29))"
ps="expr(2*int((@nf + 2)/2) * (@W / @nf + 0.29))"
nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 320 0 1 {name=l30 lab=vcm}
C {lab_pin.sym} 1020 380 0 1 {name=l31 lab=t}
C {lab_pin.sym} 980 350 0 0 {name=l32 lab=rst_b}
C {lab_pin.sym} 1020 350 0 1 {name=l33 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 350 0 0 {name=MSD L=0.6 W=22 nf=11 mult=1
ad="expr(int((@nf + 1)/2) * @W / @nf * 0.29)"
as="expr(int((@nf + 2)/2) * @W / @nf * 0.29)"
pd="expr(2*int((@nf + 1)/2) * (@W / @nf + 0.29))"
ps="expr(2*int((@nf + 2)/2) * (@W / @nf + 0.29))"
nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 320 0 1 {name=l34 lab=t}
C {lab_pin.sym} 1220 380 0 1 {name=l35 lab=t}
C {lab_pin.sym} 1180 350 0 0 {name=l36 lab=rst_b}
C {lab_pin.sym} 1220 350 0 1 {name=l37 lab=vss}
T {MSD: dummy on t with the complementary gate, half of MS2:
it takes back MS2's release charge, which t would pass to vcm} 1160 550 0 0 0.2 0.2 {}
T {MS1 g-side: nfet in an isolated p-well (deep n-well) on t; g on the inner drain.
An lvt pfet cannot turn off at 70 C with its gate at vdd; an nfet's channel can,
but its drain junction leaks, so MS1 is no wider than the reset loop at ss needs.
MS2 o-side, wide, body on vss: o's swing reverse-biases its junctions.
MS3 holds t at vcm while open, so MS1 sees only the common-mode error} 560 410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 700 0 0 {name=MR[1:0] L=0.5 W=2 nf=1 mult=1
ad="expr(int((@nf + 1)/2) * @W / @nf * 0.29)"
as="expr(int((@nf + 2)/2) * @W / @nf * 0.29)"
pd="expr(2*int((@nf + 1)/2) * (@W / @nf + 0.29))"
ps="expr(2*int((@nf + 2)/2) * (@W / @nf + 0.29))"
nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 670 0 1 {name=l38 lab=vcm}
C {lab_pin.sym} 20 730 0 1 {name=l39 lab=d}
C {lab_pin.sym} -20 700 0 0 {name=l40 lab=vr}
C {lab_pin.sym} 20 700 0 1 {name=l41 lab=vcm}
T {MR replica of M1 at vcm, m's DC level within the common-mode error.
Two 2/0.5 instances (one model bin): the short lvt's lower threshold
and W/L give about 5000:1 against M1 at 72 pA, so the loop nodes
settle in tens of us while M1 carries about 13 fA} -40 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 700 0 0 {name=MND L=2 W=1 nf=1 mult=1
ad="expr(int((@nf + 1)/2) * @W / @nf * 0.29)"
as="expr(int((@nf + 2)/2) * @W / @nf * 0.29)"
pd="expr(2*int((@nf + 1)/2) * (@W / @nf + 0.29))"
ps="expr(2*int((@nf + 2)/2) * (@W / @nf + 0.29))"
nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 670 0 1 {name=l42 lab=d}
C {lab_pin.sym} 320 730 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 280 700 0 0 {name=l44 lab=d}
C {lab_pin.sym} 320 700 0 1 {name=l45 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 450 700 0 0 {name=MNM L=2 W=1 nf=1 mult=1
ad="expr(int((@nf + 1)/2) * @W / @nf * 0.29)"
as="expr(int((@nf + 2)/2) * @W / @nf * 0.29)"
pd="expr(2*int((@nf + 1)/2) * (@W / @nf + 0.29))"
ps="expr(2*int((@nf + 2)/2) * (@W / @nf + 0.29))"
nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 470 670 0 1 {name=l46 lab=y}
C {lab_pin.sym} 470 730 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 430 700 0 0 {name=l48 lab=d}
C {lab_pin.sym} 470 700 0 1 {name=l49 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 700 0 0 {name=MNC L=8 W=0.42 nf=1 mult=1
ad="expr(int((@nf + 1)/2) * @W / @nf * 0.29)"
as="expr(int((@nf + 2)/2) * @W / @nf * 0.29)"
pd="expr(2*int((@nf + 1)/2) * (@W / @nf + 0.29))"
ps="expr(2*int((@nf + 2)/2) * (@W / @nf + 0.29))"
nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 670 0 1 {name=l50 lab=x}
C {lab_pin.sym} 620 730 0 1 {name=l51 lab=y}
C {lab_pin.sym} 580 700 0 0 {name=l52 lab=vcm}
C {lab_pin.sym} 620 700 0 1 {name=l53 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 750 700 0 0 {name=MPX L=2 W=2 nf=1 mult=1
ad="expr(int((@nf + 1)/2) * @W / @nf * 0.29)"
as="expr(int((@nf + 2)/2) * @W / @nf * 0.29)"
pd="expr(2*int((@nf + 1)/2) * (@W / @nf + 0.29))"
ps="expr(2*int((@nf + 2)/2) * (@W / @nf + 0.29))"
nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )"
sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 770 670 0 1 {name=l54 lab=vdd}
C {lab_pin.sym} 770 730 0 1 {name=l55 lab=x}
C {lab_pin.sym} 730 700 0 0 {name=l56 lab=x}
C {lab_pin.sym} 770 700 0 1 {name=l57 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 900 700 0 0 {name=MPI L=2 W=2 nf=1 mult=1
ad="expr(int((@nf + 1)/2) * @W / @nf * 0.29)"
as="expr(int((@nf + 2)/2) * @W / @nf * 0.29)"
pd="expr(2*int((@nf + 1)/2) * (@W / @nf + 0.29))"
ps="expr(2*int((@nf + 2)/2) * (@W / @nf + 0.29))"
nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )"
sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 670 0 1 {name=l58 lab=vdd}
C {lab_pin.sym} 920 730 0 1 {name=l59 lab=vcm}
C {lab_pin.sym} 880 700 0 0 {name=l60 lab=x}
C {lab_pin.sym} 920 700 0 1 {name=l61 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1050 700 0 0 {name=MPO[1:0] L=2 W=2 nf=1 mult=1
ad="expr(int((@nf + 1)/2) * @W / @nf * 0.29)"
as="expr(int((@nf + 2)/2) * @W / @nf * 0.29)"
pd="expr(2*int((@nf + 1)/2) * (@W / @nf + 0.29))"
ps="expr(2*int((@nf + 2)/2) * (@W / @nf + 0.29))"
nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )"
sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1070 670 0 1 {name=l62 lab=vdd}
C {lab_pin.sym} 1070 730 0 1 {name=l63 lab=vr}
C {lab_pin.sym} 1030 700 0 0 {name=l64 lab=x}
C {lab_pin.sym} 1070 700 0 1 {name=l65 lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 700 0 0 {name=CL model=cap_mim_m3_1 W=8 L=8 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 670 0 1 {name=l66 lab=vr}
C {lab_pin.sym} 1200 730 0 1 {name=l67 lab=vss}
T {MPI returns MR's current to vcm, so vcm carries only the mirror error (under 10 pA).
MNC (gate on vcm) holds MNM's drain near d to keep that error small.
MPO[1:0] give MR's current twice onto vr against MNB: vr settles where MR
carries I(MNB)/2. Standard-Vt pfets: an lvt mirror conducts with zero
gate drive at 70 C. CL (128 fF) sets the loop's dominant pole} 260 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1000 0 0 {name=MNB1 L=8 W=0.42 nf=1 mult=1
ad="expr(int((@nf + 1)/2) * @W / @nf * 0.29)"
as="expr(int((@nf + 2)/2) * @W / @nf * 0.29)"
pd="expr(2*int((@nf + 1)/2) * (@W / @nf + 0.29))"
ps="expr(2*int((@nf + 2)/2) * (@W / @nf + 0.29))"
nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 970 0 1 {name=l68 lab=vr}
C {lab_pin.sym} 20 1030 0 1 {name=l69 lab=nb1}
C {lab_pin.sym} -20 1000 0 0 {name=l70 lab=vbn}
C {lab_pin.sym} 20 1000 0 1 {name=l71 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 1000 0 0 {name=MNB2 L=8 W=0.42 nf=1 mult=1
ad="expr(int((@nf + 1)/2) * @W / @nf * 0.29)"
as="expr(int((@nf + 2)/2) * @W / @nf * 0.29)"
pd="expr(2*int((@nf + 1)/2) * (@W / @nf + 0.29))"
ps="expr(2*int((@nf + 2)/2) * (@W / @nf + 0.29))"
nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 970 0 1 {name=l72 lab=nb1}
C {lab_pin.sym} 220 1030 0 1 {name=l73 lab=nb2}
C {lab_pin.sym} 180 1000 0 0 {name=l74 lab=vbn}
C {lab_pin.sym} 220 1000 0 1 {name=l75 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 1000 0 0 {name=MNB3 L=8 W=0.42 nf=1 mult=1
ad="expr(int((@nf + 1)/2) * @W / @nf * 0.29)"
as="expr(int((@nf + 2)/2) * @W / @nf * 0.29)"
pd="expr(2*int((@nf + 1)/2) * (@W / @nf + 0.29))"
ps="expr(2*int((@nf + 2)/2) * (@W / @nf + 0.29))"
nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 970 0 1 {name=l76 lab=nb2}
C {lab_pin.sym} 420 1030 0 1 {name=l77 lab=nb3}
C {lab_pin.sym} 380 1000 0 0 {name=l78 lab=vbn}
C {lab_pin.sym} 420 1000 0 1 {name=l79 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 1000 0 0 {name=MNB4 L=8 W=0.42 nf=1 mult=1
ad="expr(int((@nf + 1)/2) * @W / @nf * 0.29)"
as="expr(int((@nf + 2)/2) * @W / @nf * 0.29)"
pd="expr(2*int((@nf + 1)/2) * (@W / @nf + 0.29))"
ps="expr(2*int((@nf + 2)/2) * (@W / @nf + 0.29))"
nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 970 0 1 {name=l80 lab=nb3}
C {lab_pin.sym} 620 1030 0 1 {name=l81 lab=nb4}
C {lab_pin.sym} 580 1000 0 0 {name=l82 lab=vbn}
C {lab_pin.sym} 620 1000 0 1 {name=l83 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 1000 0 0 {name=MNB5 L=8 W=0.42 nf=1 mult=1
ad="expr(int((@nf + 1)/2) * @W / @nf * 0.29)"
as="expr(int((@nf + 2)/2) * @W / @nf * 0.29)"
pd="expr(2*int((@nf + 1)/2) * (@W / @nf + 0.29))"
ps="expr(2*int((@nf + 2)/2) * (@W / @nf + 0.29))"
nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 970 0 1 {name=l84 lab=nb4}
C {lab_pin.sym} 820 1030 0 1 {name=l85 lab=nb5}
C {lab_pin.sym} 780 1000 0 0 {name=l86 lab=vbn}
C {lab_pin.sym} 820 1000 0 1 {name=l87 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 1000 0 0 {name=MNB6 L=8 W=0.42 nf=1 mult=1
ad="expr(int((@nf + 1)/2) * @W / @nf * 0.29)"
as="expr(int((@nf + 2)/2) * @W / @nf * 0.29)"
pd="expr(2*int((@nf + 1)/2) * (@W / @nf + 0.29))"
ps="expr(2*int((@nf + 2)/2) * (@W / @nf + 0.29))"
nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 970 0 1 {name=l88 lab=nb5}
C {lab_pin.sym} 1020 1030 0 1 {name=l89 lab=nb6}
C {lab_pin.sym} 980 1000 0 0 {name=l90 lab=vbn}
C {lab_pin.sym} 1020 1000 0 1 {name=l91 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 1000 0 0 {name=MNB7 L=8 W=0.42 nf=1 mult=1
ad="expr(int((@nf + 1)/2) * @W / @nf * 0.29)"
as="expr(int((@nf + 2)/2) * @W / @nf * 0.29)"
pd="expr(2*int((@nf + 1)/2) * (@W / @nf + 0.29))"
ps="expr(2*int((@nf + 2)/2) * (@W / @nf + 0.29))"
nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 970 0 1 {name=l92 lab=nb6}
C {lab_pin.sym} 1220 1030 0 1 {name=l93 lab=nb7}
C {lab_pin.sym} 1180 1000 0 0 {name=l94 lab=vbn}
C {lab_pin.sym} 1220 1000 0 1 {name=l95 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 1000 0 0 {name=MNB8 L=8 W=0.42 nf=1 mult=1
ad="expr(int((@nf + 1)/2) * @W / @nf * 0.29)"
as="expr(int((@nf + 2)/2) * @W / @nf * 0.29)"
pd="expr(2*int((@nf + 1)/2) * (@W / @nf + 0.29))"
ps="expr(2*int((@nf + 2)/2) * (@W / @nf + 0.29))"
nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 970 0 1 {name=l96 lab=nb7}
C {lab_pin.sym} 1420 1030 0 1 {name=l97 lab=vss}
C {lab_pin.sym} 1380 1000 0 0 {name=l98 lab=vbn}
C {lab_pin.sym} 1420 1000 0 1 {name=l99 lab=vss}
T {MNB1-8: eight L = 8 units in series on vbn, about 145 pA (iref/8 scaled by 0.42/64)} -40 1060 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 1300 0 0 {name=MPD L=1 W=0.42 nf=1 mult=1
ad="expr(int((@nf + 1)/2) * @W / @nf * 0.29)"
as="expr(int((@nf + 2)/2) * @W / @nf * 0.29)"
pd="expr(2*int((@nf + 1)/2) * (@W / @nf + 0.29))"
ps="expr(2*int((@nf + 2)/2) * (@W / @nf + 0.29))"
nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 1270 0 1 {name=l100 lab=vr}
C {lab_pin.sym} 420 1330 0 1 {name=l101 lab=vss}
C {lab_pin.sym} 380 1300 0 0 {name=l102 lab=pd}
C {lab_pin.sym} 420 1300 0 1 {name=l103 lab=vss}
T {MPD pulls vr, and vgp through the hold switch, to vss in power-down,
so the loop starts from its fast side} -40 1360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 1300 0 0 {name=MHN L=0.6 W=0.42 nf=1 mult=1
ad="expr(int((@nf + 1)/2) * @W / @nf * 0.29)"
as="expr(int((@nf + 2)/2) * @W / @nf * 0.29)"
pd="expr(2*int((@nf + 1)/2) * (@W / @nf + 0.29))"
ps="expr(2*int((@nf + 2)/2) * (@W / @nf + 0.29))"
nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 720 1270 0 1 {name=l104 lab=vgp}
C {lab_pin.sym} 720 1330 0 1 {name=l105 lab=vr}
C {lab_pin.sym} 680 1300 0 0 {name=l106 lab=rst}
C {lab_pin.sym} 720 1300 0 1 {name=l107 lab=vr}
C {sky130_fd_pr/pfet_01v8.sym} 900 1300 0 0 {name=MHP L=0.5 W=0.42 nf=1 mult=1
ad="expr(int((@nf + 1)/2) * @W / @nf * 0.29)"
as="expr(int((@nf + 2)/2) * @W / @nf * 0.29)"
pd="expr(2*int((@nf + 1)/2) * (@W / @nf + 0.29))"
ps="expr(2*int((@nf + 2)/2) * (@W / @nf + 0.29))"
nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )"
sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 1270 0 1 {name=l108 lab=vr}
C {lab_pin.sym} 920 1330 0 1 {name=l109 lab=vgp}
C {lab_pin.sym} 880 1300 0 0 {name=l110 lab=rst_b}
C {lab_pin.sym} 920 1300 0 1 {name=l111 lab=vr}
T {Hold switch, closed with rst: the nfet (isolated p-well on vr) passes
low vr, the standard-Vt pfet high vr and stays off at 70 C. Open, it
leaves vgp on the gates; its junctions face vr, vgp's DC level} 660 1360 0 0 0.2 0.2 {}
