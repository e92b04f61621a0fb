* dead: the start-up detector aegna_startup on its bias, both outputs swept together
* dead_level_v (benches/measure.py dead): the output level under which dead is high,
* from a DC sweep of outp = outn from 0 to 0.5 V in READY (pd low)
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.option gmin=1e-15 abstol=1e-15

Vdd vdd 0 {vdd}
Iref iref 0 25n
Rref iref 0 1G
Cref iref 0 2p
Vpd pd 0 0
Vpdb pd_b 0 {vdd}
xbias iref pd pd_b vbp vbpc vbn vbnc vbcm vcm vdd 0 aegna_bias
Vo out 0 0
xdut out out vbcm pd_b dead vdd 0 aegna_startup

.control
set num_threads=1
dc Vo 0 0.5 1m
let vddv = v(vdd)
wrdata dead_sweep.txt v(dead) vddv
.endc
.end
