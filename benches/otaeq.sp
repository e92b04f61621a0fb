* otaeq: the technique against its equations, on aegna_core (gm_ratio, zp_ratio)
* gm_ratio = Gm1/gma1: Gm1 is the short-circuit differential transconductance of stage 1
*   (o1p and o1n held at AC ground by 1 F through 0 V probes), gma1 the gm of Ma1 at its
*   operating point; the paper's eq. 16-18 give m + kP + (P+1)/2 = 7.
* zp_ratio = Gmf/((1 + CL/Cc) Gm1): Gmf is the short-circuit differential transconductance
*   from the inputs to the outputs with o1 at AC ground (the feedforward path alone); Cc is
*   the o1-to-output capacitance and CL the rest of the output's capacitance, both from an
*   AC current driven differentially into outp and outn at 30 kHz (eq. 15; the technique's
*   poles are the differential ones, and the common-mode loop stays out of the reading).
*   The o1-to-output branch is a series RC (Rz, then Cc): Cc = 1/(w |Im(1/Y)|), and its own
*   part of the output's susceptance, |Im(Y)|, comes off the total before CL.
* Also printed: the open-loop DC gain a0_db (at 10 mHz, where the 1 TH ties are open) and the
* gain-bandwidth as |A(f)| f at 3 kHz, gbw_ol_hz, with o1 and the outputs free; n (I(M13)/I(Mc9)),
* fp2 = Gm2/(2 pi CL), fz = Gm1 Gm2/(2 pi (Gmf - Gm1) Cc) (eq. 13-14), fp3 and fp4 of eq. 23-24
* with the diodes' total gate capacitance (fp3 divided by 1 + gm R of the degenerated folding
* mirror), branch currents, and the headroom |Vds| - |Vdsat| of every device in saturation
* (R1, R2, R3): the worst with its device, and the tails' Vds.
* The core's outputs are tied to its inputs through 1 TH (DC unity feedback) and loaded as in
* the channel: 2 pF of next stage and one feedback-capacitor unit to AC ground.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.option gmin=1e-15 abstol=1e-15 itl1=1000 rshunt=1e17

Vdd vdd 0 {vdd}
Iref iref 0 25n
Rref iref 0 1G
Cref iref 0 2p
Vpd pdd 0 0
Vpdb pdbd 0 {vdd}
Rpd pdd pd 1k
Rpdb pdbd pd_b 1k
xbias iref pd pd_b vbp vbpc vbn vbnc vbcm vcm vdd 0 aegna_bias
* the core as drawn in the schematic, so that its devices can be probed by name
.subckt otaeq_core gp gn outp outn vcm vbp vbpc vbnc vbcm pd pd_b vdd vss
xota gp gn outp outn cmc vbp vbpc vbnc pd pd_b vdd vss aegna_ota
xcmfb outp outn vcm cmc vbcm pd pd_b vdd vss aegna_cmfb
.ends otaeq_core
xcore gpc gnc outp outn vcm vbp vbpc vbnc vbcm pd pd_b vdd 0 otaeq_core
Lfp outp gpc 1e12
Lfn outn gnc 1e12
Cxp gpc xp 1
Cxn gnc xn 1
Vxp xp 0 dc 0 ac 0.5
Vxn xn 0 dc 0 ac 0.5 180
CLp outp 0 2p
CLn outn 0 2p
XCfp outp 0 sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1
XCfn outn 0 sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1
* AC shorts through 0 V probes: o1 (stage-1 outputs) and the outputs
Vo1p xcore.xota.o1p o1ps 0
Vo1n xcore.xota.o1n o1ns 0
Co1p o1ps 0 1
Co1n o1ns 0 1
Vsop outp osp 0
Vson outn osn 0
Cop osp 0 1
Con osn 0 1
Iop 0 outp dc 0 ac 0
Ion 0 outn dc 0 ac 0

.control
set num_threads=1
op
* operating point: currents and headroom
let gma1 = @m.xcore.xota.xma1.msky130_fd_pr__pfet_01v8_lvt[gm]
let gm11 = @m.xcore.xota.xm11.msky130_fd_pr__nfet_01v8_lvt[gm]
let gma4 = @m.xcore.xota.xma4.msky130_fd_pr__nfet_01v8_lvt[gm]
let gmc10 = @m.xcore.xota.xmc10.msky130_fd_pr__pfet_01v8_lvt[gm]
let cga4 = @m.xcore.xota.xma4.msky130_fd_pr__nfet_01v8_lvt[cgg]
let cgc10 = @m.xcore.xota.xmc10.msky130_fd_pr__pfet_01v8_lvt[cgg]
let i13 = abs(@m.xcore.xota.xm13.msky130_fd_pr__pfet_01v8_lvt[id])
let ic9 = abs(@m.xcore.xota.xmc9.msky130_fd_pr__pfet_01v8_lvt[id])
let nmeas = i13 / ic9
echo n = $&nmeas
echo "# headroom: device |id| |vds| |vdsat|" > otaeq_op.txt
foreach d xm0 xm0b xm0f xma1 xma2 xmc1 xmc2 xmb1 xmb2 xm10 xm9 xm14 xm13 xmp10 xmp9 xmf1 xmf2 xmc10 xmc9 xmtg xmib1 xmib2 xmxb1 xmxb2 xmxc1 xmxc2
  let hid = abs(@m.xcore.xota.{$d}.msky130_fd_pr__pfet_01v8_lvt[id])
  let hvds = abs(@m.xcore.xota.{$d}.msky130_fd_pr__pfet_01v8_lvt[vds])
  let hvdsat = abs(@m.xcore.xota.{$d}.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  echo ota.$d $&hid $&hvds $&hvdsat >> otaeq_op.txt
end
foreach d xma4 xma3 xmb4 xmb3 xmc4 xmc3 xmd1 xmd2 xmn7 xmn8 xmc5 xmc6 xm11 xm12 xmo
  let hid = abs(@m.xcore.xota.{$d}.msky130_fd_pr__nfet_01v8_lvt[id])
  let hvds = abs(@m.xcore.xota.{$d}.msky130_fd_pr__nfet_01v8_lvt[vds])
  let hvdsat = abs(@m.xcore.xota.{$d}.msky130_fd_pr__nfet_01v8_lvt[vdsat])
  echo ota.$d $&hid $&hvds $&hvdsat >> otaeq_op.txt
end
foreach d xmt xma1 xma2 xmpr xmfx xmts1 xmts2 xma3 xma4 xma5 xma6 xmhr
  let hid = abs(@m.xcore.xcmfb.{$d}.msky130_fd_pr__pfet_01v8_lvt[id])
  let hvds = abs(@m.xcore.xcmfb.{$d}.msky130_fd_pr__pfet_01v8_lvt[vds])
  let hvdsat = abs(@m.xcore.xcmfb.{$d}.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  echo cmfb.$d $&hid $&hvds $&hvdsat >> otaeq_op.txt
end
foreach d xns xnr xmx3 xmx1 xnh1 xnh2 xnq xnhr
  let hid = abs(@m.xcore.xcmfb.{$d}.msky130_fd_pr__nfet_01v8_lvt[id])
  let hvds = abs(@m.xcore.xcmfb.{$d}.msky130_fd_pr__nfet_01v8_lvt[vds])
  let hvdsat = abs(@m.xcore.xcmfb.{$d}.msky130_fd_pr__nfet_01v8_lvt[vdsat])
  echo cmfb.$d $&hid $&hvds $&hvdsat >> otaeq_op.txt
end
foreach d xmr xmp1 xmpd xmp3 xmp4 xms1 xms2 xmar xf2
  let hid = abs(@m.xbias.{$d}.msky130_fd_pr__pfet_01v8_lvt[id])
  let hvds = abs(@m.xbias.{$d}.msky130_fd_pr__pfet_01v8_lvt[vds])
  let hvdsat = abs(@m.xbias.{$d}.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  echo bias.$d $&hid $&hvds $&hvdsat >> otaeq_op.txt
end
foreach d xmn1 xmn2 xmnd xmn4 xir
  let hid = abs(@m.xbias.{$d}.msky130_fd_pr__nfet_01v8_lvt[id])
  let hvds = abs(@m.xbias.{$d}.msky130_fd_pr__nfet_01v8_lvt[vds])
  let hvdsat = abs(@m.xbias.{$d}.msky130_fd_pr__nfet_01v8_lvt[vdsat])
  echo bias.$d $&hid $&hvds $&hvdsat >> otaeq_op.txt
end
let vgo = v(gpc) - v(outp)
echo "vgp_minus_voutp $&vgo" > otaeq_scalars.txt
echo "gma1 $&gma1" >> otaeq_scalars.txt
echo "gm11 $&gm11" >> otaeq_scalars.txt
echo "gma4 $&gma4" >> otaeq_scalars.txt
echo "gmc10 $&gmc10" >> otaeq_scalars.txt
echo "cga4 $&cga4" >> otaeq_scalars.txt
echo "cgc10 $&cgc10" >> otaeq_scalars.txt
echo "n $&nmeas" >> otaeq_scalars.txt
let vra = v(xcore.xota.ra1)
echo "vra4 $&vra" >> otaeq_scalars.txt
* run 1: differential drive, o1 and outputs at AC ground
ac lin 1 1k 1k
let gm1 = abs((i(vo1p) - i(vo1n)) / (v(gpc) - v(gnc)))
let gmf = abs((i(vsop) - i(vson)) / (v(gpc) - v(gnc)))
echo "gm1 $&gm1" >> otaeq_scalars.txt
echo "gmf $&gmf" >> otaeq_scalars.txt
* run 2: inputs quiet, outputs free, 1 A AC into outp and -1 A into outn; o1 still at AC ground
alter @vxp[acmag] = 0
alter @vxn[acmag] = 0
alter cop = 1e-18
alter con = 1e-18
alter @iop[acmag] = 1
alter @ion[acmag] = -1
ac lin 1 30k 30k
let w0 = 2 * pi * 30e3
let yc = i(vo1p) / v(outp)
let ccm = 1 / (w0 * abs(imag(1 / yc)))
let clm = imag(1 / v(outp)) / w0 - abs(imag(yc)) / w0
* measure.py takes CL as ctot - cc
let ctot = clm + ccm
echo "ctot $&ctot" >> otaeq_scalars.txt
echo "cc $&ccm" >> otaeq_scalars.txt
* run 3: open loop, differential drive, o1 and outputs free: DC gain and |A(f)| f near 3 kHz
alter @iop[acmag] = 0
alter @ion[acmag] = 0
alter co1p = 1e-18
alter co1n = 1e-18
alter @vxp[acmag] = 0.5
alter @vxn[acmag] = 0.5
ac lin 1 0.01 0.01
let a0 = abs((v(outp) - v(outn)) / (v(gpc) - v(gnc)))
echo "a0 $&a0" >> otaeq_scalars.txt
ac lin 1 3k 3k
let a3k = abs((v(outp) - v(outn)) / (v(gpc) - v(gnc)))
echo "a3k $&a3k" >> otaeq_scalars.txt
.endc
.end
