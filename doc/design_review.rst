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

Second review of the plan
-------------------------

A second reading of the plan and the specification, without simulation, gave five more cases.
Each was checked against the design as it now stands.

.. list-table::
   :header-rows: 1
   :widths: 8 34 8 25 25

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R2-1
     - Lock is the start of the last error-free stretch, with no minimum length, so a lane at
       300 ppm that slips once an interpolator turn ends a 100,000-bit run with a short clean
       tail and passes the error, bit and lock-time rows.
     - serious
     - The model bench must fail any run whose last error-free stretch is under 100,000 bits,
       and count ``model.short_bits`` only inside it.
     - Not yet covered: the model bench is not built.
   * - R2-2
     - Nothing fixed the launch edge of ``q_*`` against ``ck1g6``, so a launch on the capture
       edge would violate hold in the logic while every row passed.
     - serious
     - ``q_*`` are launched on the falling edge of ``ck1g6`` and captured on the rising edge.
       The lane bench measures the earliest and latest launch delay at every corner.
     - Lane rows ``lane_q_delay_min`` (at least 10 ps) and ``lane_q_delay_max`` (at most
       200 ps). The flow's input delays are not yet covered: the flow is not built.
   * - R2-3
     - The vcm divider charges the board's coupling capacitors through about 7.5 kohm, a 1.5 ms
       time constant with 100 nF, so calibration right after power-up runs with the CTLE pair
       nearly off and keeps wrong trims.
     - serious
     - A low-impedance precharge of vcm while ``rst_n`` is low, a stated largest coupling
       capacitor and minimum reset time, and a start-up run from discharged capacitors.
     - Not yet covered. The lane benches start with the coupling capacitors charged, so they
       cannot show it.
   * - R2-4
     - The coding of the 18 interpolator lines, their polarity and the trim sign were not
       written down, so an RTL decoder and a circuit that disagree could both pass their own
       benches.
     - serious
     - The bit table and the trim sign are in the README's interface section. The ``pi``,
       ``pi_glitch`` and ``lane`` benches take their control words from the RTL decoder by
       simulation.
     - ``tests/test_pi_decoder.py`` on the simulated table; benches ``pi`` and ``lane``.
   * - R2-5
     - A reset at code 32 while tracking would jump the interpolators to code 0 in one step, a
       runt clock into the dividers and the register block.
     - serious
     - The phase accumulator and the interpolator registers are reset by ``cfg_rst_n`` only and
       hold their code while ``rst_n`` is low, with a logic case that asserts ``rst_n`` at
       code 32.
     - Not yet covered: the loop logic is not built.

Review of the first lane's additions
------------------------------------

The first lane added detail that the plan left open: the bias distribution, the interpolator bit
table, the trim sign, the launch edge of ``q_*``, the trim DAC on the sampler's integrating
nodes, the clock buffer outputs and the way the lane bench picks its codes. A reviewer who had no
part in them worked cases through them before the blocks were drawn.

.. list-table::
   :header-rows: 1
   :widths: 8 34 8 25 25

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L-1
     - A trim current from the fixed bias moves the threshold in proportion to the sampler's
       gain, which falls by about 2 from ff to ss, while the 1.3 to 1.8 mV step window allows
       1.38. A 12.5 uA unit is also about six steps.
     - serious
     - The trim DAC is a resistor ladder into an auxiliary pair that copies the sampler's input
       pair, so the step is a ratio of like devices.
     - Bench ``sampler`` at every corner, rows ``trim_range``, ``trim_step_min`` and
       ``trim_step_max``.
   * - L-2
     - A pair fed the full bench sine has its tail squeezed to 0.08 V at ss 0 C, which
       compresses the interpolator's output and raises its INL.
     - minor
     - The interpolator's inputs are attenuated to about 0.31 of the bench swing.
     - Bench ``pi`` at every corner (INL 1.3 to 3.4 degrees).
   * - L-3
     - Each sign flip falls on the same code step as a steering line, so a rank that catches
       them on either side of its edge holds a code two steps away for one cycle.
     - minor
     - Not yet fixed in the decoder. The rank takes all 18 lines on one edge, away from the
       output crossing.
     - In part: bench ``pi_glitch`` shows no runt and no divider slip with 10 ps of skew; the
       two-code excursion itself is not measured.
   * - L-4
     - The launch delay of ``q_*`` was printed but held to nothing, so a launch on the wrong edge
       would still pass.
     - minor
     - Rows on the earliest and latest launch delay.
     - Lane rows ``lane_q_delay_min`` and ``lane_q_delay_max``.
   * - L-5
     - An unclocked trim current keeps flowing during precharge, so most of the step comes from
       the precharge device's resistance.
     - serious
     - The auxiliary pair's tail is clocked with the sampler's, and the sampler is always
       characterised with its DAC.
     - Bench ``sampler``.
   * - L-6
     - The data clock buffer carries the deserialiser's retiming loads and the edge buffer does
       not, so the edge samplers fire about a code early at ss.
     - minor
     - Not yet fixed (dummy loads on the edge clock buffer).
     - The lane bench prints the edge interpolator's miss against half a UI at every corner.
   * - L-7
     - The lane bench picks its own codes, while the specification wants the codes that the
       real logic finds on the model.
     - serious
     - The edge code is the data code plus 16, as the logic sets it. Codes from the logic on the
       model wait for the model and the logic.
     - Not yet covered.
