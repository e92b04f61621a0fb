v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {aegna_core: the drawn core, the TSIRFC amplifier aegna_ota with its common-mode loop aegna_cmfb.
cmc stays inside the core.} -600 -600 0 0 0.3 0.3 {}
C {iopin.sym} -600 -500 0 0 {name=p1 lab=gp}
C {iopin.sym} -600 -470 0 0 {name=p2 lab=gn}
C {iopin.sym} -600 -440 0 0 {name=p3 lab=outp}
C {iopin.sym} -600 -410 0 0 {name=p4 lab=outn}
C {iopin.sym} -600 -380 0 0 {name=p5 lab=vcm}
C {iopin.sym} -600 -350 0 0 {name=p6 lab=vbp}
C {iopin.sym} -600 -320 0 0 {name=p7 lab=vbpc}
C {iopin.sym} -600 -290 0 0 {name=p8 lab=vbnc}
C {iopin.sym} -600 -260 0 0 {name=p9 lab=vbcm}
C {iopin.sym} -600 -230 0 0 {name=p10 lab=pd}
C {iopin.sym} -600 -200 0 0 {name=p11 lab=pd_b}
C {iopin.sym} -600 -170 0 0 {name=p12 lab=vdd}
C {iopin.sym} -600 -140 0 0 {name=p13 lab=vss}
C {aegna_ota.sym} 0 -300 0 0 {name=xota}
C {lab_pin.sym} -100 -300 0 0 {name=la0 lab=gp}
C {lab_pin.sym} -100 -280 0 0 {name=la1 lab=gn}
C {lab_pin.sym} -100 -260 0 0 {name=la2 lab=outp}
C {lab_pin.sym} -100 -240 0 0 {name=la3 lab=outn}
C {lab_pin.sym} -100 -220 0 0 {name=la4 lab=cmc}
C {lab_pin.sym} -100 -200 0 0 {name=la5 lab=vbp}
C {lab_pin.sym} -100 -180 0 0 {name=la6 lab=vbpc}
C {lab_pin.sym} -100 -160 0 0 {name=la7 lab=vbnc}
C {lab_pin.sym} -100 -140 0 0 {name=la8 lab=pd}
C {lab_pin.sym} -100 -120 0 0 {name=la9 lab=pd_b}
C {lab_pin.sym} -100 -100 0 0 {name=la10 lab=vdd}
C {lab_pin.sym} -100 -80 0 0 {name=la11 lab=vss}
C {aegna_cmfb.sym} 400 -300 0 0 {name=xcmfb}
C {lab_pin.sym} 300 -300 0 0 {name=lb0 lab=outp}
C {lab_pin.sym} 300 -280 0 0 {name=lb1 lab=outn}
C {lab_pin.sym} 300 -260 0 0 {name=lb2 lab=vcm}
C {lab_pin.sym} 300 -240 0 0 {name=lb3 lab=cmc}
C {lab_pin.sym} 300 -220 0 0 {name=lb4 lab=vbcm}
C {lab_pin.sym} 300 -200 0 0 {name=lb5 lab=pd}
C {lab_pin.sym} 300 -180 0 0 {name=lb6 lab=pd_b}
C {lab_pin.sym} 300 -160 0 0 {name=lb7 lab=vdd}
C {lab_pin.sym} 300 -140 0 0 {name=lb8 lab=vss}
