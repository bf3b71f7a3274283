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
       known sign and that swapping I and Q inverts the image rejection. The image tone
       alone has not been run yet.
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
       sample). The model test is not built yet (the model is on the pending list).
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
     - Held for the plan; built in from the first cut. ``spice/bias.spice`` holds
       ``ibias_tia``; rx and match feed ``2*ibias_tia`` at IBIAS and the tia bench feeds
       ``ibias_tia``.
