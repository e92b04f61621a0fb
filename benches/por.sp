* por: the power-on reset aegna_por alone on a slow supply ramp
* vdd rises from 0 to the corner's supply in 10 ms, holds for 1 ms, then falls to 0.1 V
* over 100 ms. Figures (benches/measure.py por):
*  release_v  vdd where por falls on the rising ramp
*  assert_v   vdd where por rises again on the falling ramp
*  i_na       mean supply current over the last 0.5 ms of the hold
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.option gmin=1e-15 abstol=1e-15

Vdd vdd 0 pwl(0 0 10m {vdd} 11m {vdd} 111m 0.1)
xdut por vdd 0 aegna_por
* LOAD
* the sequencer's asynchronous set and clear inputs
Cpor por 0 20f

.control
set num_threads=1
save v(vdd) v(por) i(vdd)
tran 10u 111m
let ivdd = i(vdd)
wrdata por_wave.txt v(vdd) v(por) ivdd
.endc
.end
