* TIA output noise for the model, from a noiseless baseband source
* model/blocks.py fills in the fields between at signs and runs the deck.
.include @HEADER@
.include @NETLIST@
.include @ROOT@/spice/bias.spice
.option num_threads=1
* KLU gives wrong .noise results; the sparse solver does not
.option sparse

.param rbb=@RBB@

* I and Q TIAs on one bias branch, as in the receiver
vdd vdd 0 dc {vdd}
vibias ibs 0 dc {vdd}
ibias ibs ibias {ibias_ref}
xbias ibias vbp vdd 0 tiabias
xti bip bin oip oin vbp vdd 0 tia
xtq bqp bqn oqp oqn vbp vdd 0 tia
cloip oip 0 2p
cloin oin 0 2p
cloqp oqp 0 2p
cloqn oqn 0 2p

* Baseband source seen by each TIA: two path capacitor sets across the
* inputs, and the switches and RF source as 2(100 + 2 Ron), held silent
xcpai bip bin sky130_fd_pr__cap_mim_m3_1 w=99.85 l=99.85
xcpbi bin bip sky130_fd_pr__cap_mim_m3_1 w=99.85 l=99.85
rbbi bip bin {rbb} noisy=0
xcpaq bqp bqn sky130_fd_pr__cap_mim_m3_1 w=99.85 l=99.85
xcpbq bqn bqp sky130_fd_pr__cap_mim_m3_1 w=99.85 l=99.85
rbbq bqp bqn {rbb} noisy=0
idi bin bip dc 0 ac 0

* lone feedback-size poly resistor, against 4kTR
irp 0 rp dc 0 ac 0
xrpoly rp 0 0 sky130_fd_pr__res_high_po w=5.7 l=33.82
* the same with noisy=0 on a plain resistor: must read zero
irq 0 rq dc 0 ac 0
rquiet rq 0 {rbb} noisy=0

.control
set num_threads=1
set sqrnoise
foreach f @FREQS@
  noise v(oip,oin) idi lin 1 $f $f
  let s = onoise_spectrum
  echo "tia_noise_{$f} = $&s"
  destroy all
end

noise v(rp) irp lin 1 2meg 2meg
let srp = onoise_spectrum
echo "rpoly_v2_hz = $&srp"
alter irp acmag=1
ac lin 1 2meg 2meg
let rre = real(v(rp))
echo "rpoly_ohm = $&rre"
noise v(rq) irq lin 1 2meg 2meg
let sq = onoise_spectrum
echo "rquiet_v2_hz = $&sq"
echo "noise_done = 1"
.endc
.end
