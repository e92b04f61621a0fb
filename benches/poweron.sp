* poweron: power-on of aegna from an unpowered state with en high
* vdd ramps linearly from 0 in tramp; no initial condition, so every node starts at 0 V.
* en, clk and rst_n come from kit inverters on the ramping supply. rst_n is high, or with
* rst_hold = 1 held low until 100 us after the ramp (a power-on reset by the system).
* The reference is a 25 nA sink whose current falls to zero below about 50 mV on the pin.
* Figures (benches/measure.py poweron):
*  err_mv    worst deviation of the differential and common-mode outputs, at each rise of
*            ready, from the READY operating point of an identical aegna_afe in the same
*            deck (own supply, held in READY) at the supply of that moment
*  ready_ms  first rise of ready; rises, the number of rises
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $ROOT/netlist/aegna_afe.spice
.include $ROOT/netlist/aegna.spice
.include $ROOT/benches/edges.inc
.option gmin=1e-15 abstol=1e-15
* tmax: the solver's largest step; a run that decides ready's timing is checked once at a
* ten times finer step. refs: READY points below the corner's supply, in 50 mV steps, for
* ramps slower than the wake, where ready rises before the supply has ended its ramp.
.param tramp=1m rst_hold=0 tstop=2.3m tmax=0.5u refs=0
.csparam tramp_s={tramp}
.csparam tstop_s={tstop}
.csparam tmax_s={tmax}
.csparam vdd_s={vdd}
.csparam refs_s={refs}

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
xref inp2 inn2 iref2 outp2 outn2 pd2 pd2b ra2 ra2b dead2 vdd2 0 aegna_afe

.control
set num_threads=1
save v(vdd) v(outp2) v(outn2) v(ready) v(outp) v(outn) v(xdut.pd) v(rst_n)
echo "vdd $&vdd_s" > poweron_scalars.txt
echo "tramp $&tramp_s" >> poweron_scalars.txt
* READY points of the reference, at the corner's supply and refs steps under it
let vs = vdd_s
let vlow = vdd_s - 0.05 * refs_s - 0.001
while vs > vlow
  alter vdd2 dc = vs
  op
  let fdm = v(outp2) - v(outn2)
  let fcm = (v(outp2) + v(outn2)) / 2
  echo "$&vs $&fdm $&fcm" >> poweron_ref.txt
  let vs = vs - 0.05
end
alter vdd2 dc = vdd_s
tran $&tmax_s $&tstop_s
wrdata poweron_wave.txt v(vdd) v(ready) v(outp) v(outn)
wrdata poweron_pd.txt v(xdut.pd) v(rst_n)
.endc
.end
