* LO chain for the model: conductance of every switch against time
* model/blocks.py fills in the fields between at signs and runs the deck.
.include @HEADER@
.include @NETLIST@
.include @ROOT@/spice/cuniq.spice
.option num_threads=1

.param fck=804e6
.param tck={1/fck}
.param tedge=60p
.param ck_duty=@CK_DUTY@
.param ck_skew=@CK_SKEW@
.param vcm=0.30
.param dv=@DV@
.param tck0=0.5n
* RST falls in the middle of the fourth CKP-high half period, as on the lo
* bench but 2.9 ns after the rail is up
.param trel={tck0 + (3 + ck_duty/2)*tck + tedge/2}

* supply ramp from zero
vsup vdd 0 pwl(0 0 0.2n 0 1.7n {vdd})

* 2fs clock, 50 ohm sources, 60 ps edges; CKN is the complement of CKP, late by ck_skew
vckp ckp_src 0 pulse(0 {vdd} {tck0} {tedge} {tedge} {ck_duty*tck-tedge} {tck})
vckn ckn_src 0 pulse(0 {vdd} {tck0+ck_duty*tck+ck_skew} {tedge} {tedge} {(1-ck_duty)*tck-tedge} {tck})
rckp ckp_src ckp 50
rckn ckn_src ckn 50

* divider reset, 1 kohm source
vrst rst_src 0 pwl(0 0 0.2n 0 1.7n {vdd} {trel-50p} {vdd} {trel+50p} 0)
rrst rst_src rst 1k

* The whole receiver, placed before any other kit device: mismatch draws go by the order
* of the devices, so this LO chain and quad are the ones that the rx run of the same
* seed draws. IBIAS carries no current, so the TIAs sit unbiased and the supply feeds the
* LO chain alone.
xdut ckp ckn rst rfp rfn oip oin oqp oqn ibias vdd 0 cuniq
cloip oip 0 2p
cloin oin 0 2p
cloqp oqp 0 2p
cloqn oqn 0 2p

* RF held at vcm +/- dv, baseband held at vcm through ammeters
* dv flips sign at tflip; the windows before and after the flip lie whole
* fs periods apart, so the gate feedthrough, periodic and blind to dv,
* cancels in their difference
.param tflip=@TFLIP@
vrfp rfp 0 pwl(0 {vcm+dv} {tflip} {vcm+dv} {tflip+50p} {vcm-dv})
vrfn rfn 0 pwl(0 {vcm-dv} {tflip} {vcm-dv} {tflip+50p} {vcm+dv})
vbip xdut.bip 0 dc {vcm}
vbin xdut.bin 0 dc {vcm}
vbqp xdut.bqp 0 dc {vcm}
vbqn xdut.bqn 0 dc {vcm}

* the RF sources' currents carry the switches' own charge into the port, which
* model.blocks turns into each path's offset
.save i(vsup) i(vbip) i(vbin) i(vbqp) i(vbqn) i(vrfp) i(vrfn)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
tran 1p @TSTOP@ @TSTART@ @TMAX@ uic
wrdata @OUT@/lo.dat i(vsup) i(vbip) i(vbin) i(vbqp) i(vbqn) i(vrfp) i(vrfn)
echo "lo_done = 1"
.endc
.end
