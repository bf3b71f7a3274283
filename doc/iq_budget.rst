I/Q error budget
================

.. This file is generated: the table below is the output of
   ``python3 -m measure.iq_budget build/signoff/cuniq/spec/rx build/signoff/cuniq/spec/tia``
   run on the folders of ``signoff run signoff/cuniq.toml`` in the ``.ci/run`` on commit
   ae3de70 (clean clone beside the locked limits). Only this header is written by hand.

The receiver's I/Q error at ss, 1.3 V, 0 C over the 16 fixed-seed mismatch samples, from
settled windows, with the quad extracted from its layout. The budget is a sigma of at
most 1.5% in gain and 0.9 degree in phase, and at most 3% and 2 degrees in any sample.
The pulse figures are taken at the switch turn-on level (0.78 V) from the switch gates in
the same runs; the TIA line is the tia bench's own 16 samples at ss (other seeds of other
devices, so it is compared by sigma, not sample by sample). The largest errors of any
one sample, read from the same post logs, are 1.07% in gain and 0.46 degree in phase.
The model's Monte Carlo at ss (model bench, same run) gives 0.67% and 0.30 degree.

From 16 samples of the rx bench; worst image rejection 44.1 dB, median 47.0 dB.

.. list-table::
   :header-rows: 1

   * - contributor
     - gain error sigma (%)
     - phase error sigma (deg)
     - how it was taken
   * - whole receiver
     - 0.59
     - 0.31
     - I against Q on the wanted tone, fitted with DC and drift
   * - LO pulse widths and centres
     - 0.55 (width)
     - 0.18 (centre)
     - Q's pulses against I's at the switch turn-on level, from the switch gates
   * - switches and TIAs (what the pulses leave)
     - 0.36
     - 0.18
     - the receiver's error less its fitted share on the pulse figures
   * - TIAs alone (tia bench)
     - 0.41
     - 0.23
     - I-minus-Q closed-loop transimpedance at 2 MHz, both TIAs on one bias branch

Gain error against width error: slope 0.85, correlation 0.79. Phase error against centre error: slope 1.47, correlation 0.83.
