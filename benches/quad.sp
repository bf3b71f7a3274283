* quad: switch Ron, RF-node capacitance, LO gate timing and power
.option scale=1e-6
.option num_threads=1

.param fs=402e6
.param per={1/fs}
.param tedge=60p
.param t0=5n
.csparam per={per}
.csparam t0={t0}
.param vbbdc=0.30
.param rbb=20
.csparam rbb={rbb}

* supplies from a ramp; the bench drivers have their own rail
vq vddq 0 dc {vdd} pwl(0 0 3n {vdd})
vb vddb 0 dc {vdd} pwl(0 0 3n {vdd})

* LOB phases: 25% low, 60 ps edges, 100 ohm, then a bench inverter pair
vl1 sl1 0 dc {vdd} pulse({vdd} 0 {t0} {tedge} {tedge} {per/4-tedge} {per})
vl2 sl2 0 dc {vdd} pulse({vdd} 0 {t0+per/4} {tedge} {tedge} {per/4-tedge} {per})
vl3 sl3 0 dc {vdd} pulse({vdd} 0 {t0+per/2} {tedge} {tedge} {per/4-tedge} {per})
vl4 sl4 0 dc {vdd} pulse({vdd} 0 {t0+3*per/4} {tedge} {tedge} {per/4-tedge} {per})
rl1 sl1 gl1 100
rl2 sl2 gl2 100
rl3 sl3 gl3 100
rl4 sl4 gl4 100
.subckt benchinv a y vdd vss wn=2 wp=6
xn y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*wn+0.58} ps={2*wn+0.58}
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58}
.ends benchinv
xa1 gl1 ml1 vddb 0 benchinv wn=2 wp=6
xa2 gl2 ml2 vddb 0 benchinv wn=2 wp=6
xa3 gl3 ml3 vddb 0 benchinv wn=2 wp=6
xa4 gl4 ml4 vddb 0 benchinv wn=2 wp=6
xb1 ml1 lob1 vddb 0 benchinv wn=8 wp=24
xb2 ml2 lob2 vddb 0 benchinv wn=8 wp=24
xb3 ml3 lob3 vddb 0 benchinv wn=8 wp=24
xb4 ml4 lob4 vddb 0 benchinv wn=8 wp=24

* RF: 100 ohm differential, common mode floating at the baseband level
vrp rsp rcm dc 0 ac 1 sin(0 10m 404e6)
vrn rsn rcm dc 0 ac 1 180 sin(0 -10m 404e6)
rrp rsp rfp 50
rrn rsn rfn 50
rcm rcm vbb 10meg
* DC current through path 1 for Ron, zero in the transient
iron rfn rfp dc 0

* TIA inputs stood in by low-resistance loads, each through a source for the path capacitance
vbb vbb 0 dc {vbbdc}
vsip sip vbb dc 0 ac 0
vsin sin vbb dc 0 ac 0 180
vsqp sqp vbb dc 0 ac 0
vsqn sqn vbb dc 0 ac 0 180
rbip bip sip {rbb}
rbin bin sin {rbb}
rbqp bqp sqp {rbb}
rbqn bqn sqn {rbb}

xdut rfp rfn bip bin bqp bqn lob1 lob2 lob3 lob4 vddq 0 quad

.control
set num_threads=1

* all paths off: RF-node capacitance from the port admittance
op
let vdds = v(vddq)
set vdds = "$&vdds"
ac lin 1 402e6 402e6
let yp = (v(rsp)-v(rfp))/50/v(rfp)
let coff = imag(yp)/(2*pi*real(frequency))*1e12
set coff = "$&coff"

* path capacitance across each baseband pair at the IF (I: paths 1 and 3 on BIP-BIN, Q: paths
* 2 and 4 on BQP-BQN), all paths off and RF quiet: half the differential current over the
* differential voltage, so a plate's own capacitance to ground counts a quarter
alter vrp acmag=0
alter vrn acmag=0
alter vsip acmag=0.5
alter vsin acmag=0.5
ac lin 1 2e6 2e6
let yi = ((v(sip)-v(bip)) - (v(sin)-v(bin)))/(2*rbb)/(v(bip)-v(bin))
let ci = imag(yi)/(2*pi*real(frequency))*1e12
set ci = "$&ci"
alter vsip acmag=0
alter vsin acmag=0
alter vsqp acmag=0.5
alter vsqn acmag=0.5
ac lin 1 2e6 2e6
let yq = ((v(sqp)-v(bqp)) - (v(sqn)-v(bqn)))/(2*rbb)/(v(bqp)-v(bqn))
let cq = imag(yq)/(2*pi*real(frequency))*1e12
set cq = "$&cq"
alter vsqp acmag=0
alter vsqn acmag=0

* path 1 on: Ron from 200 uA through both switches
alter vl1 dc=0
alter iron dc=200u
op
let ip = (v(bip)-v(vbb))/rbb
let in = (v(vbb)-v(bin))/rbb
let ronp = (v(rfp)-v(bip))/ip
let ronn = (v(bin)-v(rfn))/in
let ron = ronp
if ronn > ronp
  let ron = ronn
end
set ron = "$&ron"
alter vl1 dc=$vdds
alter iron dc=0

tran 2p 36n 0 5p uic

* one cycle after settling, levels at 0.6 V
let tm = t0 + 8*per
let td1 = tm - per/8
let td2 = tm + per/8
let td3 = tm + 3*per/8
let td4 = tm + 5*per/8
let td5 = tm + 7*per/8
meas tran r1 when v(xdut.lo1)=0.6 rise=1 td=$&td1
meas tran f1 when v(xdut.lo1)=0.6 fall=1 td=$&td1
meas tran r2 when v(xdut.lo2)=0.6 rise=1 td=$&td2
meas tran f2 when v(xdut.lo2)=0.6 fall=1 td=$&td2
meas tran r3 when v(xdut.lo3)=0.6 rise=1 td=$&td3
meas tran f3 when v(xdut.lo3)=0.6 fall=1 td=$&td3
meas tran r4 when v(xdut.lo4)=0.6 rise=1 td=$&td4
meas tran f4 when v(xdut.lo4)=0.6 fall=1 td=$&td4
meas tran r5 when v(xdut.lo1)=0.6 rise=1 td=$&td5

* duty at VDD/2, as the whole-circuit bench reads it
let hv = $vdds/2
meas tran h1 when v(xdut.lo1)=$&hv rise=1 td=$&td1
meas tran h2 when v(xdut.lo1)=$&hv fall=1 td=$&td1
meas tran h3 when v(xdut.lo1)=$&hv rise=1 td=$&td5

* level where adjacent phases cross
meas tran v12 find v(xdut.lo1) when v(xdut.lo1)=v(xdut.lo2) cross=1 td=$&td2
meas tran v23 find v(xdut.lo2) when v(xdut.lo2)=v(xdut.lo3) cross=1 td=$&td3
meas tran v34 find v(xdut.lo3) when v(xdut.lo3)=v(xdut.lo4) cross=1 td=$&td4
meas tran v41 find v(xdut.lo4) when v(xdut.lo4)=v(xdut.lo1) cross=1 td=$&td5

* final inverters over whole periods
let tp = tm + 4*per
meas tran iq avg i(vq) from=$&tm to=$&tp

let tper = r5 - r1
let duty1 = (f1-r1)/tper*100
let duty2 = (f2-r2)/tper*100
let duty3 = (f3-r3)/tper*100
let duty4 = (f4-r4)/tper*100
compose duty values $&duty1 $&duty2 $&duty3 $&duty4
let gap12 = r2-f1
let gap23 = r3-f2
let gap34 = r4-f3
let gap41 = r5-f4
compose gap values $&gap12 $&gap23 $&gap34 $&gap41
compose vx values $&v12 $&v23 $&v34 $&v41
let duty_half = (h2-h1)/(h3-h1)*100
let duty_min = vecmin(duty)
let duty_max = vecmax(duty)
let gap_min = vecmin(gap)*1e12
let gap_max = vecmax(gap)/tper*100
let overlap = 0
if gap_min < 0
  let overlap = -gap_min
end
let cross = vecmax(vx)/$vdds

* the on switch adds half its channel: Cox W L / 2, with Cox 8.32 fF/um2
* (toxe 4.148 nm) and the switch size of the quad, 120 x 0.15 um
let cs = $coff + 0.5*8.32e-3*120e-6*0.15e-6*1e12
let plo = -iq*$vdds*1e3
let ciq = 200*($ci - $cq)/($ci + $cq)

echo "ron_ohm = $ron"
echo "cs_off_pf = $coff"
echo "cs_pf = $&cs"
echo "c_path_i_pf = $ci"
echo "c_path_q_pf = $cq"
echo "c_path_iq_pct = $&ciq"
echo "duty_min_pct = $&duty_min"
echo "duty_max_pct = $&duty_max"
echo "duty_half_pct = $&duty_half"
echo "gap_min_ps = $&gap_min"
echo "gap_max_pct = $&gap_max"
echo "overlap_ps = $&overlap"
echo "cross_frac = $&cross"
echo "p_lo_mw = $&plo"
.endc
.end
