* ac: closed-loop response of aegna_afe (recording mode): gain_db, fh_hz, fl_hz
* Figures (benches.md): gain at 100 Hz of differential out over differential source;
* fh/fl where the gain is 3.01 dB under it, above and below 100 Hz (benches/measure.py ac).
* Also printed: V(gp) - V(outp) and V(gn) - V(outn) at the operating point (R5, R13).
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $ROOT/netlist/aegna_afe.spice
* gmin at 1e-15 S: the default 1e-12 S beside each junction would swamp the TOhm
* pseudo-resistors (R5); abstol at 1 fA so that pA-level branches are solved.
.option gmin=1e-15 abstol=1e-15 itl1=1000 rshunt=1e17

Vdd vdd 0 {vdd}
* reference: 25 nA sunk from the iref pin, shunted by 1 GOhm and 2 pF
Iref iref 0 25n
Rref iref 0 1G
Cref iref 0 2p
* electrodes through 100 kOhm each, at a DC level of 0.3 V, driven differentially
Vcmi ecm 0 0.3
Vsp sp ecm dc 0 ac 0.5
Vsn sn ecm dc 0 ac -0.5
Rsp sp inp 100k
Rsn sn inn 100k
* sequencer lines held in READY: pd = 0, rst_a = 0, through 1 kOhm
Vpd pdd 0 0
Vpdb pdbd 0 {vdd}
Rpd pdd pd 1k
Rpdb pdbd pd_b 1k
Vra rad 0 0
Vrab rabd 0 {vdd}
Rra rad rst_a 1k
Rrab rabd rst_a_b 1k
* next stage: 2 pF per side
CLp outp 0 2p
CLn outn 0 2p
xdut inp inn iref outp outn pd pd_b rst_a rst_a_b dead vdd 0 aegna_afe
* Mismatch samples once found a second operating point with both outputs high
* (design notes, items 5 and 33); the operating point here has no node set, so
* such a state shows as a failing figure.

.control
set num_threads=1
op
let dgp = 1000 * (v(xdut.gp) - v(outp))
let dgn = 1000 * (v(xdut.gn) - v(outn))
echo vgp_minus_voutp_mv = $&dgp
echo vgn_minus_voutn_mv = $&dgn
let vcm_v = v(xdut.vcm)
let outcm_v = (v(outp) + v(outn)) / 2
echo vcm_v = $&vcm_v
echo out_cm_v = $&outcm_v
ac dec 40 0.001 1meg
let h = (v(outp) - v(outn)) / (v(sp) - v(sn))
wrdata ac_h.txt h
.endc
.end
