Design failures
===============

Each failure met while building the circuit and its benches, with its cause and the fix
taken. Figures name the run that showed them.

Switch quad
-----------

Switch Ron over budget
   At W = 96 um the switch read 20.7 ohm at ss, 1.3 V, 0 C with the baseband at 0.30 V
   (quad bench, ``signoff sim signoff/cuniq.toml quad --corner ss``), over the 20 ohm
   budget. The switches are now 112 um wide (17.5 ohm there).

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

Loop phase misread
   Unwrapped phase reported -231 degrees for a loop whose DC return ratio is negative.
   The bench wraps the phase and reports 180 less its magnitude at the crossing.

Start-up bound tripped on offset
   The first start-up check asked for an output difference under 10 mV, which normal
   offset trips (about 15 times the input offset with the switches on). The bound is
   100 mV; a latch sits near a rail.

Whole receiver
--------------

Image rejection under mismatch at ss (open)
   In the 16-sample mismatch run at ss (``signoff run signoff/cuniq.toml``) five samples
   fall under 30 dB, the worst at 27.4 dB, against 44.0 dB without mismatch. The I/Q
   phase error has a sigma of 2.1 degrees and the gain error 3.8%. The LO pulse widths
   (duty sigma 0.4% of the period) explain part of it: in sample 11 the shortest phase-2
   pulse goes with the largest gain error, but sample 12 does not fit that reading, and
   the errors have not been split between the LO chain, the switches and the TIAs. At
   1.3 V and 0 C the supply is close to Vtn plus the magnitude of Vtp, so the small
   devices of the divider and phase generator are the likely main source. Re-timing every pulse edge with
   the 2fs clock (LO1 = CKP.QB and so on, where the divider output only enables the
   pulse) or a larger LO chain within the power limit are the candidates; the row stands
   in ``signoff/pending`` meanwhile.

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

``.meas`` results in a control block
   Results of ``.meas`` lines in the netlist part are not vectors inside ``.control``,
   which voided a run that used them there. Benches that need them use ``meas`` inside
   the control block.

Sign-off and CI
---------------

Lock check failed beside the locked limits
   The clean-clone CI check was run with nothing beside the clone, where ``signoff``'s
   lock check has no folder to compare and stands not applicable. Run beside the folder
   of locked limits, the check compares every file there, and that folder holds a short
   note named ``README.md`` besides the limits file; the project's README.md described
   CUNIQ, so the lock failed and CI with it. The project now keeps README.md as the
   unchanged copy of that note and its own README in ``README.rst``, and the clean-clone
   check is run from a clone placed beside the locked folder, as CI places it.
