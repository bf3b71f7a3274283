CUNIQ input match: S11 at 402 and 405 MHz from one transient of the whole receiver
.include $ROOT/spice/bias.spice
.include $ROOT/spice/cuniq.spice

* two tones; 134 periods of 402 MHz are also 135 of 405 MHz
.param fs=402e6
.param f1=402e6 f2=405e6
.param arf=20m
.param tsettle=0.4u
.param ncyc=134
.param twin={ncyc/f1}
.param tedge_ck=60p
.csparam f1={f1}
.csparam f2={f2}
.csparam arf={arf}
.csparam tsettle={tsettle}
.csparam ncyc={ncyc}

* supply ramp
vvdd vdd 0 pwl(0 0 1n 0 4n {vdd})

* bench clock at 2fs, antiphase, 50 ohm each
vckp ckp_s 0 pulse(0 {vdd} 0 {tedge_ck} {tedge_ck} {0.5/(2*fs)-tedge_ck} {1/(2*fs)})
vckn ckn_s 0 pulse({vdd} 0 0 {tedge_ck} {tedge_ck} {0.5/(2*fs)-tedge_ck} {1/(2*fs)})
rckp ckp_s ckp 50
rckn ckn_s ckn 50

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

* bias and loads
vibias ibs 0 pwl(0 0 1n 0 4n {vdd})
ibias ibs ibias {2*ibias_tia}
xdut ckp ckn rfp rfn oip oin oqp oqn ibias vdd 0 cuniq
cl_oip oip 0 2p
cl_oin oin 0 2p
cl_oqp oqp 0 2p
cl_oqn oqn 0 2p

.option num_threads=1
.save v(rfp) v(rfn) v(srcp) v(srcn)
* save a little past both ends of the window
.tran 5p {tsettle+twin+1n} {tsettle-1n} uic

.control
set num_threads=1
option num_threads=1
run
set wr_singlescale
set wr_vecnames
set numdgt=7
wrdata match.dat v(rfp) v(rfn) v(srcp) v(srcn)
echo "f1 $&f1" > match_params.txt
echo "f2 $&f2" >> match_params.txt
echo "arf $&arf" >> match_params.txt
echo "tsettle $&tsettle" >> match_params.txt
echo "ncyc $&ncyc" >> match_params.txt
.endc
.end
