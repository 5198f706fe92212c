# flex-reach

flex-reach is the host-side NRZ receiver of a retiming optical module. It takes 12.8 GBd from the
pad, recovers the clock digitally and hands the module's logic 16 data and 16 edge bits at
1.6 GHz, which the logic turns into 16-bit words at 800 MHz. It is designed on the predictive ASAP7
kit at 0.7 V ±5 % and 0 to 100 °C, in hand-written ngspice subcircuits. One trimmed slice serves a
short (4 dB) and a long (16 dB at 6.4 GHz) host trace; only the CTLE boost changes between them.

The analog front end is a plain half-rate receiver: termination, a two-stage CTLE, four StrongARM
samplers and a 1:4 deserialiser on each of their streams. Clock recovery is digital. Two 6-bit
current-mode interpolators rotate the bench's quadrature 6.4 GHz clocks, so the lane has no
oscillator of its own.

```
 far end (PRBS, 600 mVppd, 50 ohm a side, 15 ps edges) -- channel (short / long) -- AC coupling
                                    |
 pad_p/pad_n  rx_term: 150 fF, 50 ohm to vcm a side, bias reference (ibias 50 uA)
                                    |
              ctle: series switches, cal ties the gates to vcm, 2 x ctle_stage, boost[2:0]
                                    |
           +-----------+------------+------------+
        sampler     sampler      sampler      sampler      each with trim_dac (trim[5:0])
        data even   data odd     edge even    edge odd
        ckd rise    ckd fall     cke rise     cke fall
           |           |            |            |
         deser       deser        deser        deser       retime, then 1:4 (q launched on ck1g6 fall)
           |           |            |            |
        q_de[3:0]   q_do[3:0]    q_ee[3:0]    q_eo[3:0]   + ck1g6 from the divider (/2 /2 of ckd)

 ck_i ck_q ck_ib ck_qb (6.4 GHz, 50 ohm) --+-- pi (pi_d[17:0]) -- clkbuf -- ckd, ckdb, divider clock
                                           +-- pi (pi_e[17:0]) -- clkbuf -- cke, ckeb
```

## Results

Every figure below is from the schematic (no layout exists), simulated in ngspice with
BSIM-CMG by the sign-off run of `.ci/run` in a clean clone (`signoff run`, bench named in the
last column, at the corner of its column). A transient run proves no low error rate: the lane
figures are the bits of one run, not a rate.

| figure | limit | tt | ss | ff | bench |
|---|---|---|---|---|---|
| PRBS7 bits in error over the long trace (bits compared) | 0 (at least 254) | 0 (256) | 0 (256) | not run, see below | `lane` |
| edge samples in error where two equal bits leave no transition (checked) | 0 | 0 (126) | 0 (126) | not run | `lane` |
| eye height at the sampler input, long trace | at least 50 mVppd at ss | 143 mVppd | 171 mVppd | not run | `lane` |
| eye width at 0 V at the sampler input, long trace | at least 0.35 UI at ss | 0.875 UI | 0.867 UI | not run | `lane` |
| supply energy of the lane (stretch) | at most 0.5 pJ/bit | 0.229 pJ/bit | 0.204 pJ/bit | not run | `lane` |
| q_* launch delay after ck1g6 falls | 10 to 200 ps | 32.7 to 40.9 ps | 47.2 to 58.0 ps | not run | `lane` |
| CTLE peaking at 6.4 GHz, long boost, at 0 and 100 C | at least 10 dB at ss | | 13.0, 11.9 dB | | `ctle` |
| CTLE peaking at 6.4 GHz, boost 0, at 0 and 100 C | at most 3 dB at ss | | 0.58, 0.56 dB | | `ctle` |
| PRBS7 feedthrough at the samplers with cal high, worst trace | at most 0.5 mVpp | 0.00001 mVpp | 0.0014 mVpp | 0.000001 mVpp | `cal_feedthrough` |
| interpolator INL over 64 codes | at most 18 deg | 1.27 deg | 3.41 deg | 0.90 deg | `pi` |
| smallest interpolator step, wrap included | at least 0.1 deg | 4.92 deg | 4.49 deg | 4.94 deg | `pi` |
| narrowest clock pulse through quadrant steps, 10 ps skew | at least 60 ps | 72.9 ps | 73.2 ps | 75.3 ps | `pi_glitch` |
| sampler offset after trim, 20 seeds (before trim) | at most 12 mV | 2.44 (43.9) mV | 1.94 (43.1) mV | 3.06 (43.9) mV | `offset` |
| sampler clock to output | at most 45 ps | 22.3 ps | 30.3 ps | 18.0 ps | `sampler` |
| trim range, smallest and largest step | at least 94.5 mV, 1.3 to 1.8 mV | 100.5 mV, 1.46 to 1.69 mV | 97.0 mV, 1.46 to 1.69 mV | 106.7 mV, 1.69 to 1.76 mV | `sampler` |
| retiming setup, hold, sampler input 1 to 150 mV, worst of 0 and 100 C | at least 20 ps | | 48.0, 50.5 ps | 58.2, 46.7 ps | `retime` |

The lane's codes come from characterisation in the same run: the eye centre from a front-end
run of 159 bits, each code's clock-buffer delay from a sweep of every fourth code, and the
sampler's decision instant from a data step swept across its clock. At tt the data interpolator
landed on code 16 and the edge one on code 32; trims stay at code 32 and the boost at 6.
`make lane CHANNEL=short` (tt, boost 0) also compared 256 bits with no error, with an eye of
181 mVppd and 0.957 UI at the sampler input.

The lane at ff does not run yet: ngspice returns NaN in its linear solve on a fast clock-buffer
edge with the kit's 7nm_FF models, and no solver option helped (`doc/failures.rst`). The other
benches run at ff. The lane bench took 720 to 960 CPU seconds a corner in the runs so far, against a budget of 600.
Both are on the open list, with every row of the specification that waits for the model, the
logic and the flow.

The eye below is from a lane run at tt (`signoff sim`, the same figures as the table), plotted by
`benches/plot_eye.py`; the channel loss is from ngspice `.ac` runs of the generated channels,
plotted by `channels/plot_loss.py`.

![eye at the sampler input, tt, long trace](doc/eye_tt_long.png)
![channel loss](doc/channel_loss.png)

## Getting started

Two commands do all the set-up on a fresh machine. Each creates `build/venv` with the Python
packages of `requirements.txt` first.

| command | what it does |
|---|---|
| `make lane` | the typical lane over the long trace: characterisation, then PRBS7 through the transistor lane, printing the bits compared and the errors (`CORNER=ss`, `CORNER=ff` and `CHANNEL=short` select other runs) |
| `make test` | the pytest tests, then `signoff run signoff/flex_reach.toml`, whole |

The project needs ngspice 45 with OSDI, the ASAP7 kit under `$PDK_ROOT`, Icarus Verilog and the
sign-off command `signoff`. `signoff` is the project's sign-off: it runs the benches at the
typical, slow and fast corners and holds every figure to its row. Its last line is the verdict,
and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failure is on the list of
open items, `signoff/pending`, which CI prints. `.ci/run` calls `make test`.

## Interfaces

| port | dir | width | meaning |
|---|---|---|---|
| `pad_p`, `pad_n` | in | 1 | receiver input, AC coupled on the board |
| `ck_i`, `ck_q`, `ck_ib`, `ck_qb` | in | 1 | bench quadrature clocks, 6.4 GHz sine, 0.5 V common mode, 0.4 Vpp a side, 50 ohm source; `ck_q` lags `ck_i` by 90 degrees |
| `ibias` | in | 1 | 50 uA reference current into the bias reference in `rx_term`; every tail mirrors its gate voltage |
| `pi_d`, `pi_e` | in | 18 each | interpolator controls, bit table below |
| `boost` | in | 3 | CTLE boost, 0 is minimum, 6 is the long-trace setting |
| `cal` | in | 1 | opens the CTLE's series input switches and ties its gates to vcm |
| `trim_de`, `trim_do`, `trim_ee`, `trim_eo` | in | 6 each | sampler offset trims, code 32 is zero |
| `q_de`, `q_do`, `q_ee`, `q_eo` | out | 4 each | deserialised data and edge decisions, `q0` oldest |
| `ck1g6` | out | 1 | 1.6 GHz clock of `q_*`; `q_*` change after its falling edge and are captured on its rising edge |

The interpolator lines are `c[15:0]` steering lines (1 puts that unit cell on the Q pair),
`c[16]` the I sign and `c[17]` the Q sign (1 inverts the pair). For code k = 16·quadrant + p,
quadrants 0 and 2 set lines `c[p-1:0]`, quadrants 1 and 3 set lines `c[15-p:0]`, `c[16]` is set
for codes 16 to 47 and `c[17]` for codes 32 to 63. Each code step moves one cell, a sign changes
only where its pair carries no current, and a higher code samples later (5.625 degrees of the
6.4 GHz clock a code). The logic's decoder is `rtl/pi_decoder.sv`, and every bench takes its
control words from it by simulation.

A trim code raises its sampler's threshold by (code − 32) × 1.5 mV, so a sampler that decides 1 at
zero input needs a higher code.

Within one capture on the rising edge of `ck1g6`, the samples run in time order
`q_ee0 q_do0 q_eo0 q_de0 q_ee1 … q_eo3 q_de3`, 39 ps apart. Data are the odd places
(`do0 de0 do1 … de3`), each followed by its edge sample; the edge after `de3` is the next
capture's `q_ee0`.

## Repository

| path | contents |
|---|---|
| `circuits/` | one subcircuit a file: `rx_term`, `ctle_stage`, `ctle` (a level above `ctle_stage`), `sampler`, `trim_dac`, `pi`, `clkbuf`, `divider`, `deser`, and `rx_lane`, which only wires them |
| `channels/` | the channel generator and the short and long channels it writes |
| `rtl/` | the interpolator decoder |
| `benches/` | the sign-off benches, each a script that writes ngspice decks |
| `flexreach/` | the benches' shared code: ngspice runs, PRBS, bit comparison, eye, energy, phase and sampler measurements |
| `tests/` | pytest tests, the planted faults in `tests/faults/` |
| `signoff/` | the configuration, the locked limits and the list of open items |
| `doc/` | the design review, the failures met, and the plots |

`doc/channel_loss.png` is made by `channels/plot_loss.py`, and the eye plot by
`benches/plot_eye.py` from a lane run. Both use matplotlib, which only those two scripts import.
The specification's model budget names scipy; nothing built so far imports it.
