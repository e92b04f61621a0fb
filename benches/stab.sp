* stab: loop gains of aegna_afe and their phase margins (dm_pm_deg, cm_pm_deg, rst_pm_deg)
* The bench wires aegna_afe's blocks itself (bias, core, two inputs, start-up detector, the
* same wire loads)
* so that probes can sit in the nets between blocks:
*  - differential loop: Middlebrook voltage injection in series with the OTA inputs
*    (gp, gn), antiphase on the two sides; the OTA gate (under 1 pF) is a far higher
*    impedance than the network driving it (20 pF, or the reset switch), so the single
*    injection gives the loop gain T = -(v(gpn)-v(gnn))/(v(gpc)-v(gnc)); 0 V at DC.
*  - common-mode loop: a series source on vcm between bias and core; the CMFB compares
*    the output common mode with vcm at unit weight, so its loop gain is T = H/(1-H),
*    H = output common mode / core vcm.
* Recording mode (rst_a = 0), then reset mode (rst_a = 1) with the bench's 100 kOhm
* electrodes and with a 100 Ohm (low-impedance) electrode.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $ROOT/netlist/aegna_afe.spice
.option gmin=1e-15 abstol=1e-15 itl1=1000 rshunt=1e17

Vdd vdd 0 {vdd}
Iref iref 0 25n
Rref iref 0 1G
Cref iref 0 2p
Vcmi ecm 0 0.3
Rsp ecm inp 100k
Rsn ecm inn 100k
Vpd pdd 0 0
Vpdb pdbd 0 {vdd}
Rpd pdd pd 1k
Rpdb pdbd pd_b 1k
Vra rad 0 0
Vrab rabd 0 {vdd}
Rra rad rst_a 1k
Rrab rabd rst_a_b 1k
CLp outp 0 2p
CLn outn 0 2p

xbias iref pd pd_b vbp vbpc vbn vbnc vbcm vcmb vdd 0 aegna_bias
xcore gpc gnc outp outn vcmc vbp vbpc vbnc vbcm pd pd_b vdd 0 aegna_core
xinp inp gpn outp vcmb vbn pd rst_a rst_a_b vdd 0 aegna_input
xinn inn gnn outn vcmb vbn pd rst_a rst_a_b vdd 0 aegna_input
xstart outp outn vbcm pd_b dead vdd 0 aegna_startup
xwires gpn gnn outp outn vbp vbpc vbn vbnc vbcm vcmb pd pd_b rst_a rst_a_b dead 0 aegna_afe_wires
Vxp gpc gpn dc 0 ac 0
Vxn gnc gnn dc 0 ac 0
Vxc vcmc vcmb dc 0 ac 0

.control
set num_threads=1
op
let vddv = v(vdd)
set vddval = "$&vddv"
* recording mode, differential loop
alter @vxp[acmag] = 0.5
alter @vxn[acmag] = 0.5
alter @vxn[acphase] = 180
ac dec 40 1 100meg
let t = -(v(gpn) - v(gnn)) / (v(gpc) - v(gnc))
wrdata stab_dm.txt t
* recording mode, common-mode loop
alter @vxp[acmag] = 0
alter @vxn[acmag] = 0
alter @vxc[acmag] = 1
ac dec 40 1 100meg
let h = (v(outp) + v(outn)) / 2 / v(vcmc)
let t = h / (1 - h)
wrdata stab_cm.txt t
* reset mode
alter @vra[dc] = $vddval
alter @vrab[dc] = 0
alter @vxc[acmag] = 0
alter @vxp[acmag] = 0.5
alter @vxn[acmag] = 0.5
ac dec 40 1 100meg
let t = -(v(gpn) - v(gnn)) / (v(gpc) - v(gnc))
wrdata stab_rdm.txt t
alter @vxp[acmag] = 0
alter @vxn[acmag] = 0
alter @vxc[acmag] = 1
ac dec 40 1 100meg
let h = (v(outp) + v(outn)) / 2 / v(vcmc)
let t = h / (1 - h)
wrdata stab_rcm.txt t
* reset mode, low-impedance electrode
alter rsp = 100
alter rsn = 100
alter @vxc[acmag] = 0
alter @vxp[acmag] = 0.5
alter @vxn[acmag] = 0.5
ac dec 40 1 100meg
let t = -(v(gpn) - v(gnn)) / (v(gpc) - v(gnc))
wrdata stab_rdm_lo.txt t
alter @vxp[acmag] = 0
alter @vxn[acmag] = 0
alter @vxc[acmag] = 1
ac dec 40 1 100meg
let h = (v(outp) + v(outn)) / 2 / v(vcmc)
let t = h / (1 - h)
wrdata stab_rcm_lo.txt t
.endc
.end
