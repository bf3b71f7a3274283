Design failures
===============

Each failure met while building the circuit and its benches, with its cause and the fix
taken. Figures name the run that showed them.

Switch quad
-----------

Switch Ron over budget
   At W = 96 um the switch read 20.7 ohm at ss, 1.3 V, 0 C with the baseband at 0.30 V
   (quad bench, ``signoff sim signoff/cuniq.toml quad --corner ss``), over the 20 ohm
   budget. The switches went to 112 um (17.5 ohm there), and later to 120 um for the
   wiring (see below).

Final inverters pulled up too weakly
   The first final inverters (pull-down 24 um, pull-up 16 um) left a 7% gap and an 18%
   duty at ss, below the function's 20%. Both devices are now 64 um, which still crosses
   adjacent phases at 0.28 VDD at ff and leaves a 2.4% gap at ss.

MIM units too large
   Path capacitors built from 50 um units exceed the 40 um size check of the kit's
   KLayout rules for capm. Each path capacitor is now eight 35 um units.

LO chain
--------

Divider latch written by NMOS only
   In the first latch the output could rise only through the keeper PMOS, 255 ps after
   the clock against 67 ps for the fall, and the LO pulses shrank to 17.5%. Each latch
   now has clocked P stacks as well as N stacks, with weak keepers.

Phase gates as NAND2
   With NAND2 gates the LO timing spread about 120 ps between ss and ff, because the
   divider's rising output lags its falling one by 80 ps at ss only; that meant overlap at
   ff or a gap over 5% at ss. The phases are now NOR2 of the complements, so each phase
   edge passes through one P stack, and the spread fell to about 10 ps.

Divider stuck at mid-rail after the ramp
   From the ramp the two halves of the ring are identical and it woke with I = IB and
   Q = QB near mid-rail, leaving that state only through numerical noise (19 ns at ss, not
   repeatable). One keeper NMOS is now 0.65 um against 0.6 um, which makes the start
   deterministic; duty and I/Q phase did not move (lo bench at tt).

Start-up kick skewed Q against QB
   A series NMOS kick gated by both outputs added 6 to 8 ps of skew between Q and QB. It
   was removed in favour of the keeper offset above.

Duty measured too coarsely
   Integrating a 0/1 indicator at a 2 ps step gave false duty differences of 0.1% between
   phases. The lo bench now interpolates crossings.

Divider woke in either state
   Under mismatch the keeper offset did not pick the divider's start state: at ss the I
   output's phase sat near -10 degrees in 7 samples and near 171 in 9. The divider has a
   reset input RST now, and the keeper offset is gone.

Reset by plain pull-downs lost against the clocked latch
   The ring inverts, so with the clock running one latch always fights any forced state:
   QB - Q fell to 0.04 V at tt and to -0.14 VDD at ff. A shared header and footer now cut
   each latch off its rails while RST is high, and small set devices only have to
   overcome the keepers (``rst_hold_vdd`` 0.91 to 0.95, lo at tt, ss and ff).

Slow reset inverter started the divider a period late
   A 1u/0.5u inverter took about 500 ps to re-enable the footers at ss; with the release
   on a CKN rise, latch Q stopped half-way at 0.6 V and the state read -1. The inverter
   is 4u/2u and the benches release RST in the middle of a CKP-high half period.

Pulse widths set by the small gates, not the divider
   At ss the NOR gate and the first taper inverter gave 4 to 7 and 3 to 5 ps of the 9 to
   12 ps width sigma; the divider's edges 2 to 4 ps. Larger gates alone reached 1.24% of
   I/Q width-error sigma for 0.55 mW more, and retiming through the NOR narrowed the
   pulses to 19% at ss. Each phase is now a NAND2 of the clock and a divider output, then
   two inverters, so both edges of a pulse come from the clock: width sigma 2.0 to 4.4 ps
   and I/Q width-error sigma 0.61% at ss over 16 samples, against 1.40% before (lo
   --corner ss --samples 16). The LO takes 2.96 mW at tt on the lo bench (2.76 mW
   before), about 0.5 mW over its budget; the receiver stays under 6 mW.

Turn-on level below the switch threshold
   The overlap was judged at a fixed 0.6 V, under the lvt switch threshold at ff, 70 C
   (0.48 V with the source at 0 V, one-device op and dc sweep on the ff model) plus the
   0.30 V common mode. The level is 0.78 V in the lo and rx benches.

A late divider voided the lo run instead of failing it
   With the planted divider fault the divider woke late at ss, a ``meas`` on the ninth
   LO1 rise found nothing, and the whole run was voided. The lo bench counts LO1 rises
   with vector arithmetic, so a broken divider gives a failing figure.

A void lo run at ss under the divider fault (open)
   The lo bench now ends at 22.7 ns and measures four fs periods from 12.5 ns, at a 4 ps
   step. With the planted divider fault (its reset no longer sets the state) the run at
   ss finds no pulses in that window, and its measures give no value instead of a failing
   figure; ``lo_reset_hold`` still fails on the values at tt and ff (-0.61 VDD at ff) in
   the ``.ci/run`` on commit 8bf9408. The hold and start figures should be counted
   without measures, as ``lo_order`` already does, so that a late divider fails at every
   corner.

TIA
---

No headroom for the input pair at ss
   the pfet_01v8 gate-source magnitude is about 1.0 to 1.1 V at ss for L of 0.5 um and
   more, which leaves nothing at a 0.30 V input common mode. The pair is now L = 0.25 um, very wide, in weak
   inversion.

Model bin missing
   A single 2400 um wide instance gave "could not find a valid modelname": the bins stop
   near 1000 um of total width. Wide devices are split into instances of 1000 um or less.

Differential phase margin of 35 to 45 degrees with the LO stopped
   The feedback factor at high frequency is 0.22 with about 19 pF of load. A nulling
   resistor in series with the Miller capacitor, a 240 uA tail with 1.9 pF of Miller
   capacitance, and cascodes that keep the pair's drain capacitance off the Miller node
   brought it to 59 to 60 degrees at tt, ss and ff.

Common-mode loop starved at ff
   A second-stage NMOS at L = 0.25 to 0.35 um tracked the L = 2 um loads by 25 to 35%
   over corners, so the CMFB device ran out of range at ff (28 degrees). The second stage
   is now L = 0.5 um and its PMOS loads copy a replica of it.

First-stage common-mode loop oscillated
   With all first-stage load gates on the resistor midpoint, 3.6 pF of gate and 30 kohm
   put a 1.5 MHz pole under a 10 MHz crossing (5 degrees); with 10 kohm and 6 pF it still
   had only 25 degrees. Replica-biased main loads with small correction loads on the
   midpoint followed; see the receiver latch below for why that was not enough. The
   first stage now has cross-coupled common-mode loads with no node of their own.

TIA latched low in the receiver
   In the first whole-receiver run (rx at tt) both TIAs sat with their outputs at 3 mV
   and inputs near 0.1 V: function 0, cm_out_i 0.113 V. The TIA bench had hidden it,
   because it held the outputs at VDD for 300 ns and never started from low outputs. The
   bias lines were slow (vbq charged by about 20 uA into 11 pF, so the second-stage PMOS
   loads stayed off for 400 to 1000 ns; vbn and the reference were slow too), the CMFB
   first aimed the outputs at a reference still near 0 V, and the balance between the
   second-stage pull-up and its NMOS hung on exact first-stage current matching, which
   only the weak correction loads held. The fix: cross-coupled common-mode loads on the
   first stage, second-stage PMOS loads that copy a replica of the second-stage NMOS at
   the first-stage level (0.92 of it, plus a fixed pull-up on vbp), mirrors at one
   channel length with their decoupling removed, and a reference that settles in about
   15 ns. The tia bench now starts from a plain ramp, from outputs held at VDD and from
   outputs and inputs held at VSS, and the project's rows ``tia_startup`` and
   ``tia_common_mode`` hold every mismatch sample at every corner.

Common-mode loads too large
   Cross-coupled common-mode devices of W 30, L 2 added 0.6 pF to each Miller node and
   the differential margin fell to 52.8 degrees. They are now 30 um2 each, with the
   nulling resistor and Miller capacitor tuned again.

Full replica tracking
   With the second-stage pull-up at 1.15 times the replica, the path x -> cm1 -> vbq was
   positive feedback and the common-mode margin lay between 1 and 33 degrees. The tracking
   share is now 0.92, with a fixed pull-up on vbp for the rest.

Mixed channel lengths on one mirror
   PMOS copies at L 1 and L 0.5 on one diode moved 16% between ss and ff. Every device on
   vbp is now L 0.5, and the replica drain has a cascode on vbn, without which the
   tracking ratio moved 7% between ss and ff.

Reference offset
   The current-times-resistor term of the reference gave 5.8 mV of common-mode sigma. The
   reference is now a resistor divider from VDD combined with an NMOS diode voltage, whose
   terms cancel over corners and whose mismatch is well under 1 mV.

CMFB amplifier with a mirror load and Miller capacitors
   It gave 30 to 55 degrees of common-mode margin and interacted with the first-stage
   loop. The CMFB amplifier is diode loaded.

Start-up latch at ss with outputs high
   With a balanced diode-loaded CMFB, the CMFB device at full steering only equalled the
   PMOS load, and the outputs stuck at 0.57 V with the input pair off. A 2:1 CMFB pair,
   current subtraction and a 30 times mirror give it several times the load current.

Common-mode error up to 35 mV
   A low-gain CMFB let corners and mismatch move the output common mode (sigma about
   20 mV). Current subtraction, a 40 uA CMFB tail, replica-tracked loads and larger bias
   mirror devices brought it inside 0.30 V +/- 0.03 V.

Reference followed the supply
   A plain divider from VDD moved 40 mV over the supply range. A divider plus a current
   into a resistor followed, whose terms cancel at ss and ff (see Reference offset).

Reference cancelled along the corners only
   The next reference, 0.058 VDD plus 0.34 of an NMOS diode voltage, let VDD's rise from
   ss to ff cancel the diode's fall with temperature and process. At the crossings the
   terms added instead: 0.277 V at ff, 1.3 V, 70 C and 0.326 V at ss, 1.65 V, 0 C, so 6
   and 3 of 16 samples there missed 0.30 V +/- 0.03 V (tia at those crossings). The
   reference is now a fraction of a PNP base-emitter voltage plus a PTAT voltage from an
   8:1 NMOS pair, with no VDD term. The larger CMFB tail that the samples then needed is
   described beside the devices in ``spice/tia.spice``. Over 16 samples the common mode
   stays within 15.9 mV of 0.30 V at tt, ss, ff and at each of them at 1.3 V, 70 C and
   1.65 V, 0 C (tia bench).

First PTAT start-up left the loop off
   A start-up that injected current into the PTAT loop's gate nodes left the loop at zero
   current in transient runs (scratch decks). It now pulls the PMOS gate down until the
   NMOS side conducts, then turns off. With the PNP fed from the loop itself, op also
   found a second state with vref near 0.14 V, so the PNP has its own branch on VBP.
   Without the cascode on the wide side vref moved 6.3 mV from 1.3 to 1.65 V, with it
   2.4 mV.

More g-diode current alone cost common-mode accuracy
   Widening the g diode to 5.5 um on the old 44 uA CMFB tail raised the common-mode error
   to 21.5 mV at ss and 24.4 mV at ss, 1.3 V, 70 C (tia over 16 samples), because the
   output stage's current errors reach the CMFB pair through a smaller mirror ratio. The
   tail went to 55 uA with the g diode at 5 um, which holds both.

Loop phase misread
   Unwrapped phase reported -231 degrees for a loop whose DC return ratio is negative.
   The bench wraps the phase and reports 180 less its magnitude at the crossing.

Start-up bound tripped on offset
   The first start-up check asked for an output difference under 10 mV, which normal
   offset trips (about 15 times the input offset with the switches on). The bound is
   100 mV; a latch sits near a rail.

Loop gain set by a resistor
   The 20 kohm resistors that sensed the first stage's common mode also loaded it: 20.8
   dB of DC loop gain with the switches on, a dominant pole near 0.4 MHz, and a loop gain
   at 2 MHz (t2m) of 2.54 at ss. The resistors are gone; the second-stage replica is two
   halves with their gates on the two first-stage outputs, so the signal cancels in it.
   DC loop gain 37.5 dB at ss, dominant pole near 80 kHz, t2m 3.31 (tia --corner ss).

I/Q gain spread from the second stage
   With the bias already shared, the OTA gain at 2 MHz still differed between the two
   TIAs by 0.36 dB sigma (0.71 degree in transimpedance): Miller compensation into the
   first-stage outputs left the gain depending on the second stage, whose current varied
   13% over samples because the common-mode diodes carried a small difference of two
   mirrored currents. The compensation now returns to the cascode sources, so the OTA
   integrates as gm1/(2 pi f Cc), and the diodes carry about a third of the pair's
   current: 0.30% and 0.153 degree sigma in transimpedance (tia --corner ss, 16 samples).

Common-mode loop at 42 to 46 degrees with Cc at the cascode sources
   The compensation capacitors couple the output common mode into the first stage, and
   the L 0.5 loads on vbq lagged the replica. Those loads are L 0.35 and the CMFB mirror
   is 11x.

Tracking share above one at ff
   With L 0.25 loads on vbq, drain-induced barrier lowering took the replica's tracking
   share to 1.05 at ff, and at 0.76 at ss three of 16 samples failed start-up. L 0.35
   with a 4.75x ratio gives 0.80, 0.86 and 0.93 at ss, tt and ff.

Second-stage current moved by the input common mode at ss
   The tail sits 0.055 V above its saturation voltage at ss, so 30 mV more input common
   mode cut the second stage's current by 12%. More current in the common-mode diodes
   brings it to 6%.

Cascode headroom at ff
   After the first-stage level rose, the cascodes sat 0.02 V above saturation at ff. W
   300 became W 200: 0.04 V.

Zero resistor of 1 kohm
   A second unity crossing near 42 MHz at ss with 41 degrees of margin. The resistor is
   0.74 kohm.

Margin printed for a loop without a crossing
   A loop whose gain never crossed unity printed 180 degrees, so a wrong loop break
   would pass. The bench prints each loop's crossing frequency and a margin of 0 where
   there is none (with the breaks removed on purpose: 0 and 0, twelve loops without a
   crossing).

Common-mode loops judged
   The common-mode row is judged on the loop at the OTA output with RF, CF and the
   output sense broken together, and on the CMFB loop alone. The loop through RF and CF
   alone peaks within 0.7 dB of unity at ff without crossing it; it is printed and not
   judged.

Common-mode reference at the supply and temperature crossings (open)
   The reference is 0.058 VDD plus 0.34 of a diode voltage, which cancels along the
   corners only: 0.277 V at ff, 1.3 V, 70 C and 0.326 V at ss, 1.65 V, 0 C. Over 16
   samples the output common mode misses 0.30 +/- 0.03 V in 6 samples at ff, 1.3 V, 70 C
   (worst 37.8 mV) and in 3 at ss, 1.65 V, 0 C (worst 32.9 mV) (tia at those crossings,
   16 samples). The first-cut circuit was 29 and 21 mV off there without mismatch. The
   switches keep their drive (the level is low where VDD is low), yet the band is
   missed; the reference needs a term that tracks temperature apart from the supply.
   Listed in ``signoff/pending``.

Noise figure over its stretch row: analysis
   A per-device .noise of one TIA at 2 MHz (a scratch copy of the noise deck's set-up:
   both TIAs on one bias branch, 2 pF loads, the path capacitors and 2(100 + 2 Ron) across
   the inputs) put 4.45e-15 V2/Hz at the output at tt: the common-mode load devices 40.4%,
   the NMOS loads 34.9%, the input pair 21.1%, the output resistors 2.7% and RF 0.6%; 1/f
   was 16.9%. The loads' gm was 57% of the pair's, yet they made 3.6 times its noise, and
   the kit's nfet_01v8 gives 2.0 to 2.3 times 4kT gm of drain noise at these sizes. The
   model at ss read 14.96 dB, a noise factor of 31.3 of which the TIAs were 29.4. With
   every load silent the pair and resistors would still leave about 9.5 dB; 8 dB needs
   the pair's own input noise cut by about 40% as well, about 1.6 times its current, or
   0.38 mW more for both TIAs at tt against the 0.14 mW that the power row left. The row
   is out of reach with this OTA at this power; the load noise is what can be had.

Noise attempt 1: degenerated NMOS loads (kept)
   The W 34.4 L 4 loads became W 60 L 2 over 3.5 kohm of res_high_po on a new bias line
   from a quarter-size copy. The TIA's output noise at 2 MHz fell by 28% at tt, 30% at ss
   and 26% at ff (.noise by device), and the model at ss read 13.50 dB against 14.96. One
   TIA drew 1.428 mW at tt against 1.405, the first-stage level moved under 2 mV, and the
   differential margin at ff fell from 61.8 to 60.8 degrees (tia bench, nominal).

Noise attempt 2: common-mode loads at half their current (reverted)
   On top of attempt 1, W 7.5 common-mode devices (about 11 uA each) with the NMOS loads
   taking the difference read 12.17 dB at ss (model). The first-stage level then rested on
   the difference of two large currents: 3% more width in the bias source moved it 10 mV
   and the second-stage current 14% (scratch op at tt). Over 16 samples the output common
   mode reached 25.1 mV from 0.30 V at ss, 1.3 V, 70 C, 5 mV from its bound, and the
   common-mode margin fell to 70.4 degrees in the worst ss sample. Reverted.

Noise attempt 3: common-mode loads at two thirds of their current (kept)
   W 10 common-mode devices (14.6 uA each at tt) with the bias source at W 27.6 keep the
   first-stage level at 0.70 V. With the S11 change below the model reads 12.24 dB at ss
   (11.14 at tt, 11.15 at ff; TIAs 89% of it) in the CI run on commit ae3de70. The row
   stays missed, for the reason in the analysis above, and stands in ``signoff/pending``
   with that figure. Power at tt rose from 5.86 to 5.94 mW.

S11 at ff: analysis
   The model splits the port at ff into 39.2 + j16.3 ohm: with the baseband pair's
   impedance at zero the port is still 24.7 ohm, with the switches' resistance at zero
   15.1 + j7.5 ohm. About 24 of the 39 ohm come from the switches, and the spread from ss
   (107 ohm) to ff comes mostly from Ron and the pulse width, which the TIA cannot change.
   Scaling the pair's impedance by 1.5 gave -8.17 dB at ff and -15.95 dB at ss. Because
   the OTA integrates at the IF, the TIA's input impedance is about j ZF/|A|, so it
   follows RF at a fixed pole.

S11 attempt 1: RF 2.6 kohm, CF 18.5 pF (superseded)
   The model at ff read -7.53 dB and the match bench at tt -10.88 dB. The reactance grew
   with the real part and the model left about -8.0 dB at ff, too close to the row.

S11 attempt 2: RF 2.8 kohm, CF 25.7 pF, pole at 2.2 MHz (reverted)
   The match bench read -8.80 dB at ff, but at ss it gave no figure: the I outputs drifted
   by 1.96% of the tone across the window (limit 1%). The lower pole slows the baseband's
   own settling after the LO starts (a decaying term of 4.5 to 6.7 mV with a time constant
   of 60 to 130 ns at the window's start). Reverted.

S11 attempt 3: RF 3.0 kohm, CF 16 pF, pole kept at 3.3 MHz (kept)
   With the noise changes the match bench read -8.42 dB at ff (48.31 + j23.90 ohm),
   -11.34 dB at tt and -15.80 dB at ss in scratch runs, and the CI run on commit ae3de70
   read the same (-8.42, -11.34 and -15.80 dB), so the stretch row is met at tt, ss and
   ff. The transimpedance rises by 1.5, so the conversion gain rose by about 3 dB (25.3 dB
   at ss) and the blocker rejection with it (29.1 dB at ff).
   Off the corners that the benches run, but inside the row's 1.3 to 1.65 V and 0 to
   70 C, rx at ff, 0 C, 1.65 V read -6.53 dB (the circuit before was never run there), so
   the stretch row is missed there and stands in ``signoff/pending`` with that figure.
   The output common mode at ss, 1.3 V, 70 C, not a row, moved from 15.6 to 22.0 mV from
   0.30 V over 16 samples (tia bench, scratch runs). The loop gain at 2 MHz fell from
   3.30 to 2.33 at ss, which the model reads as a phase-error sigma of 0.38 degree
   against 0.30.

Whole receiver
--------------

Image rejection read from windows that had not settled
   The first landing put image rejection at 27.4 dB in the worst of 16 samples at ss and
   named LO pulse-width mismatch as the cause. The cause was the bench: after 0.4 us of
   settling the I and Q outputs of some samples at ss still drifted by up to 26% of the
   tone across the 0.5 us window, and a ramp over one IF period lands in the IF bin. The
   post script now fits DC and a straight drift together with the tones and refuses a
   window whose drift exceeds 1% of the tone; rx, image and match settle for 0.9 us.
   With the first-cut circuit and the same seeds, 0.9 us of settling gave 34.6 dB in the
   worst sample (samples 4 and 8), gain-error sigma 1.9% and phase-error sigma 1.0
   degree, and a drift under 0.06% of the tone in every sample (rx --corner ss
   --samples 16 on the first-cut circuit with the new post script, a scratch copy).

Direct image ratio held to agree with the one-tone figure
   The image bench runs the wanted tone alone and then the image tone alone at the same
   level. In the ``.ci/run`` on commit e6bc553 the direct ratio of the two runs' wanted
   sequences read 57.2 and 58.9 dB at tt samples 1 and 2, where the one-tone figure of
   the first run read 52.5 and 48.8 dB, and an own row demanded agreement within 1 dB.
   The row was wrong, not the receiver. An LO quadrature error theta and a baseband I/Q
   phase difference phi enter the one-tone figure as theta + phi and the direct ratio as
   theta - phi, so the two differ by design and either can be the lower; a receiver with
   only one of the two errors gives equal figures. ``tests/test_image.py`` holds both
   orders on synthetic outputs and ``tests/test_model.py`` the same on the harmonic
   transfer function. The agreement row is gone. The direct ratio is now held to 30 dB
   in every sample of the ss run by the model, fed with each sample's block simulations
   (``image_direct``), and checked against the transistors in two ss samples on the image
   bench (``image_direct_transistors``, ``image_direct_model_error``). The earlier notes
   blamed the mixer's transparency and called the one-tone row the safe one; no run
   showed either, and both are withdrawn.

Settling bound by the TIA's common-mode start-up
   With 0.5 us of settling the worst ss sample drifted 9.8% of the tone across the window
   and 0.82% with 0.7 us (rx saved from zero, ss samples 1 to 4). The output common mode
   came up late: the CMFB's g diode sat 0.51 V below its final value at 0.3 us and the
   common mode reached its level near 0.4 us, and only then did the mismatch offsets
   settle, with about 80 ns (RF CF is 48 ns, slowed by a loop gain of 2 to 3 near 3 MHz
   at ss, then the 48 ns output pole). The fixed pull-up of the second stage beat its
   NMOS by only 13 uA at ss, so the common mode rose from the ramp at about 0.7 V/us.
   The fixed pull-up is now W 84 (36 uA surplus at ss) and the CMFB's fixed sink W 4.4,
   which keeps the common mode within 1.8 mV of 0.30 V at tt, ss and ff; the tia bench's
   start-up time at ss fell from 381 to 303 ns, the common-mode margin rose to 73 degrees
   or more in every sample, and each TIA draws about 0.04 mW more at tt. rx now settles
   0.75 us: at 0.7 us the worst of the 16 ss samples drifted 0.68% (sample 11), and 0.8 us
   had been needed before. The offsets' own 80 ns tail is what remains; it is set by the
   baseband poles that the blocker row needs.

Time step of 40 ps
   A 40 ps step read image rejection 1.7 dB high in ss sample 2 and raised the drift
   floor, for 7% fewer time points than 30 ps: the clock and LO edges set most of the
   steps. rx, image and match run at 30 ps, which reads gain within 0.02 dB, image
   rejection within 0.2 dB, leakage within 0.04 dB and S11 within 0.12 dB of a 20 ps run
   (ss samples 1 and 2).

S11 measured at zero IF
   The match bench measured a tone at fs itself, which lands at DC, where the port
   impedance depends on the tone's phase against the LO (-5.6 dB at ff at 402 MHz against
   -9.5 dB at 405 MHz). S11 is now read where the receiver listens, at fs + 2 MHz: from
   the wanted tone in every rx run, and from a 20 mV tone in the match bench, whose
   stretch row reads it. The band's upper end (LO 403 MHz, tone 405 MHz, a scratch run)
   read within 0.06 dB of the lower end at tt, ss and ff.

Match drift does not fall with the tone level
   A 20 mV tone in the match bench did not cut the drift share tenfold against the rx
   bench's 2 mV: at ss it drifted 2.4% after 0.5 us, because the tone's own start-up
   transient scales with it. The match bench settles 0.7 us.

Crossing rows repeated the nominal corners
   The crossing rows ran every pairing of 1.3 and 1.65 V with 0 and 70 C at ss and ff,
   so ss at 1.3 V, 0 C and ff at 1.65 V, 70 C ran twice. The rows now cover the other
   six pairings, and rows of the same bench and conditions share one run.

Benches and measurement
-----------------------

Window start not saved
   ``.tran`` with a start time saves its first point after that time (4.0000312e-7 s for
   a 0.4 us start), so the measurement refused the window as not covered. The rx and
   match benches now save from a little before the window.

Window length rounded
   ``echo $&`` prints six digits, so a window of 1/(3 MHz) came out as 3.33333e-7 s and
   failed the whole-period check. The match bench passes the number of periods and the
   script computes the window.

Time points merged in the waveform file
   With 1.4 us runs, ``wrdata`` at seven digits wrote two time points 0.5 ps apart as the
   same time, and the reader refused the file (rx at tt, 0 C, 1.65 V). The decks now write
   twelve digits.

Image figures that the simulator cannot resolve
   Without mismatch at tt the image sits about 61 dB below the wanted tone, and the direct
   and one-tone figures read 61.2 and 63.7 dB (image at tt, a scratch run): a difference
   of one part in ten thousand of the wanted tone, the order of the transient's tolerance.
   The image bench runs mismatch samples, at ss, where the image sits 40 to 50 dB down.

Clock power read as the sources' net energy
   The first clock-power figure took the mean of the source voltage times its current:
   0.011 mW at tt, because the pins push charge back while the source is still high. The
   next counted the charge drawn only while the source sat above VDD/2 (0.18 mW at tt),
   but with 60 ps edges about half of it flows below. The figure is now the positive
   current that each source delivers, over whole clock cycles, times VDD (0.344 mW at tt,
   rx with the 0.8 us settling), which a test on a capacitor charged through 50 ohm by
   finite edges checks against C V^2 f; the net energy is printed beside it.

Studies voided by an unsaved vector
   ``wrdata`` of a vector missing from ``.save`` (``v(srcp)``), and later of a pin name
   instead of its top-level node (``v(xdut.ibias)``), voided 1.4 us runs after they had
   finished. A new deck is run for a few ns first.

``.meas`` results in a control block
   Results of ``.meas`` lines in the netlist part are not vectors inside ``.control``,
   which voided a run that used them there. Benches that need them use ``meas`` inside
   the control block.

Model
-----

Rectangular gates converged slowly
   With ideal rectangular gates and no RF-node capacitance, the harmonic series converged
   slowly: a 2 degree LO error read 1.8, 2.0 and 2.3 degrees of I/Q phase at 24, 40 and 80
   harmonics. Each gate now has an edge time fitted to the measured conductance (its
   coefficients fall as 1/m^2), and the RF node carries its extracted capacitance; 40
   harmonics then read gain within 0.02 dB of 80 (``tests/test_model.py``).

Gate width from the peak conductance at ss
   The block deck first took each switch's on-conductance as the mean of g(t) above 90%
   of its peak. At ss the final inverter's output is kicked about 70 mV above VDD at the
   end of every pulse, so the peak sits 16% above the DC conductance and the width came
   out at 14.7% of the period instead of 17.0%. The model's gate now has the width that
   carries the measured charge, integral(g dt), at the DC on-resistance, its centre from
   the phase of g(t)'s fundamental and its edge from the fundamental's size.

Independent TIA draws overstated the I/Q error
   The first Monte Carlo drew each TIA's input admittance and transfer apart, with the
   spread of the mismatch seeds: 3.5% of I/Q gain-error sigma at ss and 27.6 dB in the
   worst of 16 draws, against 0.52% and 42.9 dB on the transistors. The shared bias branch
   moves both TIAs' gain alike (5% from seed to seed), and the OTA's gain moves admittance
   and transfer together, while the closed-loop transimpedance, their ratio, rests on the
   feedback network. The draws now give the Q TIA its admittance and transimpedance
   against the I TIA's (1.4% and 0.15% sigma at tt), and each seed's common move of the
   switches and pulses is taken out; the model's gain-error sigma at ss is 0.82%.

Block decks drew other devices than the rx run
   Mismatch draws in ngspice go by the order of the devices in the netlist. The first
   block decks held only their block, so in mismatch sample k they drew other numbers
   than the rx run of sample k, and the model's sample could not be set against the
   transistors'. Each deck now places the whole receiver before any other kit device. In
   ss samples 1 to 4 the model then read the one-tone figure within 0.2 to 1.0 dB of the
   rx run (48.1 against 47.8 dB, 44.0 against 45.0, 42.8 against 43.0) except sample 3
   (58.3 against 64.4, both far above the limit), and leakage within 1 dB (model at ss
   with 4 samples and the rx settling study, scratch runs). Each nominal corner's decks
   take about 100 s of processor time instead of 52.

Model against transistors compared in dB near 60 dB
   The first check of the model's direct ratio against the image bench held the two
   figures within 3 dB. In ss sample 1 the transistors read 60.9 dB and the model 76.6
   dB, while sample 2 read 55.1 against 53.7 dB (image bench at ss, 2 samples, a scratch
   run). Near 60 dB both images sit a thousand times below the wanted tone, where the
   transient's own tolerance lies (without mismatch at tt the two transistor figures
   differ by 2.5 dB there). The row now holds the difference of the two image-to-wanted
   ratios at least 20 dB under the 30 dB limit (-50 dBc); those runs read -62.5 and
   -70.2 dBc. The difference in dB is still printed.

Block decks aborted at ff outside sign-off
   At ff, 70 C one divider device (w 6, nf 2) has a negative mobility in the kit's
   parameter check and ngspice aborts, unless it reads the start-up lines that sign-off
   passes (no model check, HSPICE compatibility). The block runner uses sign-off's file
   where it is given one and writes the same lines otherwise.

Switch offsets matched at fs alone
   Path offsets set so that the switches' current into the held port matched the model's
   at fs alone read the ss leakage 11 dB low at nominal (-97.9 dBm against -87.0 dBm in
   rx; scratch block runs). The port's 2fs, 3fs and higher content mixes back to fs
   through the switches. The offsets now put on the port the tone that the whole current,
   to order 40, puts there in the model's network, which reads -88.3 dBm.

TIA current in the lo deck's ammeters
   The unbiased TIAs' feedback resistors carry about -38.7 uA into every baseband ammeter
   of the lo deck, and it drifts between the two windows. Its P-to-N difference swamps
   the switches' own DC current of a few tens of nA, so switch offsets are taken from the
   RF sources' currents, which no TIA reaches. The same drifting current sits under the
   measured g(t) and may bias the pulse widths by up to about 2%; not examined yet.

Layout of the quad
------------------

Tap contacts overlapped at the ring corners
   Where the substrate ring's sides crossed the horizontal tap strips, contacts of both
   overlapped (KLayout licon.1, .2, .3; Magic licon.1, .2). The sides are drawn as
   segments between the strips.

li1 notches at the ring joints
   li.3 and li.c2 flagged notches where li1 of the ring met the strips. li1 now covers the
   whole tap.

Gate-bar contact not enclosed by poly
   At the last finger of each final inverter the gate-bar contact sat at the poly's end
   (Magic licon.1, licon.8). The bar now runs 0.08 um past the contact.

Inverter output hop past the bus end
   The output hop of the final inverters was drawn on the wrong side of the met2 bus end
   (via2.4_a, m3.4_a, met3.2); the sign of the offset was wrong.

Mesh over the capacitors
   A met4 mesh over the MIM array, tried to cut the extracted coupling between the met4
   sheet and the bottom plates (Magic counts it though the top plate screens it), gave
   met4.5a errors and only 1.60 against 1.83 pF. The sheet stays solid; the extracted
   path capacitors read about 4.6% high for it.

Second via per strip too near the metal end
   A second via1 per source and drain strip violated via.5a; the strip's met1 now runs
   the whole finger height.

LO routes of unequal length
   The first four LO routes differed by 1 um (80.31 against 81.31 um). Lines now start at
   the outer riser, hops end at the inner one, and the risers share one length: each
   route is 88.31 um.

Switch resistance with the wiring's resistance
   Sign-off extracts capacitance only, and there Ron at ss was 17.65 ohm against the
   20 ohm budget, but with the wiring's resistance extracted as well it read 22.62 ohm
   (quad bench at ss on an rc extraction, now ``make quad-rc``). About 2.1 ohm a side lay
   between the port and the fingers, 0.6 ohm of it in the diffusion contacts, and an open
   strip at each row end added about 0.9 ohm to path 1. The rows now repeat their period
   instead of mirroring it, so no strip carries two fingers of one switch, a dummy finger
   on VSS closes each row end, the buses are 1 um wide with three vias a strip, the
   baseband risers are 3.3 um of met3 and met4, the RF bars 5 um of met5 and the trunk
   8 um of met5. With the 112 um switches that wiring read 20.53 ohm, still over, so the
   switches are now 120 um: 19.26 ohm with the wiring (``make quad-rc``) and 16.45 ohm on
   the capacitance-only extraction that sign-off holds. The price is about 6% more
   final-inverter power (1.52 against 1.44 mW at tt on the quad bench) and 14% more
   RF-node capacitance with every path off (0.488 against 0.427 pF at ss).

Dummy capacitor ring moves the I/Q difference little
   Paths 1 and 3 sit in the outer columns of the MIM array, so their units lacked a
   neighbour on one side. A ring of 10 um dummy units with both plates on VSS now
   surrounds the array (LVS drops them as shorted devices). In Magic's extraction it
   moves the path capacitances by 8 fF (I) and 6 fF (Q) out of 46.4 pF, and the I-minus-Q
   difference stays -0.05%, because the remainder is wiring (BQP to BQN couples 1874 fF
   against 1833 fF for BIP to BIN). Magic does not model the etch and fringe effects that
   the ring is there for, so the extraction cannot show its benefit.

Power-up sequencer and its logic
--------------------------------

Flow's first run missed setup by 1.72 ns
   The 10 ns bound on the asynchronous inputs (``set_max_delay -ignore_clock_latency``)
   also covered EN to READY, the one combinational path. Both 4 ns port budgets counted
   against it, and OpenSTA keeps the reference pin's clock arrival (1.3 ns at the slow
   corner) in despite the option, which left less than the 2.4 ns that the path takes at
   the slow corner. The bound now reaches only the registers' data and clear pins
   (``flow/cuniq_seq/constraint.sdc``); EN to READY keeps its setup and hold checks under
   the port budgets.

Delay cells on the ports
   Left to itself, the flow's port buffering put ``clkdlybuf4s50_1`` on every port, 4.4 ns
   at the slow corner. ``BUFFER_PORTS_ARGS`` names ``sky130_fd_sc_hd__buf_2`` instead.

The flow's scripts lost PyYAML under CI
   CI puts its virtual environment first on PATH, and the flow's own Python scripts then
   ran there without PyYAML. ``flow/run.py`` takes the environment's folders off the
   flow's PATH, and ``.ci/run`` installs ``python3-yaml`` for the machine's Python. The
   first CI run with the flow (commit 9bb9368) still failed at synthesis, because the flow
   runs its scripts with PYTHON_EXE where it is set, and ``.ci/run`` sets it to the
   environment's Python for the klayout module. ``flow/run.py`` now sets PYTHON_EXE to the
   python3 whose PyYAML it checked; run with PYTHON_EXE naming the environment's Python
   and that folder first on PATH, the flow then finished.

Each reference clock rise counted twice
   With the input bridge's two thresholds at 0.5 and 1.0 V, every CLK edge passed through
   an unknown state, and Icarus took both 0 to X and X to 1 as rising edges: the
   sequencer released DIV_RST at 49 ns instead of 91 ns (a scratch deck of CLK, RST_N and
   EN into d_cosim, printing the RTL's registers). The bridges now have one threshold at
   VDD/2.

Vector bits in the other order
   d_cosim's Icarus shim takes the first node of an instance's vector as the vector's top
   bit, so the first deck fed EN to CLK and read READY as DIV_RST; READY stood high from
   1 ns. The instance lists its nodes from the top bit down (``benches/sequencer.inc``).

Icarus can't restart inside one ngspice
   The image deck ran the wanted tone, then ``alterparam`` and ``reset``, then the image
   tone. With d_cosim in the circuit the second run never started (a scratch deck with a
   ``reset`` between two runs hung until stopped). The image bench now runs the deck
   twice, with ``image_tone`` 0 and 1, in two ngspice processes (``model/image.py``).

Bridges cut the truncation tolerance
   ngspice sets trtol to 1 whenever an XSPICE device is in the circuit (a 200 ns RC deck
   took 407 time points with one input bridge and 277 without). The rx, image and match
   decks, whose time step and settling were set at ngspice's trtol of 7, say
   ``.option xtrtol=7``. The lo deck keeps 1 and lets the step grow to 100 ps: on the
   former lo deck at tt and ss nominal (scratch copies) this read the I/Q width within
   0.02% of the period, the crossing within 0.001 VDD and the divider delay within 0.5 ps
   of the fixed 4 ps step, in about half the time, and the new lo run, with the 78 ns
   before its rail comes up, took 8.5 s at tt against 9.5 s before.

Divider state counted from the RST pin
   The first release sweep counted the divider's state in CKP rises from the fall of RST
   at the pin. At ss with ``rel_phase`` 3, RST fell 70 ps before a CKP rise, inside the
   retimer's first register's setup time (about 130 ps at ss), which took the release at
   the next rise: the divider started one clock period later and the count read -1,
   although the divider started exactly as at the other phases. Any synchroniser does
   this for an edge inside its aperture. The state is now counted from the retimed
   release (``rst_r``), and a row holds where that release falls in the 2fs period.

Output through a transmission gate too slow
   The first ``rstsync`` drove RSTO from a NAND of flop 2's slave node: RSTO fell 385 ps
   after the CKP rise at ss, past the 311 ps quarter period. The slave's 3 um
   transmission gate had to charge the NAND's 14 um of gate from mb2, which dropped from
   1.31 to 0.93 V by charge sharing. Flop 2's slave is now a clocked inverter with CKP on
   the N next to RSTO (N 4u each): 115 ps at ss, 121 ps in the worst of four samples.

CKN loaded 4 fF less than CKP
   With the output stack's P on CKN next to RSTO, its channel hardly formed while the P
   on mb2 was off, and CKN took 88.9 fF against CKP's 93.0 (ss). The P on CKN now sits
   next to VDD: the two phases differ by 0.1 to 0.7 fF.

Flop 1 decided too early in the period
   A release 144 ps before a CKP rise (one of eight phases of a bench release) counted
   only at the next rise at ss, nominal and in four samples: flop 1's setup (RST through the
   master's gate, NOR and inverter) was over 155 ps. At 1.3 V, 0 C an ss P carries 48
   uA/um against the N's 172, and VDD hardly exceeds Vtn plus the magnitude of Vtp, so every rising node
   waits until its input is near a rail. A NAND in the master's feedback with an
   inverter skewed high gave 57, 77 and 132 ps (ff, tt, ss); masters written
   differentially or through a local rstn were slower (157 to 230 ps at ss). Flop 1
   now runs on CKN and CKP inverted, one gate delay late at every corner: it decides
   19 to 24 ps (ff) and 63 to 77 ps (ss) before the CKP crossing, in the nominal corners
   and four samples of each (scratch lo decks with a bench release at eight phases).

Slow set at ss
   RSTO rose 290 ps after RST at ss through a 6u set P. The set P is 12u/4f and its
   inverter's N 2u: 198 ps at ss, 93 ps at ff.

Sign-off and CI
---------------

CI over its processor-time aim (see the entry below)
   With the sequencer in the whole-receiver runs, the CI on commit ebc1679 spent 190.0
   processor-minutes in sign-off against the aim of about 150 (148.6 before). The retimer's
   55 clocked devices cost about 18% of each whole-receiver run (0.3 us scratch copies of
   the rx deck at tt: 53.0 s with ``rstsync``, 44.8 s without), the later window 5%, and
   the bridges and Icarus about 4%. A retimer with fewer devices was the fix named then;
   the entry below finds the larger cause in the quad's netlist.


Lock check failed beside the locked limits
   The clean-clone CI check was run with nothing beside the clone, where ``signoff``'s
   lock check has no folder to compare and stands not applicable. Run beside the folder
   of locked limits, the check compares every file there, and that folder holds a short
   note named ``README.md`` besides the limits file; the project's README.md described
   CUNIQ, so the lock failed and CI with it. For one landing the project kept README.md
   as the unchanged copy of that note and its own README in ``README.rst``. The locked
   folder now holds only the limits file, so README.md is the project's README again.
   The clean-clone check is run from a clone placed beside the locked folder, as CI
   places it.

CI processor time far over its aim (open: 185.5 processor-minutes against about 150)
   The CI run on commit 612b4d1 spent 315.8 processor-minutes and 60.1 minutes of wall
   time on 8 cores (190.0 and 36.2 on ebc1679), so a 2-core machine would need about
   160 minutes. Run alone after CI, the rx deck at tt took 366 s with the present quad and
   TIA reference against 343 s with those of d471127, so the circuits added about 7%; the
   rest came with the machine's speed and load in that run. The cause of the high base
   was the quad's netlist: Magic writes each finger as a device, 200 fingers for 18
   transistors, and ngspice evaluates every device at every iteration (load time was 70%
   of an rx run). Scratch copies of the CI deck at tt, a few at a time: 294 s as extracted,
   186 to 201 s with the fingers merged, 178 s with the quad's schematic, 239 s without the
   retimer, and 203 s with the retimer in place but its clocks held. So the retimer costs
   by its device count, not by its toggling, and gating its clock buys no processor time.
   Fix: ``layout/reduce.py`` merges the fingers that share their nets, model, width and
   length into one device with nf and the summed widths and junction areas, and
   cuniq.toml's quad takes that netlist, which signoff matches against the schematic.
   Gain moved 0.001 dB and power 0.1% at tt; Ron at ss 16.36 against 16.45 ohm. The model
   bench's rx run and the match bench open their window at 0.55 us behind the drift gate,
   and the image bench's rows come first so that its long runs start early. The CI run on
   85d8882 took 29.0 minutes and 185.5 processor-minutes, still over the aim of about 150;
   the tia bench's 83 runs (1973 s) are now the second largest share after rx.
   The CI run on ae3de70 read 57.3 minutes and 264.8 processor-minutes while sharing the
   machine with other simulations; its rx iterations matched 85d8882's and only the load
   time per iteration rose, so it is not a figure of the benches.