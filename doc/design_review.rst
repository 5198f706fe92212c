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
     - ``make budget`` prints the loop gain (3.74 and 0.468 an update) and the largest root (1.575
       and 1.012) of both gain sets with four words of latency, then dither and slew. The logic
       bench prints the code spread at each gain set (``dither_acquire_codes``,
       ``dither_track_codes``).
   * - DR-6
     - At the eye floor (50 mVppd, 0.35 UI) residual offset, duty cycle, dither and the model's
       timing reference use up the margin before any jitter.
     - serious
     - Design inside the rows (duty 50 +-1 %, 3 mV after trim, 80 mVppd and 0.5 UI at ss). The
       lane's codes come from each sampler's measured decision instant.
     - In part: ``make budget`` prints the margin sum at ss (from the last sign-off run's values
       when they exist, else from the design targets, and says which), and the lane bench prints
       the transistors' and the model's sampling margins side by side
       (``sampling_margin_ui``, ``model_sampling_margin_ui``). The duty cycle is taken at its
       budget, because no row measures it.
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
     - ``tests/test_model.py``: 64 falling codes give exactly one extra sample on every stream,
       64 rising codes one fewer. Logic bench case ``wrap_63_to_0`` (-300 ppm, more than 20 wraps
       inside a stretch of at least 100,000 bits) and the model bench's lock runs at +-300 ppm.
   * - DR-9
     - A self-synchronising checker reads all-zero data as error-free, so a dead lane locks.
     - serious
     - Runs longer than the pattern allows are errors, the checker never seeds from zeros, and the
       lane's comparison is aligned against the known sent sequence.
     - Logic bench cases ``checker_zeros``, ``checker_ones`` and ``checker_prbs7_inverted``
       (the checker never locks), ``tests/test_rtl_prbs_checker.py``, the judge's tests in
       ``tests/test_wake.py`` (constant data never align), and ``tests/test_measure.py`` (a
       constant input never compares error-free).
   * - DR-10
     - One reset clears ``mode`` to long, so the short trace is always measured at the long
       boost.
     - serious
     - Registers have their own reset, the sequencer reads ``mode`` at release, and a ``mode``
       write while tracking returns to acquisition.
     - Logic bench cases ``registers_in_reset`` (short trace set up by register writes alone,
       boost 0 from the first word) and ``mode_change_tracking`` (a ``mode`` write while
       tracking returns to acquisition and relocks within 20 us); ``tests/test_rtl_registers.py``.
   * - DR-11
     - The published table repeats two peaking values of the 1/2 rows in the 1/4 rows at
       0.05 UI.
     - minor
     - ``make budget`` lists both as misses with their cause.
     - ``make budget`` recomputes 24 points of the table. As printed (2 ns) all 24 miss, most
       bandwidths by about 16 %. With an update period of 5/3 ns and the frug rows read as 1 to 4
       times 2^-12, 22 agree within 0.6 % and 0.04 dB; the two left are the repeated peaking
       values, which the script names.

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
     - Model bench: ``short_bits`` counts only the last error-free stretch, and every run fails
       when that stretch is under 100,000 bits (``flexreach/wake.py``, tested with slips every
       3,000 and 6,700 bits).
   * - R2-2
     - Nothing fixed the launch edge of ``q_*`` against ``ck1g6``, so a launch on the capture
       edge would violate hold in the logic while every row passed.
     - serious
     - ``q_*`` are launched on the falling edge of ``ck1g6`` and captured on the rising edge.
       The lane bench measures the earliest and latest launch delay at every corner.
     - Lane rows ``lane_q_delay_min`` (at least 10 ps) and ``lane_q_delay_max`` (at most
       200 ps). The flow's SDC (``flow/constraint.sdc``) gives ``q_*`` the earliest and latest
       of those delays after the falling edge of ``ck1g6``, and the flow rows time them at the
       slow and fast corners (``flow`` bench).
   * - R2-3
     - The vcm divider charges the board's coupling capacitors through about 7.5 kohm, a 1.5 ms
       time constant with 100 nF, so calibration right after power-up runs with the CTLE pair
       nearly off and keeps wrong trims.
     - serious
     - A low-impedance precharge of vcm while ``rst_n`` is low, a stated largest coupling
       capacitor and minimum reset time, and a start-up run from discharged capacitors.
     - ``make startup``: the settling deck of far end, trace, coupling capacitors and
       ``rx_term`` settles within 5 mV in 80.4 us at ss, 49.4 us at ff and 79.8 us at ff with
       passives 15 % high, so the shortest reset is 100 us with 100 nF capacitors. The clocked
       front end from those pad voltages through calibration (236 ns) moves the sampler inputs'
       differential by 0.0094 mV at ss and 0.0009 mV at ff from the first search decision to the
       drop of ``cal`` (schematic, ``make startup`` on commit 4b68d0c).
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
     - Logic bench case ``reset_at_code_32`` (the code holds at 32 while ``rst_n`` is low for
       200 ns, then the lane relocks); ``tests/test_rtl_loop_filter.py``.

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
     - The logic moves every steering line at the falling edge of the word clock and a sign
       only at the rising edge while its pair is idle, so a step onto an idle code gets its sign
       a word later and a step away from it gets the sign first (review R4-3).
     - ``tests/test_rtl_pi_control.py`` decodes every word that a rank could catch, for every
       step and reversal of both interpolators, and finds only the old or the new code. Bench
       ``pi_glitch`` shows no runt and no divider slip with 10 ps of skew.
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
     - Dummy loads on the edge clock buffer: twenty deserialiser flip-flops and a divider, as the
       data buffer drives them (``circuits/rx_lane.sp``). Three earlier attempts with such loads
       stopped the ss lane with timestep too small. Once the lane bench held its control lines
       through 1 kohm the same loads ran at every corner (``doc/failures.rst``).
     - Lane bench figure ``edge_place_ui``, the edge clocks' rise after the data clocks: 0.5022,
       0.5001 and 0.5000 UI at ss, tt and ff in the runs of that attempt (schematic), against
       0.480 UI at ss without the loads. The lane bench checks the edge samples where two equal
       bits leave no transition (row ``lane_edge_errors``).
   * - L-7
     - The lane bench picks its own codes, while the specification wants the codes that the
       real logic finds on the model.
     - serious
     - The lane bench trains the logic on the model at the same corner and runs the transistor
       lane with the boost, trims and codes that the logic holds after 8 us.
     - Bench ``lane`` at every corner.

Review of the plan for clock recovery
-------------------------------------

Before the logic and the model were built, the plan for them was read by a reviewer who had no
part in it, with the first transistor lane as it stood.

.. list-table::
   :header-rows: 1
   :widths: 8 34 8 25 25

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R3-1
     - At the acquisition gain and +300 ppm a word with an early vote adds 1.154 codes, so the
       code moves two cells at once about 240 times in each acquisition.
     - serious
     - The code sent to the interpolators moves at most one code a word; the accumulator keeps
       the rest.
     - The model's fatal assertion on a step of more than one code, which every closed-loop run
       carries; logic bench cases ``lock_*_+300ppm`` and ``lock_*_-300ppm`` under the
       acquisition gain; ``tests/test_rtl_loop_filter.py``.
   * - R3-2
     - A lane that slips at every interpolator wrap never has a clean stretch of more than about
       6,700 bits, yet a 15 us run would report lock at 14.6 us.
     - serious
     - Every lock run goes on until 100,000 bits after the 20 us limit and fails when its last
       error-free stretch is shorter than 100,000 bits or missing.
     - Model bench (runs of 28 us at +-300 ppm on both traces) and ``tests/test_wake.py``.
   * - R3-3
     - A trim DAC of the wrong polarity moves no model row, because the short-trace eye is about
       +-90 mV at the sampler.
     - serious
     - The circuit fault that must move a model row is shown to move it before it is adopted.
     - Fault ``ctle_crossed_outputs.patch``: at tt it moved ``short_trace_errors`` from 0 to
       50,158 bits and left ``short_trace_bits`` at 0 (``signoff sim`` of the model bench on a
       patched copy).
   * - R3-4
     - Characterisation as the block benches run it costs 745 to 825 CPU seconds a corner, and
       the model, lane and fault benches repeat it, which breaks the CI time.
     - serious
     - Characterisation under 240 CPU seconds a corner (every fourth code, one short run for
       offset and trim step, a 4-period settle of the interpolator sweep), the ff failure fixed at
       its cause at the 2 ps step.
     - Every bench prints ``cpu_seconds``, the lane and model benches also
       ``characterise_cpu_seconds``. The ff lane runs at the 2 ps step since the sampler and
       trim DAC tails carry their diffusion capacitance (lane bench at ff, 256 bits, no error).
       The characterisation took 190 to 248 CPU seconds a corner in the sign-off run on a shared
       machine, and the lane and model benches stay over budget: listed in ``signoff/pending``
       (``lane-cpu``, ``bench-cpu``).
   * - R3-5
     - The board coupling capacitors charge through about 100 ohm, 10 us with 100 nF, which no
       transistor run can cover.
     - serious
     - A deck of the termination, capacitors and far end alone, a stated minimum reset time, and
       a clocked run from those pad voltages.
     - ``make startup``, parts (a) and (b), with the figures given under R2-3.

Review of the clock-recovery changes
------------------------------------

The ordering of the interpolator lines, the model's pulse response and sampler parameters, and
the interface between logic, model and characterisation were read by one more reviewer with no
part in them, before the logic and model were written.

.. list-table::
   :header-rows: 1
   :widths: 8 34 8 25 25

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R4-1
     - With a word register each for the vote, the accumulator and the lines, the loop latency
       counted from the average sample is 4.1 to 4.6 words, over the four-word budget.
     - serious
     - The votes, loop filter, accumulator and code step share one word, then the line flops:
       2.0 words from the mean capture of a word to the steering lines.
     - ``tests/test_rtl_cdr_logic.py`` measures 2187.5 ps from the newer capture to the code
       and 2812.5 ps from the older capture to the lines.
   * - R4-2
     - A combinational decoder between the code register and the pins can pulse up to 15
       steering lines on a 15 to 16 step, which brings back DR-3.
     - serious
     - The 18 lines of each interpolator leave the logic straight from flops.
     - ``rtl/pi_control.sv``. The ``flow`` bench traces each of the 36 lines back from its
       port in the routed logic and fails unless it reaches a flop through buffers and
       inverters only.
   * - R4-3
     - Moving the sign first on some steps and the line first on others moves the phase at two
       different times, and leaves four words that are not in the decoder table.
     - minor
     - Every steering line moves half a word after the word edge; a sign moves at the word edge
       only while its pair is idle. The model reads the idle pair's sign as don't-care.
     - ``tests/test_rtl_pi_control.py``; ``tests/test_model.py`` (half-step words).
   * - R4-4
     - A far end that ramps from 0 V to its first bit leaves about 1.6 mV that the pulse fit
       would take as CTLE offset, and comparing the model's eye with the fitted run could never
       fail.
     - minor
     - The far end sends a continuous PRBS7 from t = 0, the fit includes those bits, and the
       model's eye is compared with the transistor lane's eye over the same bits.
     - Lane bench rows ``model_eye_height_error`` and ``model_eye_width_error``;
       ``tests/test_characterise.py``.
   * - R4-5
     - Odd samplers fire as ckb rises, not as ck falls, so a table from ck's falling edges
       carries up to 1.6 ps of duty error that the transistors do not have.
     - minor
     - The odd samplers take ckb's rising crossings. The edge chain's lighter load stays open
       as L-6.
     - Model and lane benches (the parameter file's ``decision`` lines).
   * - R4-6
     - A capture that includes the sample of the event that makes ck1g6 reaches the logic
       0.21 ns sooner than on transistors.
     - minor
     - The model retimes each sampler on the ckd edge after it fires and shifts the words on
       the ckd edge that makes ck1g6, so the newest sample of a capture is at least one ckd
       period old at the launch, as on transistors.
     - ``tests/test_model.py`` (capture order and latency).
   * - R4-7
     - The logic holds boost 6 during reset, so a short-trace run would select a front end with
       no pulse response before its ``mode`` write lands.
     - minor
     - A missing pulse response is fatal only while the lane runs (``rst_n`` and ``cfg_rst_n``
       high). The logic bench's committed file carries all four front ends.
     - ``tests/test_model.py`` (missing pulse at selection and at use).

Review of the vcm precharge
---------------------------

The precharge of vcm during reset adds a pin (``rst_n``) to ``rx_term`` and ``rx_lane``. Its plan
was read by one reviewer with no part in it, who recomputed the switch sizes and leakage with
small ngspice runs and timed the passive network, before the circuit was changed. The precharge
itself held up: legs of 29 and 64 ohm with their switches, 15.6 to 24.2 ohm Thevenin over the
corners, the precharged vcm within 3.2 mV of the divider's, and 0.36 to 0.81 uA of net switch
leakage at 100 C (4 to 7 mV on vcm).

.. list-table::
   :header-rows: 1
   :widths: 8 34 8 25 25

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P-1
     - A clocked front-end run over the whole calibration (about 235 ns from the release of
       ``rst_n`` to the drop of ``cal``) costs about 3,000 CPU seconds a corner at the 2 ps step,
       half of what the CI run may spend.
     - serious
     - The clocked start-up run is a make target outside CI (``make startup``), and its results
       are recorded.
     - ``make startup``, part (b), at ss and ff.
   * - P-2
     - A settling deck with the lane's PRBS far end needs the 2 ps step, about 21 CPU hours for
       150 us.
     - serious
     - The settling deck drives the trace from a 0 V DC far end with no step limit. The common
       mode of the balanced network does not depend on the data.
     - ``make startup``, part (a).
   * - P-3
     - At ss with passives 15 % high the charging path is 77 to 79 ohm and the time constant 18 us,
       so 65 us of reset leaves 12.7 mV on the coupling capacitors. The deck's capacitors did not
       follow ``cscale``, and "pads within 5 mV of vcm" passes 1.2 time constants early.
     - minor
     - The coupling capacitors are ``{100n*cscale}``, settling is judged on the capacitor and pad
       voltages against their final values, and the stated reset time is the worst case of the
       deck, rounded up.
     - ``make startup``, part (a), at ss, ff and ss with passives 15 % high.
   * - P-4
     - Each sampler decision kicks several mV onto the sampler inputs every 78 ps, so a 0.15 mV
       window on the raw waveform fails on a settled lane.
     - minor
     - The sampler inputs are judged just before each data sampling edge.
     - ``make startup``, part (b).
   * - P-5
     - ``front_end.common_mode`` instances ``rx_term`` for the vcm of every lane deck and was
       missing from the list of decks to change.
     - minor
     - Every instance of ``rx_term`` takes ``rst_n``, tied high where the lane runs.
     - Every bench of the sign-off run.

Review of the built lane
------------------------

With every row met, the circuits, benches, logic and model were read again by two reviewers with no
part in them, one for the analog lane and one for the clock recovery and its model. They worked by
reading, hand calculation and small model runs.

.. list-table::
   :header-rows: 1
   :widths: 8 34 8 25 25

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R5-1
     - No device had junction capacitance, because the kit's cards leave ``asej``, ``adej``,
       ``psej`` and ``pdej`` at zero. A 100-fin device read 1.13 fF of drain capacitance, and the
       sampler's integrating node lacked about 0.7 fF.
     - serious
     - Every device writes its junctions from its own ``nfin`` and the per-fin area and perimeter
       of ``circuits/junction.inc`` (27 nm by 34 nm of active, 54 nm of edge along the gates). A
       node shared by two stacked devices is counted once.
     - ``tests/test_junctions.py`` (a 8 and a 100-fin device at tt gain the per-fin figure times
       ``nfin`` within 10 %, and every device in ``circuits/`` carries junctions that match its
       fins), and every bench of the sign-off run.
   * - R5-2
     - The model assumed 1 mV rms of sampler noise, while kT/C alone on the integrating nodes is
       about 2.9 mV rms at 100 C. At 3.8 mV the budget's margin sum on the design targets is zero.
     - serious
     - Every characterisation measures the input-referred noise with seeded noise currents on
       the integrating stage and a fitted Gaussian cumulative, and the model and ``make budget``
       use it.
     - ``sampler_noise_mv`` of the ``lane`` and ``model`` benches at every corner,
       ``tests/test_sampler_noise.py``, ``make budget``.
   * - R5-3
     - The lane's PRBS7 reaches seven bits into a 40 UI pulse, and the pulse was fitted from 32
       bits, so the reported eye missed about 38 mV of intersymbol interference at tt.
     - serious
     - The pulse is fitted from a record of more than twice its span, and the lane prints the
       peak-distortion eye of the transistors' pulse.
     - Row ``eye_height_worst`` (at least 50 mVppd at ss, ``lane`` bench),
       ``tests/test_worst_eye.py``.
   * - R5-4
     - Nothing drew mismatch in the clock path, which the loop cannot trim. About 1 ps sigma a chain
       gives 0.04 to 0.055 UI at 3 sigma against 0.02 UI in the budget.
     - serious
     - A bench draws 8 mV sigma on every transistor of both interpolators and both clock buffers.
     - Rows ``clock_even_odd_error`` and ``clock_data_edge_error`` (``clock_mismatch`` bench, 10
       seeds at tt), ``tests/test_clock_mismatch.py``.
   * - R5-5
     - The offset bench drew mismatch only on the CTLE and sampler input pairs, leaving out the trim
       DAC's auxiliary pair and the latch (about 14 against 18 mV sigma at the sampler).
     - minor
     - The offset bench draws on the auxiliary pair and the latch as well.
     - Rows ``offset_after_trim`` and ``offset_before_trim`` (``offset`` bench),
       ``tests/test_offset_bench.py``.
   * - R5-6
     - The interpolator meets only an ideal quadrature clock at 0.5 V common mode from 50 ohm.
     - minor
     - A ``pi`` case with 0.42 V common mode, 0.32 Vpp, ±3° of quadrature error and 200 ohm.
     - Rows ``pi_inl`` and ``pi_min_step`` (``pi`` bench, every corner) take the worst of the
       nominal clocks and two degraded ones, 0.42 V common mode, 0.32 Vpp a side and 200 ohm with
       Q and QB 3° off either way (``tests/test_pi_bench_clocks.py``).
   * - R5-7
     - The short trace at boost 0, the largest swing into the CTLE, never ran on transistors.
     - minor
     - A recorded transistor run of the short trace at ss, with the model's eye on the same bits.
     - ``make lane CORNER=ss CHANNEL=short``, recorded in the README.
   * - R5-8
     - The lock time mostly measures calibration: 0.239 to 0.258 us over 16 far-end phases, and a
       frequency register far from its final value still reads as locked.
     - minor
     - The worst of eight far-end phases, with the frequency register's settling printed beside it.
     - Row ``lock_time`` (``model`` bench, every corner): the worst of 32 runs, eight far-end phases
       a quarter of a UI apart at +300 and -300 ppm on both traces, with ``freq_settle_us`` (the
       time for the register to stay within 5 % of its final value) printed beside it;
       ``tests/test_wake.py``.
   * - R5-9
     - The model was compared with the transistors on the bits its pulse was fitted to.
     - minor
     - The pulse is fitted to a pattern that the lane does not send, and the model's eye is
       compared on the lane's PRBS7, on both traces.
     - Rows ``model_eye_height_error`` and ``model_eye_width_error`` (``lane`` bench), and the
       short-trace run of R5-7.
   * - R5-10
     - Calibration ends below the flip, so two samplers of four sat a whole step off, the same way.
     - minor
     - After the six-step search, calibration reads the two codes either side of the flip with 1,024
       decisions each and keeps the one whose count of ones lies nearer half.
     - ``logic`` bench case ``calibration_seeded_offsets`` (the offsets of seed 1 of the offset
       bench, ``tests/cases/model_tt_seeded_offsets.params``, each trim against the nearest code with
       no tolerance), and the ``nearest_above_flip`` case of ``rtl/tb/tb_sequencer.sv``.
   * - R5-11
     - The time-outs never fire and do not end their states, and nothing reacts to a loss of lock.
     - minor
     - Each time-out ends its state: a calibration time-out stops every search and keeps its codes,
       an acquisition time-out (the register within one step of its limit) goes on to tracking, and
       the tracking time-out only raises its flag. With ``relock`` set, the checker dropping its lock
       while tracking returns to acquisition and is counted.
     - ``rtl/tb/tb_timeouts.sv`` (each time-out forced short, relock off and on), run by
       ``tests/test_rtl_timeouts.py`` and by the ``logic`` bench.
   * - R5-12
     - The jitter tolerance is one seed at 0 ppm.
     - minor
     - The worst of three seeds and of ±300 ppm, at the characterised sampler noise.
     - Row ``jitter_tolerance`` (``model`` bench, every corner): the worst of seeds 1, 2 and 3 at
       -300, 0 and +300 ppm, at the characterised sampler noise, printed as an estimate with its
       assumptions; ``tests/test_jitter.py``.

Review of the plan for the spread-spectrum mode
-----------------------------------------------

The plan for the spread-spectrum mode, the warm start and the closed-loop lane was read by one
reviewer with no part in it, working cases by hand and with a word-level model of the loop. Before
the closed-loop lane was built, its bench plan was read again by another reviewer. That reading
moved the handover from the release to the start of tracking (the accumulator is frozen during
the warm walk), took the model's word nearest the read time, and confirmed that 128 compared bits
cannot show the 32 codes that ``lane_ssc_code_travel`` asks at -5,000 ppm.

.. list-table::
   :header-rows: 1
   :widths: 8 34 8 25 25

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R6-1
     - A bang-bang loop from an empty frequency register pulls in only to about 8/L codes a word,
       short of the 2.71 codes a word at -5,300 ppm.
     - serious
     - Spread-spectrum acquisition starts from -2,500 ppm (+5,243 steps).
     - Row ``ssc_lock_time`` (``model`` bench, every corner: eight points of the 33 kHz sweep at
       +300 and -300 ppm on the long trace and four on the short trace), rows ``ssc_errors`` and
       ``ssc_bits``, and the ``logic`` bench cases ``ssc_lock_top_+300ppm`` and
       ``ssc_lock_bottom_-300ppm``.
   * - R6-2
     - A warm load of the code leaves a sign wrong, so the loop runs backwards for up to 91 words.
     - serious
     - A warm start loads the accumulator, never the code, and holds the loop while the code walks.
     - ``logic`` bench cases of warm starts at codes 8, 30, 40 and 56 (the code that ``pi_d``
       renders checked every word) and from a state 16 codes off, ``rtl/tb/tb_warm.sv``. The
       closed-loop ``lane`` and ``lane_ssc`` benches start every run from a warm state on
       transistors, with ``pi_d`` and ``pi_e`` driven by the logic through ``d_cosim``.
   * - R6-3
     - A warm state read at an arbitrary time is up to 16 codes off the lane's far-end phase.
     - serious
     - The model runs with the lane's far end, read at whole drift periods of one UI after the
       lane's planned start of tracking.
     - Rows ``lane_code_distance`` (``lane``, every corner, +300 ppm) and
       ``lane_ssc_code_distance`` (``lane_ssc``, tt, -5,000 ppm) hold the lane's code at the end
       within 4 codes of the model's own lock at the matching far-end phase, and the benches print
       ``model_code_distance``, the same for the model run from the same warm start. Every
       compared bit passes through the running loop (``tests/test_closed_loop.py``,
       ``tests/test_cosim_build.py``).
   * - R6-4
     - A loss of lock read from the error count would restart acquisition on every PRBS31 window.
     - minor
     - Recovery is enabled by ``relock`` and triggered by the checker dropping its lock.
     - ``logic`` bench cases ``prbs31_unselected_relock_off`` and ``prbs31_unselected_relock_on``
       (PRBS31 data with ``prbs_sel`` at 0: no relock is counted), ``rtl/tb/tb_timeouts.sv``.
   * - R6-5
     - A 1,500-decision noise deck, 20 mismatch seeds at three corners and a 282-bit spread-spectrum
       lane would add 125 to 165 CPU minutes, and the margin sum on the design targets goes
       negative with the noise.
     - serious
     - The noise deck stays under 120 CPU seconds, ``clock_mismatch`` runs 10 seeds at tt under 5
       CPU minutes, and the margin sum is taken on the measured ss eye.
     - Each bench's printed CPU seconds, CI's printed total, ``make budget`` (the margin sums on the
       design targets, on the measured ss eye and in the spread-spectrum mode). ``lane_ssc`` runs
       at tt and ``make lane-ssc CORNER=ss`` and ``CORNER=ff`` are recorded in the README. It
       compares 256 bits, not 128, because 128 bits at -5,000 ppm turn the code 20.5 codes.

Review of the spread-spectrum mode, the warm start and the closed-loop lane as built
-----------------------------------------------------------------------------------

With every locked row met and the loop closed on the transistors, the lane was read again by a
reviewer with no part in it, who reran the benches with their statistics made honest. The
findings on the statistics (R7-1 to R7-4) and the constraints (R7-9) are fixed here. The findings
on the warm start and the replay (R7-5 to R7-8) belong to the adaptive equaliser's work and stand
in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 8 34 8 25 25

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R7-1
     - ``clock_mismatch`` drew 8 mV on every device line whatever its size, and the clock buffer
       was split into 1- and 2-fin units with a draw each, so a stage of unchanged area spread 2
       to 2.8 times less. With each draw scaled by area the same seeds read 0.0331 UI even to odd
       and 0.0451 UI data to edge.
     - serious
     - Mismatch follows each device's area (``flexreach/mismatch.py``: 8 mV x sqrt(8/N) for N fins
       times its multiplier, at least 8 mV on the input transistors of the CTLE and samplers, one
       draw a line with ``m=``). The clock buffer's units went back to single devices, and its
       stages grew.
     - ``tests/test_mismatch.py`` (one 4-fin device and four 1-fin units spread alike over 4,000
       draws, a factor of 2 either way caught), rows ``clock_even_odd_error`` and
       ``clock_data_edge_error`` at tt and ss. Even to odd at ss is not met yet and stands in
       ``signoff/pending`` with its best figure.
   * - R7-2
     - The regenerative pair, its PMOS pair and their precharge carried no noise source, and each
       source was sized from a conductance averaged over the window. 800 decisions at tt read
       4.06 mV without the latch and 5.71 mV with it.
     - serious
     - Every device that conducts around the clock edge carries a noise current that follows its own
       conductance through the window (the devices found from the netlist by their nodes), and the
       model and every margin take the fit's upper bound, the estimate plus two standard errors.
     - ``tests/test_sampler_noise.py`` (with every source off five levels 0.3 mV apart read as a
       clean step, and the latch's sources alone flip decisions), the ``sampler_noise_mv`` and
       ``sampler_noise_bound_mv`` lines of every characterisation, and the rows that the model's
       noise moves (``margin_ss``, ``margin_ssc_ss``, ``jitter_tolerance``).
   * - R7-3
     - The offset before trim spread about 25 mV at tt, so 4, 3 and 6 of the 80 samplers (tt, ss,
       ff) lay beyond the trim and about one lane in five would raise its calibration flag.
     - serious
     - A 6-bit CTLE offset trim searched with ``cal`` high on the majority of all four samplers'
       decisions before their own searches, and a sampler whose regenerative pair (24 fins) and
       trim DAC auxiliary pair (16 fins) add about 9.7 mV beside the input pair instead of 19 mV.
     - Row ``offset_beyond_trim`` at every corner (``offset`` bench, 20 seeds, 80 samplers), the
       ``logic`` bench case of a CTLE offset beyond the sampler trims alone.
   * - R7-4
     - The margin sum took the 256-bit PRBS7 eye, the clock path measured at tt and the point noise,
       so it read +0.102 UI at ss where the worst-case eye, area-scaled mismatch and the latch's
       noise put it near -0.009 UI.
     - serious
     - The margin is a row of the ``model`` bench at ss in both modes (``flexreach/margin.py``):
       the window at an estimated 1e-12 of the statistical eye of the fitted pulse over every
       pattern of its span, with the noise's upper bound, 0.01 UI rms of jitter and the offset row's
       12 mV, about the loop's own lock point, less the larger of the bang-bang dither bound and the
       data samples' excursion in the bench's own lock runs, less the clock path at its rows'
       limits and, in the spread-spectrum mode, the sawtooth. ``make budget`` takes the lane's
       worst-case eye and prints the same terms.
     - Rows ``margin_ss`` and ``margin_ssc_ss``, ``tests/test_margin.py`` (a single cursor with
       known noise gives the analytic window, every term lowers the figure, unequal sides in both
       orders, missing and garbled parameters fail, a closed eye gives a negative figure), and the
       planted fault ``tests/faults/ctle_degeneration.patch`` (900 ohm of degeneration), which the
       model bench at ss reads at -0.0751 UI on ``margin_ssc_ss``.
   * - R7-5
     - A spread-spectrum warm start tracks from a frequency saved at another point of the host's
       sweep, and slipped half its bits for up to 18.7 us on the model.
     - serious
     - Not yet covered. With ``ssc`` set a warm start is to acquire from the -2,500 ppm preset for
       ``warm_acq_time`` after its walk, and a loss of lock from the loop is to return it to
       acquisition. The handover of the ``lane_ssc`` bench is such a warm start, so it waits for the
       register that lets it skip that acquisition.
     - Not yet covered (``signoff/pending``: ``warm-ssc-preset``).
   * - R7-6
     - The model's turn check cannot fire, and its step bound comes from the bench's register
       writes, so a two-code step while tracking passes.
     - minor
     - Not yet covered. The turn count is to be checked against the sampling instant's own move and
       the step against the logic's slew of that word.
     - Not yet covered (``signoff/pending``: ``model-step-check``).
   * - R7-7
     - The spread-spectrum replay shifts ``rst_n`` but not ``cfg_rst_n`` by whole drift periods,
       so replays 0, 1 and 2 periods apart differ by up to 2 codes.
     - minor
     - Not yet covered. Both resets are to move by a common multiple of the drift period and the
       word, and the distance is to be a circular mean over about 8 words.
     - Not yet covered (``signoff/pending``: ``ssc-replay-distance``).
   * - R7-8
     - A warm walk from a held code of 2 to 33 takes nine words against the eight that the bench
       allows.
     - minor
     - The bound is nine words. A walk stops on every quadrant boundary that it crosses, so 2 to 33
       needs at least 4 + 4 + 1 words, and a step that crossed a boundary only from a boundary
       could not bring it to eight.
     - ``tb_loop_filter`` (every start and end code, longest walk 9 words, every step legal),
       ``tb_warm`` from a held code of 2, and the logic bench case ``warm_start_held_code_2``
       (9 words, the rendered code checked every word).
   * - R7-9
     - The SDC took 57.9 ps as the latest ``q_*`` launch, where the lane measures 62.3 ps at ss
       and 73.3 ps with doubled wire loads.
     - minor
     - The SDC takes the ``q_*`` launch from the lane's recorded delays with doubled wire loads
       (``doc/wireload.rst``: 73.26 ps latest at ss, 27.00 ps earliest at ff).
     - The ``flow`` and ``flow_synth`` benches print the constraint beside the recorded figure and
       fail when the constraint is the looser or the figure cannot be read (``tests/test_flow.py``).

Review of the plan for area-scaled statistics, adaptive equalisation and the status flags
-----------------------------------------------------------------------------------------

The plan for honest statistics, the adaptive equaliser and the status flags was read by a reviewer
with no part in it, with hand calculation and a word-level model of the loops. R8-3 and R8-5 are
fixed here. The others belong to the adaptive equaliser and the status flags.

.. list-table::
   :header-rows: 1
   :widths: 8 34 8 25 25

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R8-1
     - With live traffic and ``relock`` set, a relock that waits for the checker's lock alternates
       acquisition and tracking for ever.
     - serious
     - Not yet covered. Both relock triggers are to follow loss of lock from the loop.
     - Not yet covered (``signoff/pending``: ``relock-on-loss-of-lock``).
   * - R8-2
     - Window sums of the votes read at most 13 when locked, 9 to 31 when slipping at +2,000 ppm and
       55 to 63 over a sweep, so no single threshold flags a slip.
     - serious
     - Not yet covered. Loss of lock is to be built from short stretches of votes, with the ramp's
       bias removed and a threshold a mode.
     - Not yet covered (rows ``lol_time`` and ``lol_false`` in ``signoff/pending``).
   * - R8-3
     - A lane corner of 254 bits costs 27.5 CPU minutes of transistors with every core busy, and
       one serial lane run sets the wall time of CI.
     - serious
     - The ``lane`` and ``lane_ssc`` benches split their 256 compared bits into two pieces that run
       at once, each from its own warm start and far-end stretch of the pattern, with the rows taken
       over the union (every bit compared once). The characterisation runs its decks at once.
     - Each bench's printed ``cpu_seconds``, CI's printed total, and the open rows ``lane-cpu``,
       ``bench-cpu`` and ``ci-time`` in ``signoff/pending`` with the figures of the last quiet run.
   * - R8-4
     - A sign-sign boost loop settles one to two codes below the widest eye and toggles for ever.
     - serious
     - Not yet covered. The counter is to take a programmable bias, and the row is judged on the eye.
     - Not yet covered (rows ``eq_eye_loss`` and ``eq_settle_time`` in ``signoff/pending``).
   * - R8-5
     - Code 32 is zero, so the trim reaches 32 steps down and 31 up, -41.6 to +40.3 mV at the
       smallest allowed step, and 0.1 % beyond needs about 12.4 mV before the sampler trim.
     - serious
     - The row is taken against the range that the bench's own DAC reaches at the corner, and a
       CTLE offset trim is searched on the majority of all four samplers before their own
       searches.
     - Row ``offset_beyond_trim`` at every corner.
