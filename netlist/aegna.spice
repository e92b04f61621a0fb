* aegna: one Aegna recording channel, the IP's top level (hand-written).
* The analog front end aegna_afe with its wake-up sequencer aegna_seq (synthesised to
* sky130_fd_sc_hd and written to SPICE by the build) and the power-on reset aegna_por,
* on one supply.
* Ports as the IP's: electrodes, reference current, clock, enable, sequencer reset,
* differential output and the ready flag. Decks include aegna_afe.spice beside it.

.subckt aegna inp inn iref clk en rst_n outp outn ready vdd vss
xafe inp inn iref outp outn pd pd_b rst_a rst_a_b dead vdd vss aegna_afe
xpor por vdd vss aegna_por
xseq clk en rst_n por dead pd pd_b rst_a rst_a_b ready vdd vss aegna_seq
.ends aegna
