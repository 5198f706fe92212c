Design failures
===============

Each entry is a failure met while the first lane was built, with its cause and the fix. Figures
are from the schematic.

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
   adopted, and the lane at ff stays open.

Lane too slow to simulate
   The first full characterisation took 600 CPU seconds for 167 bits, because ngspice spends
   about 32 us of CPU per BSIM-CMG instance per time point. The deserialiser was redesigned with
   TSPC flip-flops (178 to 97 instances a stream), the divider likewise (50 to 28), the lane saves
   only the vectors it reads, and the decision-instant sweep measures every fourth code.
