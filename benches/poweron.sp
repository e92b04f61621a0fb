* poweron: power-on of aegna from an unpowered state with en high
* vdd ramps linearly from 0 in tramp; no initial condition, so every node starts at 0 V.
* en, clk and rst_n come from kit inverters on the ramping supply. rst_n is high, or with
* rst_hold = 1 held low until 100 us after the ramp (a power-on reset by the system).
* The reference is a 25 nA sink whose current falls to zero below about 50 mV on the pin.
* Figures (benches/measure.py poweron):
*  err_mv    worst deviation of the differential and common-mode outputs, at each rise of
*            ready, from the READY operating point of an identical aegna_afe in the same
*            deck (own supply, held in READY)
*  ready_ms  first rise of ready; rises, the number of rises
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $ROOT/netlist/aegna_afe.spice
.include $ROOT/netlist/aegna.spice
.include $ROOT/benches/edges.inc
.option gmin=1e-15 abstol=1e-15
.param tramp=1m rst_hold=0 tstop=2.6m
.csparam tramp_s={tramp}
.csparam tstop_s={tstop}

Vdd vdd 0 pwl(0 0 {tramp} {vdd})
* REFERENCE, 1 GOhm and 5 pF on the pin
Biref iref 0 i = 25n * tanh(max(v(iref), 0) / 20m)
Rref iref 0 1G
Cref iref 0 5p
* ELECTRODES, 10 kOhm each to 0 V
Rsp 0 inp 10k
Rsn 0 inn 10k
* LOGIC INPUTS
xclkin clkin 0 bench_clock vhigh={vdd}
Xclk clkin 0 0 vdd vdd clk sky130_fd_sc_hd__inv_1
Xen 0 0 0 vdd vdd en sky130_fd_sc_hd__inv_1
xrstin rstin 0 bench_step t0={tramp + 100u} v0={rst_hold * vdd} v1=0
Xrst rstin 0 0 vdd vdd rst_n sky130_fd_sc_hd__inv_1
* LOADS
CLp outp 0 2p
CLn outn 0 2p
Xrdy ready 0 0 vdd vdd ready_b sky130_fd_sc_hd__inv_1
xdut inp inn iref clk en rst_n outp outn ready vdd 0 aegna

* READY REFERENCE
Vdd2 vdd2 0 {vdd}
Biref2 iref2 0 i = 25n * tanh(max(v(iref2), 0) / 20m)
Rref2 iref2 0 1G
Cref2 iref2 0 5p
Rsp2 0 inp2 10k
Rsn2 0 inn2 10k
Rpd2 0 pd2 1k
Rpdb2 vdd2 pd2b 1k
Rra2 0 ra2 1k
Rrab2 vdd2 ra2b 1k
CLp2 outp2 0 2p
CLn2 outn2 0 2p
xref inp2 inn2 iref2 outp2 outn2 pd2 pd2b ra2 ra2b vdd2 0 aegna_afe

.control
set num_threads=1
save v(vdd) v(vdd2) v(outp2) v(outn2) v(ready) v(outp) v(outn) v(xdut.pd) v(rst_n)
op
let fdm = v(outp2) - v(outn2)
let fcm = (v(outp2) + v(outn2)) / 2
let vddv = v(vdd2)
echo "vdd $&vddv" > poweron_scalars.txt
echo "fin_dm $&fdm" >> poweron_scalars.txt
echo "fin_cm $&fcm" >> poweron_scalars.txt
echo "tramp $&tramp_s" >> poweron_scalars.txt
tran 0.5u $&tstop_s
wrdata poweron_wave.txt v(vdd) v(ready) v(outp) v(outn)
wrdata poweron_pd.txt v(xdut.pd) v(rst_n)
.endc
.end
