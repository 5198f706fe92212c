Design review
=============

The plan was reviewed before any circuit was drawn, by reviewers who had no part in it. They worked
concrete cases through it and reported only faults they could show. The table keeps each finding
with the case that fails, how serious it is, what was changed, and the run or test that covers it.
A finding that nothing covers yet says so and has a row in ``signoff/pending``.

First review of the plan
------------------------

.. list-table::
   :header-rows: 1
   :widths: 8 34 8 25 25

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - A host already sending PRBS while ``cal`` is high leaves about 100 mVppd across a 10 ohm
       shunt, so the offset search follows the data.
     - serious
     - ``cal`` opens series switches between the termination and the CTLE gates and ties the gates
       to vcm. The pads are never shorted.
     - Bench ``cal_feedthrough``: PRBS7 over each trace with ``cal`` high, row
       ``cal_feedthrough`` (at most 0.5 mVpp at the sampler inputs).
   * - DR-2
     - A single capture phase leaves about 9 ps between streams fired 0.5 UI apart, so an edge
       lands in the wrong word and early reads as late.
     - serious
     - Data even and edge odd are retimed on the falling edge of ``ckd``, data odd and edge even on
       the rising edge, before the common 1:4.
     - Bench ``retime`` at ss (0 and 100 C) and ff with sampler inputs from 1 to 150 mV, rows
       ``retime_setup`` and ``retime_hold``; the lane's ``edge_errors`` row.
   * - DR-3
     - A binary code bus with 10 ps of skew briefly selects a code up to 180 degrees away, and the
       runt edge slips the dividers.
     - serious
     - The logic sends 16 steering lines and two signs, one line changing a step, and the
       interpolator retimes them on its own output clock.
     - Bench ``pi_glitch`` at every corner, rows ``pi_min_pulse`` and ``pi_divider_slips``.
   * - DR-4
     - A full-swing sine makes an undegenerated pair switch in 13 to 18 ps, so the interpolator
       selects phases instead of mixing them (20 to 27 degrees of INL).
     - serious
     - The clocks are attenuated at the interpolator's pair gates so that the pair currents follow
       the sine.
     - Bench ``pi`` at every corner, rows ``pi_inl`` and ``pi_monotonic``.
   * - DR-5
     - The loop is bang-bang. Its linearised gain (0.47 an update when tracking) is above what
       four words of delay allow, so a linear bandwidth budget says nothing.
     - serious
     - Budget dither and slew, print the largest root, and use the linear model only against the
       published table.
     - Not yet covered: ``make budget`` is not built.
   * - DR-6
     - At the eye floor (50 mVppd, 0.35 UI) residual offset, duty cycle, dither and the model's
       timing reference use up the margin before any jitter.
     - serious
     - Design inside the rows (duty 50 +-1 %, 3 mV after trim, 80 mVppd and 0.5 UI at ss). The
       lane's codes come from each sampler's measured decision instant.
     - In part: the lane bench measures the decision instants and prints the eye; the budget and
       the model's margins are not yet covered.
   * - DR-7
     - A majority-vote offset search at 64 decisions a step costs about 68 CPU minutes a corner
       for 20 seeds.
     - serious
     - One decision a search step in transient simulation, trim stepped every cycle.
     - Bench ``offset``, which prints its CPU seconds.
   * - DR-8
     - Sampling at the bench edge plus table(code) drops two bits at every 63 to 0 wrap.
     - serious
     - Unwrap the sampling instant with a turn count and derive ``ck1g6`` from the model's own
       sampling events.
     - Not yet covered: the model is not built.
   * - DR-9
     - A self-synchronising checker reads all-zero data as error-free, so a dead lane locks.
     - serious
     - Runs longer than the pattern allows are errors, the checker never seeds from zeros, and the
       lane's comparison is aligned against the known sent sequence.
     - In part: ``tests/test_measure.py`` holds that a constant input never compares error-free.
       The logic-bench cases are not yet covered.
   * - DR-10
     - One reset clears ``mode`` to long, so the short trace is always measured at the long
       boost.
     - serious
     - Registers have their own reset, the sequencer reads ``mode`` at release, and a ``mode``
       write while tracking returns to acquisition.
     - Not yet covered: the logic is not built.
   * - DR-11
     - The published table repeats two peaking values of the 1/2 rows in the 1/4 rows at
       0.05 UI.
     - minor
     - ``make budget`` lists both as misses with their cause.
     - Not yet covered: ``make budget`` is not built.
