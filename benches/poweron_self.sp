* poweron_self: power-on of aegna with en high on a mismatch sample, against that sample's
* own READY state, and the same sample's wake from en with the supply up
* The blocks of aegna (aegna_afe, aegna_por and aegna_seq) are linked as in aegna, pd, pd_b,
* rst_a and rst_a_b through 1 Ohm. A second channel in the deck would draw its own mismatch,
* so one channel runs every transient, and a run keeps its sample across alterparam and
* reset:
*  READY   the links open and bench sources drive the front end through a wake of their
*          own (OFF to 20 us, which fires the start-up one-shot; input reset closed to
*          600 us, about the sequencer's 2 + 16 clocks) and hold it in READY for trelax;
*          its outputs at the end are the READY point. ngspice solves no operating
*          point in READY at ff 0.9 V 70 C (design notes), so the point is reached in time:
*          its slowest nodes settle within tens of seconds, and the run fails
*          unless the outputs stay within 0.1 mV of their end values over its last quarter
*          (and, in measure.py, more than 100 mV from either rail).
*          Repeated refs times, 50 mV lower each time, for a ramp on which ready can rise
*          before the supply has ended it. The sequencer's clock is stopped (nclk = 1).
*  wake    (wake = 1) the supply is up, en rises at 100 us: the wake from en
*  power-on (wake = 0) vdd ramps linearly from 0 in tramp with no initial condition, en high
* en, rst_n and clk come from kit inverters on the (ramping) supply; rst_n is high throughout.
* The reference is a 25 nA sink whose current falls to zero below about 50 mV on the pin.
* Figures (benches/measure.py poweron_self):
*  err_mv            power-on: worst deviation of the differential and common-mode outputs, at
*                    each rise of ready, from the READY point at the supply of that moment
*  wake_err_mv       the wake from en: the same, at its rise of ready
*  err_less_wake_mv  err_mv less the part of wake_err_mv above 10 mV (the row's limit): within
*                    10 mV, or no worse than the same sample's wake from en
*  ready_ms, rises, wake_ms
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $ROOT/netlist/aegna_afe.spice
.include $ROOT/benches/edges.inc
.option gmin=1e-15 abstol=1e-15
* nclk: clock periods, 0 endless. trelax 60 s: after 20 s one sample still moved 0.12 mV
* over the last 5 s (design notes); the largest step is trelax / 200.
.param tramp=1m tstop=3.5m tmax=0.5u refs=0 wake=1 twake=1.5m trelax=60 nclk=1
.csparam tramp_s={tramp}
.csparam tstop_s={tstop}
.csparam tmax_s={tmax}
.csparam twake_s={twake}
.csparam trelax_s={trelax}
.csparam vdd_s={vdd}
.csparam refs_s={refs}

* SUPPLY: the ramp (or the level), and a shift for the READY points under it
Vdd vdd vdd0 pwl(0 {vdd * wake} {tramp} {vdd})
Vsh vdd0 0 0
* REFERENCE, 1 GOhm and 2 pF on the pin
Biref iref 0 i = 25n * tanh(max(v(iref), 0) / 20m)
Rref iref 0 1G
Cref iref 0 2p
* ELECTRODES, 10 kOhm each to 0 V
Rsp 0 inp 10k
Rsn 0 inn 10k
* LOGIC INPUTS, each from a kit inverter on the supply
xclkin clkin 0 bench_clock vhigh={vdd} count={nclk}
Xclk clkin 0 0 vdd vdd clk sky130_fd_sc_hd__clkinv_1
xenin enin 0 bench_step t0=100u v0={vdd * wake} v1=0
Xen enin 0 0 vdd vdd en sky130_fd_sc_hd__clkinv_1
Xrst 0 0 0 vdd vdd rst_n sky130_fd_sc_hd__clkinv_1
* LOADS
CLp outp 0 2p
CLn outn 0 2p
Xrdy ready 0 0 vdd vdd ready_b sky130_fd_sc_hd__inv_1

xafe inp inn iref outp outn pd pd_b rst_a rst_a_b dead vdd 0 aegna_afe
xpor por vdd 0 aegna_por
xseq clk en rst_n por dead qpd qpd_b qrst_a qrst_a_b ready vdd 0 aegna_seq

* LINKS AND READY SOURCES
* The bench's wake: pd high to 20 us, rst_a to 600 us; the complements follow the supply.
Rlk1 qpd pd 1
Rlk2 qpd_b pd_b 1
Rlk3 qrst_a rst_a 1
Rlk4 qrst_a_b rst_a_b 1
Vph ph 0 pwl(0 {vdd} 20u {vdd} 20.01u 0)
Vrh rh 0 pwl(0 {vdd} 600u {vdd} 600.01u 0)
Eph phb 0 vdd ph 1
Erh rhb 0 vdd rh 1
Rhd1 ph pd 1e15
Rhd2 phb pd_b 1e15
Rhd3 rh rst_a 1e15
Rhd4 rhb rst_a_b 1e15

.control
set num_threads=1
save v(vdd) v(en) v(ready) v(outp) v(outn)
echo "vdd $&vdd_s" > poweron_scalars.txt
echo "tramp $&tramp_s" >> poweron_scalars.txt

* READY points of this sample, the clock stopped
foreach r rlk1 rlk2 rlk3 rlk4
  alter $r = 1e15
end
foreach r rhd1 rhd2 rhd3 rhd4
  alter $r = 1
end
let t3q = 0.75 * trelax_s
let tmr = trelax_s / 200
let dv = 0
let dlow = -0.05 * refs_s - 0.001
while dv > dlow
  alter vsh dc = dv
  tran 1m $&trelax_s 0 $&tmr
  let fdm = v(outp) - v(outn)
  let fcm = (v(outp) + v(outn)) / 2
  let n = length(fdm) - 1
  let vs = v(vdd)[n]
  let dme = fdm[n]
  let cme = fcm[n]
  let ddm = vecmax(abs(fdm - dme) * (time ge t3q))
  let dcm = vecmax(abs(fcm - cme) * (time ge t3q))
  echo "$&vs $&dme $&cme" >> poweron_ref.txt
  echo "$&vs $&ddm $&dcm" >> poweron_drift.txt
  let dv = dv - 0.05
end

* the wake from en with the supply up
alterparam nclk = 0
reset
tran $&tmax_s $&twake_s
wrdata wake_wave.txt v(vdd) v(en) v(ready) v(outp) v(outn)

* the power-on
alterparam wake = 0
reset
tran $&tmax_s $&tstop_s
wrdata poweron_wave.txt v(vdd) v(ready) v(outp) v(outn)
.endc
.end
