* pdown: supply current of aegna with en low (i_na), sequencer included
* en low throughout; clk held low from 0 to 1 ms and high from 1 to 2 ms. i_na is the
* larger mean I(vdd) over 0.5-1 ms and 1.5-2 ms, from a transient (an operating point
* could leave the sequencer's latches undefined). The output level in power-down is
* printed too (benches/measure.py pdown).
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $ROOT/netlist/aegna_afe.spice
.include $ROOT/netlist/aegna.spice
.include $ROOT/benches/edges.inc
.option gmin=1e-15 abstol=1e-15

Vdd vdd 0 {vdd}
Iref iref 0 25n
Rref iref 0 1G
Cref iref 0 2p
Vcmi ecm 0 0.3
Rsp ecm inp 100k
Rsn ecm inn 100k
xclk clkd 0 bench_step t0=1m v1={vdd}
Ven end 0 0
Vrst rstd 0 {vdd}
Rclk clkd clk 1k
Ren end en 1k
Rrst rstd rst_n 1k
CLp outp 0 2p
CLn outn 0 2p
xdut inp inn iref clk en rst_n outp outn ready vdd 0 aegna
Cready ready 0 20f

.control
set num_threads=1
save i(vdd) v(outp) v(outn)
tran 2u 2m
let ivdd = i(vdd)
wrdata pdown_wave.txt ivdd v(outp) v(outn)
.endc
.end
