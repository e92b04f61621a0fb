* aegna_afe: the analog front end of one Aegna channel (hand-written).
* Bias, the drawn core (TSIRFC OTA with its common-mode loop) and the two input networks,
* with estimated wire loads on each block's port nets kept in aegna_afe_wires, so that a
* drawn block's extracted netlist can replace the estimate.
* Ports: electrodes inp/inn, reference iref, outputs outp/outn, the sequencer's
* pd/pd_b (power-down) and rst_a/rst_a_b (reset of the input networks), supplies.

.subckt aegna_afe inp inn iref outp outn pd pd_b rst_a rst_a_b vdd vss
xbias iref pd pd_b vbp vbpc vbn vbnc vbcm vcm vdd vss aegna_bias
xvps vbn vps pd_b vdd vss aegna_vps
xcore gp gn outp outn vcm vbp vbpc vbnc vbcm pd pd_b vdd vss aegna_core
* inp drives gp, whose feedback goes to outp: the channel is inverting, |gain| = Cin/Cf
xinp inp gp outp vps rst_a rst_a_b vdd vss aegna_input
xinn inn gn outn vps rst_a rst_a_b vdd vss aegna_input
xwires gp gn outp outn vbp vbpc vbnc vbcm vcm vps pd pd_b rst_a rst_a_b vss aegna_afe_wires
.ends aegna_afe

* Gate line of the level shifters in this clone's aegna_input, which the new input network
* (driven from vbn and vcm) replaces: the branch aegna_bias carried before, kept here
* so that the channel runs until that network is merged, then deleted with it.
.subckt aegna_vps vbn vps pd_b vdd vss
xmn5 vps vbn vss vss sky130_fd_pr__nfet_01v8_lvt L=8 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
xmps vps vps vdd vdd sky130_fd_pr__pfet_01v8_lvt L=8 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0
xmcps vps pd_b vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0
.ends aegna_vps

* Estimated wire loads (to vss), from the planned floorplan: inputs sit beside the core,
* bias lines run across the core, control lines run from the sequencer (about 100 um).
.subckt aegna_afe_wires gp gn outp outn vbp vbpc vbnc vbcm vcm vps pd pd_b rst_a rst_a_b vss
cw_gp gp vss 15f
cw_gn gn vss 15f
cw_outp outp vss 25f
cw_outn outn vss 25f
cw_vbp vbp vss 20f
cw_vbpc vbpc vss 20f
cw_vbnc vbnc vss 20f
cw_vbcm vbcm vss 10f
cw_vcm vcm vss 10f
cw_vps vps vss 20f
cw_pd pd vss 20f
cw_pd_b pd_b vss 20f
cw_rst_a rst_a vss 20f
cw_rst_a_b rst_a_b vss 20f
.ends aegna_afe_wires
