CUNIQ input match: S11 at 402 and 405 MHz from one transient of the whole receiver
.include $ROOT/benches/receiver.inc

* two tones; 134 periods of 402 MHz are also 135 of 405 MHz
.param fs=402e6
.param f1=402e6 f2=405e6
.param arf=20m
* 0.9 us of settling, as the rx bench: the outputs drift under 1% of the
* 3 MHz tone across the window (the post script refuses the window otherwise)
.param tsettle=0.9u
.param ncyc=134
.param twin={ncyc/f1}
.param tedge_ck=60p
.csparam fs={fs}
.csparam f1={f1}
.csparam f2={f2}
.csparam arf={arf}
.csparam tsettle={tsettle}
.csparam ncyc={ncyc}

* balun stand-in: antiphase halves of the 100 ohm source around a centre
* that floats (1 Gohm to ground), so the port takes the quad's common mode;
* arf is the open-circuit differential amplitude of each tone
vs1p srcp mp sin(0 {arf/2} {f1})
vs2p mp cm sin(0 {arf/2} {f2})
vs1n srcn mn sin(0 {-arf/2} {f1})
vs2n mn cm sin(0 {-arf/2} {f2})
rsp srcp rfp 50
rsn srcn rfn 50
rcm cm 0 1g

.option num_threads=1
.save v(rfp) v(rfn) v(srcp) v(srcn) v(oip) v(oin) v(oqp) v(oqn)
* save a little past both ends of the window
.tran 5p {tsettle+twin+1n} {tsettle-1n} uic

.control
set num_threads=1
option num_threads=1
run
set wr_singlescale
set wr_vecnames
* 12 digits: at 1.4 us, 7 would merge time points 0.5 ps apart
set numdgt=12
wrdata match.dat v(rfp) v(rfn) v(srcp) v(srcn) v(oip) v(oin) v(oqp) v(oqn)
echo "fs $&fs" > match_params.txt
echo "f1 $&f1" >> match_params.txt
echo "f2 $&f2" >> match_params.txt
echo "arf $&arf" >> match_params.txt
echo "tsettle $&tsettle" >> match_params.txt
echo "ncyc $&ncyc" >> match_params.txt
.endc
.end
