* noise: input-referred noise of aegna_afe from 1 Hz to 1 kHz (vn_uvrms), recording mode
* The source drives inp alone (inn's electrode at AC ground), so the transfer from it to
* the differential output is the differential gain and ngspice's input-referred total is
* the differential input-referred noise. Electrode resistors are noiseless (benches.md);
* every device of the IP, the series resistors of the input networks included, is noisy.
* ngspice's .noise is small-signal: a clocked circuit's noise is an estimate from it.
* Prints each block's and the largest devices' shares (R3) through benches/measure.py.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $ROOT/netlist/aegna_afe.spice
.option gmin=1e-15 abstol=1e-15 itl1=1000 rshunt=1e17

Vdd vdd 0 {vdd}
Iref iref 0 25n
Rref iref 0 1G noisy=0
Cref iref 0 2p
Vcmi ecm 0 0.3
Vsp sp ecm dc 0 ac 1
Rsp sp inp 100k noisy=0
Rsn ecm inn 100k noisy=0
Vpd pdd 0 0
Vpdb pdbd 0 {vdd}
Rpd pdd pd 1k noisy=0
Rpdb pdbd pd_b 1k noisy=0
Vra rad 0 0
Vrab rabd 0 {vdd}
Rra rad rst_a 1k noisy=0
Rrab rabd rst_a_b 1k noisy=0
CLp outp 0 2p
CLn outn 0 2p
xdut inp inn iref outp outn pd pd_b rst_a rst_a_b dead vdd 0 aegna_afe

.control
set num_threads=1
op
let dgp = 1000 * (v(xdut.gp) - v(outp))
echo vgp_minus_voutp_mv = $&dgp
noise v(outp, outn) vsp dec 50 1 1k 1
setplot noise2
let vn = inoise_total * 1e6
echo vn_uvrms = $&vn
print all > noise_parts.txt
setplot noise1
wrdata noise_density.txt inoise_spectrum
.endc
.end
