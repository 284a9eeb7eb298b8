# Thuvel

Thuvel is a 1.2 V, 50 mA capacitor-less low-dropout regulator for the IHP SG13G2 process, built for
a wearable health-monitor chip. It runs from a 1.8 to 3.3 V rail over -20 to 85 C and needs only
its own 200 pF MIM output capacitor. Each time it is enabled, it trims the offset of its error
amplifier with a 5-bit current DAC, found by a successive-approximation search in SystemVerilog,
and then closes the loop and soft-starts. In RUN it tracks the offset as the temperature drifts,
with a tracking step every 65.5 ms at light load that compares FB with the reference in a residual
comparator and moves the code by half an LSB without opening the loop.

Every analog block is a hand-written transistor netlist on the kit's sg13_hv devices, rppd
resistors and cap_cmim capacitors. The error amplifier is drawn in Magic from the kit's device
generators, and every bench that holds it simulates its extracted netlist. The controller runs in
ngspice through d_cosim and Verilator against the transistors.

```
 VREF ─┬─ 20 pF ─► softstart ─REFI─┬──────────────┐
       │                           │ (CAL, BIAS)  │
 FB ───┼───────────────────────────┴─► ea(fb)     └─► ea(ref)         [ea drawn and extracted]
       │                                │ V1
       │          Cc: VOUT─►VX ─────────┤◄──── Cm+Rm: VOUT (open in CAL)
       │                                ├─► gain2 ─► buffer ─VG─► pass ─► VOUT ─┬─ cout 200 pF
       │                                │   Cm2: VOUT─►VG ▲  ▲ fall and rise    ├─ divider ─► FB
       │                                │                    detectors from VOUT └─ load
       │                                └─► comp ◄─ VR ◄─ v1level (copy of gain2's input, CAL only)
       └─► rcomp ◄─ FB, REFI (powered only in a tracking step)
 VG, VOUT ─► llsense ─► LL (light load)
 VIN, VDDD ─► supgood ─► RSTB, and vinok ─► VINOK
 CLK, EN ─► thuvel_ctrl (RTL, d_cosim) ◄─ lshift_dn ◄─ comp, rcomp, supgood, vinok, llsense
            └─► lshift_up (VDDD to VIN, forced off while RSTB is low) ─► analog blocks
                └─► trim_edge (TRIM lines to the DAC, timed for the mid-scale borrow)
```

## Pins

| pin | direction | level | function |
|---|---|---|---|
| VIN | supply | 1.8 to 3.3 V | regulator input, every analog block |
| VSS | supply | 0 V | ground and substrate |
| VOUT | output | 1.2 V | regulated output, 100 uA to 50 mA, up to 100 pF external |
| VDDD | supply | 1.2 V, +-10 % | logic and the low side of the level shifters |
| VREF | input | 0.5 V | reference from the chip's bandgap, assumed behind 10 kOhm (see below) |
| CLK | input | VDDD | 1 MHz |
| EN | input | VDDD | high starts bias, trim and soft-start; low powers everything down |
| READY | output | VDDD | high once the soft-start has ended |
| TRIM[4:0] | output | VDDD | trim code, kept at enable and moved by the tracking steps in RUN, for test |

VREF carries a 20 pF decoupling capacitor inside the soft-start block. Its DC load is the gates
of the bias amplifier, the supply monitor and the error amplifier, a leakage in the pA range,
plus the soft-start while Css charges. The transient demand is a charge of about 2 pC into the
20 pF at power-up, and a current of at most 0.25 uA (0.5 V over the 2 MOhm Rss) when Css starts
from 0 V at the start of BIAS and one clock into RAMP. Through the assumed 10 kOhm source the
reference moves by at most 5 mV over the whole enable sequence (row `vref_kick`).

## Enable sequence

| state | clocks | what happens |
|---|---|---|
| OFF | - | RSTB or EN low: bias off, pass gate tied to VIN, Css grounded, comparator off |
| BIAS | 48 | bias and DAC currents settle; the ea's inputs already sit on REFI and V1 on its calibration level VR, so their gates charge with Css through Rss |
| CAL | 5 x 4 + 1 | SSBYP closed, Cm open, half-LSB cell on; each bit is reset, integrated for 2 us and strobed |
| SS_RESET | 2 | pass gate held off, V1 at its pass-off side, Css grounded |
| RAMP | 64 | V1, V2 and VG released together; Css released one clock later and REFI rises with tau near 8.5 us |
| RUN | - | SSBYP closed, READY high; a tracking step every 65,536 clocks at light load (Tracking in RUN) |

The plan had 24 BIAS clocks and 96 RAMP clocks. BIAS was doubled so REFI has settled when SSBYP
closes (design review, cases 17 and 18), and RAMP was shortened to keep the enable time near
110 us.

Each trial of the search resets V1 to VR, lets it integrate for 2 us and compares it with VR. VR
comes from `v1level`, a copy of gain2's input that the bias block feeds with 2 uA in BIAS and CAL
only. It lies within 9 mV of the V1 at which gain2 holds the closed loop in RUN (0.02 mV at the
input), so a trial decides where the loop balances. A higher code lowers V1 and the half-LSB cell
is on during CAL only, so the kept code leaves at most the RUN code step beside the decision:
half an LSB (about 0.55 mV) nominally, and more beside the step from 31 to 32, where all five DAC
cells and HALF switch. On the draw with the longest such step of the 20 at fast_hot (0.929 mV),
the offset after trim stays within 0.871 mV wherever the mid-scale decision falls (row
`offset_decision`).

## Tracking in RUN

The trim is found at enable, at that moment's temperature and supply, and it drifts afterwards
(row `drift_cold_to_hot`: with the code that the search keeps at -20 C, the residual offset at
85 C lies between -1.04 and +1.09 mV at 3 sigma over 20 samples at tt, against the half LSB
(0.55 mV) that the kept code leaves nominally at the calibration's own temperature).
So in RUN the controller makes a tracking step every 65,536 clocks (65.5 ms at 1 MHz, RTL
parameter `RECAL_PERIOD`), while the load is light and the supply is good. A step never opens the
loop. It compares FB with REFI at the error amplifier's gates in a residual comparator and moves
the code by half an LSB when every decision agrees.

| block | what it does | current |
|---|---|---|
| `llsense` | 1:5000 copy of the pass device against a threshold sink; LL is high below 2.3 to 3.7 mA of load, with 34 to 38 % hysteresis | 0.22 to 0.35 uA |
| `vinok` | second output of the supply monitor at the operating minimum (VIN 1.67 to 1.71 V rising); gates the steps and never resets the controller | 0.04 to 0.21 uA |
| `rcomp` | auto-zeroed preamp and latch, FB against REFI, thresholds at +-0.5 and +-1.5 LSB set by steering DAC-unit cells, powered only in a step | 5.0 to 9.7 uA in a step, 5 to 7 nA off |
| controller | period counter, step clocks, a sticky latch of LL and VINOK, and the 6-bit RUN code | - |

In RUN the code is {TRIM[4:0], inverted HALF}. The half cell shifts the input the opposite way to a
code step, so code 32 is zero shift and every step of one moves the input by +0.5 LSB, the
mid-scale carry included.

A step lasts 38 clocks:

| clock | RCEN | RAZ | threshold | action |
|---|---|---|---|---|
| 0 to 3 | 1 | 1 | - | comparator powered, auto-zero; the flag latch is armed |
| 4 to 11 | 1 | 0 | +0.5, -0.5, +1.5, -1.5 LSB | a threshold is set for one clock and strobed in the next |
| 12, 13 | 1 | 1 | - | auto-zero |
| 14 to 21 | 1 | 0 | as clocks 4 to 11 | four more decisions |
| 22, 23 | 1 | 1 | - | auto-zero |
| 24 to 31 | 1 | 0 | as clocks 4 to 11 | four more decisions |
| 32 to 36 | 0 | 0 | - | comparator off; the flag latch is read |
| 37 | 0 | 0 | - | the code moves, or not |

```
clock    0   4   8   12  16  20  24  28  32  36
RCEN     ‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\_______
RAZ      ‾‾‾‾\_______/‾\_______/‾\____________________
STROBE   _____/\/\/\/\___/\/\/\/\___/\/\/\/\_________
LL,VINOK ‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾  (a fall up to clock 35 aborts the step)
code     ====================================X=====
```

The code moves up by one when all three decisions at +0.5 LSB find REFI - FB above the threshold,
and by two when all three at +1.5 LSB do as well; down likewise. A fall of LL or VINOK up to clock 35
of a step, EN low, a supply below the monitor's trip or a stopped clock leave the code unchanged,
and READY as the enable sequence sets it. A fall in clock 36 or 37 reaches the step logic after
the update, so that step's move still lands. The dead band of 1 LSB and more holds the largest code step, 0.85 LSB at
the carry with its mismatch, so the code cannot limit-cycle at a fixed offset, and a line or load
edge during one pair of decisions cannot move it.

## Results

Figures come from `signoff run signoff/thuvel.toml` in `.ci/run` on a clean clone of 7b42782. The ea is simulated from its drawn layout's extracted
netlist in every bench that holds it; every other block is its schematic with estimated wire loads.
The typical column is tt (2.5 V, 27 C). The worst column is the worst over tt, slow_cold (ss,
1.8 V, -20 C, wcs passives) and fast_hot (ff, 3.3 V, 85 C, bcs passives), and over 20 fixed-seed
mismatch samples where the row has them. The datasheet, `doc/datasheet.md`, holds the same
figures with their minimum, typical and maximum, and the main curves.

| figure | limit | typical (tt) | worst | from |
|---|---|---|---|---|
| output after enable, 1 mA | 1.188 to 1.212 V | 1.2011 V | 1.2012 V (slow_cold) | extracted ea, `enable` |
| enable to within 1% | at most 200 us | 109.6 us | 119.8 us (slow_cold) | extracted ea, `enable` |
| offset after trim, magnitude | at most 1 mV |  | 0.598 mV (slow_cold sample 5) | extracted ea, `enable`, 20 samples a corner |
| offset before trim, 3 sigma about the mean | reported |  | 2.64 mV (fast_hot, 3sigma of 20 samples) | extracted ea, `offset_raw`, 20 samples a corner |
| trim span above the zero-shift code | at least 16 mV | 17.09 mV | 16.75 mV (slow_cold) | extracted ea, `trimdac` |
| trim span below the zero-shift code | at least 16 mV | 17.09 mV | 16.75 mV (slow_cold) | extracted ea, `trimdac` |
| phase margin, 100 uA to 50 mA, 0 and 100 pF | at least 45 deg |  | 48.2 deg (fast_hot cext=100p iload=100u) | extracted ea, `stab` (Tian at FB) |
| bias start-up | at most 20 us | 6.06 us | 7.00 us (slow_cold) | schematic, `startup` |
| dropout at 50 mA, slow and cold | at most 250 mV |  | 145.1 mV (slow_cold) | extracted ea, `dropout` |
| PSR at 1 kHz, 1 mA, 1.8 to 3.3 V | at least 50 dB |  | 83.9 dB (fast_hot vdd=1.8) | extracted ea, `psr` |
| PSR at 100 kHz (stretch) | at least 28 dB |  | 15.3 dB (slow_cold vdd=1.8) | extracted ea, `psr`, missed |
| load step 100 uA to 50 mA and back, 1 us edges | at most 200 mV |  | 158.0 mV (slow_cold cext=0) | extracted ea, `loadstep` |
| load step (stretch) | at most 120 mV |  | 158.0 mV (slow_cold cext=0) | extracted ea, `loadstep`, missed |
| quiescent current, 100 uA load, 2.5 V, mode built in | at most 90 uA | 60.5 uA | 60.5 uA (tt) | extracted ea, `iq` |
| model against transistors, undershoot | at most 15 % | 2.51 % | 2.60 % (slow_cold) | model, `model` |
| logic bench failures | 0 | 0 | 0 (tt) | Icarus, `logic` |
| logic bench cases | at least 100 | 146 | 146 (tt) | Icarus, `logic` |
| reset test, unknown output bits | 0 | 0 | 0 (tt) | Icarus, `reset` |
| flow violations | 0 | 0 | 0 (tt) | stock OpenROAD flow, `flow` |
| flow setup slack, slow and fast, 5 % derate | at least 0 ns | 19.522 ns | 19.522 ns (tt) | stock OpenROAD flow, `flow` |
| flow hold slack | at least 0 ns | 0.119 ns | 0.119 ns (tt) | stock OpenROAD flow, `flow` |

Rows of the project's own, from the same run:

| figure | limit | typical (tt) | worst | from |
|---|---|---|---|---|
| reference disturbance over the enable, 10 kOhm source | at most 5 mV | 2.89 mV | 3.03 mV (fast_hot) | extracted ea, `enable` |
| highest output from EN on | at most 1.212 V | 1.2015 V | 1.2016 V (fast_hot) | extracted ea, `enable` |
| output over 20 samples a corner, divider untrimmed | 1.188 to 1.212 V |  | 1.1968 V (fast_hot sample 12) | extracted ea, `enable` |
| READY at the dropout point | at least 0.9 V |  | 1.08 V (slow_cold) | extracted ea, `dropout` |
| line transient low, VIN 1.8 to 3.3 V and back in 1 us, 1 mA | at least 1.08 V | 1.1487 V | 1.1456 V (fast_hot) | extracted ea, `linetran` |
| line transient high | at most 1.32 V | 1.2915 V | 1.2952 V (slow_cold) | extracted ea, `linetran` |
| gate-loop margin (Tian at VG) | at least 45 deg |  | 49.2 deg (fast_hot cext=100p iload=100u) | extracted ea, `stab_vg` |
| gate-loop margin at 100 uA, 100 pF, 20 samples | at least 45 deg |  | 45.5 deg (fast_hot cext=100p iload=100u sample 18) | extracted ea, `stab_vg` |
| light-load step, excursions beyond 10% | at most 2 |  | 2 (tt cext=100p) | extracted ea, `smallstep` |
| comparator offset, 3 sigma, 20 samples a corner | -5 to 5 mV |  | -4.42 mV (slow_cold, 3sigma of 20 samples) | schematic, `comp_offset` |
| calibration level VR less V1 in RUN, 20 samples a corner | -40 to 40 mV |  | -36.1 mV (fast_hot sample 1) | extracted ea, `v1level_tb` |
| offset after trim beside the mid-scale step, the decision swept, longest step of 20 samples | at most 1 mV |  | 0.871 mV (fast_hot) | extracted ea, `decision` |
| that draw's step from 31 to 32 (reported) | | | 0.929 mV (fast_hot, draw 19) | extracted ea, `decision` |
| zero-shift offset at the mid-scale decision (reported) | | | -0.044 mV (fast_hot) | extracted ea, `decision` |
| the sweep's spacing / reach below / reach above | at most 0.03 / at least 0.3 / at least 0.3 mV | | 0.029 / 0.305 / 0.305 mV (fast_hot) | extracted ea, `decision` |
| model load-step undershoot, model's own | at most 200 mV | 144.8 mV | 162.1 mV (slow_cold) | model, `model` |
| model overshoot at the release against transistors | at most 15 % | 2.14 % | 2.68 % (slow_cold) | model, `model` |
| model dip after the release against transistors | at most 15 % | 4.27 % | 6.86 % (slow_cold) | model, `model` |

Rows of the tracking mode, from the same run:

| figure | limit | typical (tt) | worst | from |
|---|---|---|---|---|
| light-load threshold, load rising | 1 to 5 mA | 2.93 mA | 2.38 mA (slow_cold) | extracted ea, `llsense_tb` |
| light-load hysteresis | at least 20 % | 37.2 % | 37.0 % (fast_hot) | extracted ea, `llsense_tb` |
| light-load flag static current | at most 1 uA | 0.27 uA | 0.35 uA (fast_hot) | extracted ea, `llsense_tb` |
| VINOK, VIN rising | reported | 1.692 V | 1.708 V (fast_hot) | schematic, `vinok_tb` |
| current added by the mode, product period | at most 1 uA | 0.39 uA | 0.57 uA (fast_hot) | extracted ea, `mode_current` |
| residual comparator current in a step | at most 20 uA | 6.9 uA | 9.7 uA (fast_hot) | extracted ea, `mode_current` |
| residual comparator error after auto-zero, 3 sigma, 20 samples a corner | -0.2 to 0.2 mV |  | -0.244 mV (fast_hot, 3sigma of 20 samples) | schematic, `rcomp_error` |
| residual comparator noise, 3 sigma (estimate from .noise) | at most 0.22 mV | 0.166 mV | 0.214 mV (fast_hot) | schematic, `rcomp_noise` |
| residual comparator window | 0.5 to 0.7 LSB | 0.587 LSB | 0.530 LSB (fast_hot) | extracted ea, `rcomp_window` |
| residual comparator decisions right | 9 of 9 | 9 | 9 (fast_hot) | extracted ea, `rcomp_decide` |
| residual comparator kickback at VOUT | at most 200 uV | 31 uV | 47 uV (fast_hot) | extracted ea, `rcomp_kick` |
| VOUT through a quiet step (100 uA, 2 mA) | at most 2 mV | 0.032 mV | 0.032 mV (tt) | extracted ea, `recal_steps`, tt |
| code moves for edges 0.5 to 4 us before strobes | 0 | 0 | 0 (tt) | extracted ea, `recal_steps`, tt |
| VOUT for the carry 31 to 32, ldo_core | at most 5 mV | 1.45 mV | 3.18 mV (fast_hot) | extracted ea, `carry_core` |
| VOUT for the borrow 32 to 31, ldo_core | at most 5 mV | 1.46 mV | 1.52 mV (fast_hot) | extracted ea, `carry_core` |
| VOUT for the carry, whole regulator | at most 5 mV | 1.46 mV | 1.46 mV (tt) | extracted ea, `recal_carry`, tt and slow_cold |
| VOUT for the borrow, whole regulator | at most 5 mV | 1.46 mV | 1.46 mV (tt) | extracted ea, `recal_carry`, tt and slow_cold |
| full-load step inside a step: code moves | 0 | 0 | 0 (tt) | extracted ea, `recal_carry`, tt and slow_cold |
| full-load step inside a step: deviation | at most 200 mV | 145.3 mV | 157.2 mV (slow_cold) | extracted ea, `recal_carry`, tt and slow_cold |
| residual offset after tracking, 20 samples | at most 1 mV |  | 0.720 mV (tt sample 11) | extracted ea, `enable`, tt |
| injected error | 2.3 to 5.2 mV |  | 2.45 mV (tt sample 7) | extracted ea, `enable`, tt |
| code moves against it | at least 2 |  | 3 (tt sample 2) | extracted ea, `enable`, tt |
| drift, code at -20 C read at 85 C, 3 sigma | reported |  | 1.09 mV (tt, 3sigma of 20 samples) | extracted ea, `drift`, tt |
| drift, code at 85 C read at -20 C, 3 sigma | reported |  | -1.07 mV (tt, 3sigma of 20 samples) | extracted ea, `drift`, tt |
| tracking step's directed test, failures | 0 of at least 94 | 0 | 0 (tt) | Icarus, `recal` |

`rcomp_error` misses at fast_hot and stands in the pending list (Design failures, Light-load
recalibration). `recal_steps` runs at tt and the whole-regulator carry and abort at tt and
slow_cold, each with its reason in `signoff/thuvel.toml`, because CI cannot afford these long
runs at every corner.

The block benches (comparator, supply monitor, level shifters, soft-start, bias) and the controller in
d_cosim hold all their rows at every corner; `signoff/thuvel.toml` lists them.

The drawn ea passes `signoff run signoff/ea.toml` with zero DRC errors and an LVS match; its own row
`ea_trim_span` (the smaller trim span of the ea alone, loaded by gain2) reads 16.75 mV at worst (slow_cold) and 17.48 mV at most, in the same run. The drawn ea covers 40,461 um2.

Two of the specification's layout rules, LU.b (substrate tie within 20 um of N+ outside a well) and
the wide-metal spaces (M1.e, M1.f, Mn.e, Mn.f and TM2.bR), are measured by signoff's run of the
kit's KLayout main deck on the drawn ea. The DRC logs of `signoff run signoff/ea.toml`
(`build/signoff/ea/drc/front.log` and `back.log`) show each of these rules executed, and their
categories hold no item. No script of our own repeats them, because the project writes no check
that signoff makes. TM2.bR and M1.f had nothing to measure on this block, which has no TopMetal2 and
no Metal1 wider than 10 um.

## Logic bench and reset test

The logic bench in `tests/logic` runs the controller inside the real-number model in Icarus.
Every case ends with a whole enable at 1 mA and a VIN of 1.8, 2.5 or 3.3 V, in which

- the kept code must equal the code given by the search conventions for the offset set in the
  model, with the model's own LSB, half cell and comparator offset (0 or 31 beyond the span),
- BIAS, CAL, SS_RESET and RAMP must last 48, 21, 2 and 64 clocks, and READY must rise 138 clocks
  after EN (140 after the supply monitor releases with EN already high),
- READY must rise with VOUT within 1% of the value it settles to in RUN, and fall within three
  clocks of EN,
- READY must stay low while either supply is below its falling trip, and no output may be
  unknown while both supplies are above their rising trips.

| cases | kind |
|---|---|
| 4 | offsets at the centres of codes 0, 15, 16 and 31 |
| 24 | offsets at the boundaries below codes 1, 8, 15, 16, 17, 23, 30 and 31, and 0.01 LSB either side |
| 12 | offsets 0.5 to 15 LSB beyond either end of the span |
| 40 | random offsets over the span and 2 LSB beyond it, fixed seed |
| 13 | EN dropped in OFF, BIAS, CAL, SS_RESET, RAMP and RUN, then a whole enable |
| 4 | clock stopped in CAL for 10 to 200 us, either level |
| 4 | VIN taken below the monitor's falling trip in BIAS, CAL, RAMP and RUN, then restored |
| 3 | VDDD last, after VIN and EN |

The other 42 cases track in RUN at a bench period of 40 clocks (`RECAL_PERIOD`), with drift and
sag set per period. Each prints the steps it completed and aborted and the code moves it made.

| cases | kind |
|---|---|
| 6 | tracking from a code 5 LSB off, up and down at VIN 1.8, 2.5 and 3.3 V: within one LSB after at most 6 steps |
| 2 | tracking into either end of the RUN code, which then stays there |
| 6 | a fixed offset stepped across a code boundary in 0.01 LSB steps within 0.1 LSB of it, 100 steps a point: the mid-scale carry with its cell 0.35 LSB long and short, and an ordinary boundary, each way, with 70 uV rms of decision noise; no code reversal |
| 1 | VIN held at 1.35 V for 20 periods at light load, then restored: code unchanged, READY high |
| 2 | an offset drift of 5 mV over 200 periods, up and down, followed within one LSB |
| 3 | LL chattering fast and slow around the threshold, and LL low at every step |
| 21 | EN low, a VIN dip, the clock stopped high or low, and a 50 mA load step at auto-zero, at a strobe, in the wait and before the latch is read: code unchanged |
| 1 | random load and line edges over 200 steps with the offset inside the window: no move |

The reset test in `tests/reset` runs the controller alone in 42 scenarios: EN high from time zero,
EN and COMP unknown or toggling, the clock running, stopped or unknown before reset, RSTB
falling at, before and after clock edges, as glitches down to 10 ps and during each state, and
the same in every clock of a tracking step. It counts the output bits that are unknown at any
point from the first fall of RSTB to the end of the scenario.

The logic bench runs the model at its typical parameters (`model/thuvel_tt.params`, written by
`make model-params` from the model bench at tt) and a 5 ns step, 200 ns in RUN at light load
between edges. It took 271 s of one core in `signoff sim signoff/thuvel.toml logic --corner tt` on
dd8b9c5, with 146 cases and no failure.

`make logic-long` runs what does not fit in CI at the product period of 65,536 clocks: a 1 s sag
of VIN to 1.35 V at light load, a drift over 20 product periods, and 10,000 steps of random edges
at the bench period. Its run on dd8b9c5 (`make logic-long`, one core beside other work) passed all
three: the 1 s sag at 1.35 V completed 3 steps outside it, started none in it, and left code 33 and
VOUT at 1.2003 V (181 s); the drift of 5 mV over 20 product periods moved the code from 33 to 41
in 19 steps (216 s); and 10,000 steps with 9,687 line and 9,672 load edges, 15,519 of them inside
a step, moved no code (5,359 s).

## Real-number model

`model/thuvel_model.sv` is the regulator for chip simulations. It instantiates the unchanged
controller and models, in its own equations, the supply monitor, the bias start, the comparator
deciding on the input offset and the DAC shift, the soft-start, the regulation loop (one zero and
two poles from the output's error to the current into the pass gate, the gate's slew limits, the
Miller capacitor, the class-B detectors), the pass device from a table of its DC characteristic
with its triode limit, the line term standing for the PSR at 1 kHz, and the supply current. Its
comparator decides at the loop's balance (`comp_offset` 0), as the transistors' calibration does
with V1 reset to `v1level`'s copy of gain2's input. A chip simulation instantiates it as

    thuvel_model #(.PARAMS("model/thuvel_tt.params"), .STEP(0.25)) u_ldo (
      .vin(vin), .vddd(vddd), .vref(vref), .iload(iload), .vout(vout),
      .clk(clk), .en(en), .ready(ready), .trim(trim));

with VIN, VDDD, VREF, the load current and VOUT as reals, and sets the amplifier's raw offset in
`u_ldo.offset` before EN rises. A step of 0.25 ns or less follows a load step at 50 mA.

The model bench (`model/bench.tcl`, bench `model`) fits the parameters at each corner from block
runs through `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST`: the pass device's DC sweep, an AC run of
the loop's blocks for the gate transfer and the node capacitances, a transient of the driver with
parabolic and slow output falls for the detectors, a fall whose slope grows slowly for the fall
detector's onset, a release for the rise detector and the gate's capacitance against VSG, and held
steps for the slew limits, the DAC's shift, the soft-start's time constant, the bias start, the
monitor's trips, the PSR at 1 kHz and the supply current. The tracking mode's parameters come from
the benches of its own blocks at the same corner: the light-load flag's thresholds and delay
(`llsense_tb`), the supply flag's trips (`vinok_tb`), and the residual comparator's window, offset
and noise (`rcomp_error`, `rcomp_noise`). The bench writes the parameters into its run folder,
runs the model in Icarus on the load step of `loadstep`, simulates that load step on the
transistors itself, and prints the undershoot, the overshoot at the release and the dip after it,
each in mV from VOUT before the edge, for both.

| corner | undershoot, transistors / model | overshoot at the release | dip after it | errors |
|---|---|---|---|---|
| tt | 148.5 / 144.8 mV | 135.1 / 138.0 mV | 68.7 / 71.6 mV | 2.51, 2.14, 4.27 % |
| slow_cold | 158.0 / 162.1 mV | 132.9 / 136.4 mV | 61.2 / 57.0 mV | 2.60, 2.68, 6.86 % |
| fast_hot | 154.4 / 151.5 mV | 142.0 / 144.8 mV | 90.5 / 84.9 mV | 1.87, 1.94, 6.13 % |

The errors are the rows `model_undershoot`, `model_overshoot` and `model_dip` (at most 15 %, aimed
at 5 %); the model's own undershoot is `model_deviation` (at most 200 mV). The figures, the per-corner mV
among them, are those of the model bench in the CI run of 7b42782.

The fall detector's dead zone is the slope at which its diode node turns on under a slowly
steepening fall, and only its gain, lag and limit are fitted; where the node does not turn on
within the onset run, as with the buffer slip among the planted faults, the dead zone is taken at
the run's top slope and the bench prints that it did. Design failures, section Model, records the
attempts that led there.

`make offset-sweep` runs the model's calibration over input offsets from -19 to +19 LSB in steps
of 0.05 LSB and writes `doc/offset_sweep.csv` (generated, with its generator named in its first
line). In its run, all 761 points kept the code that the search conventions give, codes 0 and 31
beyond the span, and the residual within the span stayed within half an LSB.

## Planted faults

| fault | patch | caught by |
|---|---|---|
| reversed trim DAC, in the schematic and the layout alike | `tests/faults/reversed_dac.patch` | rows `trim_span_up` and `trim_span_down` (-16.4 and -18.6 mV at fast_hot against at least 16 mV) |
| Cc landed on V1 instead of VX in the drawn ea | `tests/faults/cc_on_v1.patch` | LVS of `signoff/ea.toml` |
| the search inverts its keep rule for trim bit 2 | `tests/faults/search_wrong_bit.patch` | row `ctrl_trim`, the controller in d_cosim (kept code 19 against 21) |
| the fall detector's output mirror at half its diode instead of twice | `tests/faults/buffer_mirror.patch` | row `load_step` (383 to 417 mV against 200 mV), and through the model, whose block runs follow the slip, row `model_deviation` (424 to 484 mV against 200 mV) |
| the tracking step moves the RUN code the wrong way | `tests/faults/step_direction.patch` | row `recal_failures`, the directed test of the tracking step (113 failed checks) |

Each patch says in its first lines that it is a deliberate test bug; signoff applies it to a copy
of the project. The figures are from the faults group of the CI run of 7b42782, in which all six
were caught. The buffer slip is given twice, once for each row, so that each catch is judged.
The model bench finishes on the slipped driver: where a detector does not turn on within its
onset run, its dead zone is taken at the run's top slope, and the bench says so.

## Tools

The project needs these tools on the machine:

- `signoff`, the sign-off command. It runs the benches at every corner and judges every row.
  Only `SIGNOFF PASS` on its last line is signed off. `SIGNOFF OPEN` means that every miss is on
  the pending list in `signoff/pending`, which `make test` prints last.
- ngspice 45 with its d_cosim code model and the `vlnggen` script, Verilator and Icarus Verilog 13
  (Debian's Icarus 12 cannot compile the logic bench and the reset test).
- Magic and netgen with the kit's Magic technology, and `$PYTHON_EXE` with the klayout module.
- tclsh, make and patch (CI installs these from Debian).
- OpenROAD, Yosys and OpenSTA, and the stock OpenROAD flow scripts under `$FLOW_HOME` with the
  platform ihp-sg13g2, for the controller's flow.
- gnuplot (Debian's gnuplot-nox) for `make plots` only, which CI does not run.
- The IHP SG13G2 kit under `$PDK_ROOT/ihp-sg13g2`.

## Use

    make enable          # enable bench at tt: VOUT, offset after trim, settling time
    make test            # build, signoff run on every configuration, project tests, pending list
    make bench-NAME CORNER=slow_cold   # one bench at one corner while designing
    make layout          # the drawn ea into build/layout/ea.gds
    make layout-png      # doc/ea_layout.png from the built layout
    make crossings       # block benches at the specification's crossings, outside CI
    make crossings-core  # the loop benches at the same crossings, outside CI
    make logic           # the logic bench around the model, about 5 minutes
    make logic-long      # tracking at the product period: 1 s sag, 20-period drift, 10,000 random steps
    make reset           # the reset test of the controller
    make flow            # the controller through the stock OpenROAD flow into build/flow
    make plots           # the datasheet's curves into doc/plots, about 25 minutes
    make model-params    # model/thuvel_tt.params from the model bench at tt
    make offset-sweep    # doc/offset_sweep.csv through the model's calibration

Every project check (block benches, supply-order runs, the calibration step, the controller in
d_cosim, the driver's line transient, gate loop and light-load step, the logic bench and the reset
test) is a `[[bench]]` with its own
row in `signoff/thuvel.toml`, so signoff runs and judges it. `tclsh tests/run_all.tcl` runs the
search test of the RTL and the tests of the project's own measurement scripts (the calibration
bench's boundary search, the decision bench's seeded draws, walk and figures, the model's fit, the flow's report reading and the offsets picture's
reader), each with a known answer, both orders where a worst is picked, and missing or garbled
input that must fail; it ends with a plain 'N passed, N failed' line (80 passed, 0 failed on
7b42782). The crossings are recorded in `doc/crossings.md`.

## CI time

`.ci/run` does not fit in the 30 minutes asked for. On a clean clone of 7b42782, with an empty
HOME, it took 67 min 14 s and passed: SIGNOFF PASS for ea, SIGNOFF OPEN for thuvel (spec group
3,300 s, faults group 707 s, all six caught), 80 project tests passed. The run of 6dcd4ac, before
the calibration level, took 50 min 8 s (spec group 2,325 s), and the release before the tracking
mode (a5531fb) had a spec group of 1,241 s.

The spec group now ends with `decision`, one run of 22 whole-regulator calibrations in series at
fast_hot (about 23 minutes alone on the machine). Its rows are the project's own, so signoff
starts it once every run of the locked rows has started. In the CI run of 7b42782 it started 24
minutes into the group and ran for 30, and every other run had ended 7 minutes before it did.

Before it, the group was bound by its work: the runs of the local run of 3b0315c added up to
17,165 s of one core, 2,145 s on 8. The tracking mode added about 7,000 s of it:

| part | one-core seconds | why |
|---|---|---|
| three tracking steps in the enable bench's 21 runs at tt | about 2,800 | `recal_offset` over 20 samples; each step is about 45 s of the whole regulator |
| the whole regulator's larger netlist in the other 42 enable runs | about 450 | 250 more devices (the comparator, the flags, seven shifters, the trim lines) |
| `recal_steps` at tt, `recal_carry` at tt and slow_cold | about 1,500 | nine and five steps after a whole enable |
| the comparator's benches | about 1,700 | `rcomp_error` over 20 samples at three corners, `rcomp_window`, `rcomp_decide`, `rcomp_kick` |
| `drift`, `mode_current`, the flags, the carry on ldo_core, the model's new block runs | about 800 | |

The faults group grew by the model bench under the buffer slip (three corners) and the directed
test under the step-direction slip. The long whole-regulator benches already run at fewer corners,
with their reasons in `signoff/thuvel.toml`. What would bring CI back under 30 minutes is not
done: a tracking bench on ldo_core for the 20 samples instead of the whole regulator, the model's
fault at one corner, and a shorter serial path for `decision`.

## Layout of the repository

| folder | contents |
|---|---|
| `spice/` | one subcircuit a leaf block; `ldo_core.sp` and `thuvel.sp` are the parents; `ctrl_cosim.sp` holds the d_cosim instance and its bridges |
| `layout/` | `ea.tcl`, the Magic script of the drawn ea, with its EXTBlock and picture helpers, and `shorted.tcl`, which drops the dummies whose terminals share one net from the extracted netlist that the loop benches simulate |
| `rtl/` | `thuvel_ctrl.sv`, the sequencer, search and tracking step, and its co-simulation wrapper |
| `model/` | the real-number model, its bench with the block decks in `blocks/`, its load-step and offset-sweep testbenches, and the typical parameters |
| `flow/` | the controller's stock-flow configuration, constraints and script |
| `benches/` | one ngspice deck a bench; `supply/` holds the supply-order runs, `calibration/` the calibration and mid-scale decision command benches, `recal/` the tracking benches on the whole regulator and the carry on ldo_core |
| `signoff/` | the configurations, the locked limits and the pending list |
| `tests/` | the search test, the tracking step's directed test (`recal/`), the logic bench, the reset test and their shared Icarus runner, the tests of the project's measurement scripts (`scripts/`, `cases/`), the planted faults and the crossings configuration |
| `doc/` | the datasheet and its curves in `plots/`, the design review, the design failures, the crossings, the offset sweep and the layout picture |
| `mk/` | make fragments for the controller library, the layout, the flow, the logic benches, the plots and the model |

## Status

The specification is built, and the light-load recalibration is added. The calibration decides at
the loop's RUN balance (`v1level`), so the offset after trim beside the mid-scale step stays within
0.871 mV at fast_hot. `signoff run` ends with SIGNOFF PASS for `signoff/ea.toml` and SIGNOFF OPEN
for `signoff/thuvel.toml`: every row is met at the three locked corners except `rcomp_error` at
fast_hot (-0.244 mV against 0.2 mV), which stands in the pending list with the drawn power path
(pass, cout, divider), the next work. The
stretch rows for the PSR at 100 kHz and the load step are missed and gate nothing. At the four
crossings outside the locked corners the loop's and the blocks' benches meet their rows, except
the borrow from 32 to 31 at ff_hot_low (5.94 mV against 5 mV, Crossings). CI takes longer than 30
minutes (CI time).
