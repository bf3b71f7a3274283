CUNIQ image tone: the wanted tone alone, then the image tone alone, through the 100 ohm source
.include $ROOT/benches/receiver.inc

* One run carries only the wanted tone (fs + 2 MHz, image_tone = 0), another only the
* image (fs - 2 MHz, image_tone = 1) at the same level; model.image runs the deck once for
* each, since the sequencer's Icarus can't be restarted inside one ngspice. Both land at
* the 2 MHz IF: the wanted tone with Q lagging I, the image with Q leading. measure.image
* takes the direct ratio of the two runs' wanted-sequence outputs and the one-tone figure
* of the wanted run.
.param fs=402e6
.param fw={fs+2e6} fi={fs-2e6}
.param image_tone=0
.param arf_level=2m
.param arf_w={arf_level*(1-image_tone)} arf_i={arf_level*image_tone}
* settling (from the sequencer's READY on) and time step as the rx bench
.param tsettle=0.81u twin=0.5u
.param tstep=30p
.param tedge_ck=60p
.csparam fs={fs}
.csparam fw={fw}
.csparam fi={fi}
.csparam arf_level={arf_level}
.csparam tsettle={tsettle}
.csparam twin={twin}
.csparam image_tone={image_tone}
* the bench clock's duty and skew (benches/receiver.inc), which model.image sets for a run
* at the clock tolerance and reads back
.csparam ck_duty={ck_duty}
.csparam ck_skew={ck_skew}

* balun: antiphase halves of the 100 ohm source around a floating centre
vrfpw rf_wp cm sin(0 {arf_w/2} {fw})
vrfpi rf_p rf_wp sin(0 {arf_i/2} {fi})
vrfnw rf_wn cm sin(0 {-arf_w/2} {fw})
vrfni rf_n rf_wn sin(0 {-arf_i/2} {fi})
rsp rf_p rfp 50
rsn rf_n rfn 50
rcm cm 0 1g

.save v(oip) v(oin) v(oqp) v(oqn)
.option xtrtol=7
.tran {tstep} {tsettle+twin+1n} {tsettle-1n} uic

.control
set num_threads=1
option num_threads=1
set wr_singlescale
set wr_vecnames
* 12 digits: at 1.25 us, 7 would merge time points 0.5 ps apart
set numdgt=12
shell iverilog -g2012 -o cuniq_seq_cosim.vvp $ROOT/rtl/cuniq_seq.sv $ROOT/benches/logic/cosim_seq.sv
run
rusage totiter
if image_tone = 0
  wrdata image_wanted.dat v(oip) v(oin) v(oqp) v(oqn)
  echo "fs $&fs" > image_params.txt
  echo "fw $&fw" >> image_params.txt
  echo "fi $&fi" >> image_params.txt
  echo "arf $&arf_level" >> image_params.txt
  echo "tsettle $&tsettle" >> image_params.txt
  echo "twin $&twin" >> image_params.txt
  echo "ck_duty $&ck_duty" >> image_params.txt
  echo "ck_skew $&ck_skew" >> image_params.txt
else
  wrdata image_image.dat v(oip) v(oin) v(oqp) v(oqn)
  echo "ck_duty $&ck_duty" > image_image_params.txt
  echo "ck_skew $&ck_skew" >> image_image_params.txt
end
.endc
.end
