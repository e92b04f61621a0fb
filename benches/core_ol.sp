* core_ol: open-loop gain of aegna_core alone, from its ports (a0_db, gbw_ol_hz)
* a0_db is |A| at 10 mHz, where the 1 TH ties from the outputs to the inputs are open, and
* gbw_ol_hz is |A(f)| f at 3 kHz. The outputs carry the channel's loads: 2 pF of next stage
* and one feedback-capacitor unit each. The core's biases come from aegna_bias.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $ROOT/build/netlist/aegna_bias.spice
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
xcore gpc gnc outp outn vcm vbp vbpc vbnc vbcm pd pd_b vdd 0 aegna_core

* DC unity feedback, AC drive of the inputs
Lfp outp gpc 1e12
Lfn outn gnc 1e12
Cxp gpc xp 1
Cxn gnc xn 1
Vxp xp 0 dc 0 ac 0.5
Vxn xn 0 dc 0 ac 0.5 180

* LOADS
CLp outp 0 2p
CLn outn 0 2p
XCfp outp 0 sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1
XCfn outn 0 sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1

.control
set num_threads=1
op
ac dec 20 0.01 100k
let a = (v(outp) - v(outn)) / (v(gpc) - v(gnc))
wrdata core_a.txt a
.endc
.end
