CUNIQ whole receiver: wanted tone and blocker through the 100 ohm source
.include $ROOT/benches/receiver.inc

* frequency plan and bench levels; the image tone is off here (the image bench runs it)
.param fs=402e6
.param fw={fs+2e6} fi={fs-2e6} fb={fs+20e6}
.param arf_w=2m arf_i=0 arf_b=2m
* Settling: the power-up sequencer releases the divider at 92 ns and raises READY at
* 0.80 us; the window starts at 0.81 us, and the outputs must drift under 1% of the tone
* across it in every sample (the post script refuses the window otherwise), which is the
* settling that READY's count stands for. The output common mode is up by about 0.3 us at
* ss, and the mismatch offsets then settle with about 80 ns. The model bench runs this
* deck with its own tsettle (model/transient.py), hence a line each.
.param tsettle=0.81u
.param twin=0.5u
* 30 ps: within 0.02 dB of gain and 0.2 dB of image rejection of a 20 ps run
.param tstep=30p
.param tedge_ck=60p
* switch turn-on level: the lvt switch threshold at ff, 70 C plus the 0.30 V switch
* common mode, as the lo bench takes it
.param von=0.78
.csparam vdd={vdd}
.csparam fs={fs}
.csparam fw={fw}
.csparam fi={fi}
.csparam fb={fb}
.csparam arf_w={arf_w}
.csparam arf_i={arf_i}
.csparam arf_b={arf_b}
.csparam tsettle={tsettle}
.csparam twin={twin}
.csparam von={von}

* balun: antiphase halves of the 100 ohm source around a floating centre;
* arf_w and arf_b are the open-circuit differential amplitudes
vrfpw rf_wp cm sin(0 {arf_w/2} {fw})
vrfpb srcp rf_wp sin(0 {arf_b/2} {fb})
vrfnw rf_wn cm sin(0 {-arf_w/2} {fw})
vrfnb srcn rf_wn sin(0 {-arf_b/2} {fb})
rsp srcp rfp 50
rsn srcn rfn 50
rcm cm 0 1g

.save v(rfp) v(rfn) v(srcp) v(srcn) v(oip) v(oin) v(oqp) v(oqn) i(vvdd) i(vibias)
.save v(ckp_s) v(ckn_s) i(vckp) i(vckn) v(seq_ready)
.save v(xdut.xq.lo1) v(xdut.xq.lo2) v(xdut.xq.lo3) v(xdut.xq.lo4)
.save v(xdut.bip) v(xdut.bin) v(xdut.bqp) v(xdut.bqn)
* the logic bridges would cut the truncation tolerance to 1; the analog figures were set
* at ngspice's 7
.option xtrtol=7
.tran {tstep} {tsettle+twin+1n} {tsettle-1n} uic

.control
set num_threads=1
option num_threads=1
shell iverilog -g2012 -o cuniq_seq_cosim.vvp $ROOT/rtl/cuniq_seq.sv $ROOT/benches/logic/cosim_seq.sv
run
rusage all
* READY high through the whole window: the figures are those that READY vouches for
let vhalf_ready = vdd/2
let tend_ready = tsettle + twin
meas tran ready_min min v(seq_ready) from=$&tsettle to=$&tend_ready
let ready_held = ready_min gt vhalf_ready
echo "ready_held = $&ready_held"
set wr_singlescale
set wr_vecnames
* 12 digits: at 1.25 us, 7 would merge time points 0.5 ps apart
set numdgt=12
wrdata rx.dat v(rfp) v(rfn) v(srcp) v(srcn) v(oip) v(oin) v(oqp) v(oqn) i(vvdd) i(vibias) v(xdut.xq.lo1) v(xdut.xq.lo2) v(xdut.xq.lo3) v(xdut.xq.lo4) v(xdut.bip) v(xdut.bin) v(xdut.bqp) v(xdut.bqn) v(ckp_s) v(ckn_s) i(vckp) i(vckn)
echo "vdd $&vdd" > rx_params.txt
echo "fs $&fs" >> rx_params.txt
echo "fw $&fw" >> rx_params.txt
echo "fi $&fi" >> rx_params.txt
echo "fb $&fb" >> rx_params.txt
echo "arf_w $&arf_w" >> rx_params.txt
echo "arf_i $&arf_i" >> rx_params.txt
echo "arf_b $&arf_b" >> rx_params.txt
echo "tsettle $&tsettle" >> rx_params.txt
echo "twin $&twin" >> rx_params.txt
echo "von $&von" >> rx_params.txt
.endc
.end
