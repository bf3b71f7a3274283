CUNIQ baseband TIAs: I and Q on the shared bias branch
.include $ROOT/spice/bias.spice
.param rsrc=280
.option num_threads=1

* supply ramp; reference current fed as the receiver feeds it
vdd vdd 0 dc {vdd} pwl(0 0 5n {vdd})
vibias ibs 0 dc {vdd} pwl(0 0 5n {vdd})
ibias ibs ibias {ibias_ref}
vsb vdd vddb dc 0
xbias ibias vbp vddb 0 tiabias

* I and Q TIAs, each with its own supply ammeter and 2 pF loads
vsi vdd vddi dc 0
vsq vdd vddq dc 0
xti bip bin oip oin vbp vddi 0 tia
xtq bqp bqn oqp oqn vbp vddq 0 tia
cloip oip 0 2p
cloin oin 0 2p
cloqp oqp 0 2p
cloqn oqn 0 2p

* mixer side of each TIA: path capacitors in opposite plate orientation,
* source through the closed switches as 2(100 + 2 Ron), RF-node parasitics
xcpai bip bin sky130_fd_pr__cap_mim_m3_1 w=99.85 l=99.85
xcpbi bin bip sky130_fd_pr__cap_mim_m3_1 w=99.85 l=99.85
rsrci bip bin {rsrc}
cpip bip 0 1p
cpin bin 0 1p
xcpaq bqp bqn sky130_fd_pr__cap_mim_m3_1 w=99.85 l=99.85
xcpbq bqn bqp sky130_fd_pr__cap_mim_m3_1 w=99.85 l=99.85
rsrcq bqp bqn {rsrc}
cpqp bqp 0 1p
cpqn bqn 0 1p

* differential drive for the transfer, Norton form of each source
idrvi bin bip dc 0 ac 0
idrvq bqn bqp dc 0 ac 0

* start-up holds, released at 200 ns: hold_up pulls the outputs and the OTA
* outputs to VDD, hold_dn pulls the outputs and the inputs to VSS. The
* first-stage common-mode load and the gates of the second-stage replica sit
* on x1/x2 directly, with no sense node of their own, so they have no loop
* to break; these runs cover them.
.param hold_up=0 hold_dn=0
vhu vdd hug dc 0 pwl(0 0 5n {hold_up*vdd} 200n {hold_up*vdd} 205n 0)
vhd hdg 0 dc 0 pwl(0 0 5n {hold_dn*vdd} 200n {hold_dn*vdd} 205n 0)
xpuoip oip hug vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=2 ad=5.8 as=5.8 pd=1.16 ps=21.16
xpuoin oin hug vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=2 ad=5.8 as=5.8 pd=1.16 ps=21.16
xpuaip xti.oap hug vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=4 ad=11.6 as=11.6 pd=2.32 ps=22.32
xpuain xti.oan hug vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=4 ad=11.6 as=11.6 pd=2.32 ps=22.32
xpdoip oip hdg 0 0 sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=2 ad=5.8 as=5.8 pd=1.16 ps=21.16
xpdoin oin hdg 0 0 sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=2 ad=5.8 as=5.8 pd=1.16 ps=21.16
xpdbip bip hdg 0 0 sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=2 ad=5.8 as=5.8 pd=1.16 ps=21.16
xpdbin bin hdg 0 0 sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=2 ad=5.8 as=5.8 pd=1.16 ps=21.16
xpuoqp oqp hug vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=2 ad=5.8 as=5.8 pd=1.16 ps=21.16
xpuoqn oqn hug vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=2 ad=5.8 as=5.8 pd=1.16 ps=21.16
xpuaqp xtq.oap hug vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=4 ad=11.6 as=11.6 pd=2.32 ps=22.32
xpuaqn xtq.oan hug vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=4 ad=11.6 as=11.6 pd=2.32 ps=22.32
xpdoqp oqp hdg 0 0 sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=2 ad=5.8 as=5.8 pd=1.16 ps=21.16
xpdoqn oqn hdg 0 0 sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=2 ad=5.8 as=5.8 pd=1.16 ps=21.16
xpdbqp bqp hdg 0 0 sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=2 ad=5.8 as=5.8 pd=1.16 ps=21.16
xpdbqn bqn hdg 0 0 sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=2 ad=5.8 as=5.8 pd=1.16 ps=21.16

* Loop breaks, the same on both TIAs. Each break copies one element pair of
* the cell (RF and CF, the output sense resistors and capacitors) behind an
* injection source. The copies stay open until the AC runs, then take the
* cell's own values while the cell's elements are opened, so their drawn
* size here does not matter. The resistor copies carry no parasitic
* capacitance: the cell's own stays in place.
vinjfpi bfpi xti.oap dc 0 ac 0
vinjfni bfni xti.oan dc 0 ac 0
iinjfpi 0 xti.oap dc 0 ac 0
iinjfni 0 xti.oan dc 0 ac 0
xkrf1i bfpi bip 0 sky130_fd_pr__res_high_po w=2.85 l=16.3
xkrf2i bfni bin 0 sky130_fd_pr__res_high_po w=2.85 l=16.3
xkcf1i bfpi bip sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xkcf2i bfni bin sky130_fd_pr__cap_mim_m3_1 w=10 l=10
vinjspi bspi xti.oap dc 0 ac 0
vinjsni bsni xti.oan dc 0 ac 0
iinjspi 0 xti.oap dc 0 ac 0
iinjsni 0 xti.oan dc 0 ac 0
xkrs1i bspi xti.s 0 sky130_fd_pr__res_high_po w=0.35 l=100
xkrs2i bsni xti.s 0 sky130_fd_pr__res_high_po w=0.35 l=100
xkcs1i bspi xti.s sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xkcs2i bsni xti.s sky130_fd_pr__cap_mim_m3_1 w=10 l=10

vinjfpq bfpq xtq.oap dc 0 ac 0
vinjfnq bfnq xtq.oan dc 0 ac 0
iinjfpq 0 xtq.oap dc 0 ac 0
iinjfnq 0 xtq.oan dc 0 ac 0
xkrf1q bfpq bqp 0 sky130_fd_pr__res_high_po w=2.85 l=16.3
xkrf2q bfnq bqn 0 sky130_fd_pr__res_high_po w=2.85 l=16.3
xkcf1q bfpq bqp sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xkcf2q bfnq bqn sky130_fd_pr__cap_mim_m3_1 w=10 l=10
vinjspq bspq xtq.oap dc 0 ac 0
vinjsnq bsnq xtq.oan dc 0 ac 0
iinjspq 0 xtq.oap dc 0 ac 0
iinjsnq 0 xtq.oan dc 0 ac 0
xkrs1q bspq xtq.s 0 sky130_fd_pr__res_high_po w=0.35 l=100
xkrs2q bsnq xtq.s 0 sky130_fd_pr__res_high_po w=0.35 l=100
xkcs1q bspq xtq.s sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xkcs2q bsnq xtq.s sky130_fd_pr__cap_mim_m3_1 w=10 l=10

.control
set num_threads=1
set noaskquit
set tias = ( i q )
set copies = ( xkrf1i xkrf2i xkrs1i xkrs2i xkrf1q xkrf2q xkrs1q xkrs2q )
set capcopies = ( xkcf1i xkcf2i xkcs1i xkcs2i xkcf1q xkcf2q xkcs1q xkcs2q )
set cfunits = ( a b c d e f g h )

* break copies open
foreach k $copies
  alter @c.{$k}.xc0.c0[capacitance] = 1e-21
  alter @c.{$k}.xc1.c0[capacitance] = 1e-21
  alter @r.{$k}.rbody[resistance] = 1e15
  alter @r.{$k}.rhead[resistance] = 1e15
end
foreach k $capcopies
  alter @c.{$k}.c1[capacitance] = 1e-21
end

* start-up from a plain ramp (a)
tran 0.5n 1.5u uic
let err_a = 0
let tset_a = 0
let vodm_a = 0
foreach t $tias
  let vocm_t = (v(o{$t}p) + v(o{$t}n))/2
  let vodm_t = v(o{$t}p) - v(o{$t}n)
  meas tran vocm_max max vocm_t from=1.3u to=1.5u
  meas tran vocm_min min vocm_t from=1.3u to=1.5u
  meas tran vodm_max max vodm_t from=1.3u to=1.5u
  meas tran vodm_min min vodm_t from=1.3u to=1.5u
  let err_a = max(err_a, 1000*max(abs(vocm_max - 0.3), abs(vocm_min - 0.3)))
  let outside = abs(vocm_t - 0.3) gt 0.03
  let tset_a = max(tset_a, 1e9*vecmax(time*outside))
  let vodm_a = max(vodm_a, 1000*max(abs(vodm_max), abs(vodm_min)))
end
echo "tset_a_ns = $&tset_a"
set err_a = "$&err_a"
set tset_a = "$&tset_a"
set vodm_a = "$&vodm_a"
meas tran tr_oapi find v(xti.oap) at=1.5u
meas tran tr_bipi find v(bip) at=1.5u
meas tran tr_x1i find v(xti.x1) at=1.5u
meas tran tr_gi find v(xti.g) at=1.5u
meas tran tr_taili find v(xti.tail) at=1.5u
meas tran tr_oapq find v(xtq.oap) at=1.5u
meas tran tr_x1q find v(xtq.x1) at=1.5u
meas tran tr_vbp find v(vbp) at=1.5u

* operating point, checked against the settled ramp
op
let dif = vector(8)
let dif[0] = abs(v(xti.oap) - tran1.tr_oapi)
let dif[1] = abs(v(bip) - tran1.tr_bipi)
let dif[2] = abs(v(xti.x1) - tran1.tr_x1i)
let dif[3] = abs(v(xti.g) - tran1.tr_gi)
let dif[4] = abs(v(xti.tail) - tran1.tr_taili)
let dif[5] = abs(v(xtq.oap) - tran1.tr_oapq)
let dif[6] = abs(v(xtq.x1) - tran1.tr_x1q)
let dif[7] = abs(v(vbp) - tran1.tr_vbp)
let op_tran_mv = 1000*vecmax(dif)
echo "op_tran_mv = $&op_tran_mv"
let vdd_op = v(vdd)
let cm_err_op = 0
foreach t $tias
  let vocm_{$t} = (v(o{$t}p) + v(o{$t}n))/2
  let vicm_{$t} = (v(b{$t}p) + v(b{$t}n))/2
  let cm_err_op = max(cm_err_op, 1000*max(abs(vocm_{$t} - 0.3), abs(vicm_{$t} - 0.3)))
  let tail_margin_{$t} = vdd_op - v(xt{$t}.tail) - @m.xt{$t}.xmpta.msky130_fd_pr__pfet_01v8[vdsat]
  let pair_margin_{$t} = v(xt{$t}.tail) - v(xt{$t}.d1) - @m.xt{$t}.xmp1a.msky130_fd_pr__pfet_01v8[vdsat]
  let casc_margin_{$t} = v(xt{$t}.d1) - v(xt{$t}.x1) - @m.xt{$t}.xmc1.msky130_fd_pr__pfet_01v8[vdsat]
  let stage1_cm_{$t} = (v(xt{$t}.x1) + v(xt{$t}.x2))/2
  let power_{$t} = 1000*i(vs{$t})*vdd_op
end
set cm_err_op = "$&cm_err_op"
echo "vocm_out = $&vocm_i"
echo "vocm_out_q = $&vocm_q"
echo "vicm = $&vicm_i"
echo "tail_margin_v = $&tail_margin_i"
echo "pair_margin_v = $&pair_margin_i"
echo "casc_margin_v = $&casc_margin_i"
echo "stage1_cm_v = $&stage1_cm_i"
let vbp_v = v(vbp)
echo "vbp_v = $&vbp_v"
* CMFB g diode current and common-mode reference, lower of the two TIAs
let g_diode_ua = 1e6*min(@m.xti.xmcg.msky130_fd_pr__nfet_01v8[id], @m.xtq.xmcg.msky130_fd_pr__nfet_01v8[id])
echo "g_diode_ua = $&g_diode_ua"
let vref_v = min(v(xti.vref), v(xtq.vref))
let vref_max_v = max(v(xti.vref), v(xtq.vref))
echo "vref_v = $&vref_v"
echo "vref_max_v = $&vref_max_v"
* power of each TIA alone, of the shared branch with its reference current,
* and of one TIA with half the branch
let power_bias = 1000*(i(vsb) - i(vibias))*vdd_op
let power_mw = power_i + power_bias/2
echo "power_i_mw = $&power_i"
echo "power_q_mw = $&power_q"
echo "power_bias_mw = $&power_bias"
echo "power_mw = $&power_mw"

* transfer from the differential source voltage of each TIA, switches on
alter idrvi acmag = 1
alter idrvq acmag = 1
ac dec 40 1k 1g
alter idrvi acmag = 0
alter idrvq acmag = 0
let rs = @rsrci[resistance]
let tfi = (v(oip) - v(oin))/rs
let tfq = (v(oqp) - v(oqn))/rs
let tf = db(tfi)
meas ac tf2m_db find tf at=2e6
meas ac tf20m_db find tf at=20e6
let tf_drop_db = tf2m_db - tf20m_db
echo "tf_drop_db = $&tf_drop_db"
* I-minus-Q difference of the closed-loop transimpedance
let dtf = tfi/tfq
let dtf_pct = 100*(mag(dtf) - 1)
let dtf_deg = 180/pi*cph(dtf)
meas ac dtf2m_pct find dtf_pct at=2e6
meas ac dtf2m_deg find dtf_deg at=2e6
* OTA gain at 2 MHz inside the closed loop, and its I-minus-Q difference
let ai = (v(xti.oap) - v(xti.oan))/(v(bip) - v(bin))
let aq = (v(xtq.oap) - v(xtq.oan))/(v(bqp) - v(bqn))
let ai_db = db(ai)
let aq_db = db(aq)
let da_db = db(ai/aq)
let da_deg = 180/pi*cph(ai/aq)
meas ac a2m_i_db find ai_db at=2e6
meas ac a2m_q_db find aq_db at=2e6
meas ac da2m_db find da_db at=2e6
meas ac da2m_deg find da_deg at=2e6

* break the loops
foreach t $tias
  foreach side 1 2
    alter @r.xkrf{$side}{$t}.rbody[resistance] = @r.xt{$t}.xrf{$side}.rbody[resistance]
    alter @r.xkrf{$side}{$t}.rhead[resistance] = @r.xt{$t}.xrf{$side}.rhead[resistance]
    alter @r.xkrs{$side}{$t}.rbody[resistance] = @r.xt{$t}.xrs{$side}.rbody[resistance]
    alter @r.xkrs{$side}{$t}.rhead[resistance] = @r.xt{$t}.xrs{$side}.rhead[resistance]
    alter @c.xkcs{$side}{$t}.c1[capacitance] = @c.xt{$t}.xcs{$side}.c1[capacitance]
    let cf = 0
    foreach u $cfunits
      let cf = cf + @c.xt{$t}.xcf{$side}{$u}.c1[capacitance]
    end
    alter @c.xkcf{$side}{$t}.c1[capacitance] = cf
    alter @r.xt{$t}.xrf{$side}.rbody[resistance] = 1e15
    alter @r.xt{$t}.xrf{$side}.rhead[resistance] = 1e15
    alter @r.xt{$t}.xrs{$side}.rbody[resistance] = 1e15
    alter @r.xt{$t}.xrs{$side}.rhead[resistance] = 1e15
    alter @c.xt{$t}.xcs{$side}.c1[capacitance] = 1e-21
    foreach u $cfunits
      alter @c.xt{$t}.xcf{$side}{$u}.c1[capacitance] = 1e-21
    end
  end
end

* the broken circuits must sit at the same point
op
let dif2 = vector(4)
let dif2[0] = abs(v(xti.oap) - tran1.tr_oapi)
let dif2[1] = abs(v(bip) - tran1.tr_bipi)
let dif2[2] = abs(v(xti.x1) - tran1.tr_x1i)
let dif2[3] = abs(v(xtq.oap) - tran1.tr_oapq)
let op_break_mv = 1000*vecmax(dif2)
echo "op_break_mv = $&op_break_mv"

* Loop gain of every loop of both TIAs, switches on then off, by voltage
* then current injection at the break (Middlebrook):
*   1 differential, at RF and CF
*   2 common mode at the OTA output: RF and CF and the output sense broken
*     together, so every common-mode path from the output is cut
*   3 common mode at the output sense alone, the CMFB loop
*   4 common mode at RF and CF alone, printed only: with the CMFB closed its
*     gain peaks within about 1 dB of unity (peak_db), so it may not cross
* The margin is read at the worst unity crossing, with its frequency. Loops 1
* to 3 with no crossing get a margin of 0, since such a break cannot be the
* loop it claims to be; loop 4 then prints no margin.
set pm_dm = 1000
set pm_cm = 1000
set fc_dm = 0
set fc_cm = 0
set missing = 0
foreach on 1 0
  if $on = 0
    alter rsrci resistance = 1e12
    alter rsrcq resistance = 1e12
  end
  foreach t $tias
    foreach k 1 2 3 4
      set brk = f
      set ph = 0
      set sg = 1
      set name = cm
      if $k = 1
        set ph = 180
        set sg = -1
        set name = dm
      end
      if $k = 3
        set brk = s
        set name = cmo
      end
      if $k = 4
        set name = cmi
      end
      if $on = 1
        set name = {$name}_on_{$t}
      else
        set name = {$name}_off_{$t}
      end

      alter vinj{$brk}p{$t} acmag = 1
      alter vinj{$brk}n{$t} acmag = 1
      alter vinj{$brk}n{$t} acphase = $ph
      if $k = 2
        alter vinjsp{$t} acmag = 1
        alter vinjsn{$t} acmag = 1
        alter vinjsn{$t} acphase = 0
      end
      ac dec 40 1k 1g
      alter vinj{$brk}p{$t} acmag = 0
      alter vinj{$brk}n{$t} acmag = 0
      alter vinjsp{$t} acmag = 0
      alter vinjsn{$t} acmag = 0
      let tv = -(v(xt{$t}.oap) + $sg*v(xt{$t}.oan))/(v(b{$brk}p{$t}) + $sg*v(b{$brk}n{$t}))
      set vplot = $curplot
      alter iinj{$brk}p{$t} acmag = 1
      alter iinj{$brk}n{$t} acmag = 1
      alter iinj{$brk}n{$t} acphase = $ph
      ac dec 40 1k 1g
      alter iinj{$brk}p{$t} acmag = 0
      alter iinj{$brk}n{$t} acmag = 0
      let iy = -(i(vinj{$brk}p{$t}) + $sg*i(vinj{$brk}n{$t}))
      if $k = 2
        let iy = iy - (i(vinjsp{$t}) + i(vinjsn{$t}))
      end
      let ti = -(iy - 2)/iy
      let tv = {$vplot}.tv
      let tl = (tv*ti - 1)/(tv + ti + 2)

      * worst crossing of unity gain
      let tm = db(tl)
      let tp = 180/pi*cph(tl)
      let fr = real(frequency)
      let n = length(tm)
      let idx = 0
      let pmin = 1000
      let fu = 0
      while idx < n - 1
        let a = tm[idx]
        let b = tm[idx+1]
        if (a >= 0 and b < 0) or (a < 0 and b >= 0)
          let phx = tp[idx] + (tp[idx+1] - tp[idx])*(0 - a)/(b - a)
          let pmx = 180 - abs(phx - 360*floor((phx + 180)/360))
          if pmx < pmin
            let pmin = pmx
            let fu = fr[idx]*exp(ln(fr[idx+1]/fr[idx])*(0 - a)/(b - a))
          end
        end
        let idx = idx + 1
      end
      let fc_mhz = fu/1e6
      if pmin > 999
        let pmin = 0
        echo "no unity crossing in loop $name"
        if $k < 4
          let missing = $missing + 1
          set missing = "$&missing"
          echo "pm_{$name} = $&pmin"
        end
      else
        echo "pm_{$name} = $&pmin"
      end
      let tpeak = vecmax(tm)
      let t0 = tm[0]
      echo "fc_{$name}_mhz = $&fc_mhz"
      echo "dcgain_db_{$name} = $&t0"
      echo "peak_db_{$name} = $&tpeak"
      if ($k = 1) and (pmin < $pm_dm)
        set pm_dm = "$&pmin"
        set fc_dm = "$&fc_mhz"
      end
      if $k = 1
        * loop gain at 2 MHz, kept complex for the I-minus-Q difference
        let tre = real(tl)
        let tim = imag(tl)
        meas ac tre2m find tre at=2e6
        meas ac tim2m find tim at=2e6
        set t2re_{$on}{$t} = "$&tre2m"
        set t2im_{$on}{$t} = "$&tim2m"
      end
      if (($k = 2) or ($k = 3)) and (pmin < $pm_cm)
        set pm_cm = "$&pmin"
        set fc_cm = "$&fc_mhz"
      end
    end
  end
end
echo "loops_without_crossing = $missing"
echo "pm_dm_deg = $pm_dm"
echo "fc_dm_mhz = $fc_dm"
echo "pm_cm_deg = $pm_cm"
echo "fc_cm_mhz = $fc_cm"

* loop gain at 2 MHz: each TIA with the switches on and off, and the
* I-minus-Q difference with the switches on
let t2c_i = $t2re_1i + j($t2im_1i)
let t2c_q = $t2re_1q + j($t2im_1q)
let t2m_i = mag(t2c_i)
let t2m_q = mag(t2c_q)
let t2m_off_i = mag($t2re_0i + j($t2im_0i))
let t2m_off_q = mag($t2re_0q + j($t2im_0q))
let t2m = min(min(t2m_i, t2m_q), min(t2m_off_i, t2m_off_q))
let dt2m_db = db(t2c_i/t2c_q)
let dt2m_deg = 180/pi*cph(t2c_i/t2c_q)
echo "t2m_i = $&t2m_i"
echo "t2m_q = $&t2m_q"
echo "t2m_off_i = $&t2m_off_i"
echo "t2m_off_q = $&t2m_off_q"
echo "t2m = $&t2m"
echo "dt2m_db = $&dt2m_db"
echo "dt2m_deg = $&dt2m_deg"

* input offset with the switches off (unity DC gain)
op
let vos_mv = 1000*(v(xti.oap) - v(xti.oan))
let vos_q_mv = 1000*(v(xtq.oap) - v(xtq.oan))
echo "vos_mv = $&vos_mv"
echo "vos_q_mv = $&vos_q_mv"

* start-up from outputs held at VDD (b), then from outputs and inputs held at
* VSS (c); reset restores the cells, so the break copies are opened again
foreach hold 1 2
  if $hold = 1
    alterparam hold_up = 1
  else
    alterparam hold_up = 0
    alterparam hold_dn = 1
  end
  reset
  foreach k $copies
    alter @c.{$k}.xc0.c0[capacitance] = 1e-21
    alter @c.{$k}.xc1.c0[capacitance] = 1e-21
    alter @r.{$k}.rbody[resistance] = 1e15
    alter @r.{$k}.rhead[resistance] = 1e15
  end
  foreach k $capcopies
    alter @c.{$k}.c1[capacitance] = 1e-21
  end
  tran 0.5n 1.5u uic
  let err = 0
  let tset = 0
  let vodm = 0
  foreach t $tias
    let vocm_t = (v(o{$t}p) + v(o{$t}n))/2
    let vodm_t = v(o{$t}p) - v(o{$t}n)
    meas tran vocm_max max vocm_t from=1.3u to=1.5u
    meas tran vocm_min min vocm_t from=1.3u to=1.5u
    meas tran vodm_max max vodm_t from=1.3u to=1.5u
    meas tran vodm_min min vodm_t from=1.3u to=1.5u
    let err = max(err, 1000*max(abs(vocm_max - 0.3), abs(vocm_min - 0.3)))
    let outside = abs(vocm_t - 0.3) gt 0.03
    let tset = max(tset, 1e9*vecmax(time*outside))
    let vodm = max(vodm, 1000*max(abs(vodm_max), abs(vodm_min)))
  end
  if $hold = 1
    echo "tset_b_ns = $&tset"
    set err_b = "$&err"
    set tset_b = "$&tset"
    set vodm_b = "$&vodm"
  else
    echo "tset_c_ns = $&tset"
    set err_c = "$&err"
    set tset_c = "$&tset"
    set vodm_c = "$&vodm"
  end
end

* Every case settles inside the band with no differential latch, in both
* TIAs. The bound on the output difference is loose on purpose: with the
* switches on, the offset reaches the outputs about 15 times, and a latch
* sits near a rail.
let vocm_err_mv = max(max($err_a, $err_b), max($err_c, $cm_err_op))
echo "vocm_err_mv = $&vocm_err_mv"
let startup_ok = 1
if max(max($err_a, $err_b), $err_c) > 30
  let startup_ok = 0
end
if ($vodm_a > 100) or ($vodm_b > 100) or ($vodm_c > 100)
  let startup_ok = 0
end
if ($tset_a > 1200) or ($tset_b > 1200) or ($tset_c > 1200)
  let startup_ok = 0
end
echo "startup_ok = $&startup_ok"
.endc
.end
