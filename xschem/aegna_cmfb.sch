v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {aegna_cmfb: continuous-time common-mode feedback in two paths.
Fast path: Ca1/Ca2 average the outputs onto ocm and one PMOS pair compares ocm with vcm, so the pair sees
the common mode alone and never the differential swing. Slow path: differential-difference pairs on the
outputs integrate the DC common-mode error on Ch and trim the current the fast path hands to the OTA.} -900 -1400 0 0 0.3 0.3 {}
T {Typed out by xschem/schematics.py} -900 -1480 0 0 0.2 0.2 {}
C {iopin.sym} -1200 -1000 0 0 {name=p1 lab=outp}
C {iopin.sym} -1200 -970 0 0 {name=p2 lab=outn}
C {iopin.sym} -1200 -940 0 0 {name=p3 lab=vcm}
C {iopin.sym} -1200 -910 0 0 {name=p4 lab=cmc}
C {iopin.sym} -1200 -880 0 0 {name=p5 lab=vbcm}
C {iopin.sym} -1200 -850 0 0 {name=p6 lab=pd}
C {iopin.sym} -1200 -820 0 0 {name=p7 lab=pd_b}
C {iopin.sym} -1200 -790 0 0 {name=p8 lab=vdd}
C {iopin.sym} -1200 -760 0 0 {name=p9 lab=vss}
T {AVERAGE
Ca1/Ca2: 14x14 um, bottom plates on the outputs. Mr1..Mr4: two back-to-back pairs of diode-connected
pfet_01v8_lvt 0.42/20, each well on its own source, tie ocm to vcm: no DC current flows there, so their
value sets only where the fast pair stops seeing the common mode (tens of Hz at 70 C, where the slow path
has long taken over), never the output level. No switch touches ocm.} -900 -760 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -900 -700 0 0 {name=Ca1 model=cap_mim_m3_1 W=14 L=14 MF=1 spiceprefix=X}
C {lab_pin.sym} -900 -730 0 0 {name=l1 lab=ocm}
C {lab_pin.sym} -900 -670 0 0 {name=l2 lab=outp}
C {sky130_fd_pr/cap_mim_m3_1.sym} -700 -700 0 0 {name=Ca2 model=cap_mim_m3_1 W=14 L=14 MF=1 spiceprefix=X}
C {lab_pin.sym} -700 -730 0 0 {name=l3 lab=ocm}
C {lab_pin.sym} -700 -670 0 0 {name=l4 lab=outn}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -500 -700 0 0 {name=Mr1 L=20 W=0.42 nf=1 mult=1 ad="expr(int((@nf + 1)/2) * @W / @nf * 0.29)" as="expr(int((@nf + 2)/2) * @W / @nf * 0.29)" pd="expr(2*int((@nf + 1)/2) * (@W / @nf + 0.29))" ps="expr(2*int((@nf + 2)/2) * (@W / @nf + 0.29))" nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -480 -730 0 0 {name=l5 lab=ocm}
C {lab_pin.sym} -520 -700 0 0 {name=l6 lab=mr1}
C {lab_pin.sym} -480 -670 0 0 {name=l7 lab=mr1}
C {lab_pin.sym} -480 -700 0 0 {name=l8 lab=ocm}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -300 -700 0 0 {name=Mr2 L=20 W=0.42 nf=1 mult=1 ad="expr(int((@nf + 1)/2) * @W / @nf * 0.29)" as="expr(int((@nf + 2)/2) * @W / @nf * 0.29)" pd="expr(2*int((@nf + 1)/2) * (@W / @nf + 0.29))" ps="expr(2*int((@nf + 2)/2) * (@W / @nf + 0.29))" nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -280 -730 0 0 {name=l9 lab=mq1}
C {lab_pin.sym} -320 -700 0 0 {name=l10 lab=mr1}
C {lab_pin.sym} -280 -670 0 0 {name=l11 lab=mr1}
C {lab_pin.sym} -280 -700 0 0 {name=l12 lab=mq1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -100 -700 0 0 {name=Mr3 L=20 W=0.42 nf=1 mult=1 ad="expr(int((@nf + 1)/2) * @W / @nf * 0.29)" as="expr(int((@nf + 2)/2) * @W / @nf * 0.29)" pd="expr(2*int((@nf + 1)/2) * (@W / @nf + 0.29))" ps="expr(2*int((@nf + 2)/2) * (@W / @nf + 0.29))" nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -80 -730 0 0 {name=l13 lab=mq1}
C {lab_pin.sym} -120 -700 0 0 {name=l14 lab=mr2}
C {lab_pin.sym} -80 -670 0 0 {name=l15 lab=mr2}
C {lab_pin.sym} -80 -700 0 0 {name=l16 lab=mq1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 -700 0 0 {name=Mr4 L=20 W=0.42 nf=1 mult=1 ad="expr(int((@nf + 1)/2) * @W / @nf * 0.29)" as="expr(int((@nf + 2)/2) * @W / @nf * 0.29)" pd="expr(2*int((@nf + 1)/2) * (@W / @nf + 0.29))" ps="expr(2*int((@nf + 2)/2) * (@W / @nf + 0.29))" nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 120 -730 0 0 {name=l17 lab=vcm}
C {lab_pin.sym} 80 -700 0 0 {name=l18 lab=mr2}
C {lab_pin.sym} 120 -670 0 0 {name=l19 lab=mr2}
C {lab_pin.sym} 120 -700 0 0 {name=l20 lab=vcm}
T {FAST PAIR
Mt: tail, two units of the vbcm diode (about 5 nA). MA1 (ocm) and MA2 (vcm): 4/1, well on the tail.
Ns, Nr: sense and reference diodes (2/0.5 units, short for a low capacitance on cmc: the cmc pole sits
near 200 kHz). Mfx (four units) adds a fixed current to Nr that the slow path takes back through Nq. With the
slow path at its limit (output common mode high, Nq off), Nr and the actuators carry about five times their
nominal current. With one unit (2 times), a mismatch sample at tt held the outputs at 0.75 V with h at vss.
While the start-up one-shot runs, Mfs opens Mfx and Nqw opens Nq, so cmc carries MA2 alone, the nominal.} -900 -460 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -900 -400 0 0 {name=Mt L=4 W=2 nf=2 mult=1 ad="expr(int((@nf + 1)/2) * @W / @nf * 0.29)" as="expr(int((@nf + 2)/2) * @W / @nf * 0.29)" pd="expr(2*int((@nf + 1)/2) * (@W / @nf + 0.29))" ps="expr(2*int((@nf + 2)/2) * (@W / @nf + 0.29))" nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -880 -430 0 0 {name=l21 lab=vdd}
C {lab_pin.sym} -920 -400 0 0 {name=l22 lab=vbcm}
C {lab_pin.sym} -880 -370 0 0 {name=l23 lab=ta}
C {lab_pin.sym} -880 -400 0 0 {name=l24 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -700 -400 0 0 {name=MA1 L=1 W=4 nf=1 mult=1 ad="expr(int((@nf + 1)/2) * @W / @nf * 0.29)" as="expr(int((@nf + 2)/2) * @W / @nf * 0.29)" pd="expr(2*int((@nf + 1)/2) * (@W / @nf + 0.29))" ps="expr(2*int((@nf + 2)/2) * (@W / @nf + 0.29))" nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -680 -430 0 0 {name=l25 lab=ta}
C {lab_pin.sym} -720 -400 0 0 {name=l26 lab=ocm}
C {lab_pin.sym} -680 -370 0 0 {name=l27 lab=s}
C {lab_pin.sym} -680 -400 0 0 {name=l28 lab=ta}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -500 -400 0 0 {name=MA2 L=1 W=4 nf=1 mult=1 ad="expr(int((@nf + 1)/2) * @W / @nf * 0.29)" as="expr(int((@nf + 2)/2) * @W / @nf * 0.29)" pd="expr(2*int((@nf + 1)/2) * (@W / @nf + 0.29))" ps="expr(2*int((@nf + 2)/2) * (@W / @nf + 0.29))" nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -480 -430 0 0 {name=l29 lab=ta}
C {lab_pin.sym} -520 -400 0 0 {name=l30 lab=vcm}
C {lab_pin.sym} -480 -370 0 0 {name=l31 lab=cmc}
C {lab_pin.sym} -480 -400 0 0 {name=l32 lab=ta}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -300 -400 0 0 {name=Ns L=0.5 W=4 nf=2 mult=1 ad="expr(int((@nf + 1)/2) * @W / @nf * 0.29)" as="expr(int((@nf + 2)/2) * @W / @nf * 0.29)" pd="expr(2*int((@nf + 1)/2) * (@W / @nf + 0.29))" ps="expr(2*int((@nf + 2)/2) * (@W / @nf + 0.29))" nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -280 -430 0 0 {name=l33 lab=s}
C {lab_pin.sym} -320 -400 0 0 {name=l34 lab=s}
C {lab_pin.sym} -280 -370 0 0 {name=l35 lab=vss}
C {lab_pin.sym} -280 -400 0 0 {name=l36 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -100 -400 0 0 {name=Nr L=0.5 W=4 nf=2 mult=1 ad="expr(int((@nf + 1)/2) * @W / @nf * 0.29)" as="expr(int((@nf + 2)/2) * @W / @nf * 0.29)" pd="expr(2*int((@nf + 1)/2) * (@W / @nf + 0.29))" ps="expr(2*int((@nf + 2)/2) * (@W / @nf + 0.29))" nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -80 -430 0 0 {name=l37 lab=cmc}
C {lab_pin.sym} -120 -400 0 0 {name=l38 lab=cmc}
C {lab_pin.sym} -80 -370 0 0 {name=l39 lab=vss}
C {lab_pin.sym} -80 -400 0 0 {name=l40 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 -400 0 0 {name=Mfx L=4 W=4 nf=4 mult=1 ad="expr(int((@nf + 1)/2) * @W / @nf * 0.29)" as="expr(int((@nf + 2)/2) * @W / @nf * 0.29)" pd="expr(2*int((@nf + 1)/2) * (@W / @nf + 0.29))" ps="expr(2*int((@nf + 2)/2) * (@W / @nf + 0.29))" nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 120 -430 0 0 {name=l41 lab=vdd}
C {lab_pin.sym} 80 -400 0 0 {name=l42 lab=vbcm}
C {lab_pin.sym} 120 -370 0 0 {name=l43 lab=fxs}
C {lab_pin.sym} 120 -400 0 0 {name=l44 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -400 0 0 {name=Mfs L=0.5 W=1 nf=1 mult=1 ad="expr(int((@nf + 1)/2) * @W / @nf * 0.29)" as="expr(int((@nf + 2)/2) * @W / @nf * 0.29)" pd="expr(2*int((@nf + 1)/2) * (@W / @nf + 0.29))" ps="expr(2*int((@nf + 2)/2) * (@W / @nf + 0.29))" nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 -430 0 0 {name=l45 lab=fxs}
C {lab_pin.sym} 280 -400 0 0 {name=l46 lab=wb}
C {lab_pin.sym} 320 -370 0 0 {name=l47 lab=cmc}
C {lab_pin.sym} 320 -400 0 0 {name=l48 lab=vdd}
T {SLOW PATH
Differential-difference pairs MA3/MA4 (outp against vcm) and MA5/MA6 (outn against vcm), tails Mts1/Mts2
(about 0.25 nA each), and the mirror Nh1/Nh2 integrate the outputs' DC common-mode error on Ch (3.3 pF).
h drives Nq, which takes part of the reference branch from Nr; Nql, on the gate of Nhr, caps what Nq can take.
The pairs see the outputs themselves, so the loop's DC never runs through ocm. Under a full-scale tone they
saturate symmetrically and the integrator still drives their cycle average, so the DC common mode, to vcm;
Nh1/Nh2 are sized so that hd sits at h, or DIBL in the saturated pairs would move the common mode.
While the start-up one-shot runs (wb high), Mhs charges h to hr, the gate of Nhr and Nhl (twins of Nq and Nql)
fed by Mhr (a twin of Mfx), so that Nq takes exactly Mfx once the one-shot ends and the integrator only trims
from there. Ch's charge comes through hr, so Nq stays open until then. Nql (four Nhr units) lets Nq take all of
Mfx and MA2, so cmc can fall to zero. Ch grew with Nq's nominal current (four times), so the slow path's unity
gain stays a decade under the fast loop's crossover: at 0.8 pF the reset-mode common-mode margin fell to
14 deg at ff_hot. At 6.5 pF the start-up one-shot ended with h 0.1 V short, and the outputs stuck at vss.} -900 -160 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -900 -100 0 0 {name=Mts1 L=20 W=0.42 nf=1 mult=1 ad="expr(int((@nf + 1)/2) * @W / @nf * 0.29)" as="expr(int((@nf + 2)/2) * @W / @nf * 0.29)" pd="expr(2*int((@nf + 1)/2) * (@W / @nf + 0.29))" ps="expr(2*int((@nf + 2)/2) * (@W / @nf + 0.29))" nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -880 -130 0 0 {name=l49 lab=vdd}
C {lab_pin.sym} -920 -100 0 0 {name=l50 lab=vbcm}
C {lab_pin.sym} -880 -70 0 0 {name=l51 lab=tb1}
C {lab_pin.sym} -880 -100 0 0 {name=l52 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -700 -100 0 0 {name=MA3 L=4 W=2 nf=1 mult=1 ad="expr(int((@nf + 1)/2) * @W / @nf * 0.29)" as="expr(int((@nf + 2)/2) * @W / @nf * 0.29)" pd="expr(2*int((@nf + 1)/2) * (@W / @nf + 0.29))" ps="expr(2*int((@nf + 2)/2) * (@W / @nf + 0.29))" nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -680 -130 0 0 {name=l53 lab=tb1}
C {lab_pin.sym} -720 -100 0 0 {name=l54 lab=outp}
C {lab_pin.sym} -680 -70 0 0 {name=l55 lab=h}
C {lab_pin.sym} -680 -100 0 0 {name=l56 lab=tb1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -500 -100 0 0 {name=MA4 L=4 W=2 nf=1 mult=1 ad="expr(int((@nf + 1)/2) * @W / @nf * 0.29)" as="expr(int((@nf + 2)/2) * @W / @nf * 0.29)" pd="expr(2*int((@nf + 1)/2) * (@W / @nf + 0.29))" ps="expr(2*int((@nf + 2)/2) * (@W / @nf + 0.29))" nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -480 -130 0 0 {name=l57 lab=tb1}
C {lab_pin.sym} -520 -100 0 0 {name=l58 lab=vcm}
C {lab_pin.sym} -480 -70 0 0 {name=l59 lab=hd}
C {lab_pin.sym} -480 -100 0 0 {name=l60 lab=tb1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -300 -100 0 0 {name=Mts2 L=20 W=0.42 nf=1 mult=1 ad="expr(int((@nf + 1)/2) * @W / @nf * 0.29)" as="expr(int((@nf + 2)/2) * @W / @nf * 0.29)" pd="expr(2*int((@nf + 1)/2) * (@W / @nf + 0.29))" ps="expr(2*int((@nf + 2)/2) * (@W / @nf + 0.29))" nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -280 -130 0 0 {name=l61 lab=vdd}
C {lab_pin.sym} -320 -100 0 0 {name=l62 lab=vbcm}
C {lab_pin.sym} -280 -70 0 0 {name=l63 lab=tb2}
C {lab_pin.sym} -280 -100 0 0 {name=l64 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -100 -100 0 0 {name=MA5 L=4 W=2 nf=1 mult=1 ad="expr(int((@nf + 1)/2) * @W / @nf * 0.29)" as="expr(int((@nf + 2)/2) * @W / @nf * 0.29)" pd="expr(2*int((@nf + 1)/2) * (@W / @nf + 0.29))" ps="expr(2*int((@nf + 2)/2) * (@W / @nf + 0.29))" nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -80 -130 0 0 {name=l65 lab=tb2}
C {lab_pin.sym} -120 -100 0 0 {name=l66 lab=outn}
C {lab_pin.sym} -80 -70 0 0 {name=l67 lab=h}
C {lab_pin.sym} -80 -100 0 0 {name=l68 lab=tb2}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 -100 0 0 {name=MA6 L=4 W=2 nf=1 mult=1 ad="expr(int((@nf + 1)/2) * @W / @nf * 0.29)" as="expr(int((@nf + 2)/2) * @W / @nf * 0.29)" pd="expr(2*int((@nf + 1)/2) * (@W / @nf + 0.29))" ps="expr(2*int((@nf + 2)/2) * (@W / @nf + 0.29))" nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 120 -130 0 0 {name=l69 lab=tb2}
C {lab_pin.sym} 80 -100 0 0 {name=l70 lab=vcm}
C {lab_pin.sym} 120 -70 0 0 {name=l71 lab=hd}
C {lab_pin.sym} 120 -100 0 0 {name=l72 lab=tb2}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 -100 0 0 {name=Nh1 L=6 W=1.2 nf=1 mult=1 ad="expr(int((@nf + 1)/2) * @W / @nf * 0.29)" as="expr(int((@nf + 2)/2) * @W / @nf * 0.29)" pd="expr(2*int((@nf + 1)/2) * (@W / @nf + 0.29))" ps="expr(2*int((@nf + 2)/2) * (@W / @nf + 0.29))" nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 -130 0 0 {name=l73 lab=hd}
C {lab_pin.sym} 280 -100 0 0 {name=l74 lab=hd}
C {lab_pin.sym} 320 -70 0 0 {name=l75 lab=vss}
C {lab_pin.sym} 320 -100 0 0 {name=l76 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 -100 0 0 {name=Nh2 L=6 W=1.2 nf=1 mult=1 ad="expr(int((@nf + 1)/2) * @W / @nf * 0.29)" as="expr(int((@nf + 2)/2) * @W / @nf * 0.29)" pd="expr(2*int((@nf + 1)/2) * (@W / @nf + 0.29))" ps="expr(2*int((@nf + 2)/2) * (@W / @nf + 0.29))" nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 520 -130 0 0 {name=l77 lab=h}
C {lab_pin.sym} 480 -100 0 0 {name=l78 lab=hd}
C {lab_pin.sym} 520 -70 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 520 -100 0 0 {name=l80 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 -100 0 0 {name=Ch model=cap_mim_m3_1 W=40 L=40 MF=1 spiceprefix=X}
C {lab_pin.sym} 700 -130 0 0 {name=l81 lab=h}
C {lab_pin.sym} 700 -70 0 0 {name=l82 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 -100 0 0 {name=Nqw L=0.5 W=1 nf=1 mult=1 ad="expr(int((@nf + 1)/2) * @W / @nf * 0.29)" as="expr(int((@nf + 2)/2) * @W / @nf * 0.29)" pd="expr(2*int((@nf + 1)/2) * (@W / @nf + 0.29))" ps="expr(2*int((@nf + 2)/2) * (@W / @nf + 0.29))" nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 -130 0 0 {name=l83 lab=cmc}
C {lab_pin.sym} 880 -100 0 0 {name=l84 lab=wbb}
C {lab_pin.sym} 920 -70 0 0 {name=l85 lab=nqd}
C {lab_pin.sym} 920 -100 0 0 {name=l86 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1100 -100 0 0 {name=Nq L=0.5 W=4 nf=1 mult=1 ad="expr(int((@nf + 1)/2) * @W / @nf * 0.29)" as="expr(int((@nf + 2)/2) * @W / @nf * 0.29)" pd="expr(2*int((@nf + 1)/2) * (@W / @nf + 0.29))" ps="expr(2*int((@nf + 2)/2) * (@W / @nf + 0.29))" nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1120 -130 0 0 {name=l87 lab=nqd}
C {lab_pin.sym} 1080 -100 0 0 {name=l88 lab=h}
C {lab_pin.sym} 1120 -70 0 0 {name=l89 lab=nqs}
C {lab_pin.sym} 1120 -100 0 0 {name=l90 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1300 -100 0 0 {name=Nql L=0.5 W=16 nf=4 mult=1 ad="expr(int((@nf + 1)/2) * @W / @nf * 0.29)" as="expr(int((@nf + 2)/2) * @W / @nf * 0.29)" pd="expr(2*int((@nf + 1)/2) * (@W / @nf + 0.29))" ps="expr(2*int((@nf + 2)/2) * (@W / @nf + 0.29))" nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1320 -130 0 0 {name=l91 lab=nqs}
C {lab_pin.sym} 1280 -100 0 0 {name=l92 lab=hr}
C {lab_pin.sym} 1320 -70 0 0 {name=l93 lab=vss}
C {lab_pin.sym} 1320 -100 0 0 {name=l94 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 -100 0 0 {name=Mhr L=4 W=4 nf=4 mult=1 ad="expr(int((@nf + 1)/2) * @W / @nf * 0.29)" as="expr(int((@nf + 2)/2) * @W / @nf * 0.29)" pd="expr(2*int((@nf + 1)/2) * (@W / @nf + 0.29))" ps="expr(2*int((@nf + 2)/2) * (@W / @nf + 0.29))" nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1520 -130 0 0 {name=l95 lab=vdd}
C {lab_pin.sym} 1480 -100 0 0 {name=l96 lab=vbcm}
C {lab_pin.sym} 1520 -70 0 0 {name=l97 lab=hr}
C {lab_pin.sym} 1520 -100 0 0 {name=l98 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1700 -100 0 0 {name=Nhr L=0.5 W=4 nf=1 mult=1 ad="expr(int((@nf + 1)/2) * @W / @nf * 0.29)" as="expr(int((@nf + 2)/2) * @W / @nf * 0.29)" pd="expr(2*int((@nf + 1)/2) * (@W / @nf + 0.29))" ps="expr(2*int((@nf + 2)/2) * (@W / @nf + 0.29))" nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1720 -130 0 0 {name=l99 lab=hr}
C {lab_pin.sym} 1680 -100 0 0 {name=l100 lab=hr}
C {lab_pin.sym} 1720 -70 0 0 {name=l101 lab=nhs}
C {lab_pin.sym} 1720 -100 0 0 {name=l102 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1900 -100 0 0 {name=Nhl L=0.5 W=16 nf=4 mult=1 ad="expr(int((@nf + 1)/2) * @W / @nf * 0.29)" as="expr(int((@nf + 2)/2) * @W / @nf * 0.29)" pd="expr(2*int((@nf + 1)/2) * (@W / @nf + 0.29))" ps="expr(2*int((@nf + 2)/2) * (@W / @nf + 0.29))" nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1920 -130 0 0 {name=l103 lab=nhs}
C {lab_pin.sym} 1880 -100 0 0 {name=l104 lab=hr}
C {lab_pin.sym} 1920 -70 0 0 {name=l105 lab=vss}
C {lab_pin.sym} 1920 -100 0 0 {name=l106 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2100 -100 0 0 {name=Mhs L=0.5 W=1 nf=1 mult=1 ad="expr(int((@nf + 1)/2) * @W / @nf * 0.29)" as="expr(int((@nf + 2)/2) * @W / @nf * 0.29)" pd="expr(2*int((@nf + 1)/2) * (@W / @nf + 0.29))" ps="expr(2*int((@nf + 2)/2) * (@W / @nf + 0.29))" nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2120 -130 0 0 {name=l107 lab=h}
C {lab_pin.sym} 2080 -100 0 0 {name=l108 lab=wb}
C {lab_pin.sym} 2120 -70 0 0 {name=l109 lab=hr}
C {lab_pin.sym} 2120 -100 0 0 {name=l110 lab=vss}
T {START-UP AID
Mx3 copies half the reference branch into Mpr; Mu = 9 Mpr units against Mx1 (half the sense branch):
u falls only when the sense branch carries over 9 times the reference, as with the outputs and ocm near vss.
Mup1/Mup2 then pull the outputs up, through Mwl (a vbcm current source, about 12 nA) and Mw, which conducts
only while w is low: Mwc charges Cw for 0.15 to 0.25 ms after power-down ends, and once w passes the
inverter Mwi1/Mwi2, Mwk latches it to vdd. The aid is a one-shot: it holds no DC state and cannot fight
the loop later. Mwj1/Mwj2 invert wb into wbb for Nqw, so that Nq and Mfx come back on the same edge: with
Nqw on the slow w, Nq took Mfx's share for 70 us before Mfs closed, cmc fell to zero and the outputs ran
to vdd (12 mV of start-up error at ss_cold on the drawn core).} -900 140 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -900 200 0 0 {name=Mx3 L=0.5 W=2 nf=1 mult=1 ad="expr(int((@nf + 1)/2) * @W / @nf * 0.29)" as="expr(int((@nf + 2)/2) * @W / @nf * 0.29)" pd="expr(2*int((@nf + 1)/2) * (@W / @nf + 0.29))" ps="expr(2*int((@nf + 2)/2) * (@W / @nf + 0.29))" nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -880 170 0 0 {name=l111 lab=pr}
C {lab_pin.sym} -920 200 0 0 {name=l112 lab=cmc}
C {lab_pin.sym} -880 230 0 0 {name=l113 lab=vss}
C {lab_pin.sym} -880 200 0 0 {name=l114 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -700 200 0 0 {name=Mpr L=4 W=1 nf=1 mult=1 ad="expr(int((@nf + 1)/2) * @W / @nf * 0.29)" as="expr(int((@nf + 2)/2) * @W / @nf * 0.29)" pd="expr(2*int((@nf + 1)/2) * (@W / @nf + 0.29))" ps="expr(2*int((@nf + 2)/2) * (@W / @nf + 0.29))" nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -680 170 0 0 {name=l115 lab=vdd}
C {lab_pin.sym} -720 200 0 0 {name=l116 lab=pr}
C {lab_pin.sym} -680 230 0 0 {name=l117 lab=pr}
C {lab_pin.sym} -680 200 0 0 {name=l118 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -500 200 0 0 {name=Mu L=4 W=9 nf=9 mult=1 ad="expr(int((@nf + 1)/2) * @W / @nf * 0.29)" as="expr(int((@nf + 2)/2) * @W / @nf * 0.29)" pd="expr(2*int((@nf + 1)/2) * (@W / @nf + 0.29))" ps="expr(2*int((@nf + 2)/2) * (@W / @nf + 0.29))" nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -480 170 0 0 {name=l119 lab=vdd}
C {lab_pin.sym} -520 200 0 0 {name=l120 lab=pr}
C {lab_pin.sym} -480 230 0 0 {name=l121 lab=u}
C {lab_pin.sym} -480 200 0 0 {name=l122 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -300 200 0 0 {name=Mx1 L=0.5 W=2 nf=1 mult=1 ad="expr(int((@nf + 1)/2) * @W / @nf * 0.29)" as="expr(int((@nf + 2)/2) * @W / @nf * 0.29)" pd="expr(2*int((@nf + 1)/2) * (@W / @nf + 0.29))" ps="expr(2*int((@nf + 2)/2) * (@W / @nf + 0.29))" nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -280 170 0 0 {name=l123 lab=u}
C {lab_pin.sym} -320 200 0 0 {name=l124 lab=s}
C {lab_pin.sym} -280 230 0 0 {name=l125 lab=vss}
C {lab_pin.sym} -280 200 0 0 {name=l126 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -100 200 0 0 {name=Mwc L=10 W=1 nf=1 mult=1 ad="expr(int((@nf + 1)/2) * @W / @nf * 0.29)" as="expr(int((@nf + 2)/2) * @W / @nf * 0.29)" pd="expr(2*int((@nf + 1)/2) * (@W / @nf + 0.29))" ps="expr(2*int((@nf + 2)/2) * (@W / @nf + 0.29))" nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -80 170 0 0 {name=l127 lab=vdd}
C {lab_pin.sym} -120 200 0 0 {name=l128 lab=vbcm}
C {lab_pin.sym} -80 230 0 0 {name=l129 lab=w}
C {lab_pin.sym} -80 200 0 0 {name=l130 lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 200 0 0 {name=Cw model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 100 170 0 0 {name=l131 lab=w}
C {lab_pin.sym} 100 230 0 0 {name=l132 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 200 0 0 {name=Mwl L=4 W=4 nf=4 mult=1 ad="expr(int((@nf + 1)/2) * @W / @nf * 0.29)" as="expr(int((@nf + 2)/2) * @W / @nf * 0.29)" pd="expr(2*int((@nf + 1)/2) * (@W / @nf + 0.29))" ps="expr(2*int((@nf + 2)/2) * (@W / @nf + 0.29))" nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 170 0 0 {name=l133 lab=vdd}
C {lab_pin.sym} 280 200 0 0 {name=l134 lab=vbcm}
C {lab_pin.sym} 320 230 0 0 {name=l135 lab=vwl}
C {lab_pin.sym} 320 200 0 0 {name=l136 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 200 0 0 {name=Mw L=1 W=2 nf=1 mult=1 ad="expr(int((@nf + 1)/2) * @W / @nf * 0.29)" as="expr(int((@nf + 2)/2) * @W / @nf * 0.29)" pd="expr(2*int((@nf + 1)/2) * (@W / @nf + 0.29))" ps="expr(2*int((@nf + 2)/2) * (@W / @nf + 0.29))" nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 520 170 0 0 {name=l137 lab=vwl}
C {lab_pin.sym} 480 200 0 0 {name=l138 lab=w}
C {lab_pin.sym} 520 230 0 0 {name=l139 lab=vw}
C {lab_pin.sym} 520 200 0 0 {name=l140 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 200 0 0 {name=Mwi1 L=4 W=0.42 nf=1 mult=1 ad="expr(int((@nf + 1)/2) * @W / @nf * 0.29)" as="expr(int((@nf + 2)/2) * @W / @nf * 0.29)" pd="expr(2*int((@nf + 1)/2) * (@W / @nf + 0.29))" ps="expr(2*int((@nf + 2)/2) * (@W / @nf + 0.29))" nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 720 170 0 0 {name=l141 lab=vdd}
C {lab_pin.sym} 680 200 0 0 {name=l142 lab=w}
C {lab_pin.sym} 720 230 0 0 {name=l143 lab=wb}
C {lab_pin.sym} 720 200 0 0 {name=l144 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 900 200 0 0 {name=Mwi2 L=4 W=0.42 nf=1 mult=1 ad="expr(int((@nf + 1)/2) * @W / @nf * 0.29)" as="expr(int((@nf + 2)/2) * @W / @nf * 0.29)" pd="expr(2*int((@nf + 1)/2) * (@W / @nf + 0.29))" ps="expr(2*int((@nf + 2)/2) * (@W / @nf + 0.29))" nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 170 0 0 {name=l145 lab=wb}
C {lab_pin.sym} 880 200 0 0 {name=l146 lab=w}
C {lab_pin.sym} 920 230 0 0 {name=l147 lab=vss}
C {lab_pin.sym} 920 200 0 0 {name=l148 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 200 0 0 {name=Mwk L=1 W=0.42 nf=1 mult=1 ad="expr(int((@nf + 1)/2) * @W / @nf * 0.29)" as="expr(int((@nf + 2)/2) * @W / @nf * 0.29)" pd="expr(2*int((@nf + 1)/2) * (@W / @nf + 0.29))" ps="expr(2*int((@nf + 2)/2) * (@W / @nf + 0.29))" nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1120 170 0 0 {name=l149 lab=vdd}
C {lab_pin.sym} 1080 200 0 0 {name=l150 lab=wb}
C {lab_pin.sym} 1120 230 0 0 {name=l151 lab=w}
C {lab_pin.sym} 1120 200 0 0 {name=l152 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1300 200 0 0 {name=Mwj1 L=1 W=0.42 nf=1 mult=1 ad="expr(int((@nf + 1)/2) * @W / @nf * 0.29)" as="expr(int((@nf + 2)/2) * @W / @nf * 0.29)" pd="expr(2*int((@nf + 1)/2) * (@W / @nf + 0.29))" ps="expr(2*int((@nf + 2)/2) * (@W / @nf + 0.29))" nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 170 0 0 {name=l153 lab=vdd}
C {lab_pin.sym} 1280 200 0 0 {name=l154 lab=wb}
C {lab_pin.sym} 1320 230 0 0 {name=l155 lab=wbb}
C {lab_pin.sym} 1320 200 0 0 {name=l156 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1500 200 0 0 {name=Mwj2 L=1 W=0.42 nf=1 mult=1 ad="expr(int((@nf + 1)/2) * @W / @nf * 0.29)" as="expr(int((@nf + 2)/2) * @W / @nf * 0.29)" pd="expr(2*int((@nf + 1)/2) * (@W / @nf + 0.29))" ps="expr(2*int((@nf + 2)/2) * (@W / @nf + 0.29))" nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 170 0 0 {name=l157 lab=wbb}
C {lab_pin.sym} 1480 200 0 0 {name=l158 lab=wb}
C {lab_pin.sym} 1520 230 0 0 {name=l159 lab=vss}
C {lab_pin.sym} 1520 200 0 0 {name=l160 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1700 200 0 0 {name=Mup1 L=1 W=1 nf=1 mult=1 ad="expr(int((@nf + 1)/2) * @W / @nf * 0.29)" as="expr(int((@nf + 2)/2) * @W / @nf * 0.29)" pd="expr(2*int((@nf + 1)/2) * (@W / @nf + 0.29))" ps="expr(2*int((@nf + 2)/2) * (@W / @nf + 0.29))" nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1720 170 0 0 {name=l161 lab=vw}
C {lab_pin.sym} 1680 200 0 0 {name=l162 lab=u}
C {lab_pin.sym} 1720 230 0 0 {name=l163 lab=outp}
C {lab_pin.sym} 1720 200 0 0 {name=l164 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1900 200 0 0 {name=Mup2 L=1 W=1 nf=1 mult=1 ad="expr(int((@nf + 1)/2) * @W / @nf * 0.29)" as="expr(int((@nf + 2)/2) * @W / @nf * 0.29)" pd="expr(2*int((@nf + 1)/2) * (@W / @nf + 0.29))" ps="expr(2*int((@nf + 2)/2) * (@W / @nf + 0.29))" nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1920 170 0 0 {name=l165 lab=vw}
C {lab_pin.sym} 1880 200 0 0 {name=l166 lab=u}
C {lab_pin.sym} 1920 230 0 0 {name=l167 lab=outn}
C {lab_pin.sym} 1920 200 0 0 {name=l168 lab=vdd}
T {POWER-DOWN
Mz1: cmc to vss (Mo off). Mz2: u to vdd. Mz3: h to vss. Mz4: w to vss, which arms the one-shot.} -900 440 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} -900 500 0 0 {name=Mz1 L=0.15 W=0.42 nf=1 mult=1 ad="expr(int((@nf + 1)/2) * @W / @nf * 0.29)" as="expr(int((@nf + 2)/2) * @W / @nf * 0.29)" pd="expr(2*int((@nf + 1)/2) * (@W / @nf + 0.29))" ps="expr(2*int((@nf + 2)/2) * (@W / @nf + 0.29))" nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -880 470 0 0 {name=l169 lab=cmc}
C {lab_pin.sym} -920 500 0 0 {name=l170 lab=pd}
C {lab_pin.sym} -880 530 0 0 {name=l171 lab=vss}
C {lab_pin.sym} -880 500 0 0 {name=l172 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -700 500 0 0 {name=Mz2 L=0.15 W=0.42 nf=1 mult=1 ad="expr(int((@nf + 1)/2) * @W / @nf * 0.29)" as="expr(int((@nf + 2)/2) * @W / @nf * 0.29)" pd="expr(2*int((@nf + 1)/2) * (@W / @nf + 0.29))" ps="expr(2*int((@nf + 2)/2) * (@W / @nf + 0.29))" nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -680 470 0 0 {name=l173 lab=vdd}
C {lab_pin.sym} -720 500 0 0 {name=l174 lab=pd_b}
C {lab_pin.sym} -680 530 0 0 {name=l175 lab=u}
C {lab_pin.sym} -680 500 0 0 {name=l176 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -500 500 0 0 {name=Mz3 L=0.15 W=0.42 nf=1 mult=1 ad="expr(int((@nf + 1)/2) * @W / @nf * 0.29)" as="expr(int((@nf + 2)/2) * @W / @nf * 0.29)" pd="expr(2*int((@nf + 1)/2) * (@W / @nf + 0.29))" ps="expr(2*int((@nf + 2)/2) * (@W / @nf + 0.29))" nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -480 470 0 0 {name=l177 lab=h}
C {lab_pin.sym} -520 500 0 0 {name=l178 lab=pd}
C {lab_pin.sym} -480 530 0 0 {name=l179 lab=vss}
C {lab_pin.sym} -480 500 0 0 {name=l180 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -300 500 0 0 {name=Mz4 L=0.15 W=0.42 nf=1 mult=1 ad="expr(int((@nf + 1)/2) * @W / @nf * 0.29)" as="expr(int((@nf + 2)/2) * @W / @nf * 0.29)" pd="expr(2*int((@nf + 1)/2) * (@W / @nf + 0.29))" ps="expr(2*int((@nf + 2)/2) * (@W / @nf + 0.29))" nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -280 470 0 0 {name=l181 lab=w}
C {lab_pin.sym} -320 500 0 0 {name=l182 lab=pd}
C {lab_pin.sym} -280 530 0 0 {name=l183 lab=vss}
C {lab_pin.sym} -280 500 0 0 {name=l184 lab=vss}
