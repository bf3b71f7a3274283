* CUNIQ baseband TIA
* VBP is a voltage: the PMOS bias line of the tiabias branch that both TIAs share
.subckt tia INP INN OUTP OUTN VBP VDD VSS

* input pair and tail
* 2 x W 144: 230 uA, VDSAT 0.11 V against the 0.17 V left at ss
* (tail_margin_v 0.054, signoff sim tia --corner ss)
xmpta tail VBP VDD VDD sky130_fd_pr__pfet_01v8 w=144 l=0.5 nf=14 ad=41.76 as=41.76 pd=8.12 ps=28.69
xmptb tail VBP VDD VDD sky130_fd_pr__pfet_01v8 w=144 l=0.5 nf=14 ad=41.76 as=41.76 pd=8.12 ps=28.69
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
* x1/x2, and their sources (d1, d2) take the compensation current. Their VSG
* sets the pair drain, so it tracks the pair's |VGS| over corners. W 200
* leaves the pair 0.10, 0.08 and 0.06 V above VDSAT and the cascode 0.20,
* 0.13 and 0.04 V at ss, tt and ff (pair_margin_v, casc_margin_v, signoff
* sim tia --corner ss, tt, ff); at W 300 the cascode had 0.02 V at ff.
xmc1 x1 VSS d1 d1 sky130_fd_pr__pfet_01v8 w=200 l=0.25 nf=20 ad=58 as=58 pd=11.6 ps=31.6
xmc2 x2 VSS d2 d2 sky130_fd_pr__pfet_01v8 w=200 l=0.25 nf=20 ad=58 as=58 pd=11.6 ps=31.6

* first-stage loads
* W 60 L 2 over 3.5 kohm (res_high_po W 1.41 L 14) each. The resistor drops
* about 0.25 V and cuts the load's effective gm to a few tenths of its own:
* undegenerated W 34.4 L 4 loads made 35% of the TIA's output noise at 2 MHz,
* these with their resistors under a tenth (.noise by device at tt, scratch
* deck). About 86 uA each at tt, under two thirds of the pair current: the
* common-mode load carries the rest, so a small error in either current moves
* the first-stage level, and with it the second-stage current, little.
xmn1 x1 vbl sl1 VSS sky130_fd_pr__nfet_01v8 w=60 l=2 nf=4 ad=17.4 as=17.4 pd=2.32 ps=32.32
xmn2 x2 vbl sl2 VSS sky130_fd_pr__nfet_01v8 w=60 l=2 nf=4 ad=17.4 as=17.4 pd=2.32 ps=32.32
xrl1 sl1 VSS VSS sky130_fd_pr__res_high_po w=1.41 l=14
xrl2 sl2 VSS VSS sky130_fd_pr__res_high_po w=1.41 l=14
* vbl: a quarter-size copy of a load (W 15 L 2 over four of its resistors in
* series) on 21.5 uA from VBP. Source W 27.6 puts the first-stage level at
* 0.70 V at tt (signoff sim tia --corner tt).
xmpv vbl VBP VDD VDD sky130_fd_pr__pfet_01v8 w=27.6 l=0.5 nf=2 ad=8.004 as=8.004 pd=1.16 ps=28.76
xmnv vbl vbl sv VSS sky130_fd_pr__nfet_01v8 w=15 l=2 nf=1 ad=4.35 as=4.35 pd=15.58 ps=15.58
xrva sv sva VSS sky130_fd_pr__res_high_po w=1.41 l=14
xrvb sva svb VSS sky130_fd_pr__res_high_po w=1.41 l=14
xrvc svb svc VSS sky130_fd_pr__res_high_po w=1.41 l=14
xrvd svc VSS VSS sky130_fd_pr__res_high_po w=1.41 l=14
* Common-mode load of the first stage. Each output carries one device on its
* own gate and one on the other output's gate, so both outputs always sink
* the same current: no differential conductance, even for large swings, and
* a diode of 0.55 mS a side for the common mode, with no node of its own to
* slow it. It sets the first-stage level to 0.70 V (stage1_cm_v, signoff
* sim tia --corner tt). W 10 L 2: 14.6 uA each at tt, two thirds of the
* former W 15, which cuts their 41% share of the output noise. At W 7.5 the
* first-stage level rested on the difference of two large currents (3% of
* vbl source width moved it 10 mV) and the output common mode came within
* 5 mV of its bound at ss, 1.3 V, 70 C (signoff sim tia --samples 16).
xmd1 x1 x1 VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=2 nf=1 ad=2.9 as=2.9 pd=10.58 ps=10.58
xmd2 x2 x2 VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=2 nf=1 ad=2.9 as=2.9 pd=10.58 ps=10.58
xmx1 x1 x2 VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=2 nf=1 ad=2.9 as=2.9 pd=10.58 ps=10.58
xmx2 x2 x1 VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=2 nf=1 ad=2.9 as=2.9 pd=10.58 ps=10.58
* vbn replica for the second stage's cascode: 40 uA into W 19 L 4
xmpn vbn VBP VDD VDD sky130_fd_pr__pfet_01v8 w=48 l=0.5 nf=5 ad=13.92 as=13.92 pd=2.9 ps=22.1
xmnr vbn vbn VSS VSS sky130_fd_pr__nfet_01v8 w=19 l=4 nf=2 ad=5.51 as=5.51 pd=1.16 ps=20.16

* second stage
* W 90 L 0.5: 210 uA at the first-stage level, gm2 3.4 mS (gm/Id 16)
xm2a1 oan x1 VSS VSS sky130_fd_pr__nfet_01v8 w=90 l=0.5 nf=9 ad=26.1 as=26.1 pd=5.22 ps=25.22
xm2a2 oap x2 VSS VSS sky130_fd_pr__nfet_01v8 w=90 l=0.5 nf=9 ad=26.1 as=26.1 pd=5.22 ps=25.22
* Replica of xm2a at the first-stage common mode, near a fifth of its size,
* as two halves on x1 and x2: the differential signal cancels in rq and the
* first stage carries no resistive load. The PMOS loads copy it, so their
* current follows xm2a whatever level the first stage settles at, and the
* CMFB device is left only the difference.
xm2ra rq x1 VSS VSS sky130_fd_pr__nfet_01v8 w=8.5 l=0.5 nf=1 ad=2.465 as=2.465 pd=9.08 ps=9.08
xm2rb rq x2 VSS VSS sky130_fd_pr__nfet_01v8 w=8.5 l=0.5 nf=1 ad=2.465 as=2.465 pd=9.08 ps=9.08
* Cascode on vbn: holds the replica drain near xm2a's 0.3 V. On vbq the
* replica ratio moved 7% from ss to ff. W 160 L 0.25 keeps its VGS low and
* its gate small.
xm2c vbq vbn rq VSS sky130_fd_pr__nfet_01v8 w=160 l=0.25 nf=16 ad=46.4 as=46.4 pd=9.28 ps=29.28
* L 0.35 on vbq: half the gate area of L 0.5, so vbq follows the replica fast
* enough that the compensation capacitors, which also couple the output
* common mode into x1/x2, meet little common-mode gain in the second stage
xmpq vbq vbq VDD VDD sky130_fd_pr__pfet_01v8 w=56 l=0.35 nf=6 ad=16.24 as=16.24 pd=3.48 ps=22.15
* 2 x W 133: 4.75x the replica. The loads sit at VDD less 0.3 V and the
* replica diode at VDD less its VSG, so at L 0.35 the share of xm2a moves
* with VDD: 0.80 at ss, 0.86 at tt, 0.93 at ff, below 1 at every corner, so
* a rise of the first-stage level always pulls the outputs down.
xmpl1a oan vbq VDD VDD sky130_fd_pr__pfet_01v8 w=133 l=0.35 nf=12 ad=38.57 as=38.57 pd=6.96 ps=29.13
xmpl1b oan vbq VDD VDD sky130_fd_pr__pfet_01v8 w=133 l=0.35 nf=12 ad=38.57 as=38.57 pd=6.96 ps=29.13
xmpl2a oap vbq VDD VDD sky130_fd_pr__pfet_01v8 w=133 l=0.35 nf=12 ad=38.57 as=38.57 pd=6.96 ps=29.13
xmpl2b oap vbq VDD VDD sky130_fd_pr__pfet_01v8 w=133 l=0.35 nf=12 ad=38.57 as=38.57 pd=6.96 ps=29.13
* W 84 on VBP: a fixed 68 uA a side on top at ss, so the pull-up exceeds
* xm2a at every corner; it is also the first pull-up on a supply ramp,
* before the first stage is up. At W 56 (46 uA) it beat xm2a by only 13 uA
* at ss, and the output common mode took 0.4 us to rise from the ramp: the
* whole receiver needed 0.8 us to settle. Now the surplus is 36 uA (tset_a
* 303 against 381 ns at ss, signoff sim tia --corner ss; op currents).
xmpf1 oan VBP VDD VDD sky130_fd_pr__pfet_01v8 w=84 l=0.5 nf=9 ad=24.36 as=24.36 pd=5.22 ps=23.89
xmpf2 oap VBP VDD VDD sky130_fd_pr__pfet_01v8 w=84 l=0.5 nf=9 ad=24.36 as=24.36 pd=5.22 ps=23.89

* compensation
* The capacitors return to the cascode sources, not to x1/x2: their current
* reaches x1/x2 through the cascodes, so at 2 MHz the OTA is gm1/(2 pi f Cc)
* and hardly depends on gm2 or the second-stage current. The first stage
* has no resistive load, so its pole sits far below 2 MHz.
* 2.5 pF: loop gain 3.3 at 2 MHz at ss, 3.16 in the lowest of 16 mismatch
* samples (t2m, signoff sim tia --corner ss)
xcc1 oan z1 sky130_fd_pr__cap_mim_m3_1 w=35.4 l=35.4
xcc2 oap z2 sky130_fd_pr__cap_mim_m3_1 w=35.4 l=35.4
* 0.74 kohm at L 2: LHP zero near the crossing. At L 3 (1.0 kohm) the loop
* gain at ss flattens near unity and crosses it a second time near 42 MHz,
* with 41 degrees there (tia bench at ss).
xrz1 z1 d1 VSS sky130_fd_pr__res_high_po w=1.41 l=2
xrz2 z2 d2 VSS sky130_fd_pr__res_high_po w=1.41 l=2

* output common-mode loop
* 100 kohm sense: light against RF, 0.29 pF across each for the sense pole
xrs1 oap s VSS sky130_fd_pr__res_high_po w=0.35 l=100
xrs2 oan s VSS sky130_fd_pr__res_high_po w=0.35 l=100
xcs1 oap s sky130_fd_pr__cap_mim_m3_1 w=12 l=12
xcs2 oan s sky130_fd_pr__cap_mim_m3_1 w=12 l=12
* 55 uA tail on VBP (W 70), always on, so the loop pulls the outputs down
* from VDD even when the first stage and the PMOS loads are off. The W 50
* tail (44 uA) with W 5.5 on the g diode (an 8.2x mirror) let the output
* common mode reach 24.4 mV from 0.30 V in ss sample 11 at 1.3 V, 70 C
* (signoff sim tia --corner ss), because the output stage's current errors
* reach the pair divided by a smaller mirror ratio. 1.4 times the tail gives
* the pair 1.4 times the transconductance.
xmct ctail VBP VDD VDD sky130_fd_pr__pfet_01v8 w=70 l=0.5 nf=7 ad=20.3 as=20.3 pd=4.06 ps=24.06
* pair 2:1, so the reference side carries a third at balance; W 480/240 at
* L 0.25 leave the 55 uA tail 0.03 V above VDSAT at ss and give 0.9 mV
* offset sigma
xmcs cd s ctail ctail sky130_fd_pr__pfet_01v8 w=480 l=0.25 nf=48 ad=139.2 as=139.2 pd=27.84 ps=47.84
xmcr g vref ctail ctail sky130_fd_pr__pfet_01v8 w=240 l=0.25 nf=24 ad=69.6 as=69.6 pd=13.92 ps=33.92
* W 26: same VGS as the g diode, so both pair drains sit alike
xmcd cd cd VSS VSS sky130_fd_pr__nfet_01v8 w=26 l=0.5 nf=3 ad=7.54 as=7.54 pd=1.74 ps=19.07
* The g diode sees the reference-side current less the fixed xmck current
* (about 11 uA at ss) and sets the sink that the fixed pull-up leaves to the
* 9x mirror. It carries 4.3 uA at ss and 2.5 uA in the lowest of 16 samples
* (g_diode_ua, signoff sim tia --corner ss), against 3.2 and 1.9 uA with W 4
* here and the W 50 tail, and the common-mode margin of those samples rose
* from 74.2 to 77.8 degrees. From outputs near VDD the whole tail less
* xmck lands here, about 43 uA, and the mirror pulls about 390 uA a side.
* W 6.05 on xmck centres the output common mode at 0.2998, 0.2999 and
* 0.3059 V at tt, ss and ff (vocm_out, signoff sim tia).
* W 5 L 0.25: small gate area on g, whose pole sets the loop's phase margin
xmcg g g VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.25 nf=1 ad=1.45 as=1.45 pd=5.58 ps=5.58
xmck g vbn VSS VSS sky130_fd_pr__nfet_01v8 w=6.05 l=4 nf=1 ad=1.7545 as=1.7545 pd=6.63 ps=6.63
* W 45: 9x the g diode. 15x left the common-mode loop 55 degrees at ss
* (tia bench at ss), because the compensation capacitors load the output
* common mode.
xm2b1 oan g VSS VSS sky130_fd_pr__nfet_01v8 w=45 l=0.25 nf=5 ad=13.05 as=13.05 pd=2.9 ps=20.9
xm2b2 oap g VSS VSS sky130_fd_pr__nfet_01v8 w=45 l=0.25 nf=5 ad=13.05 as=13.05 pd=2.9 ps=20.9

* Common-mode reference, 0.30 V, with no term in VDD: a fraction of a PNP
* base-emitter voltage plus a PTAT voltage, both set by resistor ratios,
*   vref = VE Rb/(Ra + Rb) + I (Ra || Rb),  I = dVGS/R1
* where dVGS is the gate-voltage difference of an 8:1 pair near weak
* inversion. VE falls with temperature and I rises, so the two terms cancel
* at every supply and process. The old form, 0.058 VDD plus 0.34 of an NMOS
* diode, cancelled only along the corners and read 0.277 V at ff, 1.3 V,
* 70 C and 0.326 V at ss, 1.65 V, 0 C. This one reads 0.3008 to 0.3072 V,
* and the output common mode 0.2935 to 0.3059 V, at tt, ss, ff and at ss and
* ff with 1.3 and 1.65 V at 0 and 70 C (vref_v, vocm_out, signoff sim tia,
* nominal), and vref 0.3009 to 0.3072 V over the 27 points of tt, ss and ff,
* 1.3, 1.5 and 1.65 V and 0, 27 and 70 C (scratch op). Over 16 samples
* (vocm_err_mv, signoff sim tia) the common mode stays within 15.6 mV of
* 0.30 V at ss, 17.5 at ff, 1.3 V, 70 C, 12.0 at ss, 1.65 V, 0 C (CI run on
* commit ae3de70) and 22.0 at ss, 1.3 V, 70 C (scratch runs). Mismatch
* moves vref by about 2.3 mV sigma (scratch op over 16 samples at tt;
* 0.2997 to 0.3074 V over the ss samples, nominal 0.3031), mostly through
* the PMOS mirror ratio. The reference draws about 25 uA from VDD at tt.
* The kit's PNP spreads with the resistor corner and with mismatch; it has
* no process corner of its own.

* PTAT loop
* Unit W 32 L 1, eight in parallel for the wide side: 5.1 uA at tt, gm/Id 22,
* so dVGS is 69 mV, and vref differs by at most 2.2 mV between ss and ff at
* one supply and temperature. The short L keeps the gate load on bn small:
* vref settles to 3 mV 350 ns after the supply ramp at ss, while W 64 L 2
* took 600 ns and cut the vref sigma only from 2.30 to 2.15 mV (scratch
* tran, and op over 16 samples at tt).
xmrn bn bn VSS VSS sky130_fd_pr__nfet_01v8 w=32 l=1 nf=4 ad=9.28 as=9.28 pd=2.32 ps=18.32
xmrwa bd bn bs VSS sky130_fd_pr__nfet_01v8 w=32 l=1 nf=4 ad=9.28 as=9.28 pd=2.32 ps=18.32
xmrwb bd bn bs VSS sky130_fd_pr__nfet_01v8 w=32 l=1 nf=4 ad=9.28 as=9.28 pd=2.32 ps=18.32
xmrwc bd bn bs VSS sky130_fd_pr__nfet_01v8 w=32 l=1 nf=4 ad=9.28 as=9.28 pd=2.32 ps=18.32
xmrwd bd bn bs VSS sky130_fd_pr__nfet_01v8 w=32 l=1 nf=4 ad=9.28 as=9.28 pd=2.32 ps=18.32
xmrwe bd bn bs VSS sky130_fd_pr__nfet_01v8 w=32 l=1 nf=4 ad=9.28 as=9.28 pd=2.32 ps=18.32
xmrwf bd bn bs VSS sky130_fd_pr__nfet_01v8 w=32 l=1 nf=4 ad=9.28 as=9.28 pd=2.32 ps=18.32
xmrwg bd bn bs VSS sky130_fd_pr__nfet_01v8 w=32 l=1 nf=4 ad=9.28 as=9.28 pd=2.32 ps=18.32
xmrwh bd bn bs VSS sky130_fd_pr__nfet_01v8 w=32 l=1 nf=4 ad=9.28 as=9.28 pd=2.32 ps=18.32
* 13.5 kohm: R1 of dVGS/R1
xrr1 bs VSS VSS sky130_fd_pr__res_high_po w=2.85 l=117.13
* The cascode's gate sits on VE, so the wide side's drain stays at VE less a
* VGS whatever VDD does, and DIBL in the L 1 devices cannot bring VDD back.
* Without it vref moved 6.3 mV from 1.3 to 1.65 V, with it 2.4 mV (scratch
* op at tt, ss and ff). VE comes from
* its own VBP branch: with the PNP fed from this loop, op also found a state
* near 0.14 V. lvt, W 10 L 0.5: 0.03 V above VDSAT at ss, 1.3 V, 0 C.
xmrc bp be bd VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=10.58 ps=10.58
* lvt W 6 L 6 in strong inversion (gm/Id 4.8): the output copy xmro carries
* the PTAT half of vref, so its match to the diode xmrd sets most of the
* mismatch: 2.30 mV of vref sigma, against 3.02 mV at W 16 L 4 and 1.93 mV
* at W 8 L 8, which took 450 instead of 350 ns to settle at ss (scratch op
* over 16 samples at tt, tran).
* The lvt devices leave bp 0.32 V above VSS at ss, 1.3 V, 0 C.
xmrp bn bp VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=6 nf=1 ad=1.74 as=1.74 pd=6.58 ps=6.58
xmrd bp bp VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=6 nf=1 ad=1.74 as=1.74 pd=6.58 ps=6.58
xmro vref bp VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=6 nf=1 ad=1.74 as=1.74 pd=6.58 ps=6.58

* base-emitter branch and divider
* 7.5 uA on VBP (W 9; every PMOS on VBP is L 0.5): 4.3 uA into the divider
* and 3.2 uA into the PNP, 0.78 V at tt
xmrq be VBP VDD VDD sky130_fd_pr__pfet_01v8 w=9 l=0.5 nf=1 ad=2.61 as=2.61 pd=9.58 ps=9.58
xqr VSS VSS be sky130_fd_pr__pnp_05v5_W0p68L0p68
* 110 and 32.5 kohm: Rb/(Ra + Rb) 0.228 and Ra || Rb 1.85 R1, so vref moves
* 2 mV from 0 to 70 C. Every resistor here is W 2.85, whose head is under 1%
* of the body, so the ratios hold over the resistor corners; W 1.41 gave
* 2.43 mV of vref sigma against 2.30 (scratch op over 16 samples at tt).
xrra be vref VSS sky130_fd_pr__res_high_po w=2.85 l=963.36
xrrb vref VSS VSS sky130_fd_pr__res_high_po w=2.85 l=283.74
* 0.5 pF: 13 ns with the 25 kohm divider, and vref stays quiet at the CMFB
* loop's crossing
xcref vref VSS sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8

* start-up
* At zero loop current xmrs1 lifts bu and xmrs3 pulls bp down until bn
* rises. At the operating point xmrs2 sinks several times the 1.8 uA of
* xmrs1, so bu sits at 0.03 to 0.08 V and xmrs3 is off.
xmrs1 bu VBP VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=1.58 ps=1.58
xmrs2 bu bn VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=1 nf=2 ad=4.64 as=4.64 pd=1.16 ps=17.16
xmrs3 bp bu VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=1.58 ps=1.58

* feedback
* 3 kohm and 16 pF: transimpedance pole at 3.3 MHz. The OTA integrates at
* the IF, so the TIA's input impedance follows RF: 3 kohm against 2 raised the
* port's real part at ff from 41.6 to 48.3 ohm and S11 from -7.4 to -8.4 dB
* (signoff sim match --corner ff). A pole at 2.2 MHz slowed the baseband's
* settling past the drift gate. W 5.7: four times the area of a 2.85 um
* resistor halves the I-to-Q spread of RF. CF as eight 31.5 um units a side.
xrf1 oap INP VSS sky130_fd_pr__res_high_po w=5.7 l=51.41
xrf2 oan INN VSS sky130_fd_pr__res_high_po w=5.7 l=51.41
xcf1a oap INP sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xcf1b oap INP sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xcf1c oap INP sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xcf1d oap INP sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xcf1e oap INP sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xcf1f oap INP sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xcf1g oap INP sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xcf1h oap INP sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xcf2a oan INN sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xcf2b oan INN sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xcf2c oan INN sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xcf2d oan INN sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xcf2e oan INN sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xcf2f oan INN sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xcf2g oan INN sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xcf2h oan INN sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5

* output pole
* 5 kohm into 7.6 pF plus the 2 pF load: second pole at 3.3 MHz. W 2.82 for
* the same reason as RF; CP as three 35.4 um units a side.
xrp1 oap OUTP VSS sky130_fd_pr__res_high_po w=2.82 l=42.17
xrp2 oan OUTN VSS sky130_fd_pr__res_high_po w=2.82 l=42.17
xcp1a OUTP VSS sky130_fd_pr__cap_mim_m3_1 w=35.44 l=35.44
xcp1b OUTP VSS sky130_fd_pr__cap_mim_m3_1 w=35.44 l=35.44
xcp1c OUTP VSS sky130_fd_pr__cap_mim_m3_1 w=35.44 l=35.44
xcp2a OUTN VSS sky130_fd_pr__cap_mim_m3_1 w=35.44 l=35.44
xcp2b OUTN VSS sky130_fd_pr__cap_mim_m3_1 w=35.44 l=35.44
xcp2c OUTN VSS sky130_fd_pr__cap_mim_m3_1 w=35.44 l=35.44
.ends tia
