CUNIQ input match: S11 at the wanted tone, fs + 2 MHz, from one transient of the whole receiver
.include $ROOT/benches/receiver.inc

* The wanted tone at fs + 2 MHz, where the receiver listens; at fs itself it would land
* at DC, where the port impedance depends on its phase against the LO. The LO at 402 MHz,
* the band's lower end. With the LO at 403 MHz and the tone at 405 MHz, the band's upper
* edge, S11 read within 0.06 dB of this at tt, ss and ff, less than the time step moves
* it (0.1 dB from 20 to 30 ps); that window needs 1 us for whole periods of both.
.param fs=402e6
.param fw={fs+2e6}
.param arf=20m
* settling: S11 is the port's own and needs no READY, so the window opens at 0.55 us,
* before READY (0.80 us), behind the post script's gate, which refuses a window whose
* outputs drift by more than 1% of the tone across it. In the rx deck's nominal runs at
* tt and ss (CI run on 612b4d1's circuits, window starts swept) the outputs drifted by
* 0.50% and 0.07% from 0.55 us, and the gain moved under 0.05 dB from 0.35 us on.
.param tsettle=0.55u twin=0.5u
.param tstep=30p
.param tedge_ck=60p
.csparam fs={fs}
.csparam fw={fw}
.csparam arf={arf}
.csparam tsettle={tsettle}
.csparam twin={twin}

* balun stand-in: antiphase halves of the 100 ohm source around a centre
* that floats (1 Gohm to ground), so the port takes the quad's common mode;
* arf is the open-circuit differential amplitude
vsp srcp cm sin(0 {arf/2} {fw})
vsn srcn cm sin(0 {-arf/2} {fw})
rsp srcp rfp 50
rsn srcn rfn 50
rcm cm 0 1g

.save v(rfp) v(rfn) v(srcp) v(srcn) v(oip) v(oin) v(oqp) v(oqn)
* save a little past both ends of the window
* the logic bridges would cut the truncation tolerance to 1; the figures were set at 7
.option xtrtol=7
.tran {tstep} {tsettle+twin+1n} {tsettle-1n} uic

.control
set num_threads=1
option num_threads=1
shell iverilog -g2012 -o cuniq_seq_cosim.vvp $ROOT/rtl/cuniq_seq.sv $ROOT/benches/logic/cosim_seq.sv
run
rusage all
set wr_singlescale
set wr_vecnames
* 12 digits: at 1.2 us, 7 would merge time points 0.5 ps apart
set numdgt=12
wrdata match.dat v(rfp) v(rfn) v(srcp) v(srcn) v(oip) v(oin) v(oqp) v(oqn)
echo "fs $&fs" > match_params.txt
echo "fw $&fw" >> match_params.txt
echo "arf $&arf" >> match_params.txt
echo "tsettle $&tsettle" >> match_params.txt
echo "twin $&twin" >> match_params.txt
.endc
.end
