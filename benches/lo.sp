LO chain: div2, phasegen and the quad's final inverters at fs = 402 MHz

.param fck=804e6
.param tck={1/fck}
.param tedge=60p

* supply ramp from zero
vsup vdd 0 pwl(0 0 0.2n 0 3.2n {vdd})
vss vss 0 0

* differential 2fs clock, 50 ohm sources, 60 ps edges, running before the rail is up
vckp ckp_src 0 pulse(0 {vdd} 1n {tedge} {tedge} {tck/2-tedge} {tck})
vckn ckn_src 0 pulse(0 {vdd} {1n+tck/2} {tedge} {tedge} {tck/2-tedge} {tck})
rckp ckp_src ckp 50
rckn ckn_src ckn 50

* LO chain, with the top level's wire load estimates
xdiv ckp ckn i ib q qb vdd vss div2
xpg i ib q qb lob1 lob2 lob3 lob4 vdd vss phasegen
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

.save v(vdd) i(vsup) v(ckp) v(ckn) v(i) v(ib) v(q) v(qb) v(lob1) v(lob2) v(lob3) v(lob4) v(xq.lo1) v(xq.lo2) v(xq.lo3) v(xq.lo4)
.option num_threads=1
.tran 1p 110n 0 2p uic

.control
set num_threads=1
run

* window: 20 periods of fs after 60 ns of settling, edges from one period near its end
let tper = 2/804e6
let t0 = 60e-9
let t1 = t0 + 20*tper
let tlast = t1 - 2*tper
meas tran vdd_v avg v(vdd) from=$&t0 to=$&t1
let vhalf = vdd_v/2

* supply power
let psup = -v(vdd)*i(vsup)*1e3
meas tran power_mw avg psup from=$&t0 to=$&t1

* switch-gate edges at the turn-on level (0.6 V) and at VDD/2
foreach k 1 2 3 4
  meas tran ton_rise$k when v(xq.lo$k)=0.6 rise=1 from=$&tlast
  let tfrom = ton_rise$k
  meas tran ton_fall$k when v(xq.lo$k)=0.6 fall=1 from=$&tfrom
  meas tran thalf_rise$k when v(xq.lo$k)=$&vhalf rise=1 from=$&tlast
  let tfrom = thalf_rise$k
  meas tran thalf_fall$k when v(xq.lo$k)=$&vhalf fall=1 from=$&tfrom
end

* duty as a fraction of the period
foreach k 1 2 3 4
  let duty = (ton_fall$k - ton_rise$k)/tper
  echo "duty_on$k = $&duty"
  let duty = (thalf_fall$k - thalf_rise$k)/tper
  echo "duty_half$k = $&duty"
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

* frequency of LO1 and the order of the phases, at VDD/2
meas tran tlo1_a when v(xq.lo1)=$&vhalf rise=1 from=$&t0
meas tran tlo1_b when v(xq.lo1)=$&vhalf rise=20 from=$&t0
let f_lo1 = 19e-6/(tlo1_b - tlo1_a)
echo "f_lo1_mhz = $&f_lo1"
meas tran tlo2 when v(xq.lo2)=$&vhalf rise=1 from=$&tlo1_a
meas tran tlo3 when v(xq.lo3)=$&vhalf rise=1 from=$&tlo1_a
meas tran tlo4 when v(xq.lo4)=$&vhalf rise=1 from=$&tlo1_a
let step12 = (tlo2 - tlo1_a)/tper
let step23 = (tlo3 - tlo2)/tper
let step34 = (tlo4 - tlo3)/tper
let order = (abs(step12 - 0.25) lt 0.125)*(abs(step23 - 0.25) lt 0.125)*(abs(step34 - 0.25) lt 0.125)
echo "lo_order = $&order"

* divider start-up from the ramp, then Q lags I and clock-to-output delay
let split = abs(v(i) - v(ib))
meas tran t_split when split=$&vhalf rise=1
let start = t_split*1e9
echo "div_start_ns = $&start"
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
