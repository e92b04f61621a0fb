* model_core: aegna_core open loop from its ports, for the channel model
* Loads and biasing as in core_ol. Written for the model: the differential input-referred
* noise density (core_noise.txt, from .noise with the outputs free) and the input
* capacitance of one side at 3 kHz with the outputs held at AC ground (cin_core).
.option gmin=1e-15 abstol=1e-15 itl1=1000 rshunt=1e17

Vdd vdd 0 {vdd}
Iref iref 0 25n
Rref iref 0 1G noisy=0
Cref iref 0 2p
Vpd pdd 0 0
Vpdb pdbd 0 {vdd}
Rpd pdd pd 1k noisy=0
Rpdb pdbd pd_b 1k noisy=0
xbias iref pd pd_b vbp vbpc vbn vbnc vbcm vcm vdd 0 aegna_bias
xcore gpc gnc outp outn vcm vbp vbpc vbnc vbcm pd pd_b vdd 0 aegna_core

* DC unity feedback through 1 TH, AC drive of gpc alone
Lfp outp gpc 1e12
Lfn outn gnc 1e12
Cxp gpc xp 1
Cxn gnc xn 1
Vxp xp 0 dc 0 ac 1
Vxn xn 0 dc 0 ac 0

* LOADS
CLp outp 0 2p
CLn outn 0 2p
XCfp outp 0 sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1
XCfn outn 0 sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1

* output shorts, open (1 aF) until the capacitance run
Vsop outp osp 0
Vson outn osn 0
Cop osp 0 1e-18
Con osn 0 1e-18

.control
set num_threads=1
op
noise v(outp, outn) vxp dec 20 1 10k 1
setplot noise1
wrdata core_noise.txt inoise_spectrum
setplot noise2
let vn = inoise_total*1e6
echo vn_1_10k_uv $&vn > model_core.txt

* input capacitance, differential drive, outputs at AC ground
alter cop = 1
alter con = 1
alter @vxp[acmag] = 0.5
alter @vxn[acmag] = 0.5
alter @vxn[acphase] = 180
ac lin 1 3k 3k
let cinc = imag(-i(vxp)/v(gpc))/(2*pi*3e3)
echo cin_core $&cinc >> model_core.txt
.endc
.end
