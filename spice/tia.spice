* CUNIQ baseband TIA
.subckt tia INP INN OUTP OUTN IBIAS VDD VSS

* bias input
* L 1: keeps the IBIAS node near 0.35 pF, so the mirrors are up about 40 ns
* after the supply ramp
xmnb IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=1 nf=2 ad=5.8 as=5.8 pd=1.16 ps=21.16
* 2x: 40 uA into the vbp diode; weak inversion (VDSAT 0.09 V), so it stays
* saturated with vbp at 0.18 V at ss
xmnm vbp IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=1 nf=4 ad=11.6 as=11.6 pd=2.32 ps=22.32
* Every PMOS on vbp is L 0.5. Mixing L 1 and L 0.5 on one diode moved the
* copies by 16% between ss and ff.
* W 45.4: 40 uA at the density of every device on vbp
xmpb vbp vbp VDD VDD sky130_fd_pr__pfet_01v8 w=45.4 l=0.5 nf=5 ad=13.17 as=13.17 pd=2.9 ps=21.06

* input pair and tail
* 2 x W 144: 230 uA, VDSAT 0.11 V against the 0.17 V left at ss
* (tail_margin_v 0.055, signoff sim tia --corner ss)
xmpta tail vbp VDD VDD sky130_fd_pr__pfet_01v8 w=144 l=0.5 nf=14 ad=41.76 as=41.76 pd=8.12 ps=28.69
xmptb tail vbp VDD VDD sky130_fd_pr__pfet_01v8 w=144 l=0.5 nf=14 ad=41.76 as=41.76 pd=8.12 ps=28.69
* 4 x W 800 L 0.25 a side: 800 um2 for 0.29 mV pair offset sigma, weak
* inversion for |VGS| near 0.8 V at ss; n-well on the tail
xmp1a d1 INP tail tail sky130_fd_pr__pfet_01v8 w=800 l=0.25 nf=80 ad=232 as=232 pd=46.4 ps=66.4
xmp1b d1 INP tail tail sky130_fd_pr__pfet_01v8 w=800 l=0.25 nf=80 ad=232 as=232 pd=46.4 ps=66.4
xmp1c d1 INP tail tail sky130_fd_pr__pfet_01v8 w=800 l=0.25 nf=80 ad=232 as=232 pd=46.4 ps=66.4
xmp1d d1 INP tail tail sky130_fd_pr__pfet_01v8 w=800 l=0.25 nf=80 ad=232 as=232 pd=46.4 ps=66.4
xmp2a d2 INN tail tail sky130_fd_pr__pfet_01v8 w=800 l=0.25 nf=80 ad=232 as=232 pd=46.4 ps=66.4
xmp2b d2 INN tail tail sky130_fd_pr__pfet_01v8 w=800 l=0.25 nf=80 ad=232 as=232 pd=46.4 ps=66.4
xmp2c d2 INN tail tail sky130_fd_pr__pfet_01v8 w=800 l=0.25 nf=80 ad=232 as=232 pd=46.4 ps=66.4
xmp2d d2 INN tail tail sky130_fd_pr__pfet_01v8 w=800 l=0.25 nf=80 ad=232 as=232 pd=46.4 ps=66.4
* Cascodes with their gates on VSS keep the pair's large drain junctions off
* the Miller node. Their VSG sets the pair drain, so it tracks the pair's
* |VGS| over corners. W 300 leaves the pair 0.08 to 0.13 V above VDSAT
* (pair_margin_v, signoff sim tia --corner ss, tt, ff).
xmc1 x1 VSS d1 d1 sky130_fd_pr__pfet_01v8 w=300 l=0.25 nf=30 ad=87 as=87 pd=17.4 ps=37.4
xmc2 x2 VSS d2 d2 sky130_fd_pr__pfet_01v8 w=300 l=0.25 nf=30 ad=87 as=87 pd=17.4 ps=37.4

* first-stage loads
* W 43 L 4: 90 uA in strong inversion (gm/Id 7.5), which halves their share
* of the offset against a weak-inversion load of the same area
xmn1 x1 vbn VSS VSS sky130_fd_pr__nfet_01v8 w=43 l=4 nf=4 ad=12.47 as=12.47 pd=2.32 ps=23.82
xmn2 x2 vbn VSS VSS sky130_fd_pr__nfet_01v8 w=43 l=4 nf=4 ad=12.47 as=12.47 pd=2.32 ps=23.82
* Common-mode load of the first stage. Each output carries one device on its
* own gate and one on the other output's gate, so both outputs always sink
* the same current: no differential conductance, even for large swings, and
* a diode of 0.39 mS a side for the common mode, with no node of its own to
* slow it. It takes whatever the pair delivers beyond xmn1/xmn2 and sets the
* first-stage level to 0.66 V (stage1_cm_v, signoff sim tia --corner tt).
* W 15 L 2: 13 uA each at gm/Id 15; 30 um2 keeps their offset share near
* 0.19 mV and adds only 0.25 pF to each Miller node
xmd1 x1 x1 VSS VSS sky130_fd_pr__nfet_01v8 w=15 l=2 nf=2 ad=4.35 as=4.35 pd=1.16 ps=16.16
xmd2 x2 x2 VSS VSS sky130_fd_pr__nfet_01v8 w=15 l=2 nf=2 ad=4.35 as=4.35 pd=1.16 ps=16.16
xmx1 x1 x2 VSS VSS sky130_fd_pr__nfet_01v8 w=15 l=2 nf=2 ad=4.35 as=4.35 pd=1.16 ps=16.16
xmx2 x2 x1 VSS VSS sky130_fd_pr__nfet_01v8 w=15 l=2 nf=2 ad=4.35 as=4.35 pd=1.16 ps=16.16
* 20 kohm each: differential load of the first stage, and cm1 senses its
* common mode for the second-stage replica
xrc1 x1 cm1 VSS sky130_fd_pr__res_high_po w=0.35 l=19.4
xrc2 x2 cm1 VSS sky130_fd_pr__res_high_po w=0.35 l=19.4
* vbn replica: 40 uA into W 19 L 4, near the density of xmn1/xmn2
xmpn vbn vbp VDD VDD sky130_fd_pr__pfet_01v8 w=48 l=0.5 nf=5 ad=13.92 as=13.92 pd=2.9 ps=22.1
xmnr vbn vbn VSS VSS sky130_fd_pr__nfet_01v8 w=19 l=4 nf=2 ad=5.51 as=5.51 pd=1.16 ps=20.16

* second stage
* W 162 L 0.5: 200 uA at the first-stage level, gm2 3.7 mS (gm/Id 18.5)
xm2a1 oan x1 VSS VSS sky130_fd_pr__nfet_01v8 w=162 l=0.5 nf=16 ad=46.98 as=46.98 pd=9.28 ps=29.53
xm2a2 oap x2 VSS VSS sky130_fd_pr__nfet_01v8 w=162 l=0.5 nf=16 ad=46.98 as=46.98 pd=9.28 ps=29.53
* Replica of xm2a at the first-stage common mode, a fifth of its size. The
* PMOS loads copy it, so their current follows xm2a whatever level the first
* stage settles at, and the CMFB device is left only the difference.
xm2r rq cm1 VSS VSS sky130_fd_pr__nfet_01v8 w=30.9 l=0.5 nf=3 ad=8.96 as=8.96 pd=1.74 ps=22.34
* Cascode on vbn: holds the replica drain at 0.14 to 0.19 V, near xm2a's
* 0.3 V. On vbq (0.24 to 0.72 V) the replica ratio moved 7% from ss to ff.
* W 160 L 0.25 keeps its VGS low and its gate small.
xm2c vbq vbn rq VSS sky130_fd_pr__nfet_01v8 w=160 l=0.25 nf=16 ad=46.4 as=46.4 pd=9.28 ps=29.28
xmpq vbq vbq VDD VDD sky130_fd_pr__pfet_01v8 w=80 l=0.5 nf=8 ad=23.2 as=23.2 pd=4.64 ps=24.64
* 2 x W 200: 5x the replica, 0.92 of xm2a. The tracking share stays below 1,
* so a rise of the first-stage level always pulls the outputs down.
xmpl1a oan vbq VDD VDD sky130_fd_pr__pfet_01v8 w=200 l=0.5 nf=20 ad=58 as=58 pd=11.6 ps=31.6
xmpl1b oan vbq VDD VDD sky130_fd_pr__pfet_01v8 w=200 l=0.5 nf=20 ad=58 as=58 pd=11.6 ps=31.6
xmpl2a oap vbq VDD VDD sky130_fd_pr__pfet_01v8 w=200 l=0.5 nf=20 ad=58 as=58 pd=11.6 ps=31.6
xmpl2b oap vbq VDD VDD sky130_fd_pr__pfet_01v8 w=200 l=0.5 nf=20 ad=58 as=58 pd=11.6 ps=31.6
* W 56 on vbp: a fixed 49 uA a side on top, so the pull-up exceeds xm2a by
* 30 uA at tt and still exceeds it with xm2a 2.5x nominal; it is also the
* first pull-up on a supply ramp, before the first stage is up
xmpf1 oan vbp VDD VDD sky130_fd_pr__pfet_01v8 w=56 l=0.5 nf=6 ad=16.24 as=16.24 pd=3.48 ps=22.15
xmpf2 oap vbp VDD VDD sky130_fd_pr__pfet_01v8 w=56 l=0.5 nf=6 ad=16.24 as=16.24 pd=3.48 ps=22.15
* 2.2 pF: loop gain 3.2 at 2 MHz with the switched source
* (t2m, signoff sim tia --corner tt)
xcc1 oan z1 sky130_fd_pr__cap_mim_m3_1 w=33 l=33
xcc2 oap z2 sky130_fd_pr__cap_mim_m3_1 w=33 l=33
* 3 kohm: zero on the output pole of the 19 pF load, set for the best phase
* margin with the common-mode load on the Miller node
xrz1 z1 x1 VSS sky130_fd_pr__res_high_po w=1.41 l=12
xrz2 z2 x2 VSS sky130_fd_pr__res_high_po w=1.41 l=12

* output common-mode loop
* 100 kohm sense: light against RF, 0.29 pF across each for the sense pole
xrs1 oap s VSS sky130_fd_pr__res_high_po w=0.35 l=100
xrs2 oan s VSS sky130_fd_pr__res_high_po w=0.35 l=100
xcs1 oap s sky130_fd_pr__cap_mim_m3_1 w=12 l=12
xcs2 oan s sky130_fd_pr__cap_mim_m3_1 w=12 l=12
* 40 uA tail on vbp, always on, so the loop pulls the outputs down from VDD
* even when the first stage and the PMOS loads are off
xmct ctail vbp VDD VDD sky130_fd_pr__pfet_01v8 w=50 l=0.5 nf=5 ad=14.5 as=14.5 pd=2.9 ps=22.9
* pair 2:1, so the reference side carries a third at balance; W 480/240 at
* L 0.25 leave the tail 0.05 V above VDSAT at ss and give 0.9 mV offset sigma
xmcs cd s ctail ctail sky130_fd_pr__pfet_01v8 w=480 l=0.25 nf=48 ad=139.2 as=139.2 pd=27.84 ps=47.84
xmcr g vref ctail ctail sky130_fd_pr__pfet_01v8 w=240 l=0.25 nf=24 ad=69.6 as=69.6 pd=13.92 ps=33.92
* W 26: same VGS as the g diode, so both pair drains sit alike
xmcd cd cd VSS VSS sky130_fd_pr__nfet_01v8 w=26 l=0.5 nf=3 ad=7.54 as=7.54 pd=1.74 ps=19.07
* The g diode sees the reference-side 13 uA less a fixed 10.4 uA, which
* raises the loop gain about fivefold. From outputs near VDD the whole 40 uA
* lands here and the 15x mirror pulls about 450 uA a side.
* W 4 L 0.25: small gate area on g, whose pole sets the loop's phase margin
xmcg g g VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.25 nf=1 ad=1.16 as=1.16 pd=4.58 ps=4.58
xmck g vbn VSS VSS sky130_fd_pr__nfet_01v8 w=5.2 l=4 nf=1 ad=1.51 as=1.51 pd=5.78 ps=5.78
* W 60: 15x the g diode
xm2b1 oan g VSS VSS sky130_fd_pr__nfet_01v8 w=60 l=0.25 nf=6 ad=17.4 as=17.4 pd=3.48 ps=23.48
xm2b2 oap g VSS VSS sky130_fd_pr__nfet_01v8 w=60 l=0.25 nf=6 ad=17.4 as=17.4 pd=3.48 ps=23.48

* Common-mode reference, 0.30 V: 0.058 VDD plus 0.34 of an NMOS diode
* voltage, 30 kohm Thevenin. The diode falls from 0.67 V at ss to 0.61 V at ff
* while VDD rises, so the two terms cancel (vocm_out 0.296 to 0.301,
* signoff sim tia --corner ss, tt, ff). Only resistor ratios and one diode
* enter, so mismatch moves it well under 1 mV.
* 19 uA into a W 20 L 1.5 diode, the kind that sets the first-stage level
xmvp vd vbp VDD VDD sky130_fd_pr__pfet_01v8 w=22.7 l=0.5 nf=2 ad=6.58 as=6.58 pd=1.16 ps=23.86
xmvd vd vd VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=1.5 nf=2 ad=5.8 as=5.8 pd=1.16 ps=21.16
* 516, 89 and 50 kohm; W 1.41 on the two that carry most of vref
xrrt VDD vref VSS sky130_fd_pr__res_high_po w=0.35 l=516.8
xrrd vd vref VSS sky130_fd_pr__res_high_po w=1.41 l=383.5
xrrb vref VSS VSS sky130_fd_pr__res_high_po w=1.41 l=214.1
* 0.5 pF: 15 ns settling, and vref stays quiet at the CMFB loop's crossing
xcref vref VSS sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8

* feedback
* 2 kohm and 24 pF: transimpedance pole at 3.3 MHz
xrf1 oap INP VSS sky130_fd_pr__res_high_po w=2.85 l=16.3
xrf2 oan INN VSS sky130_fd_pr__res_high_po w=2.85 l=16.3
xcf1 oap INP sky130_fd_pr__cap_mim_m3_1 w=109.4 l=109.4
xcf2 oan INN sky130_fd_pr__cap_mim_m3_1 w=109.4 l=109.4

* output pole
* 5 kohm into 7.6 pF plus the 2 pF load: second pole at 3.3 MHz
xrp1 oap OUTP VSS sky130_fd_pr__res_high_po w=1.41 l=20.5
xrp2 oan OUTN VSS sky130_fd_pr__res_high_po w=1.41 l=20.5
xcp1 OUTP VSS sky130_fd_pr__cap_mim_m3_1 w=61.5 l=61.5
xcp2 OUTN VSS sky130_fd_pr__cap_mim_m3_1 w=61.5 l=61.5
.ends tia
