Design review
=============

The plan was reviewed twice before any circuit was drawn. Each reviewer had only the
specification and the architecture, worked concrete cases by hand, and reported faults
that could be shown with a failing case. The plan was fixed as the table says. The last
column names the bench or run that shows the case in the project, or says plainly that it
has not been run yet.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 26 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - With Q lagging I at the divider and path 2 on BQP, the wanted tone comes out with
       Q leading I, so the function figure reads 0 and image rejection reads about -30 dB.
     - serious
     - Path 2 on BQN and path 4 on BQP. One convention everywhere: Q lags I on the
       wanted tone.
     - rx at tt (``q_lag_deg``, ``function``); ``tests/test_measure.py`` checks a tone of
       known sign and that swapping I and Q inverts the image rejection. The image bench
       runs the image tone alone on two ss samples: the image comes out in the image
       sequence, and the direct ratio is held to 30 dB (own rows
       ``image_direct_transistors``, ``image_direct``).
   * - 2
     - RF CF is the only designed pole and the path capacitors give a second one near
       50 MHz, so the blocker 20 MHz away is only 12 to 15 dB down.
     - serious
     - A passive RC pole after each TIA, both poles at or below 3.3 MHz at tt.
     - tia bench (transfer at 2 and 20 MHz) and rx (``blocker_db``), at tt, ss and ff in
       ``signoff run``.
   * - 3
     - TIA offset reaches the source at fs as 0.64 to 0.75 of the combined I and Q offset;
       with 0.8 mV sigma per TIA about 30% of seed sets fail the leakage row.
     - serious
     - Offset sigma at most 0.45 mV per TIA; the 0.64 factor goes into the model.
     - rx mismatch run at ss (``fs_leakage``, with ``dc_i_mv`` and ``dc_q_mv`` printed per
       sample). ``tests/test_model.py`` holds the 0.64 factor for an ideal TIA at the ss
       switch resistance, and the model bench prints ``port_per_tia_offset`` with the
       corner's own switches and TIAs at tt, ss and ff.
   * - 4
     - At ss, 1.3 V, 0 C the PMOS pair leaves the tail 0.12 V at a 0.35 V common mode.
     - serious
     - Common mode 0.30 V +/- 0.03 V, pair n-well tied to its source, NMOS second stage.
     - tia bench prints the tail's VSD less VDSAT and the pair's drain margin, at tt, ss
       and ff.
   * - 5
     - At power-up the second-stage PMOS pulls both outputs to VDD, RF drags the inputs up
       and the pair stays off.
     - serious
     - CMFB acts on the second-stage NMOS; every bench starts from a supply ramp.
     - tia bench start-up transient with the outputs first held at VDD (``startup_ok``);
       rx function from a ramp.
   * - 6
     - A loop gain of 8 at 2 MHz buys under 1 dB but costs 6.6 to 8 mW; the feedback factor
       at crossover is CF/(CF + 4C).
     - serious
     - Loop gain at least 3 (GBW about 100 MHz), about 1 mW per TIA.
     - tia bench (``t2m``, phase margins); rx ``power_tt``.
   * - 7
     - A common-mode loop measured with the path capacitors to ground would pass on a
       circuit that is not built: they are differential, and the source is 2(100 + 2 Ron).
     - moderate
     - tia bench with differential path capacitors, 2(100 + 2 Ron), parasitics only in
       the common-mode network, and a case with the LO stopped.
     - tia bench, both source cases, both loops, at tt, ss and ff. Small DM and CM steps in
       rx have not been run yet.
   * - 8
     - At ff adjacent phases cross near VDD/2, above the switch turn-on level, so two
       paths conduct at once.
     - moderate
     - Final inverters skewed so adjacent phases cross below 0.35 VDD; overlap defined at
       the turn-on level.
     - lo bench at tt, ss and ff (overlap above 0.6 V); rx ``overlap_ps``.
   * - 9
     - 1.5 us at 806 MHz is about 2.4e5 time points, 5 to 8 minutes a run, so the CI aim
       of 30 minutes can slip.
     - moderate
     - fs = 402 MHz with a 0.5 us window; circuit faults aimed at the short benches.
     - ngspice's analysis time of rx at tt and the wall time of ``signoff run`` are in the
       README.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 26 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 10
     - With the CMFB on the second stage only, the first-stage output level is set by half
       the tail current matching each NMOS load. 3% mismatch on 100 kohm moves it 150 mV,
       which changes the second-stage current several times over; nominal corners would
       pass and the fault would show only in the mismatch run.
     - serious
     - The first stage has its own common-mode load: cross-coupled NMOS pairs that sink
       equal currents from both outputs, so the level no longer rests on current
       matching, and the second-stage PMOS loads copy a replica of the second-stage NMOS
       at that level. The second-stage CMFB stays. The midpoint-gate form of the review
       was tried and gave 25 degrees on its own loop.
     - Held. The first cut showed the case in the whole receiver (rx at tt: outputs at
       3 mV, function 0), not on the TIA bench. The tia bench now prints
       ``stage1_cm_v``, starts from a plain ramp and from outputs held at either rail,
       and takes ``pm_cm_deg`` as the worst common-mode loop. The project's rows
       ``tia_startup`` and ``tia_common_mode`` hold it in 16 mismatch samples at tt, ss
       and ff.
   * - 11
     - The two TIAs share one bias pin, so each mirror gets half the bench current, while
       the single-TIA bench fed the whole current: the stability rows would describe an
       amplifier at twice its current in the receiver.
     - serious
     - The bias current is given per TIA in one parameter (``ibias_tia``); the receiver
       benches feed twice it at IBIAS and the tia bench exactly it.
     - Held for the plan; built in from the first cut, and changed by case 13: one bias
       branch (``spice/tiabias.spice``) now serves both TIAs. ``spice/bias.spice`` holds
       ``ibias_ref``, the current into that branch, and every bench (rx, image, match and
       tia, which loads the branch with both TIAs) feeds exactly that.

Review of the first landing
---------------------------

One reviewer read the landed netlists, benches, measurement code and a CI run, and reran
the rx bench with a later window; the rx bench was also rerun at ss with 0.9 us of
settling, and the tia bench at ss with the bias moved 5%. The figures of the last column
are from the runs named in the README's results table unless a run is named here.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 26 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 12
     - The rx window started before the outputs settled: at ss the I and Q outputs of
       some samples drifted by up to 26% of the tone across the window, and a ramp over
       one IF period lands in the IF bin. The open image-rejection row (27.4 dB) was this
       artefact.
     - serious
     - The post script fits DC and a straight drift with the tones, prints the drift as
       a share of the tone and refuses a window whose drift is over 1%. The rx, image and
       match benches settle for 0.9 us.
     - ``tests/test_measure.py`` (a ramp under a tone, a decaying exponential that has
       and has not settled, drift on Q alone) and ``tests/test_image.py``,
       ``tests/test_match.py``; rx prints ``drift_i_pct`` and ``drift_q_pct`` in every
       sample.
   * - 13
     - Margin on the settled I/Q error: the gain error followed the Q-minus-I pulse-width
       difference, and the phase error pointed at the TIAs, each with its own bias diode.
     - serious
     - Every pulse edge retimed by the 2fs clock in the phase generator (the divider only
       picks the phase); one bias branch (``tiabias``) for both TIAs, so they differ
       only by their own mirrors; the OTA's first stage reworked so that it integrates
       at 2 MHz; TIA capacitors split into units of at most 40 um.
     - rx over 16 samples at ss on the extracted quad (the I/Q error budget in
       ``doc/iq_budget.rst``, made by ``measure/iq_budget.py``); the rx bench prints the
       pulse-width and centre errors per sample (``lo_width_err_pct``,
       ``lo_centre_err_deg``) and the tia bench the I-minus-Q difference of the two
       TIAs on one bias branch.
   * - 14
     - The divider woke in either state under mismatch: the I output's phase sat near
       -10 degrees in 7 samples at ss and near 171 in 9.
     - serious
     - A reset input RST (active high) forces one state; the benches hold it through the
       supply ramp and release it in the middle of a CKP-high half period.
     - lo bench over 16 samples at tt, ss and ff prints the state and the start time
       (own row on the state); the planted divider fault leaves the reset without effect
       and that row catches it.
   * - 15
     - LO overlap was checked only without mismatch, and the mismatch run only at ss.
     - serious
     - ``lo_overlap`` and ``lo_gap`` over 16 samples at tt, ss and ff, with the turn-on
       level taken from the lvt switch threshold at ff, 70 C, plus the common mode.
     - lo bench rows with 16 samples at each corner.
   * - 16
     - The RF common mode swings at the switching rate and reaches a few mV at fs,
       hidden by the floating balun centre; the leakage row counts only the differential
       part.
     - moderate
     - rx prints the port's common mode at fs, 2fs and 4fs and its peak-to-peak swing,
       and ``leak_balun_dbm``: the differential leakage plus the common mode at fs
       through 20 dB of balun rejection, added in phase. No decoupling was added.
     - rx in every sample (``rf_cm_fs_mv``, ``rf_cm_2fs_mv``, ``rf_cm_4fs_mv``,
       ``rf_cm_pp_mv``, ``leak_balun_dbm``). The swing sits at 4fs (about 30 to 40 mV),
       where the four switching events of each period fall.
   * - 17
     - A loop with no unity crossing printed 180 degrees as a margin, so a wrong loop
       break would pass.
     - moderate
     - The tia bench prints each loop's crossing frequency and gives no margin where
       there is none.
     - tia bench at tt, ss and ff.
   * - 18
     - The bench clock's power into CKP and CKN lies outside the power row.
     - minor
     - rx prints ``clock_mw``, the charge the clock sources deliver while high times
       VDD, and ``clock_net_mw``, their net energy; the README gives it beside the power
       row.
     - rx at every corner.

Review of the second landing
----------------------------

One reviewer read the landed netlists, benches, measurement code, the layout script and a
CI run, reran the lo bench with a clock off its ideal shape and one TIA sample at 70 C,
reran the rx bench at ss with a 1% clock duty error, and released the divider's reset at
eight phases of the clock. Case 25 was worked with the sequencer, and cases 21, 23, 26
and 28 with the datasheet.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 26 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 19
     - The I paths take CKP's high halves and the Q paths CKN's, so the clock's duty
       error is an I/Q pulse-width error: 1% of duty took the worst of 8 ss samples from
       42.9 to 31.4 dB, and no row stated what clock the receiver needs.
     - serious
     - The model sweeps image rejection against duty and skew over 16 fixed-seed draws
       at ss. The stated clock tolerance is CKP high for 50% +/- 0.25% of the period and
       CKN within 8 ps of CKP: a quarter of the duty and half of the skew at which the
       worst draw reaches 30 dB, the duty held tighter so that the pulse-width
       difference stays within the I/Q budget's 3%.
     - model bench at ss (``clock_duty_reach_pct``, ``clock_skew_reach_ps``, row
       ``model_clock_tolerance``); lo rows ``lo_overlap_clock`` and
       ``lo_iq_width_clock`` over 16 samples at ss and ff with the clock at the
       tolerance; ``make clock-tolerance``, rx over the 16 ss samples at the tolerance,
       recorded in the README.
   * - 20
     - An LO quadrature error and a baseband phase difference enter the one-tone figure
       as theta + phi and the direct ratio as theta - phi, so the image_direct row's 1 dB
       agreement was wrong by design, and its pending reason blamed transparency.
     - moderate
     - The agreement row is gone. The direct ratio is held to 30 dB in every ss sample
       by the model fed with each sample's block simulations, and checked against the
       transistors in two ss samples; the failure note is rewritten.
     - rows ``image_direct`` (model, 16 ss samples), ``image_direct_transistors`` and
       ``image_direct_model_error`` (image bench, 2 ss samples); ``tests/test_image.py``
       and ``tests/test_model.py`` hold the theta + phi and theta - phi case.
   * - 21
     - Ron is 22.6 to 23.2 ohm at ss with the wiring's resistance extracted, against the
       20 ohm budget, while the sign-off's capacitance-only extraction reads 17.65 ohm.
     - moderate
     - Heavier buses, risers, RF bars and trunk, a dummy finger at each row end, and
       switches 120 um wide instead of 112, because the wiring alone left 20.53 ohm.
       The sign-off row stays on the capacitance-only extraction (16.45 ohm).
     - ``make quad-rc``: the quad bench at ss on an rc extraction, 19.26 ohm (22.62
       before); ``doc/failures.rst`` records the steps.
   * - 22
     - The clock power counted the source current only while the source sat above
       VDD/2, about half the charge with 60 ps edges.
     - moderate
     - The positive current that each clock source delivers over whole cycles, times
       VDD.
     - ``tests/test_measure.py``, a capacitor charged through 50 ohm by finite edges
       against C V^2 f; rx ``clock_mw`` at every corner.
   * - 23
     - The common-mode loop read 57.3 degrees in one ss sample, because the CMFB's g
       diode carried only about 1 uA.
     - moderate
     - The larger fixed pull-up of the second stage (made for the start-up time, see
       ``doc/failures.rst``) left the g diode about 3 uA at ss. With the new reference the
       CMFB tail grew from 44 to 55 uA and the mirror went from 11x to 9x, so the g
       diode carries 4.1 uA at ss and 2.55 uA in the lowest of 16 samples (1.9 before).
     - rows ``tia_pm_dm_samples`` and ``tia_pm_cm_samples`` over the 16 samples at tt,
       ss and ff that the tia bench runs for its start-up rows, and ``tia_startup`` in the
       same samples; the tia bench prints ``g_diode_ua``.
   * - 24
     - S11 was measured at zero IF, where the port impedance depends on the tone's phase
       against the LO.
     - moderate
     - S11 at the channel offset, fs + 2 MHz.
     - rx prints ``s11_db`` at every corner; the match bench (stretch row) runs one
       20 mV tone at fs + 2 MHz at tt, ss and ff.
   * - 25
     - Released at eight phases of the clock, the divider's start state flips for
       releases while CKN is high (three of eight at ss, one at ff).
     - moderate
     - ``rstsync`` between the RST pin and the divider: RST sets its output at once, and
       two registers on CKP release it just after the second CKP rise that finds RST
       low, early in CKP's high half, where the divider starts cleanly. RST itself now
       comes from the sequencer through a kit buffer.
     - lo bench with the sequencer's reference clock moved over eight phases of one
       2fs period at ss and ff: rows ``lo_release_phase`` (state counted from the
       retimed release), ``lo_release_phase_retimed`` (where that release falls) and
       ``lo_release_phase_order``; ``lo_release_retimed`` over the 16 samples at tt, ss
       and ff.
   * - 26
     - The TIA common-mode reference misses 0.30 +/- 0.03 V at the supply and temperature
       crossings in 6 and 3 of 16 samples.
     - moderate
     - A reference with no term in VDD: a fraction of a PNP base-emitter voltage plus a
       PTAT voltage (an 8:1 NMOS pair near weak inversion over a res_high_po), both set
       by resistor ratios, so the temperature terms cancel each other at any supply.
       It reads 0.301 to 0.307 V over the 27 points of tt, ss, ff, 1.3 to 1.65 V and 0 to
       70 C (op, a scratch deck).
     - rows ``tia_common_mode_lowrail_hot`` (ff, 1.3 V, 70 C) and
       ``tia_common_mode_highrail_cold`` (ss, 1.65 V, 0 C) over 16 samples; the tia bench
       prints ``vref_v`` and ``vref_max_v``.
   * - 27
     - CI spent about 250 CPU-minutes in ngspice, past what a 2-core machine finishes
       in 120 minutes.
     - serious
     - rx settles 0.75 us instead of 0.9 (after the TIA start-up change) at a 30 ps
       step; lo runs half as long at a 4 ps step; S11 from one cheaper run; no crossing
       run repeats a nominal corner; the image bench checks the model on two samples.
       No locked row lost a corner or a sample.
     - ``.ci/run`` prints the sign-off CPU time and the wall time; on commit 8bf9408
       they read 148.6 processor-minutes and 28.0 minutes on 8 cores (README).
   * - 28
     - The MIM array puts the I paths on the outer columns, so edge effects land as an
       I-against-Q capacitance difference that no mismatch sample shows.
     - minor
     - A ring of 10 um dummy MIM units around the array, both plates on VSS, which LVS
       drops as shorted devices.
     - quad bench prints ``c_path_i_pf``, ``c_path_q_pf`` and ``c_path_iq_pct`` on the
       extracted quad: -0.054% with the ring, -0.058% without (a scratch layout), because
       Magic models the wiring's coupling but not the etch effects that the ring is for.


Third review
------------

One reviewer read the model, the retimer, the sequencer with its benches and flow, and the
rx and lo benches, reran some of them in scratch copies, read a CI run, and tried the
README's commands in a new shell.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 26 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 29
     - The check of the model's direct image ratio against the transistors runs where
       both read near 60 dB, so its -50 dBc bar accepts any model figure from 47 dB up.
     - serious
     - The image bench's samples with the clock at the stated tolerance, where the image
       sits near 30 dB; the interval that the bar accepts printed.
     - The image bench runs ss samples 1 and 2 with the clock at its stated tolerance
       (CKP high for 50.25%, CKN 8 ps late), its block decks at the same clock, and
       prints the interval that the bar accepts (``model_direct_accept_min_db``,
       ``model_direct_accept_max_db``). In ``signoff sim signoff/cuniq.toml image
       --corner ss --samples 2`` the transistors read 37.3 and 38.1 dB and the model 37.9
       and 38.2 dB (worst -61.3 dBc), and the bar accepted 35.5 to 39.6 dB and 36.2 to
       40.7 dB, so a model without the image fails it. The image sits near 37 dB here,
       not 33. Rows ``image_direct_transistors`` and ``image_direct_model_error``;
       ``tests/test_image.py``.
   * - 30
     - READY's count of 17 reference cycles is 0.71 us only at 24 MHz; at 50 MHz READY
       came at 0.40 us on a baseband still drifting 6.8%.
     - serious
     - The count from a reference-frequency parameter and the measured settling with
       margin; the supported CLK range stated; rx_ready at the fastest reference.
     - Not built yet (``review_case_30``).
   * - 31
     - The model's switch-offset term is never fed, so its leakage is the TIAs' offset
       alone.
     - serious
     - Each switch's offset per corner and sample into the harmonic transfer function,
       and its spread in the Monte Carlo; model and transistor leakage side by side.
     - The lo block deck saves the RF sources' currents; the switches' current into the
       held port, to order 40, sets each path's series offset through the model's own
       network, per corner and per sample, and its spread from the block decks' four
       seeds enters the Monte Carlo. With ``signoff sim signoff/cuniq.toml model --corner
       ss --samples 16``, ``python3 -m measure.leak_compare`` put the model within 1.40 dB
       of the transistors in every sample (sample 3; 5.30 dB in sample 15 before), and
       the nominal at -88.3 dBm against -87.0. ``tests/test_model.py`` (closed forms of
       an offset in series with one path), ``tests/test_leak_compare.py``.
   * - 32
     - CI spent 190 processor-minutes against about 150: the model bench repeats whole
       rx runs, the retimer clocks through every whole-receiver run, and the image
       bench's long runs start last.
     - serious
     - Every bench simulates Magic's extraction of the quad with each transistor's
       fingers merged into one device (200 fingers to 18 devices, ``layout/reduce.py``); the
       model bench's own rx run and the match bench open their window at 0.55 us behind
       the drift gate; the image rows come first among the project's own, so that its
       runs start early. Gating the retimer's clock saved no processor time: with all
       its devices in the circuit and its clocks held, the rx deck at tt took 203 s
       against 201 s clocked (scratch copies of the CI deck, the same hour), because
       ngspice evaluates every device at every iteration, toggling or not; the gate
       stays with the clock-power case 35.
     - ``.ci/run`` prints the sign-off processor time and the wall time (README).
   * - 33
     - After ``.ci/run``, the README's ``make test`` fails in a new shell: the virtual
       environment is on CI's PATH only.
     - moderate
     - The Makefile puts ``build/venv/bin`` first on PATH where it exists, and
       ``make setup`` makes it.
     - The README's commands in a new shell on a clean clone (README).
   * - 34
     - The missed stretch rows (S11 and the noise figure) are in no list, with no
       recorded attempt.
     - moderate
     - Both in ``signoff/pending`` with their best figures; an analysis and up to three
       recorded attempts each.
     - ``doc/failures.rst`` holds both analyses and the attempts. S11: RF 3 kohm with the
       pole kept at 3.3 MHz reads -8.42 dB at ff (CI on ae3de70; met at tt, ss and ff,
       not at ff, 1.65 V, 0 C: -6.53 dB, in ``signoff/pending``). Noise: degenerated
       loads and lighter common-mode loads took the estimate from 15.0 to 12.2 dB at ss;
       the row is out of reach at this power and stays in ``signoff/pending``
       (``noise_figure_stretch``).
   * - 35
     - The clock input draws 0.383 mW beside the rail's 5.72 mW, and with EN low LO1
       and LO2 keep toggling.
     - minor
     - The retimer's clock gated; rail and clock power in each state in the datasheet;
       a power-down mode.
     - Not built yet (``review_case_35``).

Review of the clock conditioner and power-down plan
---------------------------------------------------

One reviewer read the specification, the plan's clock input, power-down and budget
sections and the netlists and benches, and worked the cases by hand. None of these parts
is built yet; each case stands in ``signoff/pending`` under its number.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 26 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 36
     - Trimming one clock phase's edge equalises the pulse widths but moves the I
       centres by half the duty error: 26.6 dB at 53% duty with perfect matching.
     - serious
     - Trim one edge type of a single-ended clock made from the inputs' crossing, then
       split it into CKP and CKN, so that the trim moves CKP's fall and CKN's rise
       together.
     - Not built yet (``review_case_36``).
   * - 37
     - A conditioner that drives the clock lines from the rail puts the power row at
       about 6.4 mW at tt against 6.
     - serious
     - Resize the LO chain for least power first; the conditioner's power on its own
       line.
     - Not built yet (``review_case_37``).
   * - 38
     - A held analog trim drifts about 1.6 ps/ms at ff, 70 C, so it wakes at one end of
       its range.
     - moderate
     - A digital trim code that holds, or the integrator reset to mid-range before the
       clock stops, with READY's count covering a full acquisition.
     - Not built yet (``review_case_38``).
   * - 39
     - The conditioner, the power-down runs and longer lo runs add 60 to 100
       processor-minutes to CI.
     - serious
     - Idle current and wake-up from the rx runs that CI makes anyway; the savings of
       case 32 first.
     - Not built yet (``review_case_39``).
   * - 40
     - A stopped clock keeps path 1 or path 2 on through power-down, since one CKP slice
       and one CKN slice are enabled in every divider state.
     - serious
     - Hold both clock lines low with the same gate on each, or give all four slices
       the power-down input; every switch gate under 0.1 V.
     - Not built yet (``review_case_40``).
