* startup: power-on of aegna with en high (err_mv)
* vdd ramps from 0 in 100 us with en high; rst_n rises at 0.2 ms. err_mv is the worst
* deviation of the differential and common-mode outputs, from ready to 2 ms, from the
* READY operating point of an identical aegna_afe in the same deck (own supply, held in
* READY), as for tran's wake_err_mv (benches/measure.py startup).
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $ROOT/netlist/aegna_afe.spice
.include $ROOT/netlist/aegna.spice
.include $ROOT/benches/edges.inc
.option gmin=1e-15 abstol=1e-15

Vdd vdd 0 pwl(0 0 100u {vdd})
Iref iref 0 25n
Rref iref 0 1G
Cref iref 0 2p
Vcmi ecm 0 0.3
Rsp ecm inp 100k
Rsn ecm inn 100k
* clock and en follow the ramping supply (en tied high through 1 kOhm): the clock is a
* 0/1 clock with 10 ns edges scaled by the supply
xclkref clkref 0 bench_clock vhigh=1
Bclk clkd 0 v = v(vdd) * v(clkref)
Rclk clkd clk 1k
Ren vdd en 1k
xrst rstd 0 bench_step t0=200u v1={vdd}
Rrst rstd rst_n 1k
CLp outp 0 2p
CLn outn 0 2p
xdut inp inn iref clk en rst_n outp outn ready vdd 0 aegna
Cready ready 0 20f

Vdd2 vdd2 0 {vdd}
Iref2 iref2 0 25n
Rref2 iref2 0 1G
Cref2 iref2 0 2p
Rsp2 ecm inp2 100k
Rsn2 ecm inn2 100k
Rpd2 0 pd2 1k
Rpdb2 vdd2 pd2b 1k
Rra2 0 ra2 1k
Rrab2 vdd2 ra2b 1k
CLp2 outp2 0 2p
CLn2 outn2 0 2p
xref inp2 inn2 iref2 outp2 outn2 pd2 pd2b ra2 ra2b dead2 vdd2 0 aegna_afe

.control
set num_threads=1
save v(vdd2) v(outp2) v(outn2) v(ready) v(outp) v(outn)
op
let fdm = v(outp2) - v(outn2)
let fcm = (v(outp2) + v(outn2)) / 2
let vddv = v(vdd2)
echo "vdd $&vddv" > startup_scalars.txt
echo "fin_dm $&fdm" >> startup_scalars.txt
echo "fin_cm $&fcm" >> startup_scalars.txt
tran 0.5u 2m
wrdata startup_wave.txt v(ready) v(outp) v(outn)
.endc
.end
