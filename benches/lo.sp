LO chain: div2, phasegen and the quad's final inverters at fs = 402 MHz

.param fck=804e6
.param tck={1/fck}
.param tedge=60p
* clock tolerance: ck_duty is CKP's high share of the period at VDD/2, CKN is high
* for the rest; ck_skew delays CKN's edges against CKP's
.param ck_duty=0.5 ck_skew=0
.csparam ck_duty={ck_duty}
.csparam ck_skew={ck_skew}

* The power-up sequencer drives RST (benches/sequencer.inc): RST_N and EN rise at 1 ns and
* the 24 MHz reference clock first rises at 2 ns, so the sequencer releases DIV_RST at its
* third rise, 85.3 ns, and RST falls about 1.4 ns later. The receiver's rail and the 2fs
* clock start toff = 77.8 ns into the run, so that RST falls about 8.9 ns after the clock
* starts, where a bench source released it before; its phase in the 2fs period differs
* by corner (0.33 of the period after a CKP rise at tt, 0.57 at ss, 0.27 at ff), which the
* retimer makes harmless. rel_phase moves the reference clock, and with it the release,
* by eighths of the 2fs period (design review case 25).
.param rel_phase=0
.param toff=77.8n
.param seq_ton=1n
.param seq_tclk={2n + rel_phase*tck/8}
.csparam toff={toff}
.csparam rel_phase={rel_phase}
.csparam vdd_nom={vdd}

* supply ramp from zero
vsup vdd 0 pwl(0 0 {toff+0.2n} 0 {toff+3.2n} {vdd})
vss vss 0 0

* differential 2fs clock, 50 ohm sources, 60 ps edges, running before the rail is up
vckp ckp_src 0 pulse(0 {vdd} {toff+1n} {tedge} {tedge} {ck_duty*tck-tedge} {tck})
vckn ckn_src 0 pulse(0 {vdd} {toff+1n+ck_duty*tck+ck_skew} {tedge} {tedge} {(1-ck_duty)*tck-tedge} {tck})
rckp ckp_src ckp 50
rckn ckn_src ckn 50

* LO chain, with the top level's wire load estimates
xdiv ckp ckn rst_r i ib q qb vdd vss div2
xpg ckp ckn i ib q qb lob1 lob2 lob3 lob4 vdd vss phasegen
cw_ckp ckp vss 20f
cw_ckn ckn vss 20f
cw_i i vss 8f
cw_ib ib vss 8f
cw_q q vss 8f
cw_qb qb vss 8f
cw_lob1 lob1 vss 20f
cw_lob2 lob2 vss 20f
cw_lob3 lob3 vss 20f
cw_lob4 lob4 vss 20f

* quad with its final inverters; RF and baseband held at the switch common mode
xq rfp rfn bip bin bqp bqn lob1 lob2 lob3 lob4 vdd vss quad
vcm cm 0 0.3
rrfp rfp cm 100
rrfn rfn cm 100
rbip bip cm 100
rbin bin cm 100
rbqp bqp cm 100
rbqn bqn cm 100

* the release retimer after the chain (so that the chain's mismatch draws keep their
* order), with the top level's wire load, and the sequencer
xrs ckp ckn rst rst_r vdd vss rstsync
cw_rst_r rst_r vss 10f
.include $ROOT/benches/sequencer.inc

.save v(vdd) i(vsup) i(vckp) i(vckn) v(ckp) v(ckn) v(rst) v(rst_r) v(i) v(ib) v(q) v(qb) v(xq.lo1) v(xq.lo2) v(xq.lo3) v(xq.lo4)
.option num_threads=1
* The logic bridges hold ngspice's truncation tolerance at 1 (xtrtol), and the step is
* left to it up to 100 ps, so that the 78 ns before the rail comes up cost little. On the
* former 22.7 ns deck at tt and ss nominal this read I/Q width within 0.02% of the period,
* crossing within 0.001 VDD and divider delay within 0.5 ps of a fixed 4 ps step, in about
* half the time; this whole run takes 8.5 s at tt.
.option xtrtol=1
.param tstop={toff+26.3n}
.tran 100p {tstop} 0 100p uic

.control
set num_threads=1
shell iverilog -g2012 -o cuniq_seq_cosim.vvp $ROOT/rtl/cuniq_seq.sv $ROOT/benches/logic/cosim_seq.sv
run
rusage all

* the release: RST through half the rail
let vhalf_nom = vdd_nom/2
meas tran t_release when v(rst)=$&vhalf_nom fall=1

* window: four periods of fs from 6.23 ns after the release, two after the divider's first
* Q rise; edges from one period near its end
let tper = 2/804e6
let tck = 1/804e6
let t0 = t_release + 3.74e-9 + 2*tck
let t1 = t0 + 4*tper
let tlast = t1 - 2*tper
meas tran vdd_v avg v(vdd) from=$&t0 to=$&t1
let vhalf = vdd_v/2

* supply power
let psup = -v(vdd)*i(vsup)*1e3
meas tran power_mw avg psup from=$&t0 to=$&t1

* clock line load, from the charge that each clock source gives over its high time
* the CKP high time after the window's start
let tckp_up = toff + 1e-9 + tck*ceil((t0 - toff - 1e-9)/tck)
let tckp_end = tckp_up + ck_duty*tck
let tckn_up = tckp_end + ck_skew
let tckn_end = tckn_up + (1 - ck_duty)*tck
meas tran charge_ckp integ i(vckp) from=$&tckp_up to=$&tckp_end
meas tran charge_ckn integ i(vckn) from=$&tckn_up to=$&tckn_end
let load = -charge_ckp/vdd_v
if -charge_ckn/vdd_v > load
  let load = -charge_ckn/vdd_v
end
let load = load*1e15
echo "ck_load_ff = $&load"

* Switch turn-on level, 0.78 V: the 0.30 V switch common mode plus the threshold of the
* nfet_01v8_lvt switch (L 0.15) at ff, 70 C. Its kit-model vth is 0.48 V with the source
* at 0 V and 0.52 V with the source at 0.30 V (ngspice op of one W 112 switch, as drawn
* before the switches grew to W 120, with the ff model files of signoff sim lo). The lower one is taken, so that overlap is
* judged conservatively.
let von = 0.78

* switch-gate edges at the turn-on level and at VDD/2
foreach k 1 2 3 4
  meas tran ton_rise$k when v(xq.lo$k)=$&von rise=1 from=$&tlast
  let tfrom = ton_rise$k
  meas tran ton_fall$k when v(xq.lo$k)=$&von fall=1 from=$&tfrom
  meas tran thalf_rise$k when v(xq.lo$k)=$&vhalf rise=1 from=$&tlast
  let tfrom = thalf_rise$k
  meas tran thalf_fall$k when v(xq.lo$k)=$&vhalf fall=1 from=$&tfrom
end

* pulse widths
foreach k 1 2 3 4
  let width = (ton_fall$k - ton_rise$k)*1e12
  echo "width_on_ps$k = $&width"
  let width = (thalf_fall$k - thalf_rise$k)*1e12
  echo "width_half_ps$k = $&width"
end

* I and Q from the pulse centres and widths at the turn-on level
* Path 3 is path 1 half a period later, so I is centred between them (Q likewise).
let cen1 = (ton_rise1 + ton_fall1)/2
let cen2 = (ton_rise2 + ton_fall2)/2
let cen3 = (ton_rise3 + ton_fall3)/2
let cen4 = (ton_rise4 + ton_fall4)/2
let cen2 = cen2 - tper*floor((cen2 - cen1 - tper/4)/tper + 0.5)
let cen3 = cen3 - tper*floor((cen3 - cen1 - tper/2)/tper + 0.5)
let cen4 = cen4 - tper*floor((cen4 - cen1 - 3*tper/4)/tper + 0.5)
let cen_i = (cen1 + cen3 - tper/2)/2
let cen_q = (cen2 + cen4 - tper/2)/2
let iq_phase = 360*((cen_q - cen_i)/tper - 0.25)
echo "iq_phase_err_deg = $&iq_phase"
let width_i = ton_fall1 - ton_rise1 + ton_fall3 - ton_rise3
let width_q = ton_fall2 - ton_rise2 + ton_fall4 - ton_rise4
let iq_width = 200*(width_q - width_i)/(width_q + width_i)
echo "iq_width_err_pct = $&iq_width"
let iq_width_abs = abs(iq_width)
echo "iq_width_abs_pct = $&iq_width_abs"

* overlap and gap of adjacent phases at the turn-on level
* The next phase's rise is taken as the one nearest this phase's fall.
let overlap = 0
let gap = 0
foreach pair 12 23 34 41
  if $pair = 12
    let tf = ton_fall1
    let tnext = ton_rise2
  end
  if $pair = 23
    let tf = ton_fall2
    let tnext = ton_rise3
  end
  if $pair = 34
    let tf = ton_fall3
    let tnext = ton_rise4
  end
  if $pair = 41
    let tf = ton_fall4
    let tnext = ton_rise1
  end
  let tnext = tnext - tper*floor((tnext - tf)/tper + 0.5)
  let space = (tnext - tf)*1e12
  echo "space_ps$pair = $&space"
  if -space > overlap
    let overlap = -space
  end
  if space > gap
    let gap = space
  end
end
let gap = 100*gap*1e-12/tper
echo "overlap_ps = $&overlap"
echo "gap_pct = $&gap"

* level where a falling phase meets the next rising one, as a share of VDD
let vhigh = 0.9*vdd_v
meas tran tdrop1 when v(xq.lo1)=$&vhigh fall=1 from=$&tlast
meas tran tdrop2 when v(xq.lo2)=$&vhigh fall=1 from=$&tlast
meas tran tdrop3 when v(xq.lo3)=$&vhigh fall=1 from=$&tlast
meas tran tdrop4 when v(xq.lo4)=$&vhigh fall=1 from=$&tlast
meas tran tmeet12 when v(xq.lo1)=v(xq.lo2) cross=1 from=$&tdrop1
meas tran tmeet23 when v(xq.lo2)=v(xq.lo3) cross=1 from=$&tdrop2
meas tran tmeet34 when v(xq.lo3)=v(xq.lo4) cross=1 from=$&tdrop3
meas tran tmeet41 when v(xq.lo4)=v(xq.lo1) cross=1 from=$&tdrop4
meas tran vmeet12 find v(xq.lo1) at=$&tmeet12
meas tran vmeet23 find v(xq.lo2) at=$&tmeet23
meas tran vmeet34 find v(xq.lo3) at=$&tmeet34
meas tran vmeet41 find v(xq.lo4) at=$&tmeet41
let meet = vmeet12
if vmeet23 > meet
  let meet = vmeet23
end
if vmeet34 > meet
  let meet = vmeet34
end
if vmeet41 > meet
  let meet = vmeet41
end
let meet = meet/vdd_v
echo "cross_vdd = $&meet"

* frequency of LO1 from its rises over the last four periods, and the order of the
* phases, at VDD/2
* The rises are counted without a measure, so that a divider that starts late or not at
* all gives a failing figure instead of a void run.
let tend = t1 - 4*tper
let lo1_up = v(xq.lo1) gt vhalf
let npts = length(lo1_up)
let up_now = lo1_up[1,npts-1]
let up_before = lo1_up[0,npts-2]
let tnow = time[1,npts-1]
let rise_in = up_now*(1 - up_before)*(tnow ge tend)*(tnow le t1)
let lo1_rises = mean(rise_in)*length(rise_in)
let f_lo1 = 1e-6*lo1_rises/(t1 - tend)
echo "f_lo1_mhz = $&f_lo1"
meas tran tlo1_a when v(xq.lo1)=$&vhalf rise=1 from=$&tend
meas tran tlo2 when v(xq.lo2)=$&vhalf rise=1 from=$&tlo1_a
meas tran tlo3 when v(xq.lo3)=$&vhalf rise=1 from=$&tlo1_a
meas tran tlo4 when v(xq.lo4)=$&vhalf rise=1 from=$&tlo1_a
let step12 = (tlo2 - tlo1_a)/tper
let step23 = (tlo3 - tlo2)/tper
let step34 = (tlo4 - tlo3)/tper
let order = (abs(step12 - 0.25) lt 0.125)*(abs(step23 - 0.25) lt 0.125)*(abs(step34 - 0.25) lt 0.125)
let order = order*(abs(f_lo1 - 402) lt 4)
echo "lo_order = $&order"

* reset held with the clock running: I high and Q low over the 3 ns before the release edge
let thold = t_release - 3e-9
let tstop = t_release - 100e-12
let hold_i = v(i) - v(ib)
let hold_q = v(qb) - v(q)
meas tran hold_i_min min hold_i from=$&thold to=$&tstop
meas tran hold_q_min min hold_q from=$&thold to=$&tstop
let hold = hold_i_min
if hold_q_min < hold
  let hold = hold_q_min
end
let hold = hold/vdd_v
echo "rst_hold_vdd = $&hold"

* start after release: first Q rise from RST's fall, then the divider against its own
* release. The retimer lets rst_r fall just after a CKP rise: the second after RST falls,
* or the third when RST falls within the first register's setup time of a rise, as for
* any synchroniser. From the reset state (I high, Q low) I then falls at the next CKP rise
* and rises at every second one, so it is high at the CKN rise after the fourth CKP rise
* that follows rst_r's fall, at whatever phase RST fell.
meas tran t_first when v(q)=$&vhalf rise=1 from=$&t_release
let start = (t_first - t_release)*1e9
echo "div_start_ns = $&start"
meas tran t_rsto when v(rst_r)=$&vhalf fall=1 from=$&t_release
meas tran t_ckp4 when v(ckp)=$&vhalf rise=4 from=$&t_rsto
meas tran t_check when v(ckn)=$&vhalf rise=1 from=$&t_ckp4
meas tran vi_check find v(i) at=$&t_check
meas tran vib_check find v(ib) at=$&t_check
let state = (vi_check - vib_check gt vhalf) - (vib_check - vi_check gt vhalf)
echo "div_state = $&state"
* where RST and rst_r fell in the 2fs period, from the last CKP rise, as shares of it;
* rst_r must fall early in CKP's high half, while latch I is transparent and latch Q
* opaque
meas tran t_ckp_next when v(ckp)=$&vhalf rise=1 from=$&t_release
let release_phase = 1 - (t_ckp_next - t_release)/tck
echo "release_phase = $&release_phase"
let t_from = t_rsto - tck
meas tran t_ckp_last when v(ckp)=$&vhalf rise=1 from=$&t_from
let rsto_phase = (t_rsto - t_ckp_last)/tck
echo "rsto_phase = $&rsto_phase"

* Q lags I, and clock-to-output delay
meas tran ti_rise when v(i)=$&vhalf rise=1 from=$&t0
meas tran tq_rise when v(q)=$&vhalf rise=1 from=$&ti_rise
let q_lag = 360*(tq_rise - ti_rise)/tper
echo "q_lag_deg = $&q_lag"
meas tran tckp_a when v(ckp)=$&vhalf rise=1 from=$&t0
meas tran ti_a when v(i)=$&vhalf cross=1 from=$&tckp_a
meas tran tckp_b when v(ckp)=$&vhalf rise=2 from=$&t0
meas tran ti_b when v(i)=$&vhalf cross=1 from=$&tckp_b
meas tran tckn_a when v(ckn)=$&vhalf rise=1 from=$&t0
meas tran tq_a when v(q)=$&vhalf cross=1 from=$&tckn_a
meas tran tckn_b when v(ckn)=$&vhalf rise=2 from=$&t0
meas tran tq_b when v(q)=$&vhalf cross=1 from=$&tckn_b
let delay = vecmax(ti_a - tckp_a)
if ti_b - tckp_b > delay
  let delay = ti_b - tckp_b
end
if tq_a - tckn_a > delay
  let delay = tq_a - tckn_a
end
if tq_b - tckn_b > delay
  let delay = tq_b - tckn_b
end
let delay = delay*1e12
echo "div_delay_ps = $&delay"
.endc
.end
