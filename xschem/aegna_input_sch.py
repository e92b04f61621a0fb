#!/usr/bin/env python3
import os
import sys

CIN_UNITS = 125
MOS_AREAS = '''ad="expr(int((@nf + 1)/2) * @W / @nf * 0.29)"
as="expr(int((@nf + 2)/2) * @W / @nf * 0.29)"
pd="expr(2*int((@nf + 1)/2) * (@W / @nf + 0.29))"
ps="expr(2*int((@nf + 2)/2) * (@W / @nf + 0.29))"
nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )"
sa=0 sb=0 sd=0'''
out = []
labels = [0]


def lab(x, y, net, left=False):
    labels[0] += 1
    out.append(f"C {{lab_pin.sym}} {x} {y} 0 {0 if left else 1} {{name=l{labels[0]} lab={net}}}")


def mos(kind, x, y, name, W, L, nf, d, g, s, b, mult=1):
    model={'p':'pfet_01v8','pl':'pfet_01v8_lvt','n':'nfet_01v8','nl':'nfet_01v8_lvt'}[kind]
    out.append(f"C {{sky130_fd_pr/{model}.sym}} {x} {y} 0 0 {{name={name} L={L} W={W} nf={nf} mult={mult}\n{MOS_AREAS}\nmodel={model} spiceprefix=X}}")
    if kind in ('p','pl'):
        lab(x+20,y-30,s); lab(x+20,y+30,d)
    else:
        lab(x+20,y-30,d); lab(x+20,y+30,s)
    lab(x-20,y,g,left=True); lab(x+20,y,b)


def cap(x, y, name, W, L, top, bot):
    out.append(f"C {{sky130_fd_pr/cap_mim_m3_1.sym}} {x} {y} 0 0 {{name={name} model=cap_mim_m3_1 W={W} L={L} MF=1 spiceprefix=X}}")
    lab(x,y-30,top); lab(x,y+30,bot)


def text(x, y, s, size=0.2):
    s=s.replace("\\n","\n")
    out.append(f"T {{{s}}} {x} {y} 0 0 {size} {size} {{}}")

head='''v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}'''
pins=[('ipin','e'),('iopin','g'),('iopin','o'),('ipin','vcm'),('ipin','vbn'),('ipin','pd'),('ipin','rst'),('ipin','rst_b'),('iopin','vdd'),('iopin','vss')]
for i,(t,p) in enumerate(pins):
    out.append(f"C {{{t}.sym}} -600 {-400+40*i} 0 0 {{name=p{i+1} lab={p}}}")

text(-600,-460,"Typed out by xschem/aegna_input_sch.py")

# SIGNAL PATH
y=0
out.append('''C {sky130_fd_pr/res_high_po_0p35.sym} 0 0 0 0 {name=R1
L=161
model=res_high_po_0p35
spiceprefix=X
mult=1}''')
lab(0,-30,'e'); lab(0,30,'ec'); lab(-20,0,'vss',left=True)
text(-60,60,"R1 150 kOhm (325 Ohm/sq, 161 um at 0.35 um):\\nthe zero with Cin keeps the reset loop stable\\nbehind a low-impedance electrode")
cap(250,0,f"C1[{CIN_UNITS-1}:0]",10,10,'g','ec')
text(210,60,f"Cin {CIN_UNITS} units, one instance each\\n(own mismatch draws); top plate on g.\\n{CIN_UNITS} units centre the gain at 40.0 dB\\nat tt against Cf, CA in series with CB,\\nthe junctions on g and the loop gain")
cap(500,0,"C2",10,10,'g','o')
text(460,60,"Cf 1 unit")
cap(700,0,"CA",7,7,'m','o')
cap(850,0,"CB",7,7,'m','g')
cap(1000,0,"CG",10,10,'vgp','m')
text(660,60,"CA, CB 98 fF: m at (g + o)/2, so that both halves of the pair see the same swing,\\nand m rises with g and o at wake. In series they add 49 fF to Cf.\\nCG 200 fF carries m's swing onto the floating gate vgp. At 70 C the hold switch's\\njunctions pull vgp toward the quiet vr near the peaks of a full-scale swing and the\\npair rectifies: 16 mV of shift of g with the gates' 35 fF alone, 2.2 mV with CG.\\nAt wake vgp moves by vcm - V(gate) against g and o, and about half of that stays on m\\n(up to 0.3 V at 70 C, common to both sides); the pair bleeds it off after release")

# PSEUDO-RESISTOR
y=350
mos('pl',0,y,'M1',0.42,20,1,'g','vgp','m','m')
mos('pl',250,y,'M2',0.42,20,1,'o','vgp','m','m')
text(-40,y+60,"M1, M2 pseudo-resistor: longest, narrowest lvt (least current per gate voltage).\\nWells on m, so every junction on g faces a node at its own DC level.\\nR = 2 Vt / I with I set by the replica: 4 TOhm at tt, 2.2 TOhm at ff_hot")

# T RESET SWITCH
mos('nl',600,y,'MS1',3,0.6,2,'g','rst','t','t')
mos('nl',800,y,'MS2',40,0.6,10,'o','rst','t','vss')
mos('nl',1000,y,'MS3',0.42,0.6,1,'vcm','rst_b','t','vss')
mos('nl',1200,y,'MSD',22,0.6,11,'t','rst_b','t','vss')
text(1160,y+200,"MSD: dummy on t with the complementary gate, half of MS2:\\nit takes back MS2's release charge, which t would pass to vcm")
text(560,y+60,"MS1 g-side: nfet in an isolated p-well (deep n-well) on t; g on the inner drain.\\nAn lvt pfet cannot turn off at 70 C with its gate at vdd; an nfet's channel can,\\nbut its drain junction leaks, so MS1 is no wider than the reset loop at ss needs.\\nMS2 o-side, wide, body on vss: o's swing reverse-biases its junctions.\\nMS3 holds t at vcm while open, so MS1 sees only the common-mode error")

# GATE DRIVE
y=700
mos('pl',0,y,'MR[1:0]',2,0.5,1,'d','vr','vcm','vcm')
text(-40,y+60,"MR replica of M1 at vcm, m's DC level within the common-mode error.\\nTwo 2/0.5 instances (one model bin): the short lvt's lower threshold\\nand W/L give about 5000:1 against M1 at 72 pA, so the loop nodes\\nsettle in tens of us while M1 carries about 13 fA")
mos('nl',300,y,'MND',1,2,1,'d','d','vss','vss')
mos('nl',450,y,'MNM',1,2,1,'y','d','vss','vss')
mos('nl',600,y,'MNC',0.42,8,1,'x','vcm','y','vss')
mos('p',750,y,'MPX',2,2,1,'x','x','vdd','vdd')
mos('p',900,y,'MPI',2,2,1,'vcm','x','vdd','vdd')
mos('p',1050,y,'MPO[1:0]',2,2,1,'vr','x','vdd','vdd')
cap(1200,y,"CL",8,8,'vr','vss')
text(260,y+60,"MPI returns MR's current to vcm, so vcm carries only the mirror error (under 10 pA).\\nMNC (gate on vcm) holds MNM's drain near d to keep that error small.\\nMPO[1:0] give MR's current twice onto vr against MNB: vr settles where MR\\ncarries I(MNB)/2. Standard-Vt pfets: an lvt mirror conducts with zero\\ngate drive at 70 C. CL (128 fF) sets the loop's dominant pole")

y=1000
nodes=['vr']+[f'nb{i}' for i in range(1,8)]+['vss']
for i in range(8):
    mos('nl',200*i,y,f'MNB{i+1}',0.42,8,1,nodes[i],'vbn',nodes[i+1],'vss')
text(-40,y+60,"MNB1-8: eight L = 8 units in series on vbn, about 145 pA (iref/8 scaled by 0.42/64)")

# POWER-DOWN, HOLD SWITCH
y=1300
mos('nl',400,y,'MPD',0.42,1,1,'vr','pd','vss','vss')
text(-40,y+60,"MPD pulls vr, and vgp through the hold switch, to vss in power-down,\\nso the loop starts from its fast side")
mos('nl',700,y,'MHN',0.42,0.6,1,'vgp','rst','vr','vr')
mos('p',900,y,'MHP',0.42,0.5,1,'vgp','rst_b','vr','vr')
text(660,y+60,"Hold switch, closed with rst: the nfet (isolated p-well on vr) passes\\nlow vr, the standard-Vt pfet high vr and stays off at 70 C. Open, it\\nleaves vgp on the gates; its junctions face vr, vgp's DC level")

folder = sys.argv[1] if len(sys.argv) > 1 else os.path.dirname(os.path.abspath(__file__))
with open(os.path.join(folder, 'aegna_input.sch'), 'w') as f:
    f.write(head + '\n' + '\n'.join(out) + '\n')
