* aegna_afe: the analog front end of one Aegna channel (hand-written).
* Bias, the drawn core (TSIRFC OTA with its common-mode loop) and the two input networks,
* with estimated wire loads on each block's port nets kept in aegna_afe_wires, so that a
* drawn block's extracted netlist can replace the estimate.
* Ports: electrodes inp/inn, reference iref, outputs outp/outn, the sequencer's
* pd/pd_b (power-down) and rst_a/rst_a_b (reset of the input networks), the start-up
* detector's dead (both outputs near vss) to the sequencer, supplies.

.subckt aegna_afe inp inn iref outp outn pd pd_b rst_a rst_a_b dead vdd vss
xbias iref pd pd_b vbp vbpc vbn vbnc vbcm vcm vdd vss aegna_bias
xcore gp gn outp outn vcm vbp vbpc vbnc vbcm pd pd_b vdd vss aegna_core
* inp drives gp, whose feedback goes to outp: the channel is inverting, |gain| = Cin/Cf
xinp inp gp outp vcm vbn pd rst_a rst_a_b vdd vss aegna_input
xinn inn gn outn vcm vbn pd rst_a rst_a_b vdd vss aegna_input
xstart outp outn vbcm pd_b dead vdd vss aegna_startup
xwires gp gn outp outn vbp vbpc vbn vbnc vbcm vcm pd pd_b rst_a rst_a_b dead vss aegna_afe_wires
.ends aegna_afe

* Estimated wire loads (to vss), from the planned floorplan: inputs sit beside the core,
* bias lines run across the core, control lines run from the sequencer (about 100 um).
.subckt aegna_afe_wires gp gn outp outn vbp vbpc vbn vbnc vbcm vcm pd pd_b rst_a rst_a_b dead vss
cw_gp gp vss 15f
cw_gn gn vss 15f
cw_outp outp vss 25f
cw_outn outn vss 25f
cw_vbp vbp vss 20f
cw_vbpc vbpc vss 20f
cw_vbnc vbnc vss 20f
cw_vbcm vbcm vss 10f
cw_vcm vcm vss 10f
cw_vbn vbn vss 20f
cw_pd pd vss 20f
cw_pd_b pd_b vss 20f
cw_rst_a rst_a vss 20f
cw_rst_a_b rst_a_b vss 20f
cw_dead dead vss 20f
.ends aegna_afe_wires
