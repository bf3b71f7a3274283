CUNIQ whole receiver: wanted tone and blocker through the 100 ohm source
.include $ROOT/spice/bias.spice
.include $ROOT/spice/cuniq.spice

* frequency plan and bench levels
.param fs=402e6
.param fw={fs+2e6} fb={fs+20e6}
.param arf_w=2m arf_b=2m
.param tsettle=0.4u twin=0.5u
.param tedge_ck=60p
.param von=0.6
.csparam vdd={vdd}
.csparam fs={fs}
.csparam fw={fw}
.csparam fb={fb}
.csparam arf_w={arf_w}
.csparam arf_b={arf_b}
.csparam tsettle={tsettle}
.csparam twin={twin}
.csparam von={von}

* supply ramp
vvdd vdd 0 pwl(0 0 2n 0 7n {vdd})

* bench clock at 2fs, antiphase, 50 ohm each
vckp ckp_s 0 pulse(0 {vdd} 0 {tedge_ck} {tedge_ck} {0.5/(2*fs)-tedge_ck} {1/(2*fs)})
vckn ckn_s 0 pulse({vdd} 0 0 {tedge_ck} {tedge_ck} {0.5/(2*fs)-tedge_ck} {1/(2*fs)})
rckp ckp_s ckp 50
rckn ckn_s ckn 50

* balun: antiphase halves of the 100 ohm source around a floating centre;
* arf_w and arf_b are the open-circuit differential amplitudes
vrfpw rf_wp cm sin(0 {arf_w/2} {fw})
vrfpb rf_p rf_wp sin(0 {arf_b/2} {fb})
vrfnw rf_wn cm sin(0 {-arf_w/2} {fw})
vrfnb rf_n rf_wn sin(0 {-arf_b/2} {fb})
rsp rf_p rfp 50
rsn rf_n rfn 50
rcm cm 0 1g

* bias and loads
vibias ibs 0 pwl(0 0 2n 0 7n {vdd})
ibias ibs ibias {2*ibias_tia}
xdut ckp ckn rfp rfn oip oin oqp oqn ibias vdd 0 cuniq
cl_oip oip 0 2p
cl_oin oin 0 2p
cl_oqp oqp 0 2p
cl_oqn oqn 0 2p

.save v(rfp) v(rfn) v(oip) v(oin) v(oqp) v(oqn) i(vvdd) i(vibias)
.save v(xdut.xq.lo1) v(xdut.xq.lo2) v(xdut.xq.lo3) v(xdut.xq.lo4)
.save v(xdut.bip) v(xdut.bin) v(xdut.bqp) v(xdut.bqn)
.tran 20p 0.9u 0.39u uic

.control
set num_threads=1
option num_threads=1
run
rusage all
set wr_singlescale
set wr_vecnames
set numdgt=7
wrdata rx.dat v(rfp) v(rfn) v(oip) v(oin) v(oqp) v(oqn) i(vvdd) i(vibias) v(xdut.xq.lo1) v(xdut.xq.lo2) v(xdut.xq.lo3) v(xdut.xq.lo4) v(xdut.bip) v(xdut.bin) v(xdut.bqp) v(xdut.bqn)
echo "vdd $&vdd" > rx_params.txt
echo "fs $&fs" >> rx_params.txt
echo "fw $&fw" >> rx_params.txt
echo "fb $&fb" >> rx_params.txt
echo "arf_w $&arf_w" >> rx_params.txt
echo "arf_b $&arf_b" >> rx_params.txt
echo "tsettle $&tsettle" >> rx_params.txt
echo "twin $&twin" >> rx_params.txt
echo "von $&von" >> rx_params.txt
.endc
.end
