* tran: the whole channel, aegna, with its sequencer as kit-cell transistors
* en rises at 0.1 ms; inputs at rest to 2 ms; a 5 mV (differential amplitude) 100 Hz tone
* from 2 ms to the end, tstop (17 ms). Figures (benches/measure.py tran):
*  wake_ms      en to ready (50 % of vdd)
*  wake_err_mv  worst deviation of the differential and common-mode outputs, from ready to
*               2 ms, from their final values: the READY operating point of an identical
*               aegna_afe in the same deck (on its own supply, held in READY), R7
*  power_nw     vdd * mean I(vdd) over the 16 clock periods before 2 ms, plus V(iref) * Iref
*  gain_db      100 Hz amplitude of the differential output over the differential source,
*               least-squares fitted over 7 to 17 ms (one cycle after the first half-cycle)
*  thd_pct      differential THD over the same cycle, harmonics 2 to 5
*  cm_excursion_mv  peak-to-peak output common mode during the tone (R8)
* With tstop = 2m the same deck runs the wake alone (benches/measure.py wake).
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $ROOT/netlist/aegna_afe.spice
.include $ROOT/netlist/aegna.spice
.include $ROOT/benches/edges.inc
.option gmin=1e-15 abstol=1e-15
.param tstop=17m
.csparam tstop_s={tstop}

.include $ROOT/benches/tran_stimulus.inc

xdut inp inn iref clk en rst_n outp outn ready vdd 0 aegna
Cready ready 0 20f

* reference channel for the final values: aegna_afe held in READY on its own supply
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
save v(vdd) v(outp2) v(outn2) v(en) v(ready) v(outp) v(outn) i(vdd) v(sp) v(sn) v(iref)
save v(xdut.xafe.gp) v(xdut.xafe.gn)
op
let fdm = v(outp2) - v(outn2)
let fcm = (v(outp2) + v(outn2)) / 2
let vddv = v(vdd)
echo "vdd $&vddv" > tran_scalars.txt
echo "iref 25e-9" >> tran_scalars.txt
echo "fin_dm $&fdm" >> tran_scalars.txt
echo "fin_cm $&fcm" >> tran_scalars.txt
* The 2 us step also caps the solver's step between clock edges, where only the
* analog moves; the edges bring their own breakpoints.
tran 2u $&tstop_s
meas tran viref avg v(iref) from=1.5m to=2m
echo "iref_v $&viref" >> tran_scalars.txt
let vin = v(sp) - v(sn)
let ivdd = i(vdd)
wrdata tran_wave.txt v(en) v(ready) v(outp) v(outn) ivdd vin
* OTA inputs for the design notes (not figures); nodes inside the core are named
* differently in its extracted netlist, so none is written
wrdata tran_inner.txt v(xdut.xafe.gp) v(xdut.xafe.gn)
.endc
.end
