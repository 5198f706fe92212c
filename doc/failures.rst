Design failures
===============

Each entry is a failure met while the lane was built, with its cause and the fix. Figures are from
the schematic unless an entry says otherwise.

Channels
--------

Loss squeezed into too short a ladder
   With all the loss in a ladder of an eighth of the trace's delay or less, the dispersion
   capacitance and inner inductance exceeded the ladder's own C and L, so its outer L or bulk C
   came out negative and the long pulse peak was 3.7 % off. The ladder now keeps 65 ps (short) and
   180 ps (long) of delay, and the generator stops on any value that is not positive.

Rippling loss curve
   Equal weights on the skin-effect and dielectric branches rippled by 8 to 27 % near the band
   edges. The weights are now fitted by least squares with poles beyond the band.

Front end
---------

Long-trace eye read 57 mVppd and no width
   The far end started at its first bit's level, so the operating point charged the 100 nF
   coupling capacitors to -0.6 V and left 0.3 V of offset at the pads, decaying over 10 us. The
   far-end waveform now starts at the pattern's mean.

Small PRBS eye despite more peaking
   A first CTLE shape with a low zero (40 to 80 fF steps, 600 to 800 ohm degeneration) boosted
   below Nyquist and gave 15 to 72 mVppd at ss. The degeneration is now 500 ohm with 35 fF steps
   and a wider input pair (160 fins) for DC gain.

Weak calibration switches
   An NMOS-only series and tie switch of 8 fins measured about 1.8 kohm at ss. They are now
   transmission gates of 48 fins a side.

CTLE over its power budget
   44 tail stacks a side took 1.50 mW at tt. 41 stacks give 1.40 mW.

Smallest eye at ff
   The long-trace eye at the sampler input was smallest at ff (88.6 mVppd against 143 at tt, lane
   bench with a 1 ps step). At ff the capacitors are 15 % smaller, so the boost zero sits higher,
   and boost code 6 gave only 9.2 dB at 6.4 GHz, which left the long trace under-equalised. With
   45 fF a boost step instead of 35 fF, the ff lane read 123.2 mVppd and 0.867 UI (lane bench at
   ff with the 2 ps step). Boost 0 switches in no step.

Too little boost at the crossed corners
   Run once at the crossings of the specification's ranges, the CTLE with 45 fF steps gave 8.7 dB
   of long-trace peaking with slow devices and passives 15 % low at 100 C, and 9.98 dB with fast
   devices at 0.665 V and 100 C. The step is now 68 fF, which gives 10.4 and 12.1 dB there
   (``ctle`` bench), and both cases are rows of their own.

Sampler and trim DAC
--------------------

Decision memory
   A NAND SR latch straight on the comparator outputs loaded them differently in each state, so
   the sampler flipped its decision every cycle within about 0.6 mV at ss. An inverter on each
   node now drives pull-down set and reset devices with a cross-coupled keeper.

Slow latch
   A NOR SR latch behind those inverters took 63 ps at ss. The pull-down latch with slvt devices
   and a larger tail takes 41 ps.

Trim step following the sampler's gain
   A fixed current from the vbn mirror moved the threshold about twice as far per microampere at
   ss as at ff. The DAC cells were moved to slvt devices mirrored from a weak-inversion reference,
   which narrows the spread but does not yet meet the step window (see ``signoff/pending``).

Precharge drop
   DAC current that kept flowing while the comparator reset pulled the integrating nodes below
   vdd by a corner-dependent amount. The current is now steered to vdd while the clock is low.

Threshold memory in the trim DAC
   At ff the trim network's output nodes ``gp`` and ``gn`` carried about 0.5 mV of the previous
   decisions into the threshold, because the auxiliary pair's kickback moved them within a cycle.
   Their holding capacitors were doubled to 4 fF, which puts the network's time constant at about
   40 ps.

Trim steps at the crossed corners (open)
   With fast devices at 0.665 V and 100 C the sampler bench read trim steps from 1.09 to 1.91 mV,
   outside 1.3 to 1.8 mV, and with fast devices and passives 15 % high it stopped because the
   threshold at code 60 lay outside its search window. Read from the saved waveforms, the steps
   alternate and move with the order of the searches, and thresholds repeated at the same codes
   drift by up to 0.53 mV, which points to about 0.2 mV of decision memory through the auxiliary
   pair's kickback onto ``gp`` and ``gn``. 16 fF on those nodes cut the drift to 0.11 mV on a
   copied netlist but still read 1.41 to 1.91 mV, so it was not adopted. The case is listed in
   ``signoff/pending``.

   The memory is not held on ``gp`` and ``gn``. In a scratch deck at code 60 with fast devices at
   0.665 V and 100 C, the threshold after a decision one way sat 0.15 mV from the threshold after
   one the other way, none at code 32, and 0.2 mV with ``gp`` and ``gn`` driven by ideal sources.
   It is carried through reset instead, where ``xp`` and ``xn`` rise at a rate set by the previous
   decision while both pairs still charge their tails, and the unbalanced auxiliary pair turns
   that into a threshold shift. A second attempt tied ``xp`` to ``xn`` during reset with a
   one-fin PMOS on the clock. ``signoff sim signoff/flex_reach.toml sampler --corner ff --at
   vdd=0.665 --at temp=100 --out build/trim/a2-lowhot`` read steps of 1.312 to 1.913 mV and a
   range of 96.11 mV, and with ``--corner ff --at rscale=1.15 --at cscale=1.15 --out
   build/trim/a2-slowpass`` the bench stopped at code 59 (window 45.23 +- 0.60 mV). The device was
   taken out again.

   A third attempt made the tie eight fins, which cut that memory at code 60 from 0.15 to
   0.025 mV in the scratch deck, and took ``Rs`` down to 3.55 kohm because the tie raises the gain
   by about 3 %. The same two commands (``--out build/trim/a3-lowhot`` and ``build/trim/a3-slowpass``)
   read 1.387 to 1.688 mV over 94.54 mV at 0.665 V and 100 C, but 1.462 to 1.913 mV over 105.49 mV
   with the passives 15 % high, where the steps from code 0 to 7 still alternate between 1.46 and
   1.91 mV. This change was taken out as well. Two scratch runs on copied netlists show that part of
   the spread is not the circuit's. With an ideal 6 ps clock in place of the clock buffer, the
   committed circuit read 1.312 to 1.688 mV at 0.665 V and 100 C (build/trim/wi/base-ideal-lowhot),
   and with a 0.25 ps largest time step instead of 1 ps the threshold at code 60 moved by 0.25 mV
   (build/trim/wi/base-rep60-ms025).

Code-dependent capacitance on the integrating nodes
   Switch capacitance that changed with the code gave about 6 mV of error at code 31 to 32.
   Shared cascodes keep it off those nodes.

Interpolator
------------

Phase selector instead of interpolator
   Equal cells fed the full 0.4 Vpp a side gave 18.6 degrees of INL in a model (finding DR-4).
   A resistor divider now cuts the swing at the pair gates to about 0.31 of the bench's, and the
   16 cells are weighted along a sine.

No operating point
   The control rank's clock sits at the inverter trip point with 18 flip-flops behind it, and the
   clock buffer's self-biased inputs do the same, so no operating point exists for a deck that
   holds them. Every bench that contains them starts powered down with ``uic`` and ramps its
   supplies.

Code 0 measured before the chain settled
   The first sweep measured code 0 first and showed an 8.4 degree step at 63 to 0. Code 0 is now
   measured again at the end of the sweep.

Clock buffer, divider and deserialiser
--------------------------------------

Divider that copied its clock
   Every transmission gate in the first flip-flops had its nodes in the wrong order. A
   divider-only transient showed it.

Word capture in the wrong bit
   A word-clock delay of nfin=1 inverters into 2.5 fF took 60 ps at ff and 145 ps at ss, so the
   word flops captured the next bit at ss. The delay was cut and, in the TSPC redesign, set by a
   minimum rvt inverter in the divider and a slow inverter in the deserialiser.

TSPC output glitch
   An output that should stay high dipped to 0.25 V at a clock edge, because the output stage
   pulled down while its precharged node was still high. Stronger slvt evaluate devices and weaker
   rvt output pull-downs hold the dip above 0.56 V at tt.

Simulation
----------

Timestep too small at ff
   Runs at ff stopped on a clock edge with a 2 ps step. ngspice's default charge tolerance
   (1e-14 C) is above every node charge here, so the step never shrinks at an edge. The lane and
   retiming benches set ``chgtol=1e-16`` and gear integration.

Lane runs stopped by NaN on clock edges
   The lane and its characterisation stopped with "timestep too small" within the first
   nanoseconds, always on a fast edge of a clock-buffer output that overshot a rail, most often
   at ff and at tt once the loads on some outputs were taken away. ngspice's linear solve returns
   NaN there at every step size. A three-inverter chain with a bare output shows it with the
   7nm_FF models and passes with 1 fF on its output, and no tolerance, solver or pivot option
   helped. The lane's nets between blocks now carry estimated route capacitance (2 fF on the
   sampler input and clock buses, 1 fF elsewhere) instead of the 0.15 fF of a local net, the
   bench loads the outputs with the logic's inputs, and the lane runs use gear integration.
   The model expression that produces the NaN is not found. At ff the lane still stopped. A charge
   tolerance of 1e-16 C carried the ff characterisation and the interpolator sweep through, but
   the lane run itself then took more than 25 CPU minutes without finishing, so it was not
   adopted. A 1 ps step carried the whole lane at ff (256 bits, no error) in 1948 CPU seconds.

Nodes without capacitance at ff
   With a 2 ps step the ff characterisation still stopped, with ngspice naming ``ibias``. The
   failing nets were the sampler's tail and the like tail of the trim DAC's auxiliary pair. The
   clocked tail device pulls each of them to ground within a few picoseconds, and each carried
   only the 0.15 fF of a local net, because the kit's models have no diffusion capacitance
   without a layout. The diffusion of 32 fins and its wire come to about 1 fF, which both tails
   now carry. The lane and its characterisation then ran at ff with the 2 ps step (lane bench,
   256 bits, no error).

Lane too slow to simulate
   The first full characterisation took 600 CPU seconds for 167 bits, because ngspice spends
   about 32 us of CPU per BSIM-CMG instance per time point. The deserialiser was redesigned with
   TSPC flip-flops (178 to 97 instances a stream), the divider likewise (50 to 28), the lane saves
   only the vectors it reads, and the decision-instant sweep measures every fourth code.

Benches over their CPU budgets (open)
   The lane bench needs about a CPU second a bit at tt and two periods of PRBS7, so it stays over
   its 600 seconds. Three attempts were made on it: TSPC flip-flops in the deserialiser and
   divider with only the read vectors saved, 16 settling bits and a 10-bit tail instead of 32 and
   16 (the tt lane read the same errors, edge errors and q delays, and an eye 0.7 mV lower), and a
   single transient for the characterisation's interpolator sweep (below). The block benches were
   cut by one cycle of start in the offset search, one cycle a code in the interpolator sweep, and
   behavioural sources without breakpoints for the control lines and update pulses. A coarser step
   was tried on each: 5 ps in the cal feedthrough bench moved its figures by under 1e-5 mVpp at tt
   and ss in one run, but stopped the ss run of the next sign-off run at start-up, 2.5 ps stops the
   interpolator benches at ff, 3 ps moved 20 of the 80 offset searches to another code, and 2 ps
   moved the sampler's thresholds by up to 1.3 mV. The remaining misses are listed
   in ``signoff/pending``. CPU seconds on this shared machine vary by up to 1.7 times for one deck,
   so each figure there is from one run.

Transient run twice for one sweep
   The characterisation's interpolator sweep took half of the characterisation's CPU time. Its
   ``.meas`` lines sat in the deck beside a ``.control`` block with ``run``, and ngspice in batch
   mode then runs the transient a second time for them. The measures now go into the control block
   as ``meas`` commands. The ff log showed two transients in 168 CPU seconds; the sweep now runs one,
   80 to 86 CPU seconds at tt.

Edge clock loads stop the ss lane (L-6)
   The data clock buffer also clocks the four deserialisers and the divider, so the edge clocks
   rise 0.478 to 0.480 UI after the data clocks at ss instead of 0.5. Three attempts gave the edge
   buffer the same loads: twenty dummy deserialiser flip-flops and a dummy divider, the same with
   1 and 2 fF on the dummy divider's outputs, and the flip-flops' clock gates summed into eleven
   devices. Each placed the edge clocks 0.500 to 0.503 UI after the data clocks in the ss
   transient, and each stopped the ss lane with timestep too small 5.1 to 5.8 ns in, on a data
   clock edge while the data interpolator's rank switched (codes 14 and 30). A charge tolerance of
   1e-16 C carried the flip-flop version to 6.2 ns at 26 % more CPU time and was not run to the
   end. The loads were taken out again, and the lane bench prints ``edge_place_ui`` at every
   corner.

   A fourth attempt put the first attempt's loads back once the lane bench held every control line
   through 1 kohm (next section). Twenty dummy deserialiser flip-flops (ten rising ones on ``cke``,
   two rising and eight falling ones on ``ckeb``, half with d low and half high) and a dummy divider
   on ``ckex`` with unrouted outputs of 0.15 fF now sit on the edge buffer in
   ``circuits/rx_lane.sp``. ``signoff sim signoff/flex_reach.toml lane --corner ss --out
   build/l6b/lane-ss`` ran to the end and placed the schematic lane's edge clocks 0.5022 UI after
   the data clocks, against 0.4804 UI without the loads (build/nan/lane-ss-0-driven). The same
   command with ``--corner tt --out build/l6b/lane-tt`` and ``--corner ff --out build/l6b/lane-ff``
   read 0.5001 and 0.5000 UI (0.4842 UI at ff without the loads, build/nan/lane-ff-0-driven). Every
   corner counted 0 errors in 256 bits and 0 edge errors in 126 (ss) or 127 edges, and met every
   row of the lane bench. Eye height, eye width and q delays stayed within 0.4 mV, 0.004 UI and
   0.11 ps of the runs without the loads (at tt the sign-off run in build/ds), and the energy per
   bit rose by about 1.5 % (0.2085 against 0.2056 pJ/bit at ss). The runs took 1094, 1381 and
   1503 CPU seconds at ss, tt and ff. The loads stay.

Lane stops at some codes at ss
   The bathtub's lane runs at ss stopped with timestep too small at the 2 ps step at code_d 46
   (0.71 ns in) and 52 (6.2 ns in), with the edge interpolator at codes 62 and 4, and without the
   edge clock loads above. Feeding the interpolator's control lines through 1 kohm moved the stop
   to 0.95 ns and to a trim line's source. A 1 ps step stopped both runs too, at 1.96 and 2.45 ns.
   The lane bench at the codes that the logic finds ran at every corner.

   Run alone, the lane deck of the stopped run at code_d 46 stops at 0.711 ns in 74 CPU seconds.
   Its last accepted points show the data clock buffer's last stages (``dp``, ``dn``, ``ckd`` and
   ``ckdb``) and the data interpolator's rank clock switching, with no lane node more than 45 mV
   beyond a rail. The ten nets inside the clock buffer carried 0.15 fF, well under the diffusion of
   their 3 to 17 fin drivers (or the coupling capacitor's bottom plate) and their wire, so each was
   given 1 fF. That deck then ran to the end (958 CPU seconds, build/nan/repro/Afull), but so did
   the same deck with 1 fF on the 58 nets of the interpolator's rank flops and rank clock instead
   (1008 CPU seconds, build/nan/repro/Bfull), so a load may only move the time points past the
   failing one. In ``CODE_OFFSET=-2 signoff sim signoff/flex_reach.toml lane --corner ss``
   (build/nan/lane-ss-m2-clkbuf1f) the clock buffer loads moved every decision instant 27 ps later
   (55.28 to 82.23 ps at code 0), the logic on the model held code_d 4 and code_e 20 instead of 48
   and 0, and the run at code_d 2 stopped at 4.31 ns with ngspice naming ``vpi_e16#branch``. The
   loads were taken out again.

   The node that ngspice names at each stop is the branch of a DC source that holds a control line
   on a net of gates, and the 1 kohm attempt above moved it to the next such source. We think these
   branches drive the step to zero. Once a clock edge cuts the step to femtoseconds (0.2 to 30 fs
   in the last accepted steps at code_d 46), a microvolt of Newton noise on a flop's internal node
   couples through a gate into the branch as tens of picoamperes, above the 1 pA current tolerance,
   so the branch never passes the convergence test. The lane bench now holds all 64 control lines
   (interpolator codes, trims, boost and cal) through 1 kohm, about the output resistance of a logic
   driver, so no DC source sits straight on a gate net. With ``signoff sim signoff/flex_reach.toml
   lane --corner ss`` the schematic lane then ran to the end at ``CODE_OFFSET=-2`` (code_d 46, 0
   errors in 256 bits, 0 edge errors in 126, build/nan/lane-ss-m2-driven) and at ``CODE_OFFSET=4``
   (code_d 52, 0 errors in 256 bits, 0 edge errors in 126, build/nan/lane-ss-p4-driven). At offset 0
   (code_d 48, build/nan/lane-ss-0-driven) it read 0 errors in 256 bits, with every printed figure
   as before, and at ff (code_d 52, build/nan/lane-ff-0-driven) 0 errors in 256 bits.

Start-up
--------

Precharge switches too weak at ss
   Switches of 2,130 PMOS and 645 NMOS fins, sized by hand for a fifth of each precharge leg at
   ss and 100 C, read 6.0 and 14.1 ohm in an operating point there. They are now 2,200 and 715
   fins (5.8 and 12.6 ohm).

Release dip on vcm
   The precharge's PMOS opens an inverter delay before its NMOS, so vcm dips by about 0.22 V for
   0.4 ns at the release of ``rst_n``, and a 30 mV echo returns from the far end about 2 ns later.
   A precharge inverter four times wider shortened the dip, but the start-up deck then stopped at
   ff 0.71 ns into power-up with timestep too small. The minimum inverter stays, and the dip is
   gone some 80 ns before the first search decision.

Two corner parameters read as one sweep
   ``signoff sim --at rscale=1.15,cscale=1.15`` is read as a sweep of ``rscale`` over two values,
   the second of which wrote ``.param rscale=cscale=1.15`` into the header. That run exited 0 with
   vcm at -138 mV. Two parameters need two ``--at`` options, as ``make startup`` now passes them.

Model
-----

Slow phase-margin search
   The first margin search stepped 1 ps out to one UI on each side of every data sample. A 10.5 us
   model run at tt with 4.2 us of margins took 22.6 CPU seconds against 1.9 without them. The
   search now steps as far as a bound on the input's slope allows (the largest sum of \|h'\| over
   the bits, about 7 mV/ps at tt), never less than 0.5 ps, out to half a UI. The same run takes 3.6
   CPU seconds and gives the same smallest margins to four digits.

Margin search rejected by Icarus
   The crossing search was a function with output arguments, which Icarus does not accept, so the
   reset test of the model stopped at elaboration. It is now a task.

Bathtub beyond 12 codes
   With the data samplers 13 or more codes (0.41 UI) from the locked code, the model at ss counts
   about 49 % of the bits in error, while the margin estimate reads about 3e-2. The phase detector
   takes the data samples as its reference, so the loop slips there and the received bits no
   longer line up with those sent. The estimate reads each sample against the bit nearest the
   pulse peak and cannot see a slip, so the bathtub plots the count wherever an error is counted.

Logic layout
------------

Word-clock paths too long at the slow corner
   Synthesised with the kit's regular-threshold cells, the logic missed setup by up to 965 ps at
   the slow corner (0.63 V, 100 C) before placement, on the PRBS checker's error count, the loop
   filter's next code into the interpolator signs and the calibration counters, and the
   floorplan's repair left -806 ps. The flow now uses the super-low-threshold cells, which left
   a worst path of -245 ps before placement and +13 ps after the floorplan's repair.

Word-clock tree skipped
   The clock tree builder found the word clock's net but skipped it, because the port buffer that
   the flow adds on the ``word_clk`` output hung on the same net and was taken for a tree already
   built. The 393 registers then ran off one buffer. The port now has a buffer of its own on the
   divider's register, and the tree is built from the buffer that carries the generated clock.

Error count over a word
   After global routing the PRBS checker's error count missed setup by 42 ps at the slow corner:
   a 16-bit saturating sum behind two chained 16-input counts. The count is now a balanced tree
   over the 32 error flags and the sum adds only the low six bits, selecting the upper ten bits
   stepped or not (the same count at every word, checked against the old sum for every count and
   word up to 32 errors).

Layout fault that gave no figure
   The first planted slip wrote the period of ``ck1g6`` in ns (0.625 ps) in the ps SDC. The flow
   then stopped in timing-driven global placement on an OpenSTA assertion, about 3 minutes in
   (twice when run by hand on a patched copy), so the flow bench exited with an error and printed
   no slack. The sign-off run counted the fault as not caught, because its row gave no value
   instead of going from met to missed. The planted slip is now the interpolator lines' bound
   written in ns, which the flow carries through routing to a negative setup slack.

CI run over its time with the flow (open)
   ``.ci/run`` on a clean clone of commit cf31fd2 took 48.9 minutes and 295 CPU minutes on the
   8 cores, against 30 minutes and 200 CPU minutes. The run before the flow (8043e0b) took 29.4
   minutes and about 121 CPU minutes. The flow runs twice, once as its bench and once under the
   layout fault (2,313 and 2,277 CPU seconds, mostly detailed routing), and with it beside the
   lanes every bench's CPU seconds rose by up to 1.9 times (offset 589 against 307 at tt).
   Three attempts were made. The tests now run beside the sign-off run (``make -j2``), which
   hides their 6 to 8 minutes. The flow uses 4 threads instead of 2, which brought a whole flow run from
   about 20 to about 17 minutes of wall time on a loaded machine. Cell padding (2 sites in global
   placement, 1 in detailed placement), and in another run 35 % utilisation at a density of 0.45,
   were tried to shorten detailed routing, but the router still met 705 to 757 violations after
   its first pass and spent 18 to 20 CPU minutes, so neither was kept. A period written in ns
   made a cheaper fault (the flow stopped after 3 minutes), but it gave the row no value (above).
   The case stays in ``signoff/pending``.

   With the spread-spectrum mode, ``.ci/run`` on a clean clone of commit a25dc3b, with nothing else
   running, took 41.8 minutes and 295.2 CPU minutes. The mode added about 7 CPU minutes a corner
   to the model bench (32 lock runs over eight far-end phases, 20 spread-spectrum lock runs, the
   jitter tolerance over three seeds and three offsets), about 5 a corner to ``pi_glitch`` for its
   multi-code loads, and 6 to the flow for a block of 6,827 cells instead of 4,534. Against that,
   the crossed-outputs fault now aims at a five-second CTLE polarity row instead of the model
   bench's short-trace row, which reran the whole model bench at three corners, and the five
   faults together took 201 seconds of wall time. The synthesis bench of the layout fault ran at
   three corners with the same figure, and now runs at one.

   The same run on a clean clone of commit 45b53fb (the synthesis bench at one corner, documents),
   on another machine of the same kind with nothing else running, took 49.0 minutes and 342.2 CPU
   minutes: every bench took about 15 % more CPU seconds (the flow 3,129 against 2,688, the lane
   1,755 to 1,997 against 1,491 to 1,730), for the same row figures. The case stays open.

Junction areas, noise and mismatch
----------------------------------

Once every device carried its source and drain junctions (``circuits/junction.inc``), every block
bench still met its rows at ss and ff on the first run. The entries below are what the honest lane
then showed.

Decision memory through an incomplete precharge
   The offset bench at ss stopped on its trim-direction check (seed 19 ee read -4.12 mV before
   trim and ended on code 31), and many residuals after trim sat at exactly +-2.75 mV, where a
   search lands when its decisions alternate. Two interleaved threshold searches, one probed
   always after a 1 and the other after a 0, read thresholds 2.78 mV apart at ss (code 32) and
   4.57 mV at code 60. The one-fin precharge devices left ``xp`` and ``xn`` about 40 mV below vdd
   and 9 mV apart at the end of reset, because the integrating nodes now carry 21 fins of
   diffusion. Three fins removed the memory but moved one trim step at ff to 1.838 mV (codes 1
   to 4, against 1.8). Two fins leave 0.016 mV at code 32 and 0.16 mV at code 60 (ss), and the
   sampler bench then read 1.312 to 1.688 mV at ss, 1.462 to 1.688 at tt and 1.462 to 1.763 at
   ff, in runs made before the clock buffer change below. An equalising device between ``xp`` and ``xn`` alone left 0.61 mV. The memory had
   inflated the trim range: at ss it fell from 101.5 to 96.6 mV once it was gone.

Tail load that the trim gain depends on
   The 1 fF on the sampler's tail stood for diffusion that the junctions now model. With 0.15 fF
   there the threshold at code 60 fell from 42.9 to 37.6 mV at ss, because the trim DAC's
   auxiliary tail keeps its own 1 fF and the trim gain rests on the two tails matching. The
   capacitor stays, with its reason corrected.

Offsets beyond the trim range
   With mismatch on the trim DAC's auxiliary pair and the latch as well as the input pairs, the
   sigma before trim rose to 24.8 mV at tt and three samplers of 80 lie beyond +-48 mV (worst
   57.4 mV at tt, 55.9 mV at ss). The offset bench's window before trim now reaches +-96 mV, and
   the window after trim +-16 mV, because a sampler beyond the trim keeps the shortfall after
   trim (7.75 mV at ss, against the 12 mV row). The stretch row for the offset before trim
   (48 mV) is missed, and the logic raises its calibration flag for such a sampler.

Clock spacing over its budget with mismatch
   With 8 mV sigma on all 832 transistors of both interpolators and both clock buffers (10 seeds,
   tt) the three-sigma bounds read 0.0437 UI even-to-odd and 0.0484 UI data-to-edge, against 0.02
   and 0.04. The buffer's first stage holds its output mean at its own trip point, so the next
   stage's trip point sets the duty cycle. Attempts on a one-buffer deck: the first stage as four
   unit devices (bound 0.029 UI); the bias taken from the third stage (sigma 0.0117 UI); every
   later stage as unit devices without AC coupling (bound 0.017 UI on the deck, but the
   interpolator's 0.16 Vpp a side gave more in the lane); an AC-coupled second stage biased from
   its own output with unit devices behind it (lane: 0.0186 even-to-odd, 0.0239 data-to-edge); a
   cross-coupled pair twice as strong (0.0353 UI data-to-edge) or removed (0.0239 even-to-odd).
   Kept: the second stage AC-coupled (10 fF, 40 kohm) and biased from its own side's clock
   output, so the third stage and driver sit inside the bias loop, with every stage after the
   first as unit devices on lines of their own. The bench reads 0.0158 UI even-to-odd and
   0.0218 UI data-to-edge (tt, schematic). One buffer draws 0.124 mW against 0.113 mW before.

Clock-path bench over its CPU budget (open)
   The ``clock_mismatch`` bench took 713 to 870 CPU seconds beside other work against 300. A 4 ps
   step stopped with a time step too small on ``ibias``, and with 20 fF there it ran but moved the
   figures by up to 0.0012 UI. A restart from a settled state with ``.ic`` and ``uic`` opened with
   a -0.043 UI start-up error, and without ``uic`` a seed still needed seven cycles to settle.
   Six settling cycles instead of eight left the spacings up to 0.003 UI off.

Pulse tail made up by the fit
   The pulse was fitted from 32 bits of PRBS7, 45 UI of record for a 40 UI span. At tt the long
   trace carried a -2.5 mV lobe near 30 UI that a trace of 2 ohm DC resistance cannot make, and
   the pulse's area fell by 17 % from 20 to 35 UI, so its peak-distortion eye read 147.7 mVppd
   against the lane's 188. The front end now sends a PRBS9 stretch that the lane never sends,
   with at least 128 bit cursors in the fitted record (137.8 UI on the long trace), and the tail
   has a knot every UI. The area now moves by under 3 % from 20 to 40 UI and the tail reads
   under 0.25 mV over its last 2 UI.

Characterisation over its CPU budget (open)
   The longer record tripled each pulse lap (40 to about 130 CPU seconds at tt), and the noise lap
   adds about 75 to 150. A 4 ps step in the front-end run saved 15 % but moved the waveform by
   2.3 mV rms and the pulse by up to 3.9 mV. At 8 ps the run stopped with a time step too small.
   KLU saved 5 %.

Sampler noise several times the model's assumption
   Seeded thermal-noise currents on the integrating devices (input pair, tail, precharge devices,
   and the trim DAC's auxiliary pair and tail) read 3.1 to 4.0 mV rms over 90 decisions at the
   three corners (standard error 0.6 to 0.7 mV), and 4.1 mV (tt) and 4.8 mV (ss) over 400
   decisions. The auxiliary pair integrates onto the same nodes at the same current density, so
   it doubles the noise power. The characterisation now takes 200 decisions, and the model and
   ``make budget`` carry the measured figure. The sampler is not redesigned against it here.

Noise sources that stopped drawing
   With a 5 ps hold under a 2 ps maximum step every ``trrandom`` current source held its first
   draw, and at ss the run then stopped with a time step too small. A current source also froze
   when a voltage source with ``trrandom`` stood in the same deck. The hold is now 6 ps, the
   input levels come from a behavioural source, and every run checks that each source draws
   afresh with its stated sigma.

Clock not settled for the noise lap
   The noise lap read the reference clock over START + 2 cycles, and with the revised clock
   buffer its period read 163 ps against 156.25 ps at ss, which stopped the short-trace lane. It
   now takes START + 4 cycles, as the other sampler benches do.

Flow script that lost its corner name
   The synthesis stage added to ``flow/flow.sh`` rewrote the timing loop and dropped the corner
   name that ``flow/timing.tcl`` reads, so in the sign-off run of 785c42c the flow routed the
   logic and then stopped on the first timing run ("can't read ::env(CORNER_NAME)"), leaving the
   flow rows without a value. The loop names the corner again (b205800). The routed block of that
   run, timed by hand with the mended commands, reads the same slack as in cf31fd2 (setup 67.5 and
   175 ps, hold 29.1 and 15.2 ps, no route violation).

Spread-spectrum mode, warm start and wake-up
--------------------------------------------

Clamp and multi-code step missed the word at the slow corner
   The first loop filter chained the new logic behind the adders: the code's distance to the
   accumulator, the step limited by the slew and the quadrant boundary, the new code, and then the
   clamp against that new code. After clock-tree synthesis the path from ``freq`` to the
   accumulator had -370 ps of setup slack at the slow corner. The adders now also give the
   accumulator's offset from the code sent, and everything that depends on the code alone (the room
   to the next boundary, the two limited steps and the two clamp values) comes from registers, so
   only a compare of six bits and a select follow the adders. The routed logic then met setup with
   98 ps to spare at the slow corner.

Warm load repeated during the lane reset
   The warm load strobe was decoded from the sequencer's state alone, which reads reset for as long
   as ``rst_n`` is low, so the unit testbench counted seven loads for one warm start. Each wrote the
   same value, but the strobe is now gated with the synchronised lane reset, and ``tb_timeouts``
   checks that exactly one load happens.

Warm walk one word over its budget
   The walk ended when ``code_d`` equalled the accumulator's integer part, a word after the last
   step, so a walk from code 0 to 30 spent nine words in the warm state against eight. The loop
   filter now reports arrival when the step it is about to take lands on the target, and the
   sequencer enters tracking on that edge.

Calibration testbenches with the threshold midway between two codes
   The sequencer and top-level testbenches set each stand-in offset 0.75 mV either side of two
   codes (1.5 mV a code), which suited a search that kept the code below the flip. Once the
   calibration compares the two codes either side of the flip, such an offset has no nearest code
   and the result follows the noise. The offsets now sit 0.4 mV from the expected code, and a
   further case puts the nearest code above the flip, which the old search missed.

Unknown frequency register reaches the codes
   The reset test's planted fault (the frequency register without its reset) left 12 unknown
   outputs, because the old one-code step turned an unknown target into a step up. The multi-code
   step passes the unknown through to ``code_d`` and the interpolator lines, so the same fault now
   gives 62 unknown outputs. The test's expected count was raised, and the fault is still caught.

Jitter tolerance halved past the worst case
   With the worst taken over three seeds and three offsets, a case that failed at the nominal
   case's amplitude searched downwards by halving, so its four runs left a coarse bracket and the
   tt figure read 0.3966 UIpp. The downward searches now step by a factor of 1.25 (the nominal
   search keeps its factor of 2), and the same tt run then read 0.4016 UIpp.

Traces other than long and short
--------------------------------

Cal run over before the data arrived
   A 200 mm trace from ``channels/generate.py --name user_200 --length-mm 200`` (20 dB at
   6.4 GHz) could not be characterised at boost 7. The cal run sent a fixed 32 bits from 100 ps,
   which suits the long trace, so on the longer trace its record ended with under 16 UI of data at
   the pads and the run was refused. The characterisation now first runs each trace alone (one bit
   from 50 ohm into 50 ohm a side) and times the peak of that bit at the far end. This delay reads
   1099.4 ps on the long trace, 317.6 ps on the short one and 1366.4 ps on the 200 mm one (tt).
   The cal run sends the delay in whole bits plus 17 (32 bits on the long trace, as before) on the
   trace and boost of the first front end, and the 200 mm trace then gave 19 UI of data. The fit
   run's length and the cursor search are sized from the same delay, so the short trace's run is
   one bit shorter than before and its fitted residual moved from 0.586 to 0.589 mV.

Eye windows that started before the cursor
   The lane's eyes are taken from a fixed 16 UI after the far end's first bit. The long trace's
   cursor reaches the samplers 1092 ps (14 UI) after its bit, but the 200 mm trace's takes 1358 ps
   at boost 7. The model sends no bits before its first one, so its eye over that window read
   83.7 mVppd and 0.20 UI, against 172.1 mVppd and 0.84 UI from 2 UI after the cursor. The
   schematic front end of the characterisation read 174.7 mVppd and 0.82 UI on that trace. Each
   trace's delay and the cursor delay that the fit finds now go into the parameter file
   (``trace_delay_ps`` and ``cursor_ps``), so a window can start from the cursor.
   ``characterise.cursor_delay`` reads it back. The closed-loop lane compares from the start of
   tracking and stops with an error if that comes before the cursor plus 16 UI.

Closed-loop lane
----------------

Crash on a bridge with one node too many
   The first hand-written co-simulation deck gave ``adc_bridge`` 41 inputs and 40 outputs, and
   ngspice stopped with a segmentation fault in ``digital.cm`` instead of a netlist error. Every
   node list of the bridges and of ``d_cosim`` is now built from the ports in the ``inputs.h`` and
   ``outputs.h`` that ``vlnggen`` writes, most significant bit first, and a unit test counts them
   and checks that a warm start lands through them in ngspice.

Library named after a file that was not there
   ``vlnggen`` names the library and its build folder after the first ``.v`` file on its command
   line. With only ``.sv`` sources it wrote a hidden ``.so`` into ``_obj_dir``. The build now copies
   the wrapper to ``cdr_cosim.v`` and passes ``+systemverilogext+v``.

Warm state read at the release
   The plan read the model's state at the lane's ``rst_n`` release plus whole drift periods. The
   accumulator is frozen during the warm walk and only moves once tracking starts, which the first
   tt lane reached 4.2 ns after the release. At -5,000 ppm the far end slips 0.27 UI (8.6 codes) in
   that time. The state is now read at the planned start of tracking plus whole drift periods, from
   the model word nearest that time.

128 compared bits cannot show 32 codes of travel
   At -5,000 ppm the far end slips 0.005 UI a bit, so 128 bits turn the code by 0.64 UI (20.5
   codes), short of the 32 codes that ``lane_ssc_code_travel`` asks. ``lane_ssc`` compares 256 bits,
   about 41 codes.

Bathtub scan with a running loop
   ``make bathtub`` moves the data code away from the lock point and counts errors, which a
   running loop undoes. The held-code lane is kept as the ``lane_held`` bench for that scan, at
   0 ppm, with no row on it.

Warm start half a UI off does not pull in
   ``make lane-acquire`` wrote ``warm_phase`` 16 codes from the model's code at tt. The code walked
   there in four words and then stayed within three codes of it for 33 words, on transistors and
   on the model alike, with 29 errors in 128 bits. Half a UI off, the edge samplers take the eye
   centre and the votes cancel. The warm state is handed over at the lock point's own far-end
   phase, within 2 codes in every run, and a state that may be stale by more than a few codes must
   go through acquisition instead of a warm start.


Statistics by area
------------------

Sampler spread three times its input pair
   With every device drawn by its area, the sampler alone spread about 22.8 mV at tt, not the
   11.3 mV of its input pair. A 10 mV shift on the 4-fin regenerative pair moved the threshold by
   10 mV, and one on the auxiliary pair by 9.5 mV, whatever their size or threshold flavour. Their
   offset falls only with their area, so the sampler now has a 16-fin input pair, a 24-fin
   regenerative pair and a 16-fin auxiliary pair. A 32-fin latch with the old 2-fin precharge no
   longer resolved 1 mV within the cycle. An auxiliary pair at half the input pair's gain doubled
   the swing on its gates, and its compression at the ends cut the end steps to 1.14 mV at ss.
   Everything 1.5 times larger again bought only 5 % more for three times the clock load.

Decision memory on the wider latch
   With 4-fin precharge devices the sampler bench stopped at ss on a threshold outside its search
   window, and one trim step read 2.71 mV, because the wider latch carried the previous decision
   over. The precharge devices are now 8 fins.

CTLE trim not monotonic
   The first CTLE offset trim used lvt steering switches of 1 to 4 fins. At ss the 4-fin switch of
   the largest bit left its stack 0.1 V, so that bit came out 11 % short and the step from code 31
   to 32 read -3.4 mV. The switches are slvt now, sized to their current.

Four-sampler vote on a plateau
   With two samplers deciding 1 and two deciding 0, half of a 64-decision vote is ones over the
   whole span between the middle two offsets, so a vote that breaks the tie by one sampler nulls
   the CTLE on that sampler. The CTLE search holds its code on a 2-2 tie in the offset bench, and
   the logic's unit benches judge each sampler's code against the CTLE code actually found.

CTLE cases at the end of the trim
   The logic bench case of a 60 mV CTLE offset common to all samplers sat two codes from the end of
   the CTLE trim once the measured 2.02 mV step replaced a typed-in one, and the vote at code 63
   read about 0.57 ones, so the search called both ends low about one run in six and raised the
   CTLE flag. The cases now use 55 mV, still 7 mV beyond the samplers' own reach.

Seeded calibration case at a near tie
   ``calibration_seeded_offsets`` failed once on one sampler whose two codes beside its threshold
   lay 0.69 and 0.91 mV off, closer than the final compare resolves at 4.26 mV of noise over 1,024
   decisions (about 0.7 mV). The case now lets such a sampler keep either code, judges every other
   sampler exactly as before, and runs a second time at 1 mV of noise, where every sampler but one
   is judged exactly.

Clock spacing at ss (open)
   With area scaling the clock buffer of 1- and 2-fin units read 0.0331 and 0.0451 UI at tt. Its
   units went back to single devices and its early stages grew (attempt 1: 12, 16 and 24 fins and
   an 8-fin cross pair), which met both rows at tt (0.0178 and 0.0199 UI) and data to edge at ss,
   but left even to odd at 0.0285 UI at ss. Faster bias loops rang (attempt 2), a second stage
   biased from its own output kept its sensitivity (attempt 3), and an extra AC-coupled 12-fin
   gain stage cut the spread on a buffer-only deck but added a fixed +0.006 UI once its mismatch
   was drawn, and three seeds of the bench read worse (attempt 4). Doubling the first two stages
   (24 and 32 fins) read 0.0258 UI at ss (attempt 5). At ss the interpolator's swing at the buffer
   is smaller and the buffer's sensitivity grows as its input edges slow, and on the lane clock
   deck the interpolator's own mismatch gives about as much as the buffer's, so a larger buffer
   alone does not close the row. The ss spacings are also still settling after 8 cycles.

Noise currents as long PWL sources
   Two PWL sources of 30,000 points took 60 s on a plain RC, because ngspice scans a PWL from its
   start at each evaluation, and behavioural ``pwl()`` sources in blocks took 149 CPU s for 800
   decisions. The draws are played in through XSPICE file sources, 83 s for 800 decisions at tt.

Replayed clock off its own edge
   The noise deck replays the clock buffer's waveform, and the first replay sat 0.5 ps off because
   the buffer's phase still wandered a few cycles after start. At ss one run stopped with the clock
   moving 5.6 mV over a period, where the period had been cut just before a rising edge. The
   operating run now lasts five cycles, the period is cut where the clock sits low, and the knots
   follow the replayed period's own crossing.

Odd samplers' clock read in the wrong cycle
   The characterisation put ckb 6.8 ps early at ss, against half a period after ck, while the
   clock-mismatch deck read 0.1 ps, and both decks agreed with the code held. The sweep took ckb's
   first rise after each code change, which still carries part of the old code's phase, and ck's
   last rise of the window, which does not. The odd samplers' table then moved the model's data
   samples about 0.08 UI off their place, and ``margin_ssc_ss`` read -0.0056 UI. The sweep now
   reads ckb after the ck edge it reads and gives each code four cycles instead of two (a step's
   disturbance falls to about 0.6 of itself a cycle, and reads at most 0.55 ps at the fourth),
   which costs about 300 CPU seconds more a characterisation. Six cycles, as first chosen, kept the
   lane_ssc bench's characterisation on the sign-off run's critical path for about 17 minutes.

Spread-spectrum margin below zero before the clock reading was mended
   Three attempts were made on ``margin_ssc_ss`` while it read -0.0056 UI. Boost 4 in the long mode
   gave +0.022 UI, but moves every long-trace row and was not adopted. The spread-spectrum tracking
   frequency gain at j 3 moved it by no more than a change of seed. An odd-sampler table exactly
   half a period after the even one gave +0.087 UI, which led to the clock reading above.

Margin fault that left no figure
   A circuit fault must move a sampling margin below zero and still leave a figure. The CTLE's boost
   switches at 8 fins instead of 48 (8.7 dB of peaking at ss) left the margin at +0.084 UI, and at
   4 fins the characterisation refused its own pulse fit (the fitted eye 5.8 % of the peak off).
   The degeneration resistor at 650 and 800 ohm instead of 500 narrowed the worse side of the window
   from 0.285 to 0.250 and 0.225 UI, still a positive margin, and at 1 kohm the pulse fit was refused
   (the fitted eye 0.055 UI wider than the simulated one). The sampler's input pair at 2 fins put
   the threshold at code 0 outside its search window, and the boost bits in reversed order left the
   margin where it was (+0.1695 UI). An eye closed at every phase was also reported as an error
   instead of a figure. It now gives an empty window, so its margin is the other terms alone. With
   the resistor at 900 ohm the model bench at ss reads -0.0045 UI in the normal mode and -0.0751 UI
   in the spread-spectrum mode, and that slip is the planted fault (``tests/faults/ctle_degeneration.patch``),
   aimed at ``margin_ssc_ss``, the figure further from its limit.

Flow bench timed out under load
   In the sign-off run of commit 9bc2ad0 the larger logic (7,552 cells with the CTLE search) took
   the stock flow 39 minutes to its final report with every core busy, and the flow bench hit its
   own 40-minute time-out before it timed the routed block, so its rows read nothing. The flow's
   time-out is now 90 minutes, and the model and logic benches' time-outs went up by half for the
   same reason.

Warm walk bound understated
   The warm walk's bound of eight words held only from code 0. From a held code of 2 the walk to 33
   takes nine, because it stops on both boundaries that it crosses. The bound is now nine and is
   checked from every code to every other.
