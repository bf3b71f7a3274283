* baseband TIA bench
.include $ROOT/spice/bias.spice
.param rsrc=280
.option num_threads=1

* supply and bias current ramp from zero
vdd vdd 0 dc {vdd} pwl(0 0 5n {vdd})
iib vdd ibias dc {ibias_tia} pwl(0 0 5n {ibias_tia})

xdut inp inn outp outn ibias vdd 0 tia
cl1 outp 0 2p
cl2 outn 0 2p

* mixer side: path capacitors in opposite plate orientation, source through
* the closed switches as 2(100 + 2 Ron), RF-node parasitics
xcpa inp inn sky130_fd_pr__cap_mim_m3_1 w=99.85 l=99.85
xcpb inn inp sky130_fd_pr__cap_mim_m3_1 w=99.85 l=99.85
rsrc inp inn {rsrc}
cpp inp 0 1p
cpn inn 0 1p

* differential drive for the transfer, Norton form of the source
idrv inn inp dc 0 ac 0

* start-up holds, released at 200 ns: hold_up pulls the outputs and the OTA
* outputs to VDD, hold_dn pulls the outputs and the inputs to VSS. The
* first-stage common-mode load is a diode with no node of its own, so it has
* no loop to break; these runs and the replica break cover it.
.param hold_up=0 hold_dn=0
vhu vdd hug dc 0 pwl(0 0 5n {hold_up*vdd} 200n {hold_up*vdd} 205n 0)
vhd hdg 0 dc 0 pwl(0 0 5n {hold_dn*vdd} 200n {hold_dn*vdd} 205n 0)
xpuop outp hug vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=2 ad=5.8 as=5.8 pd=1.16 ps=21.16
xpuon outn hug vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=2 ad=5.8 as=5.8 pd=1.16 ps=21.16
xpuap xdut.oap hug vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=4 ad=11.6 as=11.6 pd=2.32 ps=22.32
xpuan xdut.oan hug vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=4 ad=11.6 as=11.6 pd=2.32 ps=22.32
xpdop outp hdg 0 0 sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=2 ad=5.8 as=5.8 pd=1.16 ps=21.16
xpdon outn hdg 0 0 sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=2 ad=5.8 as=5.8 pd=1.16 ps=21.16
xpdip inp hdg 0 0 sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=2 ad=5.8 as=5.8 pd=1.16 ps=21.16
xpdin inn hdg 0 0 sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=2 ad=5.8 as=5.8 pd=1.16 ps=21.16

* Loop breaks. Each break copies one element pair of the cell (RF and CF, the
* output sense resistors and capacitors, the first-stage sense resistors that
* feed the second-stage replica) behind an injection source. The copies stay open until the AC runs, then take
* the cell's own values while the cell's elements are opened, so their drawn
* size here does not matter. The resistor copies carry no parasitic capacitance:
* the cell's own stays in place.
vinjfp bfp xdut.oap dc 0 ac 0
vinjfn bfn xdut.oan dc 0 ac 0
iinjfp 0 xdut.oap dc 0 ac 0
iinjfn 0 xdut.oan dc 0 ac 0
xkrf1 bfp inp 0 sky130_fd_pr__res_high_po w=2.85 l=16.3
xkrf2 bfn inn 0 sky130_fd_pr__res_high_po w=2.85 l=16.3
xkcf1 bfp inp sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xkcf2 bfn inn sky130_fd_pr__cap_mim_m3_1 w=10 l=10

vinjsp bsp xdut.oap dc 0 ac 0
vinjsn bsn xdut.oan dc 0 ac 0
iinjsp 0 xdut.oap dc 0 ac 0
iinjsn 0 xdut.oan dc 0 ac 0
xkrs1 bsp xdut.s 0 sky130_fd_pr__res_high_po w=0.35 l=100
xkrs2 bsn xdut.s 0 sky130_fd_pr__res_high_po w=0.35 l=100
xkcs1 bsp xdut.s sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xkcs2 bsn xdut.s sky130_fd_pr__cap_mim_m3_1 w=10 l=10

vinjcp bcp xdut.x1 dc 0 ac 0
vinjcn bcn xdut.x2 dc 0 ac 0
iinjcp 0 xdut.x1 dc 0 ac 0
iinjcn 0 xdut.x2 dc 0 ac 0
xkrc1 bcp xdut.cm1 0 sky130_fd_pr__res_high_po w=0.35 l=60
xkrc2 bcn xdut.cm1 0 sky130_fd_pr__res_high_po w=0.35 l=60

.control
set num_threads=1
set noaskquit

* break copies open
alter @c.xkrf1.xc0.c0[capacitance] = 1e-21
alter @c.xkrf1.xc1.c0[capacitance] = 1e-21
alter @c.xkrf2.xc0.c0[capacitance] = 1e-21
alter @c.xkrf2.xc1.c0[capacitance] = 1e-21
alter @c.xkrs1.xc0.c0[capacitance] = 1e-21
alter @c.xkrs1.xc1.c0[capacitance] = 1e-21
alter @c.xkrs2.xc0.c0[capacitance] = 1e-21
alter @c.xkrs2.xc1.c0[capacitance] = 1e-21
alter @c.xkrc1.xc0.c0[capacitance] = 1e-21
alter @c.xkrc1.xc1.c0[capacitance] = 1e-21
alter @c.xkrc2.xc0.c0[capacitance] = 1e-21
alter @c.xkrc2.xc1.c0[capacitance] = 1e-21
alter @r.xkrf1.rbody[resistance] = 1e15
alter @r.xkrf1.rhead[resistance] = 1e15
alter @r.xkrf2.rbody[resistance] = 1e15
alter @r.xkrf2.rhead[resistance] = 1e15
alter @r.xkrs1.rbody[resistance] = 1e15
alter @r.xkrs1.rhead[resistance] = 1e15
alter @r.xkrs2.rbody[resistance] = 1e15
alter @r.xkrs2.rhead[resistance] = 1e15
alter @r.xkrc1.rbody[resistance] = 1e15
alter @r.xkrc1.rhead[resistance] = 1e15
alter @r.xkrc2.rbody[resistance] = 1e15
alter @r.xkrc2.rhead[resistance] = 1e15
alter @c.xkcf1.c1[capacitance] = 1e-21
alter @c.xkcf2.c1[capacitance] = 1e-21
alter @c.xkcs1.c1[capacitance] = 1e-21
alter @c.xkcs2.c1[capacitance] = 1e-21

* start-up from a plain ramp (a)
tran 0.5n 1.5u uic
let vocm_t = (v(outp) + v(outn))/2
let vodm_t = v(outp) - v(outn)
meas tran vocm_max max vocm_t from=1.3u to=1.5u
meas tran vocm_min min vocm_t from=1.3u to=1.5u
meas tran vodm_max max vodm_t from=1.3u to=1.5u
meas tran vodm_min min vodm_t from=1.3u to=1.5u
let ev = vector(2)
let ev[0] = abs(vocm_max - 0.3)
let ev[1] = abs(vocm_min - 0.3)
let err_a = 1000*vecmax(ev)
let outside = abs(vocm_t - 0.3) gt 0.03
let tset_a_ns = 1e9*vecmax(time*outside)
let dm_a = vector(2)
let dm_a[0] = abs(vodm_max)
let dm_a[1] = abs(vodm_min)
let vodm_a_mv = 1000*vecmax(dm_a)
echo "tset_a_ns = $&tset_a_ns"
set err_a = "$&err_a"
set tset_a = "$&tset_a_ns"
set vodm_a = "$&vodm_a_mv"
meas tran tr_oap find v(xdut.oap) at=1.5u
meas tran tr_oan find v(xdut.oan) at=1.5u
meas tran tr_inp find v(inp) at=1.5u
meas tran tr_x1 find v(xdut.x1) at=1.5u
meas tran tr_g find v(xdut.g) at=1.5u
meas tran tr_tail find v(xdut.tail) at=1.5u

* operating point, checked against the settled ramp
op
let dif = vector(6)
let dif[0] = abs(v(xdut.oap) - tran1.tr_oap)
let dif[1] = abs(v(xdut.oan) - tran1.tr_oan)
let dif[2] = abs(v(inp) - tran1.tr_inp)
let dif[3] = abs(v(xdut.x1) - tran1.tr_x1)
let dif[4] = abs(v(xdut.g) - tran1.tr_g)
let dif[5] = abs(v(xdut.tail) - tran1.tr_tail)
let op_tran_mv = 1000*vecmax(dif)
echo "op_tran_mv = $&op_tran_mv"
let vocm_out = (v(outp) + v(outn))/2
set vocm_op = "$&vocm_out"
let vicm = (v(inp) + v(inn))/2
set vicm_op = "$&vicm"
let vdd_op = v(vdd)
let tail_margin = vdd_op - v(xdut.tail) - @m.xdut.xmpta.msky130_fd_pr__pfet_01v8[vdsat]
let pair_margin = v(xdut.tail) - v(xdut.d1) - @m.xdut.xmp1a.msky130_fd_pr__pfet_01v8[vdsat]
let casc_margin = v(xdut.d1) - v(xdut.x1) - @m.xdut.xmc1.msky130_fd_pr__pfet_01v8[vdsat]
let idd_ma = -1000*i(vdd)
let power_mw = idd_ma*vdd_op
echo "vocm_out = $&vocm_out"
echo "vicm = $&vicm"
echo "tail_margin_v = $&tail_margin"
echo "pair_margin_v = $&pair_margin"
echo "casc_margin_v = $&casc_margin"
echo "idd_ma = $&idd_ma"
echo "power_mw = $&power_mw"
let stage1_cm_v = (v(xdut.x1) + v(xdut.x2))/2
echo "stage1_cm_v = $&stage1_cm_v"

* transfer from the differential source voltage, switches on
alter idrv acmag = 1
ac dec 40 1k 1g
alter idrv acmag = 0
let rs = @rsrc[resistance]
let tf = db((v(outp) - v(outn))/rs)
meas ac tf2m_db find tf at=2e6
meas ac tf20m_db find tf at=20e6
let tf_drop_db = tf2m_db - tf20m_db
echo "tf_drop_db = $&tf_drop_db"

* break the loops
alter @r.xkrf1.rbody[resistance] = @r.xdut.xrf1.rbody[resistance]
alter @r.xkrf1.rhead[resistance] = @r.xdut.xrf1.rhead[resistance]
alter @r.xkrf2.rbody[resistance] = @r.xdut.xrf2.rbody[resistance]
alter @r.xkrf2.rhead[resistance] = @r.xdut.xrf2.rhead[resistance]
alter @r.xkrs1.rbody[resistance] = @r.xdut.xrs1.rbody[resistance]
alter @r.xkrs1.rhead[resistance] = @r.xdut.xrs1.rhead[resistance]
alter @r.xkrs2.rbody[resistance] = @r.xdut.xrs2.rbody[resistance]
alter @r.xkrs2.rhead[resistance] = @r.xdut.xrs2.rhead[resistance]
alter @r.xkrc1.rbody[resistance] = @r.xdut.xrc1.rbody[resistance]
alter @r.xkrc1.rhead[resistance] = @r.xdut.xrc1.rhead[resistance]
alter @r.xkrc2.rbody[resistance] = @r.xdut.xrc2.rbody[resistance]
alter @r.xkrc2.rhead[resistance] = @r.xdut.xrc2.rhead[resistance]
alter @c.xkcf1.c1[capacitance] = @c.xdut.xcf1.c1[capacitance]
alter @c.xkcf2.c1[capacitance] = @c.xdut.xcf2.c1[capacitance]
alter @c.xkcs1.c1[capacitance] = @c.xdut.xcs1.c1[capacitance]
alter @c.xkcs2.c1[capacitance] = @c.xdut.xcs2.c1[capacitance]
alter @r.xdut.xrf1.rbody[resistance] = 1e15
alter @r.xdut.xrf1.rhead[resistance] = 1e15
alter @r.xdut.xrf2.rbody[resistance] = 1e15
alter @r.xdut.xrf2.rhead[resistance] = 1e15
alter @r.xdut.xrs1.rbody[resistance] = 1e15
alter @r.xdut.xrs1.rhead[resistance] = 1e15
alter @r.xdut.xrs2.rbody[resistance] = 1e15
alter @r.xdut.xrs2.rhead[resistance] = 1e15
alter @r.xdut.xrc1.rbody[resistance] = 1e15
alter @r.xdut.xrc1.rhead[resistance] = 1e15
alter @r.xdut.xrc2.rbody[resistance] = 1e15
alter @r.xdut.xrc2.rhead[resistance] = 1e15
alter @c.xdut.xcf1.c1[capacitance] = 1e-21
alter @c.xdut.xcf2.c1[capacitance] = 1e-21
alter @c.xdut.xcs1.c1[capacitance] = 1e-21
alter @c.xdut.xcs2.c1[capacitance] = 1e-21

* the broken circuit must sit at the same point
op
let dif2 = vector(3)
let dif2[0] = abs(v(xdut.oap) - tran1.tr_oap)
let dif2[1] = abs(v(inp) - tran1.tr_inp)
let dif2[2] = abs(v(xdut.x1) - tran1.tr_x1)
let op_break_mv = 1000*vecmax(dif2)
echo "op_break_mv = $&op_break_mv"

* DM at RF and CF, switches on: voltage then current injection
alter vinjfp acmag = 1
alter vinjfn acmag = 1
alter vinjfn acphase = 180
ac dec 40 1k 1g
alter vinjfp acmag = 0
alter vinjfn acmag = 0
alter iinjfp acmag = 1
alter iinjfn acmag = 1
alter iinjfn acphase = 180
ac dec 40 1k 1g
alter iinjfp acmag = 0
alter iinjfn acmag = 0
let tv = -(ac2.v(xdut.oap) - ac2.v(xdut.oan))/(ac2.v(bfp) - ac2.v(bfn))
let iy = -(i(vinjfp) - i(vinjfn))
let ti = -(iy - 2)/iy
let t = (tv*ti - 1)/(tv + ti + 2)
let t_dm_on = t

* CM at RF and CF, switches on: voltage then current injection
alter vinjfp acmag = 1
alter vinjfn acmag = 1
alter vinjfn acphase = 0
ac dec 40 1k 1g
alter vinjfp acmag = 0
alter vinjfn acmag = 0
alter iinjfp acmag = 1
alter iinjfn acmag = 1
alter iinjfn acphase = 0
ac dec 40 1k 1g
alter iinjfp acmag = 0
alter iinjfn acmag = 0
let tv = -(ac4.v(xdut.oap) + ac4.v(xdut.oan))/(ac4.v(bfp) + ac4.v(bfn))
let iy = -(i(vinjfp) + i(vinjfn))
let ti = -(iy - 2)/iy
let t = (tv*ti - 1)/(tv + ti + 2)
let t_cmi_on = t

* CM at the output sense, switches on: voltage then current injection
alter vinjsp acmag = 1
alter vinjsn acmag = 1
alter vinjsn acphase = 0
ac dec 40 1k 1g
alter vinjsp acmag = 0
alter vinjsn acmag = 0
alter iinjsp acmag = 1
alter iinjsn acmag = 1
alter iinjsn acphase = 0
ac dec 40 1k 1g
alter iinjsp acmag = 0
alter iinjsn acmag = 0
let tv = -(ac6.v(xdut.oap) + ac6.v(xdut.oan))/(ac6.v(bsp) + ac6.v(bsn))
let iy = -(i(vinjsp) + i(vinjsn))
let ti = -(iy - 2)/iy
let t = (tv*ti - 1)/(tv + ti + 2)
let t_cmo_on = t

* CM through the second-stage replica, switches on: voltage then current injection
alter vinjcp acmag = 1
alter vinjcn acmag = 1
alter vinjcn acphase = 0
ac dec 40 1k 1g
alter vinjcp acmag = 0
alter vinjcn acmag = 0
alter iinjcp acmag = 1
alter iinjcn acmag = 1
alter iinjcn acphase = 0
ac dec 40 1k 1g
alter iinjcp acmag = 0
alter iinjcn acmag = 0
let tv = -(ac8.v(xdut.x1) + ac8.v(xdut.x2))/(ac8.v(bcp) + ac8.v(bcn))
let iy = -(i(vinjcp) + i(vinjcn))
let ti = -(iy - 2)/iy
let t = (tv*ti - 1)/(tv + ti + 2)
let t_cm1_on = t

* switches off: only the path capacitors and parasitics remain
alter rsrc resistance = 1e12

* DM at RF and CF, switches off: voltage then current injection
alter vinjfp acmag = 1
alter vinjfn acmag = 1
alter vinjfn acphase = 180
ac dec 40 1k 1g
alter vinjfp acmag = 0
alter vinjfn acmag = 0
alter iinjfp acmag = 1
alter iinjfn acmag = 1
alter iinjfn acphase = 180
ac dec 40 1k 1g
alter iinjfp acmag = 0
alter iinjfn acmag = 0
let tv = -(ac10.v(xdut.oap) - ac10.v(xdut.oan))/(ac10.v(bfp) - ac10.v(bfn))
let iy = -(i(vinjfp) - i(vinjfn))
let ti = -(iy - 2)/iy
let t = (tv*ti - 1)/(tv + ti + 2)
let t_dm_off = t

* CM at RF and CF, switches off: voltage then current injection
alter vinjfp acmag = 1
alter vinjfn acmag = 1
alter vinjfn acphase = 0
ac dec 40 1k 1g
alter vinjfp acmag = 0
alter vinjfn acmag = 0
alter iinjfp acmag = 1
alter iinjfn acmag = 1
alter iinjfn acphase = 0
ac dec 40 1k 1g
alter iinjfp acmag = 0
alter iinjfn acmag = 0
let tv = -(ac12.v(xdut.oap) + ac12.v(xdut.oan))/(ac12.v(bfp) + ac12.v(bfn))
let iy = -(i(vinjfp) + i(vinjfn))
let ti = -(iy - 2)/iy
let t = (tv*ti - 1)/(tv + ti + 2)
let t_cmi_off = t

* CM at the output sense, switches off: voltage then current injection
alter vinjsp acmag = 1
alter vinjsn acmag = 1
alter vinjsn acphase = 0
ac dec 40 1k 1g
alter vinjsp acmag = 0
alter vinjsn acmag = 0
alter iinjsp acmag = 1
alter iinjsn acmag = 1
alter iinjsn acphase = 0
ac dec 40 1k 1g
alter iinjsp acmag = 0
alter iinjsn acmag = 0
let tv = -(ac14.v(xdut.oap) + ac14.v(xdut.oan))/(ac14.v(bsp) + ac14.v(bsn))
let iy = -(i(vinjsp) + i(vinjsn))
let ti = -(iy - 2)/iy
let t = (tv*ti - 1)/(tv + ti + 2)
let t_cmo_off = t

* CM through the second-stage replica, switches off: voltage then current injection
alter vinjcp acmag = 1
alter vinjcn acmag = 1
alter vinjcn acphase = 0
ac dec 40 1k 1g
alter vinjcp acmag = 0
alter vinjcn acmag = 0
alter iinjcp acmag = 1
alter iinjcn acmag = 1
alter iinjcn acphase = 0
ac dec 40 1k 1g
alter iinjcp acmag = 0
alter iinjcn acmag = 0
let tv = -(ac16.v(xdut.x1) + ac16.v(xdut.x2))/(ac16.v(bcp) + ac16.v(bcn))
let iy = -(i(vinjcp) + i(vinjcn))
let ti = -(iy - 2)/iy
let t = (tv*ti - 1)/(tv + ti + 2)
let t_cm1_off = t

* all loop gains in one plot
let t_dm_on = ac3.t_dm_on
let t_cmi_on = ac5.t_cmi_on
let t_cmo_on = ac7.t_cmo_on
let t_cm1_on = ac9.t_cm1_on
let t_dm_off = ac11.t_dm_off
let t_cmi_off = ac13.t_cmi_off
let t_cmo_off = ac15.t_cmo_off
let t_cm1_off = ac17.t_cm1_off

* DM loop gain at 2 MHz
let tdm_on_mag = mag(t_dm_on)
let tdm_off_mag = mag(t_dm_off)
meas ac t2m_on find tdm_on_mag at=2e6
meas ac t2m_off find tdm_off_mag at=2e6
let t2mv = vector(2)
let t2mv[0] = t2m_on
let t2mv[1] = t2m_off
let t2m = vecmin(t2mv)
echo "t2m = $&t2m"

* phase margin of each loop at its worst crossing of unity gain
let pmv = vector(8)
let fuv = vector(8)
let j = 0
foreach name t_dm_on t_dm_off t_cmi_on t_cmi_off t_cmo_on t_cmo_off t_cm1_on t_cm1_off
  let tm = db($name)
  let tp = 180/pi*cph($name)
  let fr = real(frequency)
  let n = length(tm)
  let k = 0
  let pmin = 180
  let fu = 0
  while k < n - 1
    if (tm[k] >= 0 and tm[k+1] < 0) or (tm[k] < 0 and tm[k+1] >= 0)
      let phk = tp[k] + (tp[k+1] - tp[k])*(0 - tm[k])/(tm[k+1] - tm[k])
      let pmk = 180 - abs(phk - 360*floor((phk + 180)/360))
      if pmk < pmin
        let pmin = pmk
        let fu = fr[k]*exp(ln(fr[k+1]/fr[k])*(0 - tm[k])/(tm[k+1] - tm[k]))
      end
    end
    let k = k + 1
  end
  let pmv[j] = pmin
  let fuv[j] = fu
  let t0 = tm[0]
  echo "pm_$name = $&pmin"
  echo "ugf_$name = $&fu"
  echo "dcgain_db_$name = $&t0"
  let j = j + 1
end
let pm_dm_deg = vecmin(pmv[0,1])
let pm_cm_deg = vecmin(pmv[2,7])
echo "pm_dm_deg = $&pm_dm_deg"
echo "pm_cm_deg = $&pm_cm_deg"

* input offset with the switches off (unity DC gain)
op
let vos_mv = 1000*(v(xdut.oap) - v(xdut.oan))
echo "vos_mv = $&vos_mv"

* start-up from outputs held at VDD (b), then from outputs and inputs held at
* VSS (c); reset restores the cell, so the break copies are opened again
alterparam hold_up = 1
reset
alter @c.xkrf1.xc0.c0[capacitance] = 1e-21
alter @c.xkrf1.xc1.c0[capacitance] = 1e-21
alter @c.xkrf2.xc0.c0[capacitance] = 1e-21
alter @c.xkrf2.xc1.c0[capacitance] = 1e-21
alter @c.xkrs1.xc0.c0[capacitance] = 1e-21
alter @c.xkrs1.xc1.c0[capacitance] = 1e-21
alter @c.xkrs2.xc0.c0[capacitance] = 1e-21
alter @c.xkrs2.xc1.c0[capacitance] = 1e-21
alter @c.xkrc1.xc0.c0[capacitance] = 1e-21
alter @c.xkrc1.xc1.c0[capacitance] = 1e-21
alter @c.xkrc2.xc0.c0[capacitance] = 1e-21
alter @c.xkrc2.xc1.c0[capacitance] = 1e-21
alter @r.xkrf1.rbody[resistance] = 1e15
alter @r.xkrf1.rhead[resistance] = 1e15
alter @r.xkrf2.rbody[resistance] = 1e15
alter @r.xkrf2.rhead[resistance] = 1e15
alter @r.xkrs1.rbody[resistance] = 1e15
alter @r.xkrs1.rhead[resistance] = 1e15
alter @r.xkrs2.rbody[resistance] = 1e15
alter @r.xkrs2.rhead[resistance] = 1e15
alter @r.xkrc1.rbody[resistance] = 1e15
alter @r.xkrc1.rhead[resistance] = 1e15
alter @r.xkrc2.rbody[resistance] = 1e15
alter @r.xkrc2.rhead[resistance] = 1e15
alter @c.xkcf1.c1[capacitance] = 1e-21
alter @c.xkcf2.c1[capacitance] = 1e-21
alter @c.xkcs1.c1[capacitance] = 1e-21
alter @c.xkcs2.c1[capacitance] = 1e-21
tran 0.5n 1.5u uic
let vocm_t = (v(outp) + v(outn))/2
let vodm_t = v(outp) - v(outn)
meas tran vocm_max max vocm_t from=1.3u to=1.5u
meas tran vocm_min min vocm_t from=1.3u to=1.5u
meas tran vodm_max max vodm_t from=1.3u to=1.5u
meas tran vodm_min min vodm_t from=1.3u to=1.5u
let ev = vector(2)
let ev[0] = abs(vocm_max - 0.3)
let ev[1] = abs(vocm_min - 0.3)
let err_b = 1000*vecmax(ev)
let outside = abs(vocm_t - 0.3) gt 0.03
let tset_b_ns = 1e9*vecmax(time*outside)
let dm_b = vector(2)
let dm_b[0] = abs(vodm_max)
let dm_b[1] = abs(vodm_min)
let vodm_b_mv = 1000*vecmax(dm_b)
echo "tset_b_ns = $&tset_b_ns"
set err_b = "$&err_b"
set tset_b = "$&tset_b_ns"
set vodm_b = "$&vodm_b_mv"

alterparam hold_up = 0
alterparam hold_dn = 1
reset
alter @c.xkrf1.xc0.c0[capacitance] = 1e-21
alter @c.xkrf1.xc1.c0[capacitance] = 1e-21
alter @c.xkrf2.xc0.c0[capacitance] = 1e-21
alter @c.xkrf2.xc1.c0[capacitance] = 1e-21
alter @c.xkrs1.xc0.c0[capacitance] = 1e-21
alter @c.xkrs1.xc1.c0[capacitance] = 1e-21
alter @c.xkrs2.xc0.c0[capacitance] = 1e-21
alter @c.xkrs2.xc1.c0[capacitance] = 1e-21
alter @c.xkrc1.xc0.c0[capacitance] = 1e-21
alter @c.xkrc1.xc1.c0[capacitance] = 1e-21
alter @c.xkrc2.xc0.c0[capacitance] = 1e-21
alter @c.xkrc2.xc1.c0[capacitance] = 1e-21
alter @r.xkrf1.rbody[resistance] = 1e15
alter @r.xkrf1.rhead[resistance] = 1e15
alter @r.xkrf2.rbody[resistance] = 1e15
alter @r.xkrf2.rhead[resistance] = 1e15
alter @r.xkrs1.rbody[resistance] = 1e15
alter @r.xkrs1.rhead[resistance] = 1e15
alter @r.xkrs2.rbody[resistance] = 1e15
alter @r.xkrs2.rhead[resistance] = 1e15
alter @r.xkrc1.rbody[resistance] = 1e15
alter @r.xkrc1.rhead[resistance] = 1e15
alter @r.xkrc2.rbody[resistance] = 1e15
alter @r.xkrc2.rhead[resistance] = 1e15
alter @c.xkcf1.c1[capacitance] = 1e-21
alter @c.xkcf2.c1[capacitance] = 1e-21
alter @c.xkcs1.c1[capacitance] = 1e-21
alter @c.xkcs2.c1[capacitance] = 1e-21
tran 0.5n 1.5u uic
let vocm_t = (v(outp) + v(outn))/2
let vodm_t = v(outp) - v(outn)
meas tran vocm_max max vocm_t from=1.3u to=1.5u
meas tran vocm_min min vocm_t from=1.3u to=1.5u
meas tran vodm_max max vodm_t from=1.3u to=1.5u
meas tran vodm_min min vodm_t from=1.3u to=1.5u
let ev = vector(2)
let ev[0] = abs(vocm_max - 0.3)
let ev[1] = abs(vocm_min - 0.3)
let err_c = 1000*vecmax(ev)
let outside = abs(vocm_t - 0.3) gt 0.03
let tset_c_ns = 1e9*vecmax(time*outside)
let dm_c = vector(2)
let dm_c[0] = abs(vodm_max)
let dm_c[1] = abs(vodm_min)
let vodm_c_mv = 1000*vecmax(dm_c)
echo "tset_c_ns = $&tset_c_ns"
set err_c = "$&err_c"
set tset_c = "$&tset_c_ns"
set vodm_c = "$&vodm_c_mv"

* Every case settles inside the band with no differential latch. The bound
* on the output difference is loose on purpose: with the switches on, the
* offset reaches the outputs about 15 times, and a latch sits near a rail.
let errv = vector(5)
let errv[0] = $err_a
let errv[1] = $err_b
let errv[2] = $err_c
let errv[3] = 1000*abs($vocm_op - 0.3)
let errv[4] = 1000*abs($vicm_op - 0.3)
let vocm_err_mv = vecmax(errv)
echo "vocm_err_mv = $&vocm_err_mv"
let startup_ok = 1
if vecmax(errv[0,2]) > 30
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
