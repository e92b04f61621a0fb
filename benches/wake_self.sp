* wake_self: the wake of aegna on a mismatch sample, against that sample's own READY state
* The blocks of aegna (aegna_afe, aegna_por and aegna_seq) are linked as in aegna, pd,
* pd_b, rst_a and rst_a_b through 1 Ohm. For one operating point those links open and
* bench sources hold the front end in READY: its outputs there are the final values. A
* second channel in the deck, as in tran, would draw its own mismatch. Same stimulus as
* tran, stopped at 2 ms (benches/measure.py wake).
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $ROOT/netlist/aegna_afe.spice
.include $ROOT/benches/edges.inc
.option gmin=1e-15 abstol=1e-15

.include $ROOT/benches/tran_stimulus.inc

xafe inp inn iref outp outn pd pd_b rst_a rst_a_b dead vdd 0 aegna_afe
xpor por vdd 0 aegna_por
xseq clk en rst_n por dead qpd qpd_b qrst_a qrst_a_b ready vdd 0 aegna_seq
Cready ready 0 20f

* LINKS AND READY SOURCES
Rlk1 qpd pd 1
Rlk2 qpd_b pd_b 1
Rlk3 qrst_a rst_a 1
Rlk4 qrst_a_b rst_a_b 1
Vhold hold 0 {vdd}
Rhd1 0 pd 1e15
Rhd2 hold pd_b 1e15
Rhd3 0 rst_a 1e15
Rhd4 hold rst_a_b 1e15

.control
set num_threads=1
save v(vdd) v(en) v(ready) v(outp) v(outn) i(vdd) v(sp) v(sn) v(iref)

* READY operating point of this sample
foreach r rlk1 rlk2 rlk3 rlk4
  alter $r = 1e15
end
foreach r rhd1 rhd2 rhd3 rhd4
  alter $r = 1
end
op
let fdm = v(outp) - v(outn)
let fcm = (v(outp) + v(outn)) / 2
let vddv = v(vdd)
echo "vdd $&vddv" > tran_scalars.txt
echo "iref 25e-9" >> tran_scalars.txt
echo "fin_dm $&fdm" >> tran_scalars.txt
echo "fin_cm $&fcm" >> tran_scalars.txt

* wake with the sequencer
foreach r rlk1 rlk2 rlk3 rlk4
  alter $r = 1
end
foreach r rhd1 rhd2 rhd3 rhd4
  alter $r = 1e15
end
tran 2u 2m
meas tran viref avg v(iref) from=1.5m to=2m
echo "iref_v $&viref" >> tran_scalars.txt
let vin = v(sp) - v(sn)
let ivdd = i(vdd)
wrdata tran_wave.txt v(en) v(ready) v(outp) v(outn) ivdd vin
.endc
.end
