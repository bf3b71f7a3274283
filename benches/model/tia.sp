* baseband pairs for the model: admittance, TIA transfer, offset
* model/blocks.py fills in the fields between at signs and runs the deck.
.include @HEADER@
.include @NETLIST@
.include @ROOT@/spice/cuniq.spice
.include @ROOT@/spice/bias.spice
.option num_threads=1

* The whole receiver, placed before any other kit device: mismatch draws go by the order
* of the devices, so these TIAs are the ones that the rx run of the same seed draws.
* Clocks low and RST high hold every switch off, so each baseband pair is its TIA, its
* path capacitors and their parasitics, measured together. The RF port floats on 50 ohm
* legs, as on the balun.
vdd vdd 0 dc {vdd}
vckp ckp 0 dc 0
vckn ckn 0 dc 0
vrst rst 0 dc {vdd}
vibias ibs 0 dc {vdd}
ibias ibs ibias {ibias_ref}
xdut ckp ckn rst rfp rfn oip oin oqp oqn ibias vdd 0 cuniq
cloip oip 0 2p
cloin oin 0 2p
cloqp oqp 0 2p
cloqn oqn 0 2p
rsp rfp cm 50
rsn rfn cm 50
rcm cm 0 1g

* Norton drive into INP and out of INN; no DC, so the op is the TIA's own
idi xdut.bin xdut.bip dc 0 ac 0
idq xdut.bqn xdut.bqp dc 0 ac 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12

* Offset: with the inputs open, RF carries no DC, so INP - INN equals
* OUTP - OUTN, the offset of the OTA input with unity feedback.
op
let vos_i = v(xdut.bip) - v(xdut.bin)
let vos_q = v(xdut.bqp) - v(xdut.bqn)
let vicm_i = (v(xdut.bip) + v(xdut.bin))/2
let vicm_q = (v(xdut.bqp) + v(xdut.bqn))/2
let vocm_i = (v(oip) + v(oin))/2
let vocm_q = (v(oqp) + v(oqn))/2
echo "vos_i = $&vos_i"
echo "vos_q = $&vos_q"
echo "vicm_i = $&vicm_i"
echo "vicm_q = $&vicm_q"
echo "vocm_i = $&vocm_i"
echo "vocm_q = $&vocm_q"

* Y_in = i_d / v_d and H = (OUTP - OUTN) / v_d, one TIA driven at a time
foreach t i q
  alter id{$t} acmag=1
  ac dec @PPD@ 10k 20g
  let vd = v(xdut.b{$t}p) - v(xdut.b{$t}n)
  let yin_re = real(1/vd)
  let yin_im = imag(1/vd)
  let h_re = real((v(o{$t}p) - v(o{$t}n))/vd)
  let h_im = imag((v(o{$t}p) - v(o{$t}n))/vd)
  wrdata @OUT@/tia_{$t}.dat yin_re yin_im h_re h_im
  ac lin 3 2meg 20meg
  let vd = v(xdut.b{$t}p) - v(xdut.b{$t}n)
  let yin_re = real(1/vd)
  let yin_im = imag(1/vd)
  let h_re = real((v(o{$t}p) - v(o{$t}n))/vd)
  let h_im = imag((v(o{$t}p) - v(o{$t}n))/vd)
  wrdata @OUT@/tia_{$t}_spot.dat yin_re yin_im h_re h_im
  alter id{$t} acmag=0
end
echo "tia_done = 1"
.endc
.end
