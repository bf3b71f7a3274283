* CUNIQ top level: LO chain, balanced quad and two baseband TIAs
.subckt cuniq CKP CKN RST RFP RFN OIP OIN OQP OQN IBIAS VDD VSS

* LO chain
xdiv CKP CKN rst_r i ib q qb VDD VSS div2
xpg CKP CKN i ib q qb lob1 lob2 lob3 lob4 VDD VSS phasegen

* balanced switch quad
xq RFP RFN bip bin bqp bqn lob1 lob2 lob3 lob4 VDD VSS quad

* baseband: one bias branch on the IBIAS pin makes the VBP line that both TIAs take,
* so I and Q differ only by their own mirrors
xtb IBIAS vbp VDD VSS tiabias
xti bip bin OIP OIN vbp VDD VSS tia
xtq bqp bqn OQP OQN vbp VDD VSS tia
* the divider's release retimed onto CKP; placed last, so that the blocks above keep
* the order of their mismatch draws
xrs CKP CKN RST rst_r VDD VSS rstsync

* wire load estimates outside the drawn quad; the quad's own wiring is extracted
* clock inputs to the divider and the phase generator: about 250 um of met2 each
cw_ckp CKP VSS 30f
cw_ckn CKN VSS 30f
* reset input: about 150 um of met1
cw_rst RST VSS 15f
cw_rst_r rst_r VSS 10f
* divider outputs to phasegen: about 60 um each
cw_i i VSS 8f
cw_ib ib VSS 8f
cw_q q VSS 8f
cw_qb qb VSS 8f
* phasegen to the final inverters: about 150 um of met2 each
cw_lob1 lob1 VSS 20f
cw_lob2 lob2 VSS 20f
cw_lob3 lob3 VSS 20f
cw_lob4 lob4 VSS 20f
* RF pins to the quad's RF bars: about 100 um of met3 each
cw_rfp RFP VSS 15f
cw_rfn RFN VSS 15f
* quad's baseband trunk to the TIA inputs: about 250 um of met2 each
cw_bip bip VSS 35f
cw_bin bin VSS 35f
cw_bqp bqp VSS 35f
cw_bqn bqn VSS 35f
* bias line to the two TIAs: about 300 um of met1
cw_vbp vbp VSS 20f
* TIA outputs to the pins
cw_oip OIP VSS 15f
cw_oin OIN VSS 15f
cw_oqp OQP VSS 15f
cw_oqn OQN VSS 15f

.ends cuniq
