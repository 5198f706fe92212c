# flex-reach

flex-reach is the host-side NRZ receiver of a retiming optical module, with its own clock and data
recovery. It takes 12.8 GBd from the pad and hands the module's logic a 16-bit word at 800 MHz.
It is designed on the predictive ASAP7 kit at 0.7 V ±5 % and 0 to 100 °C, with the analog lane in
hand-written ngspice subcircuits and the clock recovery in synthesisable SystemVerilog. One trimmed
slice serves a short (4 dB) and a long (16 dB at 6.4 GHz) host trace, and only the CTLE boost
changes between them.

The analog front end is a plain half-rate receiver: termination, a two-stage CTLE, four StrongARM
samplers and a 1:4 deserialiser on each of their streams. Clock recovery is digital. The logic
votes the sixteen bang-bang phase detectors of each word, runs a second-order loop, and steers two
6-bit current-mode interpolators that rotate the bench's quadrature 6.4 GHz clocks, so the lane
has no oscillator of its own. After reset the logic sets the boost of the selected mode,
calibrates the four samplers' offsets, acquires and then tracks. A spread-spectrum mode follows a
host that sweeps its rate down by up to 5,000 ppm at 30 to 33 kHz, and a warm start resumes from
a saved state in a few words.

```
 far end (PRBS, 600 mVppd, 50 ohm a side, 15 ps edges) -- channel (short / long) -- AC coupling
                                    |
 pad_p/pad_n  rx_term: 150 fF, 50 ohm to vcm a side, bias reference (ibias 50 uA)
                                    |
              ctle: series switches, cal ties the gates to vcm, 2 x ctle_stage, boost[2:0],
                    offset trim DAC into the second stage's loads (trim_ctle[5:0])
                                    |
           +-----------+------------+------------+
        sampler     sampler      sampler      sampler      each with trim_dac (trim[5:0])
        data even   data odd     edge even    edge odd
        ckd rise    ckd fall     cke rise     cke fall
           |           |            |            |
         deser       deser        deser        deser       retime, then 1:4 (q launched on ck1g6 fall)
           |           |            |            |
        q_de[3:0]   q_do[3:0]    q_ee[3:0]    q_eo[3:0]   + ck1g6 from the divider (/2 /2 of ckd)
           |           |            |            |
           +-----------+-----+------+------------+
                             |
                     cdr_logic (rtl/)  word assembly 1:2 -> 16 data + 16 edge bits at 800 MHz,
                                       phase detectors, vote, loop filter, pi_control + pi_decoder,
                                       sequencer, calibration, PRBS checker, registers
                             |
        pi_d[17:0], pi_e[17:0], trim_*[5:0], trim_ctle[5:0], boost[2:0], cal, data[15:0]

 ck_i ck_q ck_ib ck_qb (6.4 GHz, 50 ohm) --+-- pi (pi_d) -- clkbuf -- ckd, ckdb, divider clock
                                           +-- pi (pi_e) -- clkbuf -- cke, ckeb
```

## Results

### The loop closed on transistors

The transistor lane runs with the real logic inside it. `rtl/cdr_logic.sv` is built by Verilator
(`ngspice vlnggen`) behind a wrapper whose ports are each at most 32 bits
(`benches/cosim/cdr_cosim.sv`), and `d_cosim` runs it in the same ngspice transient as the
analog lane. `ck1g6` and the sixteen `q_*` lines enter through `adc_bridge` at half the supply.
Every interpolator, trim, boost and `cal` line leaves through `dac_bridge` and the same 1 kohm
driver resistance the held codes had. The bridges and the logic take 5 ps, 25 ps and 15 ps edges,
about 37 ps from a clock edge to half swing at a pin, the order of a flop's clock-to-output (the
routed logic's own figure was not taken from the flow for this). Each node list is built from the port order in the build's own `inputs.h` and `outputs.h`.

A run starts the way a module resumes from a saved state. The model first runs with the lane's
own far end (its ppm and start phase) from reset, and its code, frequency register and trims are
read once it has tracked for 8 us, at the lane's planned start of tracking plus a whole number of
one-UI drift periods (260.4 ns at 300 ppm, 15.625 ns at 5,000 ppm). The far end's start phase is
chosen so that this code lies next to code 0, where the lane's `code_d` waits, so the warm walk
takes a word. The bench writes that state into the warm registers while `rst_n` is low, releases
it, and compares every bit from the word in which the logic starts tracking. The model then runs
again from the same warm start over the same bits, and both end codes are compared with the
model's own lock at the matching far-end phase (`code_distance`, `model_code_distance`).

The figures below are from `make lane` and `make lane-ssc` at each corner on commit d7d8290 in a
clean clone, eight runs at once on the 8 cores (schematic, with the model where named). A run
carries 256 bits, which prove no low error rate.

| figure | limit | tt | ss | ff | source |
|---|---|---|---|---|---|
| long trace, far end at +300 ppm, loop running: bits in error (bits compared) | 0 (at least 254) | 0 (256) | 0 (256) | 0 (256) | schematic |
| edge samples in error | 0 | 0 | 0 | 0 | schematic |
| `code_d` over the compared bits (net codes) |  | 0 to 61 (-3) | 0 to 60 (-4) | 63 to 60 (-3) | schematic |
| end code against the model's own lock, lane (model from the same warm start) | -4 to 4 codes | 0 (1) | -2 (0) | -1 (0) | schematic and model |
| `rst_n` release to tracking |  | 4.81 ns | 4.85 ns | 4.15 ns | schematic |
| eye at the sampler input, height and width | at least 50 mVppd and 0.35 UI at ss | 189.0 mVppd, 0.848 UI | 202.9 mVppd, 0.797 UI | 157.6 mVppd, 0.887 UI | schematic |
| model eye against the transistors', height and width | at most 20 % each | 0.81 %, 1.38 % | 0.16 %, 1.96 % | 0.66 %, 0.44 % | model and schematic |
| supply energy of the lane (stretch), sign-off run of 9bc2ad0 | at most 0.5 pJ/bit | 0.305 pJ/bit | 0.269 pJ/bit | 0.353 pJ/bit | schematic |
| spread-spectrum mode, far end at -5,000 ppm: bits in error (bits compared) | 0 (at least 127) at tt | 0 (256) | 0 (256) | 0 (256) | schematic |
| codes that `code_d` turned through over the compared bits | at least 32 at tt | 42 | 41 | 39 | schematic |
| end code against the model's own lock, lane (model from the same warm start) | -4 to 4 codes at tt | 1 (-1) | 0 (-2) | -2 (-6) | schematic and model |
| CPU seconds of the lane bench, spread-spectrum bench (eight runs at once) |  | 3,473, 3,592 | 3,520, 3,601 | 3,915, 3,937 | |

In the spread-spectrum runs the code turns about 2.5 codes a word through all 256 bits, which no
held code survives, and the interpolators' multi-code steps carry every bit at every corner. The
model's own run from the same warm start ended 6 codes from its locked run at ff, where the lane
ended 2 codes off. Why the model's run from the warm start lags its own locked run there has not
been looked into yet.

![warm start 16 codes off on transistors and on the model, tt](doc/acquire_tt.png)

`make lane-acquire` on commit d7d8290 (tt, schematic and model, 41.6 ns after tracking starts,
5,485 CPU seconds) wrote `warm_phase` 16 codes above the model's code, half a UI off, so the data
samplers start on the crossing. On both the code walked to 16 in four words, and then neither loop
moved more than three codes in 33 words, while the lock point drifted from 0 to 59. The lane
ended 19 codes and the model 18 codes from it, and the lane counted 29 errors in 128 bits. Half a
UI off, the edge samplers sit in the eye centre and the votes cancel, so a bang-bang loop has no
pull there. The transistors and the model follow each other word for word through the walk and the
stall, which is why the handover above keeps the warm code within a few codes of the lock point.

A trace of the user's own runs the same way. `channels/generate.py --name user_200 --length-mm 200`
wrote a 200 mm trace of the generator's own kind (20 dB at 6.4 GHz), and
`make lane CHANNEL=user_200 BOOST=7` on commit d7d8290 (tt, schematic) carried 256 bits with no
error and no edge error, the code running 62 to 59 and ending 1 code from the model's own lock
(the model from the same warm start 0). The characterisation measured the trace's delay (1366.4 ps
to its peak, against 1099.4 ps for the long trace) and sized its runs from it. The eye at the
sampler input was 172.9 mVppd and 0.824 UI, and the model's over the same bits 172.7 mVppd and
0.836 UI (0.13 % and 1.42 % off). The trace file is not committed.

### Area-scaled statistics

Mismatch now follows each device's area, the sampler's noise counts every device that conducts
in its window and the model takes its upper bound, the offset has a CTLE trim ahead of the sampler
trims, and the sampling margin is a row of the model at ss. The figures below are from
`signoff sim` runs of single benches on the working tree of this change, while other runs shared
the 8 cores (so CPU seconds read up to about twice a quiet machine's), schematic unless the
source says model. The margin section below gives the method behind each.

| figure | limit | tt | ss | ff | source | bench |
|---|---|---|---|---|---|---|
| samplers beyond the trim's reach at the corner, Gaussian estimate over 80 samplers (none beyond in the run) | at most 0.1 % | 0.0274 % | 0.0723 % | 0.0399 % | schematic | `offset` |
| sigma of the offset before the sampler trim, after the CTLE trim | | 14.27 mV | 14.65 mV | 14.92 mV | schematic | `offset` |
| sampler offset after trim, 20 seeds | at most 12 mV | 1.50 mV | 1.50 mV | 2.50 mV | schematic | `offset` |
| CTLE offset trim step at the samplers | | 2.02 mV | 2.28 mV | 1.73 mV | schematic | `offset`, `model` |
| clock spacing by area, even to odd, data to edge, 10 seeds | at most 0.02 UI, 0.04 UI at tt and ss | 0.0158, 0.0176 UI | 0.0258 (not met), 0.0191 UI | | schematic | `clock_mismatch` |
| sampler input-referred noise, estimate and upper bound, 800 decisions | | 3.09, 3.49 mV | 3.81, 4.26 mV | 3.01, 3.40 mV | schematic | characterisation |
| sampling margin at an estimated 1e-12, long trace, normal and spread-spectrum mode (sign-off run of 9bc2ad0) | at least 0 UI each at ss | +0.205, +0.118 UI | +0.168, +0.092 UI | +0.218, +0.126 UI | model | `model` |
| closed-loop lane in two pieces, +300 ppm: bits in error (bits compared), edge errors, end code against the model's lock (sign-off run of 9bc2ad0) | 0 (at least 254), 0, -4 to 4 codes | 0 (256), 0, -1 | 0 (256), 0, 0 | 0 (256), 0, 0 | schematic | `lane` |
| eye at the sampler input, and the model's error on it, height and width (sign-off run of 9bc2ad0) | at least 50 mVppd and 0.35 UI at ss; at most 20 % | 185.0 mVppd, 0.848 UI; 0.80 %, 2.30 % | 194.3 mVppd, 0.797 UI; 0.10 %, 2.45 % | 155.6 mVppd, 0.883 UI; 0.62 %, 1.33 % | schematic, model | `lane` |
| supply energy of the lane (stretch), sign-off run of 9bc2ad0 | at most 0.5 pJ/bit | 0.305 pJ/bit | 0.269 pJ/bit | 0.353 pJ/bit | schematic | `lane` |
| sampler clock to output | at most 45 ps | 25.8 ps | 35.0 ps | 20.0 ps | schematic | `sampler` |
| sampler input load a side | at most 4 fF | 1.06 fF | 0.88 fF | 1.27 fF | schematic | `sampler` |
| trim range, smallest and largest step | at least 94.5 mV, 1.3 to 1.8 mV | 104.4 mV, 1.61 to 1.69 mV | 99.8 mV, 1.46 to 1.61 mV | 107.7 mV, 1.69 to 1.76 mV | schematic | `sampler` |
| CTLE peaking at 6.4 GHz, long boost; the same with passives 15 % low; boost 0 | at least 10 dB; at least 10 dB; at most 3 dB | | 13.66 dB, 10.27 dB, 1.17 dB | | schematic | `ctle` |
| logic bench cases failed (cases run), CTLE offsets of ±55 mV beyond the sampler trims among them | 0 (at least 8) | 0 (37) | | | RTL around the model | `logic` |
| routed logic: setup slack slow and fast, hold slack slow and fast, route violations | at least 0 ns, 0 | +0.0762, +0.2037 ns; +0.0352, +0.0152 ns; 0 | | | routed logic | `flow` |
| latest and earliest `q_*` launch in the SDC against the lane's recorded delays with doubled wire loads | not below them | 73.26, 27.00 ps (recorded 73.26, 27.00 ps) | | | SDC and `doc/wireload.rst` | `flow_synth` |

The sign-off run of 9bc2ad0 printed the margin rows above. On the working tree before the clock
buffer's front stages were doubled, the margin at ss was the worse side of the statistical window
(0.2799 UI), less the larger of the
dither bound and the data samples' excursion in the bench's own lock runs (0.0541 UI normal,
0.1071 UI spread-spectrum), less the clock path at its rows' limits (0.05 UI) and, in the
spread-spectrum mode, the sawtooth (0.0424 UI). The offset bench took 859 to 920 CPU seconds a
corner, `clock_mismatch` 708 to 779, and the model bench at ss 1,536. The lane's energy rose from
about 0.24 to 0.27 to 0.35 pJ/bit, because the clock buffers' larger front stages and the doubled
sampler clock load draw more, still inside the 0.5 pJ/bit stretch. A transient run proves no low
error rate: the lane figures are the bits of one run each.

### Every row

Every figure below is from the schematic (no analog block is drawn), simulated in ngspice with
BSIM-CMG and junction areas on every device, from the RTL around the model, or from the logic
through the flow, by the sign-off run of `.ci/run` in a clean clone of commit 45b53fb (`signoff
run`, bench named in the last column, at the corner of its column), except the lane rows and the
interpolator rows, which are from the closed-loop lane runs above and from `signoff sim ... pi`
at each corner on commit d7d8290, and the rows that name another sign-off run. The rows that the
area-scaled statistics changed are in the section above. That run of 45b53fb ended `SIGNOFF OPEN`
with only the rows of the closed-loop lane open, which was not built then, and the five planted
faults were caught. A transient run proves no low error rate: the lane figures are the bits of one
run, not a rate.
Model figures are estimates at 0.01 UI rms random jitter and the sampler noise characterised at
the same corner (its row below), except the jitter tolerance, which assumes 0.03 UI rms.

| figure | limit | tt | ss | ff | source | bench |
|---|---|---|---|---|---|---|
| PRBS7 bits in error over the long trace, +300 ppm, loop running (bits compared) | 0 (at least 254) | 0 (256) | 0 (256) | 0 (256) | schematic | `lane` |
| edge samples in error where two equal bits leave no transition | 0 | 0 | 0 | 0 | schematic | `lane` |
| eye height at the sampler input, long trace | at least 50 mVppd at ss | 189.0 mVppd | 202.9 mVppd | 157.6 mVppd | schematic | `lane` |
| peak-distortion eye of the transistors' pulse, long trace | at least 50 mVppd at ss | 176.4 mVppd | 185.5 mVppd | 139.6 mVppd | schematic | `lane` |
| eye width at 0 V at the sampler input, long trace | at least 0.35 UI at ss | 0.848 UI | 0.797 UI | 0.887 UI | schematic | `lane` |
| model eye height and width against the transistors', on bits the fit did not use | at most 20 % each | 0.81 %, 1.38 % | 0.16 %, 1.96 % | 0.66 %, 0.44 % | model and schematic | `lane` |
| edge clocks' rise after the data clocks, code moving (L-6) | 0.5 UI | 0.500 UI | 0.500 UI | 0.499 UI | schematic | `lane` |
| supply energy of the lane (stretch), sign-off run of 9bc2ad0 | at most 0.5 pJ/bit | 0.305 pJ/bit | 0.269 pJ/bit | 0.353 pJ/bit | schematic | `lane` |
| q_* launch delay after ck1g6 falls | 10 to 200 ps | 36.4 to 43.9 ps | 52.6 to 62.3 ps | 26.9 to 33.0 ps | schematic | `lane` |
| short trace at boost 0 from reset, bits in error (bits in the last error-free stretch) | 0 (at least 100,000) | 0 (349,632) | 0 (349,520) | 0 (349,712) | model on that corner's characterisation | `model` |
| reset to error-free data, worst of eight far-end phases a quarter of a UI apart at ±300 ppm on both traces (32 runs), sign-off run of 1be7348 | at most 20 us | 0.867 us | 0.868 us | 0.864 us | model | `model` |
| frequency register within 5 % of its final value, worst of the same runs (printed only), sign-off run of 1be7348 |  | 5.587 us | 5.596 us | 5.569 us | model | `model` |
| sinusoidal jitter tolerated at 7.68 MHz, 0.03 UI rms random jitter, rate estimate at most 1e-12, worst of seeds 1 to 3 at -300, 0 and +300 ppm (stretch) | at least 0.05 UIpp | 0.402 UIpp | 0.210 UIpp | 0.424 UIpp | model (estimate) | `model` |
| spread-spectrum mode: reset to error-free data, worst of eight points of the 33 kHz sweep at ±300 ppm on the long trace and four on the short trace (20 runs), sign-off run of 1be7348 | at most 20 us | 0.877 us | 0.884 us | 0.936 us | model | `model` |
| spread-spectrum mode: bits in error after 20 us over one 30 kHz period, long trace, 33 kHz sweep on -300 ppm (bits in the last error-free stretch) | 0 (at least 426,667) | 0 (672,032) | 0 (672,032) | 0 (672,032) | model (estimate) | `model` |
| logic bench cases failed (cases run) | 0 (at least 8) | 0 (33) |  |  | RTL around the model, tt parameters | `logic` |
| calibration flag raised for an offset beyond the trim range | at least 1 | 1 |  |  | RTL | `logic` |
| unknown outputs after reset, Icarus | 0 | 0 |  |  | RTL | `logic` |
| setup slack of the interpolator lines after synthesis, slow corner | at least 0 ns | 0.3728 ns |  |  | synthesised logic | `flow_synth` |
| PRBS7 feedthrough at the samplers with cal high, worst trace | at most 0.5 mVpp | 1.4e-05 mVpp | 0.0017 mVpp | 2e-06 mVpp | schematic | `cal_feedthrough` |
| interpolator INL over 64 codes, worst of the bench clocks and two degraded sets (R5-6) | at most 18 deg | 3.48 deg | 5.18 deg | 3.52 deg | schematic | `pi` |
| smallest interpolator step, wrap included, worst of the same | at least 0.1 deg | 4.40 deg | 4.38 deg | 4.39 deg | schematic | `pi` |
| narrowest clock pulse through single-code quadrant steps and 48 loads of two to four codes up to and away from each boundary, 10 ps skew (divider slips) | at least 60 ps (0) | 68.3 ps (0) | 66.7 ps (0) | 67.2 ps (0) | schematic | `pi_glitch` |
| CTLE peaking at 6.4 GHz, long boost, at 0 and 100 C | at least 10 dB at ss |  | 15.4, 13.8 dB |  | schematic | `ctle` |
| the same with passives 15 % low, at 0 and 100 C | at least 10 dB |  | 11.5, 10.3 dB |  | schematic | `ctle` |
| the same at 0.665 V and 100 C | at least 10 dB |  |  | 12.1 dB | schematic | `ctle` |
| CTLE peaking at 6.4 GHz, boost 0, at 0 and 100 C | at most 3 dB at ss |  | 1.21, 1.15 dB |  | schematic | `ctle` |
| retiming setup, hold, sampler input 1 to 150 mV, six cycles shortened by 9.8 ps, worst of 0 and 100 C | at least 20 ps |  | 31.9, 45.7 ps | 45.1, 38.9 ps | schematic | `retime` |
| CTLE in-phase gain sign at 1 MHz, both boosts | +1 |  +1 |  |  | schematic | `ctle` |

Each lane run characterises the blocks at its corner, hands the logic's state on the model to the
logic inside the transistor lane, and lets it run. The model's eye is taken for the same bits at
the same sampler input. `make budget` gives the bang-bang gain 1/(σj√2π) of 39.9 a UI and a
hand check of the sampling margin at ss. It takes the eye as a diamond of the lane's worst-case
(peak-distortion) eye height and its PRBS7 width, and the same terms as the model's row: the noise's
upper bound (4.26 mV at ss), 0.01 UI rms jitter, the dither bound of one code, and the clock path at
its rows' limits. On the measured ss eye (185.5 mVppd worst case, 0.797 UI, 7.25 mV after trim) it
reads +0.087 UI, and +0.045 UI in the spread-spectrum mode. On the design targets (80 mVppd worst
case, 0.5 UI, 3 mV after trim) it reads -0.108 UI. The diamond understates the window, because the
real eye's sides are far steeper than its straight edges: the model bench's statistical window at
ss is about 0.11 UI wider a side. `make budget` prints the model bench's own margin rows beside the
hand check when a sign-off run's `values.csv` is given.

The jitter tolerance is searched at the nominal case (seed 1, 0 ppm) and then checked at that
amplitude for seeds 1 to 3 at -300, 0 and +300 ppm, searching downwards only where a case fails
(18 to 30 model runs a corner). At ss the worst case is 0.210 UIpp.

The lock time is set mostly by calibration (676 words, 0.85 us), and the loop keeps the data clean
through acquisition: in the sign-off run of 1be7348, 46 of the 48 short-trace runs lock at 0.852 us,
and the other two (-300 ppm at tt) at 0.860 and 0.862 us. The frequency register's settling beside
it (about 5.6 us) shows the loop itself, which settles during the 4 us of acquisition and the first
microsecond of tracking.

Not met, and printed by CI from `signoff/pending`: the even-to-odd clock spacing at ss, the
sampler's trim range at one crossed corner, the CPU
budgets, the time of the whole CI run, and the rows and blocks of the adaptive equaliser and the
status flags, which are not built yet. The sign-off run of `.ci/run` on a clean clone of commit
9bc2ad0 (nothing else running, 8 cores) took 114.2 minutes of wall time and 634.9 CPU minutes, and the lane 4,260 to 4,552 s of wall time a corner in two
pieces, 5,083 to 5,491 CPU seconds, and the model bench 1,434 to 1,537 CPU seconds; each
characterisation took about 1,000 CPU seconds with the interpolator sweep then at six cycles a
code. Its whole time is in `signoff/pending`.

The eye below is the ss lane at the locked code from `make bathtub` (256 bits, schematic, the work
tree of the wire-load runs below), plotted by `benches/plot_eye.py`; the channel loss is from ngspice `.ac` runs of the generated channels,
plotted by `channels/plot_loss.py`.

![eye at the sampler input, ss, long trace](doc/eye_ss_long.png)
![channel loss](doc/channel_loss.png)

## Margins

The margins below rest on a lane that carries what a design review asks of it: junctions on every
device, the sampler's own noise, the worst pattern of the pulse, and mismatch in the clock path.

**Junction areas.** The kit's BSIM-CMG cards give a device no source or drain junction unless the
instance names its areas and perimeters, so every device in `circuits/` writes them from its own
fin count. `circuits/junction.inc` holds the figures of one fin, from the ASAP7 design rule manual
(sections 3.3 FIN, 3.4 GATE and 3.5 Active design rules): one fin pitch of active (27 nm) by the
34 nm between two gates (54 nm pitch less the 20 nm gate), and the 27 nm edge along each of the two
gates as perimeter, because the cards carry no gate-edge junction of their own. A node shared by
two stacked devices is counted once, on the lower device's drain. At zero bias that is 0.0275 fF a
fin, so a 100-fin device at tt reads 3.87 fF of drain capacitance against 1.13 fF without
(`tests/test_junctions.py`, which also checks that every device's junctions match its fins).

**Sampler noise.** Transient simulation carries no device noise, so every characterisation
measures the sampler's input-referred noise (`flexreach/sampler_noise.py`). A deck of one sampler
with its trim DAC at code 32 gives every device that conducts around the clock edge a seeded
Gaussian current from drain to source: the input pair and tail, the precharge devices, the
regenerative pair with its PMOS pair and their precharge, the trim DAC's auxiliary pair and tail,
and the DAC's resistors. The devices are found from the netlist by the nodes they touch. Each
current follows its device's own conductance 4kT·γ·(gm + gds) through a window from 32 ps before to
20 ps after the clock edge, never an average over it, so a precharge device that switches off
inside the window keeps its full noise while it conducts. The currents are drawn in Python from the
run's seed and played in through XSPICE file sources, and the clock is a replay of the buffer's own
waveform, whose noiseless threshold agreed with the full deck within 0.0001 mV. The sampler then
takes 160 decisions at each of five input levels 4.5 mV apart, and a Gaussian cumulative fitted to
the counts gives the estimate and its standard error. The model, the jitter tolerance, the bathtub
and every margin take the upper bound, the estimate plus two standard errors, because 800
decisions pin sigma only to about ±6 %. With the sizes of commit 6792c33 the latch's sources moved
the figure at tt from 3.86 to 5.78 mV, the figure that the design review found. With the present
sampler (16-fin input pair, 24-fin latch) the driver runs on the working tree of this change read
3.09 ± 0.20 mV at tt (bound 3.49 mV), 3.81 ± 0.23 mV at ss (bound 4.26 mV) and 3.01 ± 0.20 mV at ff
(bound 3.40 mV), 800 decisions each, under 120 CPU seconds a corner (schematic).

**Worst-case eye.** The model's pulse response is fitted from a front-end run of 128 bits of a
PRBS9 stretch, more than twice the 40 UI span of the pulse, so its tail is pinned (under 0.25 mV
over its last 2 UI at every corner). The lane bench prints the peak-distortion eye of that pulse,
twice the cursor less the magnitudes of every other UI-spaced sample at the best phase
(`eye_height_worst_mv`), which no pattern can undercut. The lane sends PRBS7, which the fit never
saw, so the model's eye is compared with the transistors' on bits of its own.

**Sampling margin.** The `model` bench at ss prints `margin_ui` and `margin_ssc_ui` from its own
characterisation (`flexreach/margin.py`). At each phase of a 1/256 UI grid it convolves the
fitted pulse's cursor with the distribution of every other UI-spaced sample of its 40 UI span
under random bits, adds Gaussian noise at the characterisation's upper bound and a threshold
offset at the offset row's 12 mV (plus the front end's dc that the trim never sees), and smears
the result with 0.01 UI rms of jitter. The window is where the estimated rate stays at or below
1e-12. The lock point is where the edge votes balance over every transition, with the data sample
half a UI before it, not the eye's centre. The margin is the worse side of the window about that
point, less the larger of the bang-bang dither bound (one code of the largest data-code step) and
the furthest the data samples strayed from their median place in the bench's own lock runs from
20 us on, less the clock path at its rows' limits (the data-to-edge limit in full, because the
loop centres the edge samples, and half the even-to-odd limit, because it centres the mean of
even and odd), and in the spread-spectrum mode less the ±0.042 UI sawtooth. Taking the clock path
and the offset at their rows' limits makes the figure hold for any lane that meets those rows. A
Monte Carlo of 2 million patterns on the ss pulse agreed with the computed rates (1.26e-2 against
1.25e-2, 1.60e-3 against 1.65e-3), and with the noise near zero the window is the
peak-distortion window. The review's estimate of -0.009 UI came from the diamond sum of
`make budget`, whose straight sides understate the window.

**Mismatch by area.** Every mismatch bench draws a threshold shift for each transistor from its
own area, through one function (`flexreach/mismatch.py`): 8 mV × √(8/N) for a device of N fins
times its multiplier, anchored at the 8 fins of the sampler's input device, and never less than the
specification's 8 mV on an input transistor of the CTLE or a sampler. A device split into k units,
each with its own draw, then spreads exactly as the whole device does, so no bench rewards a split
(`tests/test_mismatch.py` checks a 4-fin device against four 1-fin units over 4,000 draws). A line
with `m=` is one draw at the sigma of its whole area.

**Clock-path mismatch.** The loop cannot trim the spacing between the clocks, so the
`clock_mismatch` bench draws that mismatch on every transistor of both interpolators and both
clock buffers (10 fixed seeds, code 8 and 24, the lane's loads) at tt and ss. It prints the bound
|mean| + 3 sigma over the seeds of the odd clocks against half a cycle after the even ones, and of
the edge clocks against half a UI after the data clocks. With area scaling the earlier buffer,
built of 1- and 2-fin units, read 0.0331 and 0.0451 UI at tt. Its units are now single devices and
its early stages carry the area (12, 16 and 24 fins, an 8-fin cross pair), because a threshold
shift there moves an edge the most. The first two stages were then doubled
again (24 and 32 fins). On the working tree of this change the bench reads 0.0158 UI even to odd
and 0.0176 UI data to edge at tt, and 0.0191 UI data to edge at ss, each met, but 0.0258 UI even to
odd at ss against 0.02 (schematic, 792 and 779 CPU seconds). At ss the interpolator's swing at the
buffer is smaller and the buffer's edges slower, and on the lane's clock deck the interpolator's
own mismatch gives about as much as the buffer's, so that row stays open with its five attempts in
`doc/failures.rst`. The interpolator's INL at ss rose to 7.76° (from 5.79°) under the larger
buffer input, still well inside 18°.

**Offset and its trim.** With every device of the CTLE, the samplers and the trim DACs drawn by
area, the sampler alone spread about 22.8 mV at tt, not the 11.3 mV of its input pair: the
regenerative NMOS pair and the trim DAC's auxiliary pair each reach the threshold about one to one
(16 and 10.8 mV). Their input-referred offset falls only with their area, so the sampler now has a
16-fin input pair on a 32-fin tail, a 24-fin regenerative pair, a 6-fin PMOS pair and 8-fin
precharge devices, and the auxiliary pair copies the input pair (16 fins on 32). The CTLE's own
offset, about 9.6 mV at the samplers and common to all four, is taken out by a 6-bit CTLE offset
trim (`ctle_offset_dac` in `circuits/ctle.sp`, binary current steering of about 4.2 uA units into
the second stage's loads), 2.02 mV a code at tt, 2.28 mV at ss and 1.73 mV at ff, monotonic at
every code. Calibration searches it on the majority of the four samplers' decisions before their
own searches. A 2-2 tie holds the code, because a tie broken by one sampler would null the CTLE on
that sampler and leave the other three more spread. The `offset` bench (20 seeds, 80 samplers,
working tree of this change, schematic) measures the trim's reach on a nominal sampler in the same
run and takes the Gaussian fraction of samplers beyond it:

| corner | trim reach | sigma before the sampler trim | mean | beyond the trim (row at most 0.1 %) | worst after trim (row at most 12 mV) | CPU seconds |
|---|---|---|---|---|---|---|
| tt | -51.33 to +52.92 mV | 14.27 mV | -0.47 mV | 0.0274 % | 1.50 mV | 859 |
| ss | -49.08 to +50.77 mV | 14.65 mV | -1.01 mV | 0.0723 % | 1.50 mV | 920 |
| ff | -52.83 to +54.52 mV | 14.92 mV | -1.88 mV | 0.0399 % | 2.50 mV | 897 |

No sampler of the 80 lay beyond its trim at any corner, against 4, 3 and 6 before. Without the
CTLE trim the samplers would see about 17 mV, which would need about ±57 mV of trim at the
smallest step the rows allow, beyond a 6-bit DAC at 1.8 mV.

**Interpolator clocks.** At ss the interpolator's output common mode sits near 0.38 V and its
steering devices reach triode at the peaks, so its linearity follows the clock it is given. The
`pi` bench sweeps all 64 codes with the nominal bench clocks (0.5 V common mode, 0.4 Vpp a side,
50 ohm) and again with 0.42 V common mode, 0.32 Vpp a side and 200 ohm, Q and QB 3° off quadrature
one way and then the other, and its rows take the worst. On commit d7d8290 the INL read 2.51, 4.59
and 2.62° with the nominal clocks (tt, ss, ff) and 3.48, 5.18 and 3.52° at worst. The +3° set is
worst at tt and ss and the -3° set at ff, so both stay in. The smallest step stays above 4.37°.

**Short trace on transistors.** The short trace at boost 0 puts the largest swing into the CTLE.
`make lane CORNER=ss CHANNEL=short` ran on commit 1f01599 (schematic, 256 bits, 1,956 CPU seconds)
and made no error, with no edge error either. Its eye at the sampler input is 190.5 mVppd and
0.961 UI, and the peak-distortion eye of its pulse 188.4 mVppd. The model over the same bits
reads 190.8 mVppd and 0.969 UI, 0.16 % and 0.81 % off, at the 4.60 mV rms of sampler noise that
run characterised at ss.

**Doubled wire loads.** `make wireload` reran the margins with every estimated wire load doubled
(schematic, on commit 7d0a9d3 with the pulse fit of 526d6f3 and a 90-decision noise fit in the
work tree, `doc/wireload.rst`). No run made an error. The q_* launch delays moved most (+13.4 and +10.9 ps at
ss, still inside 10 to 200 ps) and the retiming setup lost 5.6 ps at ss and 100 C (33.0 ps against
20). The sampler's clock to output at ss rose from 39.0 to 46.3 ps, past the 45 ps that its row
holds at the estimated loads, so that row is the first to go if the layout's wires come out twice
the estimate. The transistors' sampling margin at ss fell from 0.347 to 0.330 UI and the model's
from 0.358 to 0.342 UI, while the eye, the CTLE's peaking and the interpolator hardly moved.

**Bathtub.** `make bathtub` (the same work tree as the wire loads) moves the data
samplers from the locked code at ss on the long trace while the edge samplers stay: the model with
the logic tracking, 51,168 to 51,248 bits a point counted against the bits sent, the rate
estimated from each data sample's phase margin where none is counted, at the characterised
3.31 mV rms of sampler noise. At 0.01 UI rms of random jitter the estimate stays at or below 1e-12
from -8 to +9 codes, and at 0.03 UI rms from -4 to +5 codes (a code is 1/32 UI). The transistor
lane at ss made no error in 256 bits at the locked code and at -4, -2, +2 and +4 codes, including
the two offsets where it once stopped.

![bathtub at ss, long trace](doc/bathtub_ss_long.png)

## Clock recovery and wake-up

The logic (`rtl/cdr_logic.sv`) runs on an 800 MHz word clock divided from `ck1g6` once
`cfg_rst_n` is released. It takes each of the four streams 1:2, so a word holds 16 data bits, each
followed by its edge sample. Sixteen bang-bang phase detectors compare each data bit with its edge
sample and the next data bit, the last one with the first bit of the next word, and a majority
vote turns them into a signed 2-bit error once a word. Early means the clock must move later, so
the code rises.

The loop filter is second order. The phase path adds 2^k × 2^-6 codes a vote (k from 3 to 6), the
frequency path adds 2^j × 2^-12 codes to a signed 16-bit frequency register that saturates at
±500 ppm (±1,049 steps, j from 0 to 3), and an unsigned phase accumulator of 6 + 12 bits adds both
every word and wraps. The code sent to the data interpolator, `code_d`, follows the accumulator's
top six bits the short way round by at most one code a word, and `code_e = code_d + 16`. The
accumulator is held within that slew of the code sent, so a slew-limited code can never fall half
a turn behind and then step the wrong way. `rtl/pi_decoder.sv` turns each code into 16 steering
lines and two signs, and a sign changes half a word after the steering lines of its step, while
its pair carries no current. From a sample to the code change it drives takes at most four words.

After `rst_n` is released, the sequencer reads `mode`, sets that mode's boost and raises `cal`. It
first trims the CTLE's own offset, with every sampler trim at 32, on the majority of all four
samplers' decisions. A CTLE trim nulled on one sampler would hand that sampler's own offset to the
other three, while the majority lands between the four, so each sampler's own trim then has the
least left to cover. It then calibrates the four samplers together. For the CTLE and for each
sampler the decisions at codes 0 and 63 tell whether the offset lies inside the trim range, and if
it does not, the calibration flag is raised and the nearer end code is kept. Otherwise a six-step
binary search, each step a majority of 64 decisions, finds where the decision flips, and the two
codes either side of the flip are read with 1,024 decisions each. The one whose count of ones lies
nearer half is kept, so the residual is at most half a trim step. Calibration takes 676 words
(0.85 us), 216 of them for the CTLE. The sequencer then drops `cal`,
acquires at the acquisition gains for `acq_time` words and tracks at the tracking gains. A write
to `mode` while tracking returns the loop to acquisition. The PRBS7 or PRBS31 checker never seeds
from zeros and counts a run longer than the pattern allows as an error, so a dead lane never reads
as locked.

Each state has a time-out with its own flag, which never fires in normal operation. A calibration
that runs out (1,600 words) stops every search and keeps the codes it holds. An acquisition that
ends with the frequency register within one step of its limit raises its flag and goes on to
tracking. The tracking time-out (12,800 words without the checker's lock) only raises its flag,
because scrambled traffic or a PRBS31 host with `prbs_sel` at 0 never seeds the checker. For the
same reason a loss of lock restarts acquisition only when `relock` is set, and then it is the
checker dropping its lock while tracking that does so, counted in the status register.

The real-number model (`model/rx_model.sv`) carries the lane from the pad to the samplers as its
equations read. It convolves the bits with the pad-to-sampler pulse response at the chosen boost,
adds each sampler's offset, trim step and noise, and samples at the decision instant that each
interpolator code gives, unwrapped with a turn count so that a step from 63 to 0 moves one code.
`ck1g6` comes from the model's own sampling events. The parameters are characterised from the
transistors at the same corner in the same run (`benches/parameters.py`): the pulse response
fitted to 128 bits of a front-end PRBS9 run, the decision instant of every fourth code from the
interpolator, clock buffer and sampler, the sampler's offset, trim step and input-referred noise,
and the residue while `cal` is high. Unless a row says otherwise the model assumes 0.01 UI rms
random jitter and takes the sampler noise characterised at its corner, and every error count it
prints is an estimate at those figures. Its far end takes a rate profile, a static offset plus
the triangle of a spread-spectrum host at a given sweep frequency and starting point, and
integrates each bit's time, and the lock judge aligns the received bits with those sent by their
index. Its SystemVerilog assertions (`assert ... else $fatal`) stop a run on an unknown input, a
code step of more than the mode's slew (one code, or four with `ssc` or `warm` written), a turn
count that a step across 63 and 0 would leave wrong, and a sampling instant that runs backwards.

The training trace below is the long trace at +300 ppm at tt, from a model run on the committed tt
parameters (`benches/plot_training.py tests/cases/model_tt.params`). The frequency register
settles at 300 ppm during acquisition (negative, because a faster far end needs an earlier
clock), and the code then walks down at a steady rate, wrapping from 0 to 63 along the way.

![training trace, long trace, +300 ppm, model at tt](doc/training_tt_long.png)

### Spread-spectrum mode

A spread-spectrum host sweeps its rate down by up to 5,000 ppm in a triangle at 30 to 33 kHz on top
of its ±300 ppm, so the lane must follow +300 to -5,300 ppm (up to 2.71 codes a word) at slopes up
to 330 ppm/us. With `ssc` set the frequency register saturates at ±12,288 steps (3 codes a word,
5,859 ppm), and the code moves up to four codes a word (7,812 ppm) as one load of the steering
lines. A step that would cross a quadrant boundary (code 0, 16, 32 or 48) stops there, the sign
of the idle pair changes half a word later, and the next word goes on. Within a quadrant the lines
are a thermometer, so a rank that catches part of a load holds a code between the old and the new
one. A bang-bang loop pulls in from an empty register only up to about 8/L codes a word with L
words of latency, 2 codes a word here, so acquisition starts with the register preset to the
middle of the sweep (-2,500 ppm, +5,243 steps), from where the largest pull is 1.43 codes a word.
Acquisition runs at k 6 and j 5 and tracking at k 3 and j 2, whose mean vote of about 0.22 follows
the 330 ppm/us slope. Between steps the data moves up to 2.7 codes, a sawtooth of ±0.042 UI that
`make budget` adds to the margin sum, and a four-code step shortens one sampler clock cycle by
9.8 ps, which the retiming bench and the flow's clock uncertainty carry. A write that changes `ssc`
while acquiring or tracking returns to acquisition. With `ssc` clear nothing of this applies,
except the clamp of the accumulator to the slew.

The training trace below is the long trace in the spread-spectrum mode at -300 ppm with the
33 kHz sweep, from reset over one sweep period (model at tt on the committed parameters,
`benches/plot_training.py tests/cases/model_tt.params doc/training_tt_ssc.png --ssc`). The top
panel is the code less the far end's own drift, so it is flat once the loop follows. The register
starts from its preset and then follows the far end's rate (dashed, sign reversed).

![training trace, spread-spectrum mode, model at tt](doc/training_tt_ssc.png)

### Warm start

With `warm` set when `rst_n` is released, the sequencer skips calibration and acquisition. It loads
the four trims from `warm_trim_*`, the accumulator from `warm_phase` (the middle of that code) and
the frequency register from `warm_freq`, and holds the loop and the checker while `code_d` walks to
the accumulator at up to four codes a word (state 4). It then tracks at the tracking gains of the
mode. The code itself is never loaded, because a sign changes only over an idle pair: a code loaded
from 0 to 30 would keep the I sign of code 0, render about code 2 and run the loop backwards. A
module that keeps the status registers over a power-down relocks in a few words instead of about
0.85 us.

The walk takes at most nine words. Like every step, a step of the walk stops on a quadrant
boundary, so that the idle pair's sign can change there, and a walk of up to 32 codes may cross two
boundaries. From code 2 to 33 it runs 6, 10, 14, 16, 20, 24, 28, 32, 33. A lane reset alone leaves
the code where it was, so a warm start can begin from any code. `tb_loop_filter` walks from each
code to each other one, and the logic bench walks from a code of 2 held through a lane reset to 33
on the model, checking the code that the interpolator lines render every word.

## Logic layout

The logic is the only drawn part of flex-reach. `flow/flow.sh` takes `rtl/` through the stock
ASAP7 flow of OpenROAD in `$FLOW_HOME` (`flow/config.mk`), synthesised at the slow corner and
repaired at the slow (0.63 V, 100 °C) and fast (0.77 V, 0 °C) Liberty corners, then times the
routed block with OpenSTA one corner at a time, with parasitics from the flow's extraction and a
5 % derate early and late (`flow/timing.tcl`). The constraints are `flow/constraint.sdc`, in ps:

| clock or port | constraint |
|---|---|
| `ck1g6` | 625 ps |
| word clock | generated on the divider's clock buffer, `ck1g6` divided by 2 from its falling edge |
| every clock | 14.8 ps of uncertainty: 5 ps, plus the 9.8 ps by which a four-code step of the spread-spectrum mode shortens one cycle |
| `q_*` | launched after the falling edge of `ck1g6`, 27.00 ps earliest (ff) and 73.26 ps latest (ss with every wire load doubled), the lane's recorded launch delays in `doc/wireload.rst`; the flow benches print both beside the recorded figures and fail where the constraint is looser |
| `reg_*` | 250 ps after the word clock |
| `pi_d`, `pi_e` | settled within 449 ps of the launching word-clock edge: three cycles of the interpolator's 6.4 GHz rank clock, less 20 ps for its setup, so the rank holds the steering lines before the signs move half a word later |
| `trim_*` (with `trim_ctle`), `boost`, `cal` | settled within half a word |
| status and read data | 250 ps before the next word-clock edge |
| `cfg_rst_n`, `rst_n` | false paths, released through synchronisers |

At regular threshold the error count, the loop filter's next code and the calibration counters
missed the word at the slow corner by up to 965 ps, so the block uses the kit's super-low-threshold
cells. The flow bench also traces each of the 36 interpolator lines back from its port and fails
unless it reaches a flop through buffers and inverters only (finding R4-2).

A second, short bench (`flow_synth`, `flow/flow.sh RUN synth`) stops the same flow after synthesis
and times the 36 interpolator lines against their bound at the slow corner with ideal clocks and
the 5 % derate (`flow/synth_timing.tcl`). It takes about a minute where the whole flow takes about
forty CPU minutes, so the layout fault (the lines' bound written in ns in the ps SDC) is aimed at
its row and the flow no longer runs twice in CI.

In the sign-off run of commit 45b53fb the routed logic has 6,827 standard cells with 757 µm² of
cell area on a 42.8 µm square, no detailed-route violation and no gated interpolator line. The
spread-spectrum arithmetic and the wider frequency register account for the growth from 4,534
cells. Its worst setup slack is +98.1 ps at the slow corner and +210 ps at the fast corner, and its
worst hold slack +34.4 ps and +12.6 ps, with 14.8 ps of clock uncertainty. The flow bench took
3,129 CPU seconds in that run, most of it in detailed routing. The plot below is the routed logic
of the sign-off run of 1be7348 (7,552 standard cells, 845 µm² of cell area), drawn by `make layout`.


![routed logic, metal layers](doc/layout_logic.png)

## Start-up

The board couples the host's data through capacitors, which are discharged at power-up. While
`rst_n` is low, `rx_term` switches a second divider of the vcm divider's ratio onto vcm (legs of
29 and 64 ohm with their switches, about 20 ohm, 6 to 10 mA during reset only). The capacitors
then charge through the far end, the termination and the precharge, about 70 to 80 ohm in common
mode, instead of through the 10 kohm divider. The largest coupling capacitor is 100 nF, and
`rst_n` must be held low for at least 100 us once the supply and the far end are up. After the
release a residual error decays through the 10 kohm divider over milliseconds, so it stays still
through the 0.85 us of calibration. The clocked runs below were made with the calibration of that
commit, which took 236 ns, and were not repeated for the longer one.

`make startup` shows this on the schematic (run on commit 4b68d0c). The settling deck holds the
far end at 0 V, the trace, the two capacitors and `rx_term` alone, and starts from discharged
capacitors. The clocked run starts at the release of `rst_n` from that deck's voltages at 100 us
and runs the front end (termination, CTLE, the four samplers with their trims held at code 32,
clock buffers) through calibration while the far end sends PRBS7. It reads the sampler inputs just
before each data sampling edge, because each decision kicks a few mV onto them.

| figure | ss | ff | ff, passives 15 % high |
|---|---|---|---|
| pads and capacitors within 5 mV, long trace (short trace) | 80.4 us (79.6) | 49.4 us (48.8) | 79.8 us (79.0) |
| error left at 100 us, long trace | 1.66 mV | 0.04 mV | 1.55 mV |
| precharge resistance, current | 22.6 ohm, 6.4 mA | 15.6 ohm, 10.1 mA | 20.3 ohm, 7.7 mA |
| precharged vcm less the divider's | -0.51 mV | +2.13 mV | +1.40 mV |
| sampler input differential, largest move from the first search decision (82.5 ns) to the drop of `cal` (236 ns) | 0.0094 mV | 0.0009 mV | |
| vcm at the release less its settled value | -8.8 mV | +2.2 mV | |

The vcm error at ss is mostly the precharge switches' off current at 100 C (6.5 mV), which stays
while the lane runs and is common mode. The clocked runs took about 2,600 CPU seconds each, which
is why they are not part of the sign-off run.

## Getting started

Two commands do all the set-up on a fresh machine. Each creates `build/venv` with the Python
packages of `requirements.txt` first.

| command | what it does |
|---|---|
| `make lane` | the typical lane over the long trace: characterisation, the logic's state on the model with the lane's own far end at +300 ppm, then PRBS7 through the transistor lane with the logic running in it from that warm state, with every row of the lane bench judged (`CORNER=ss`, `CORNER=ff` and `CHANNEL=short` select other runs, `CHANNEL=NAME` any trace written by `channels/generate.py --name NAME`, and `BOOST=0..7` writes its boost) |
| `make test` | the pytest tests beside `signoff run signoff/flex_reach.toml`, whole (each printed when it ends) |

Other targets:

| command | what it does |
|---|---|
| `make wake CHANNEL=short` | reset to lock on the model at tt, over the trace that `CHANNEL` names |
| `make budget` | the loop budget: bang-bang gain, the linearised loop at both gain sets, dither and slew, the spread-spectrum mode's slew, range, pull-in and sawtooth, the sampling-margin sums at ss on the design targets, on the measured eye and in the spread-spectrum mode, and the check against the published table |
| `make model-params` | regenerates `tests/cases/model_tt.params`, the logic bench's tt model parameters, from the schematic |
| `make lane-ssc CORNER=ss` | the spread-spectrum mode on transistors at -5,000 ppm, as the sign-off run's `lane_ssc` at tt (`CORNER=ff` too) |
| `make lane-acquire` | `doc/acquire_tt.png`: a warm start 16 codes off at tt, the code a word on transistors beside the model's |
| `make wireload` | reruns the held-code lane at ss and ff, retiming, interpolator, sampler and CTLE with every wire load doubled and writes `doc/wireload.rst` |
| `make bathtub` | `doc/bathtub_ss_long.png`: model errors and estimated rate against the data code offset at ss, beside five runs of the held-code lane (`lane_held`) |
| `make startup` | the settling deck from discharged coupling capacitors at three corners and the clocked front end through calibration at ss and ff |
| `make datasheet` | `doc/datasheet.md` from the last sign-off run (`RUN=` names another run folder) and `doc/wireload.rst` |
| `make flow` | the logic through the stock ASAP7 flow alone (`flow/flow.sh`), with its slack and route figures |
| `make layout` | `doc/layout_logic.png` from the routed logic of the last sign-off run (`RUN=` names another), drawn by KLayout from `$PYTHON_EXE` |

The project needs ngspice 45 with OSDI and its `vlnggen` script for `d_cosim`, the ASAP7 kit under `$PDK_ROOT`, Verilator 5, Icarus
Verilog, Yosys, OpenROAD with its flow scripts in `$FLOW_HOME`, KLayout and the sign-off command
`signoff`. `signoff` is the project's sign-off: it runs the
benches at the typical, slow and fast corners and holds every figure to its row. Its last line is
the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failure is on
the list of open items, `signoff/pending`, which CI prints. `.ci/run` calls `make test`.

The plots are made outside CI with matplotlib and Pillow (`requirements-plot.txt`), by
`channels/plot_loss.py`, `benches/plot_eye.py`, `benches/plot_training.py` and `benches/plot_acquire.py`.

## Interfaces

### Analog lane (`circuits/rx_lane.sp`)

| port | dir | width | meaning |
|---|---|---|---|
| `pad_p`, `pad_n` | in | 1 | receiver input, AC coupled on the board |
| `ck_i`, `ck_q`, `ck_ib`, `ck_qb` | in | 1 | bench quadrature clocks, 6.4 GHz sine, 0.5 V common mode, 0.4 Vpp a side, 50 ohm source; `ck_q` lags `ck_i` by 90 degrees |
| `ibias` | in | 1 | 50 uA reference current into the bias reference in `rx_term`; every tail mirrors its gate voltage |
| `rst_n` | in | 1 | lane reset, active low; while it is low a 20 ohm divider precharges vcm, so the board's coupling capacitors charge within the reset time |
| `pi_d`, `pi_e` | in | 18 each | interpolator controls, from `rtl/pi_decoder.sv` |
| `boost` | in | 3 | CTLE boost, 0 is minimum, 6 is the long-trace setting |
| `cal` | in | 1 | opens the CTLE's series input switches and ties its gates to vcm |
| `trim_de`, `trim_do`, `trim_ee`, `trim_eo` | in | 6 each | sampler offset trims, code 32 is zero |
| `trim_ctle` | in | 6 | CTLE offset trim, code 32 is zero, a higher code moves the CTLE output up |
| `q_de`, `q_do`, `q_ee`, `q_eo` | out | 4 each | deserialised data and edge decisions, `q0` oldest |
| `ck1g6` | out | 1 | 1.6 GHz clock of `q_*`; `q_*` change after its falling edge and are captured on its rising edge |

The interpolator lines are `c[15:0]` steering lines (1 puts that unit cell on the Q pair),
`c[16]` the I sign and `c[17]` the Q sign (1 inverts the pair). For code k = 16·quadrant + p,
quadrants 0 and 2 set lines `c[p-1:0]`, quadrants 1 and 3 set lines `c[15-p:0]`, `c[16]` is set
for codes 16 to 47 and `c[17]` for codes 32 to 63. Each code step moves one cell, and a higher
code samples later (5.625 degrees of the 6.4 GHz clock a code). A trim code raises its sampler's
threshold by about (code − 32) × 1.5 mV.

Within one capture on the rising edge of `ck1g6`, the samples run in time order
`q_ee0 q_do0 q_eo0 q_de0 q_ee1 … q_eo3 q_de3`, 39 ps apart. Data are the odd places
(`do0 de0 do1 … de3`), each followed by its edge sample; the edge after `de3` is the next
capture's `q_ee0`.

### Logic (`rtl/cdr_logic.sv`)

| port | dir | width | meaning |
|---|---|---|---|
| `ck1g6` | in | 1 | the lane's 1.6 GHz clock |
| `cfg_rst_n` | in | 1 | configuration reset, active low: registers, word clock, phase accumulator and interpolator codes |
| `rst_n` | in | 1 | lane reset, active low: sequencer, loop and checker; the codes hold while it is low |
| `q_de`, `q_do`, `q_ee`, `q_eo` | in | 4 each | the lane's streams |
| `reg_addr`, `reg_wdata`, `reg_write` | in | 4, 16, 1 | register write port, on `word_clk` |
| `word_clk` | out | 1 | 800 MHz word clock |
| `reg_rdata` | out | 16 | read data of `reg_addr`, a word later |
| `pi_d`, `pi_e` | out | 18 each | interpolator lines |
| `trim_de`, `trim_do`, `trim_ee`, `trim_eo` | out | 6 each | sampler trims |
| `trim_ctle` | out | 6 | CTLE offset trim |
| `boost`, `cal` | out | 3, 1 | CTLE boost and calibration switch |
| `data` | out | 16 | received data word |
| `code_d`, `code_e`, `freq`, `state` | out | 6, 6, 16, 3 | loop state, also in the registers |
| `cal_flag`, `checker_lock`, `checker_errors` | out | 1, 1, 16 | status |

### Registers

| address | name | bits | reset | meaning |
|---|---|---|---|---|
| 0x0 | `mode` | [0] | 1 | 1 long trace, 0 short trace; read at the release of `rst_n`, and a write while acquiring or tracking returns to acquisition |
| 0x1 | `boost` | [2:0] short, [6:4] long, [13:8] `trim_ctle` | 0, 6 | CTLE boost of each mode; the CTLE trim in use reads back in [13:8], and a write leaves it alone |
| 0x2 | `gain` | [2:0] k acquire, [6:4] k track, [9:8] j acquire, [13:12] j track | 6, 3, 3, 1 | phase gain 2^k × 2^-6 codes, frequency gain 2^j × 2^-12 codes; k is held to 3..6 |
| 0x3 | `acq_time` | [15:0] | 3200 | acquisition time in words (4 us) |
| 0x4 | `prbs` | [0], [13:8] `warm_trim_ctle` | 0, 32 | checker pattern, 0 PRBS7, 1 PRBS31, and the CTLE trim that a warm start loads. A write sets both fields, so a write of the pattern alone must carry the CTLE trim too |
| 0x5 | `control` | [0] `ssc`, [1] `warm`, [2] `relock`, [13:8] `warm_phase` | 0, 0, 0, 0 | spread-spectrum mode (a change while acquiring or tracking returns to acquisition), warm start at the release of `rst_n`, relock on a loss of the checker's lock, and the integer part of the accumulator that a warm start loads |
| 0x6 | `ssc_gain` | [2:0] k acquire, [6:4] k track, [10:8] j acquire, [14:12] j track | 6, 3, 5, 2 | gains of the spread-spectrum mode; j above 5 is taken as 5 |
| 0x7 | `warm_freq` | [15:0] | 0 | frequency register that a warm start loads, signed |
| 0x8 | `status` | [2:0] state, [3] CTLE calibration flag, [4] to [7] calibration flags of de, do, ee, eo, [8] to [10] time-outs of calibrate, acquire, track, [12] checker lock, [15:13] relocks | | read only; state 0 reset, 1 calibrate, 2 acquire, 3 track, 4 warm walk; the relock count saturates at 7 |
| 0x9 | `trim_data` | [5:0] de, [13:8] do | | read only |
| 0xA | `trim_edge` | [5:0] ee, [13:8] eo | | read only |
| 0xB | `errors` | [15:0] | | read only, checker errors |
| 0xC | `freq` | [15:0] | | read only, frequency register in 2^-12 codes a word, signed; 1049 is 500 ppm, and in the spread-spectrum mode 12,288 is 5,859 ppm |
| 0xD | `code` | [5:0] `code_d`, [13:8] `code_e` | | read only |
| 0xE | `warm_trim_data` | [5:0] de, [13:8] do | 32, 32 | trims that a warm start loads |
| 0xF | `warm_trim_edge` | [5:0] ee, [13:8] eo | 32, 32 | trims that a warm start loads |

A module saves its state for a warm start by reading `trim_data`, `trim_edge`, `boost` (whose
`trim_ctle` field serves as `warm_trim_ctle`), `code` (whose `code_d` serves as `warm_phase`) and
`freq`. Every register reads back at its own address.

Every register is reset by `cfg_rst_n` only, so it can be written while `rst_n` holds the lane in
reset.

## Repository

| path | contents |
|---|---|
| `circuits/` | one subcircuit a file: `rx_term`, `ctle_stage`, `ctle` (a level above `ctle_stage`), `sampler`, `trim_dac`, `pi`, `clkbuf`, `divider`, `deser`, and `rx_lane`, which only wires them |
| `rtl/` | the clock-recovery logic, one module a file, and its unit benches in `rtl/tb/` |
| `model/` | the real-number lane model, its harness around the logic, and `budget.py` |
| `channels/` | the channel generator and the short and long channels it writes (`--name` and `--length-mm` write a trace of one's own) |
| `benches/` | the sign-off benches, each a script that writes ngspice decks or runs the logic, and in `benches/cosim/` the logic's wrapper for `d_cosim` |
| `flexreach/` | the benches' shared code: ngspice, Verilator and `d_cosim` runs, PRBS, bit comparison, eye, energy, phase, sampler and characterisation measurements, and the lock judge |
| `tests/` | pytest tests, test inputs in `tests/cases/`, the planted faults in `tests/faults/` |
| `flow/` | the flow script of the logic, its ORFS `config.mk`, the SDC, the timing script and the layout plot |
| `signoff/` | the configuration, the locked limits and the list of open items |
| `doc/` | the design review, the failures met, and the plots |
