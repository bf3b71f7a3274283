* Whole receiver as the rx, image and match benches drive it: supply ramp, the bench
* clock at 2fs through 50 ohm, the power-up sequencer on the divider reset, the bias
* current and the output loads.
* The deck sets fs and tedge_ck and connects the RF port nodes rfp and rfn.
.include $ROOT/spice/bias.spice
.include $ROOT/spice/cuniq.spice

* supply ramp
vvdd vdd 0 pwl(0 0 2n 0 7n {vdd})

* bench clock at 2fs, antiphase, 50 ohm each, running before the rail is up.
* ck_duty: CKP's high share of the period at VDD/2, CKN high for the rest;
* ck_skew: CKN's edges later than CKP's. A negative skew starts CKN a period on.
.param ck_duty=0.5 ck_skew=0
.param tck={1/(2*fs)}
.param tdn_ck={ck_skew < 0 ? ck_skew + tck : ck_skew}
vckp ckp_s 0 pulse(0 {vdd} 0 {tedge_ck} {tedge_ck} {ck_duty*tck-tedge_ck} {tck})
vckn ckn_s 0 pulse({vdd} 0 {tdn_ck} {tedge_ck} {tedge_ck} {ck_duty*tck-tedge_ck} {tck})
rckp ckp_s ckp 50
rckn ckn_s ckn 50

* divider reset from the power-up sequencer (benches/sequencer.inc), after the receiver:
* RST_N and EN rise once the rail is up, at 7 ns, and the 24 MHz reference clock first
* rises at 8 ns. The sequencer sees EN at its second rise and releases DIV_RST at the third
* (91.3 ns, then 1 ns in the RTL, the buffer and 20 fF); READY rises 17 rises later, at
* 0.80 us.
.param seq_ton=7n seq_tclk=8n

* bias current, switched on with the rail, and the receiver
vibias ibs 0 pwl(0 0 2n 0 7n {vdd})
ibias ibs ibias {ibias_ref}
xdut ckp ckn rst rfp rfn oip oin oqp oqn ibias vdd 0 cuniq
.include $ROOT/benches/sequencer.inc

* outputs: 2 pF each, the next stage's input
cl_oip oip 0 2p
cl_oin oin 0 2p
cl_oqp oqp 0 2p
cl_oqn oqn 0 2p
