# Thuvel: 1.2 V, 50 mA capacitor-less LDO with self-trimmed offset

Thuvel is a low-dropout regulator IP for IHP SG13G2. It makes 1.2 V at up to 50 mA from a 1.8 to
3.3 V rail over -20 to 85 C, and it needs no external capacitor: a 200 pF MIM capacitor on the die
holds its output, and up to 100 pF more may be added. Every time it is enabled, it measures the
offset of its own error amplifier with the inputs shorted to the reference and cancels it with a
5-bit current DAC, found by a successive-approximation search in its controller. The output then
soft-starts and READY rises about 138 us after EN. In RUN a tracking step every 65.5 ms at light
load compares the feedback with the reference in a residual comparator and moves the trim by half
an LSB, so the offset follows the temperature without opening the loop.

The regulator has three stages. A PMOS-input error amplifier with split-length loads (indirect
compensation) drives a gain stage, which drives a class-AB buffer onto the gate of a PMOS pass
device. The buffer adds class-B sink and source currents, triggered by the output's own slope
through small capacitors, so the gate moves fast on a load step while the buffer idles at 12 uA.

## Block diagram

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
 CLK, EN ─► thuvel_ctrl ◄─ lshift_dn ◄─ comp, rcomp, supgood, vinok, llsense
            └─► lshift_up (VDDD to VIN, forced off while RSTB is low) ─► analog blocks
                └─► trim_edge (TRIM lines to the DAC, timed for the mid-scale borrow)
```

## Pins

| pin | direction | level | function |
|---|---|---|---|
| VIN | supply | 1.8 to 3.3 V | regulator input, every analog block |
| VSS | supply | 0 V | ground and substrate |
| VOUT | output | 1.2 V | regulated output, 100 uA to 50 mA, up to 100 pF external |
| VDDD | supply | 1.2 V, +-10 % | controller and the low side of the level shifters |
| VREF | input | 0.5 V | reference from the chip's bandgap, assumed behind 10 kOhm |
| CLK | input | VDDD | 1 MHz, must run while EN is high |
| EN | input | VDDD | high starts bias, trim and soft-start; low powers the regulator down |
| READY | output | VDDD | high once the soft-start has ended, low with EN |
| TRIM[4:0] | output | VDDD | trim code, kept at enable and moved by the tracking steps in RUN, for test |

VREF sees a 20 pF decoupling capacitor inside the regulator. Its DC load is a gate leakage in the
pA range. The transient demand is about 2 pC into the 20 pF at power-up and at most 0.25 uA
(0.5 V over the 2 MOhm soft-start resistor) at the start of BIAS and one clock into RAMP. Through
a 10 kOhm source the reference moves by at most 3.02 mV over the whole enable sequence (row
`vref_kick` in the table below).

The regulator holds itself off until both VIN and VDDD are above the supply monitor's trips,
whatever EN does. So EN may be tied high, VIN may come after EN, and VDDD may come after VIN.

## Operating conditions

| parameter | min | typ | max | unit |
|---|---|---|---|---|
| VIN | 1.8 | 2.5 | 3.3 | V |
| VDDD | 1.08 | 1.2 | 1.32 | V |
| temperature | -20 | 27 | 85 | C |
| load current | 0.1 | | 50 | mA |
| external capacitance on VOUT | 0 | | 100 | pF |
| CLK | | 1 | | MHz |
| VREF | | 0.5 | | V |

## Enable sequence

| state | clocks | what happens |
|---|---|---|
| OFF | - | RSTB or EN low: bias off, pass gate tied to VIN, soft-start capacitor grounded |
| BIAS | 48 | bias and DAC currents settle, the amplifier's inputs sit on the reference |
| CAL | 21 | five trials of four clocks each: reset, integrate for 2 us, strobe; one clock to end |
| SS_RESET | 2 | pass gate held off, soft-start capacitor grounded |
| RAMP | 64 | loop closed; the reference into the loop rises with a time constant near 8 us |
| RUN | - | READY high; a tracking step every 65,536 clocks at light load |

EN passes a two-stage synchroniser, so READY rises 138 clock edges after EN (147.5 us in the
controller's own bench, row `ctrl_ready_time`). Each trial resets the error amplifier's output V1
to a copy of the gain stage's input, which sits within 9 mV of V1's level in RUN, and the
comparator compares V1 with it after 2 us, so every trial decides where the closed loop balances.
The search keeps a trial bit when V1 ends above the copy, a higher code lowers V1, and the half-LSB
cell is on during CAL only, so the kept code leaves at most the code step beside the decision: half
an LSB (about 0.55 mV) nominally, and at most 0.871 mV beside the longest step from code 31 to 32
among 20 mismatch samples at fast_hot (0.929 mV).

## Tracking in RUN

The trim is found at enable, at that moment's temperature and supply. Over -20 to 85 C it drifts
(with the code that the search keeps at -20 C, the residual offset at 85 C lies between -1.04 and
+1.09 mV at 3 sigma over 20 samples, row `drift_cold_to_hot`), so in RUN the regulator makes a tracking step every 65,536 clocks (65.5 ms at
1 MHz) while the load is light and VIN is above its operating minimum. A step keeps the loop
closed. It powers a residual comparator that compares FB with the reference at the error
amplifier's gates, and moves the code by half an LSB only when every decision agrees.

| parameter | value |
|---|---|
| period | 65,536 clocks, 65.5 ms at 1 MHz |
| light-load flag LL falls, load rising | 2.38 to 3.71 mA over the corners, hysteresis 35.8 to 38.4 % with the crossings |
| supply flag VINOK, VIN rising / falling | 1.67 to 1.71 V / 1.58 to 1.63 V |
| step length | 38 clocks, the comparator powered for 32 |
| decisions | three rounds of four, at +0.5, -0.5, +1.5 and -1.5 LSB, after an auto-zero each |
| code step | 0.5 LSB (about 1.3 mV at VOUT); 1 LSB when all three decisions at 1.5 LSB agree as well |
| added supply current | 0.27 to 0.57 uA at the product period, 100 uA load |

In RUN the code is {TRIM[4:0], inverted HALF}, so code 32 is zero shift and every step of one
moves the input by +0.5 LSB, the mid-scale carry included. TRIM[4:0] follows the steps.

```
clock    0   4   8   12  16  20  24  28  32  36
RCEN     ‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\_______
RAZ      ‾‾‾‾\_______/‾\_______/‾\____________________
STROBE   _____/\/\/\/\___/\/\/\/\___/\/\/\/\_________
LL,VINOK ‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾  (a fall up to clock 35 aborts the step)
code     ====================================X=====
```

A fall of LL or VINOK up to clock 35 of a step, EN low, a supply below the monitor's trip or a
stopped clock leave the code unchanged, and READY as the enable sequence sets it. A fall in clock
36 or 37 reaches the step logic after the update, so that step's move still lands. A load above the
light-load threshold therefore holds the code, and in the model a sag of VIN to 1.35 V for 1 s
left it unchanged (`make logic-long` on dd8b9c5).

## Electrical characteristics

The conditions are the operating conditions above, 1 mA load, unless a row says otherwise.
Typical is tt (2.5 V, 27 C). Min and max are over the three corners tt, slow_cold (ss, 1.8 V,
-20 C, worst-case passives) and fast_hot (ff, 3.3 V, 85 C, best-case passives), and over 20
fixed-seed mismatch samples at each corner where the row has them.

Sources:
- **extracted**: the error amplifier is simulated from its drawn layout's extracted netlist, and
  every other block from its schematic with estimated wire loads.
- **schematic**: no drawn block in the bench.
- **model**: the real-number model, with its parameters fitted at the same corner.

Every figure comes from `.ci/run` on a clean clone of commit 7b42782 (`signoff run
signoff/thuvel.toml`, its spec group), unless the row names another run. The whole-circuit benches
clock CLK with a rail-to-rail 1 MHz sine, which the controller's input bridge in the simulation
takes as a square wave.

| parameter | conditions | min | typ | max | unit | limit | source, bench |
|---|---|---|---|---|---|---|---|
| output voltage after enable | | 1.2010 | 1.2011 | 1.2012 | V | 1.188 to 1.212 | extracted, `enable` |
| enable to VOUT within 1 % | EN to 1 % band | 104.0 | 109.6 | 119.8 | us | 200 | extracted, `enable` |
| offset after trim, magnitude | 20 samples a corner | 0.002 | | 0.598 | mV | 1 | extracted, `enable` |
| offset after trim beside the mid-scale step | longest step of 20 samples, fast_hot, the decision swept | | | 0.871 | mV | 1 (own) | extracted, `decision` |
| offset before trim, 3 sigma about the mean | 20 samples a corner | -1.84 | | +2.64 | mV | reported | extracted, `offset_raw` |
| trim span above and below the zero-shift code | | 16.75 | 17.09 | 17.48 | mV | at least 16 | extracted, `trimdac` |
| phase margin | 100 uA to 50 mA, 0 and 100 pF | 48.2 | 53.1 | 59.3 | deg | at least 45 | extracted, `stab` (Tian's method) |
| bias start-up | after a slow VIN ramp | 5.66 | 6.06 | 7.00 | us | 20 | schematic, `startup` |
| dropout | 50 mA, slow_cold | | | 145.1 | mV | 250 | extracted, `dropout` |
| PSR at 1 kHz | 1 mA, VIN 1.8, 2.5 and 3.3 V | 83.9 | 86.1 | 86.3 | dB | at least 50 | extracted, `psr` |
| PSR at 100 kHz (stretch) | 1 mA | 15.3 | 18.2 | 21.2 | dB | at least 28, missed | extracted, `psr` |
| load step deviation | 100 uA to 50 mA and back, 1 us edges | 143.2 | 148.5 | 158.0 | mV | 200 | extracted, `loadstep` |
| load step deviation (stretch) | | | 148.5 | 158.0 | mV | 120, missed | extracted, `loadstep` |
| quiescent current, tracking mode built in | 100 uA load, tt | | 60.5 | | uA | 90 | extracted, `iq` |
| ground current at full load | 50 mA, tt and fast_hot | | 60.1 | 79.8 | uA | 90 (own) | extracted, `ground` |
| input current with EN low | VIN and VDDD, output at 0 V | 1.11 | 1.93 | 3.58 | uA | 4 (own) | extracted, `ioff` |
| line regulation | 50 mA, VIN 1.8 to 3.3 V, DC | 0.033 | 0.038 | 0.048 | mV/V | +-0.5 (own) | extracted, `regulation` |
| load regulation | 100 uA to 50 mA, DC | -0.065 | -0.029 | -0.026 | mV | +-1 (own) | extracted, `regulation` |
| output noise, 10 Hz to 100 kHz (estimate) | 1 mA, RUN | 49.9 | 50.1 | 51.9 | uV rms | 100 (own) | extracted, `noise` (.noise) |
| output noise density at 1 kHz (estimate) | 1 mA, RUN | 207 | 221 | 235 | nV/rtHz | 400 (own) | extracted, `noise` (.noise) |
| reference disturbance over the enable | 10 kOhm source | 2.89 | 2.89 | 3.03 | mV | 5 (own) | extracted, `enable` |
| highest output from EN on | | 1.2014 | 1.2015 | 1.2016 | V | 1.212 (own) | extracted, `enable` |
| line transient, VIN 1.8 to 3.3 V and back in 1 us | 1 mA | 1.1456 | | 1.2952 | V | 1.08 to 1.32 (own) | extracted, `linetran` |
| supply monitor trip, VIN rising / falling | | 1.680 / 1.173 | 1.685 / 1.178 | 1.691 / 1.183 | V | | schematic, `supgood_tb` |
| supply monitor trip, VDDD rising | | 0.811 | 0.812 | 0.833 | V | | schematic, `supgood_tb` |
| model against transistors, load-step undershoot | see below | 1.87 | 2.51 | 2.60 | % | 15 | model, `model` |
| output over mismatch, divider untrimmed | 20 samples a corner | 1.1968 | | 1.2030 | V | 1.188 to 1.212 (own) | extracted, `enable` |

The noise figures are estimates from an ngspice `.noise` analysis of the regulation loop in RUN.
ngspice has no periodic noise analysis, so the clocked parts (comparator, controller) are not in
it. They include the 10 kOhm source resistance of the reference but not the reference's own noise.

The PSR at 100 kHz and the load step's stretch goal are missed. Both are stretch rows of the
specification and gate nothing.

### Tracking in RUN

These rows come from the same CI run of 7b42782. `rcomp_error` misses at fast_hot (-0.244 mV at 3
sigma against 0.2 mV) and stands in the pending list; every other row is met. The whole-regulator
benches of the mode run at fewer corners, as the conditions say, because CI cannot afford them at
every corner; the comparator's own rows cover every corner.

| parameter | conditions | min | typ | max | unit | limit | source, bench |
|---|---|---|---|---|---|---|---|
| light-load flag threshold, load rising |  | 2.38 | 2.93 | 3.71 | mA | 1 to 5 (own) | extracted, `llsense_tb` |
| light-load flag hysteresis |  | 37.0 | 37.2 | 37.2 | % | at least 20 (own) | extracted, `llsense_tb` |
| light-load flag static current | 100 uA load | 0.22 | 0.27 | 0.35 | uA | 1 (own) | extracted, `llsense_tb` |
| light-load flag delay | load step across the threshold | 0.20 | 0.24 | 0.34 | us |  | extracted, `llsense_tb` |
| supply flag VINOK, VIN rising |  | 1.674 | 1.692 | 1.708 | V |  | schematic, `vinok_tb` |
| supply flag VINOK, VIN falling |  | 1.581 | 1.604 | 1.626 | V |  | schematic, `vinok_tb` |
| supply flag current |  | 0.04 | 0.11 | 0.21 | uA | 0.5 (own) | schematic, `vinok_tb` |
| current added by the mode | 100 uA load, product period | 0.27 | 0.39 | 0.57 | uA | 1 (own) | extracted, `mode_current` |
| residual comparator current in a step |  | 5.0 | 6.9 | 9.7 | uA | 20 (own) | extracted, `mode_current` |
| residual comparator current, off |  | 5.0 | 5.5 | 6.8 | nA | 10 (own) | extracted, `rcomp_kick` |
| residual comparator window | in the loop | 0.530 | 0.587 | 0.613 | LSB | 0.5 to 0.7 (own) | extracted, `rcomp_window` |
| residual comparator wide threshold, + | in the loop | 1.50 | 1.57 | 1.83 | LSB | 1 to 2 (own) | extracted, `rcomp_window` |
| residual comparator wide threshold, - | in the loop | 1.28 | 1.57 | 1.67 | LSB | 1 to 2 (own) | extracted, `rcomp_window` |
| residual comparator error after auto-zero, 3 sigma | 20 samples a corner | -0.244 |  | 0.208 | mV | +-0.2 (own) | schematic, `rcomp_error` |
| residual comparator noise, 3 sigma (estimate) | .noise | 0.141 | 0.166 | 0.214 | mV | 0.22 (own) | schematic, `rcomp_noise` |
| residual comparator delay |  | 64 | 89 | 107 | ns | 300 (own) | extracted, `rcomp_decide` |
| residual comparator kickback at VOUT | 100 uA and 2 mA | 31 | 31 | 47 | uV | 200 (own) | extracted, `rcomp_kick` |
| VOUT through a quiet step | 100 uA and 2 mA, tt | 0.032 | 0.032 | 0.032 | mV | 2 (own) | extracted, `recal_steps` |
| code moves for edges before strobes | six steps, tt | 0 | 0 | 0 |  | 0 (own) | extracted, `recal_steps` |
| VOUT for the mid-scale carry, 31 to 32 | ldo_core, 100 uA | 1.40 | 1.45 | 3.18 | mV | 5 (own) | extracted, `carry_core` |
| VOUT for the mid-scale borrow, 32 to 31 | ldo_core, 100 uA | 1.41 | 1.46 | 1.52 | mV | 5 (own) | extracted, `carry_core` |
| VOUT for the carry 31 to 32, whole regulator | tt and slow_cold | 1.42 | 1.46 | 1.46 | mV | 5 (own) | extracted, `recal_carry` |
| VOUT for the borrow 32 to 31, whole regulator | tt and slow_cold | 1.42 | 1.46 | 1.46 | mV |  |  |
| full-load step during a step: deviation | tt and slow_cold | 145.3 | 145.3 | 157.2 | mV | 200 (own) | extracted, `recal_carry` |
| full-load step during a step: code moves | tt and slow_cold | 0 | 0 | 0 |  | 0 (own) | extracted, `recal_carry` |
| residual offset after tracking an injected 2 to 3 LSB | 20 samples, tt | 0.219 |  | 0.720 | mV | 1 (own) | extracted, `enable` |
| drift of the trimmed offset, -20 to 85 C, 3 sigma | 20 samples, tt | -1.04 |  | 1.09 | mV | reported | extracted, `drift` |
| drift of the trimmed offset, 85 to -20 C, 3 sigma | 20 samples, tt | -1.07 |  | 0.74 | mV | reported | extracted, `drift` |

The comparator's noise is an estimate from `.noise` at the +0.5 LSB trip, from 20 kHz (below which
the auto-zero removes it) to 100 MHz, plus the noise the auto-zero samples. Its error after
auto-zero and its noise add in quadrature in the residual budget. The carry rows include the
half-LSB code step itself (about 1.3 mV at VOUT).

### Model against transistors

The model bench fits the model's parameters from block runs at each corner, runs the model on
the load step of the `loadstep` bench, and simulates that load step on the transistors itself. It
prints the undershoot, the overshoot at the release and the dip after it, each in mV from VOUT
before the edge.

| corner | undershoot, transistors / model | overshoot at the release | dip after it | errors | limit |
|---|---|---|---|---|---|
| tt | 148.5 / 144.8 mV | 135.1 / 138.0 mV | 68.7 / 71.6 mV | 2.51, 2.14, 4.27 % | 15 % |
| slow_cold | 158.0 / 162.1 mV | 132.9 / 136.4 mV | 61.2 / 57.0 mV | 2.60, 2.68, 6.86 % | 15 % |
| fast_hot | 154.4 / 151.5 mV | 142.0 / 144.8 mV | 90.5 / 84.9 mV | 1.87, 1.94, 6.13 % | 15 % |

The errors and the mV figures are those of the model bench in the CI run of 7b42782. The model takes the fall detector's dead zone
from the slope at which its diode node turns on under a slowly steepening fall, and fits only its
gain, lag and limit; the release path is fitted from the gate's capacitance against VSG, the rise
detector's lag and the source limit at 50 mA. Design failures, section Model, records the attempts.

### Logic

| parameter | value | limit | source |
|---|---|---|---|
| logic bench failures | 0 of 146 cases | 0 in at least 100 | controller in Icarus around the model, `logic` |
| outputs unknown after reset | 0 bits in 42 scenarios | 0 | controller alone in Icarus, `reset` |
| tracking step's directed test | 0 failures in 94 cases | 0 | controller alone in Icarus, `recal` |
| routing and antenna violations | 0 | 0 | stock OpenROAD flow, `flow` |
| worst setup slack, slow and fast libraries, 5 % derate | 19.52 ns | at least 0 | `flow` |
| worst hold slack | 0.119 ns | at least 0 | `flow` |

These come from the same CI run of 7b42782. The setup slack's worst path is the reset
synchroniser's recovery against its 20 ns bound.

## Area

| part | area | source |
|---|---|---|
| error amplifier, drawn | 40,461 um2 | extracted layout (`signoff/ea.toml`) |
| output capacitor, eight 25 pF cap_cmim plates | 133,300 um2 | device sizes |
| pass device, W = 10 mm, L = 0.45 um | about 29,000 um2 | device sizes, twice W (L + 1 um) |
| other capacitors (buffer, soft-start, VREF decoupling) | 37,300 um2 | device sizes |
| resistors (divider, soft-start, supply monitor, bias) | about 28,800 um2 | device sizes, three times W L |
| other transistors (bias, buffer, gain stage and its copy, comparator, shifters) | about 18,700 um2 | device sizes, twice W (L + 1 um) |
| tracking blocks (rcomp, llsense, vinok, trim lines, seven more shifters) | about 5,500 um2 | device sizes, as the rows above |
| controller | 3,221 um2 of cells, 35 % utilisation | stock OpenROAD flow |
| total of the parts | about 0.29 mm2 | before routing between blocks |

Only the error amplifier is drawn. The other figures are estimates from the netlists' device
sizes, with the overheads in the table.

## Curves

All curves are made by `make plots` from runs of the benches named in each picture. The layout
picture is made by `make layout-png`. The curves were made on a5531fb, before the tracking mode,
and `make plots` was not run again since. The load step at tt reads 148.5 mV in both runs.

Load step at tt, transistors and model:

![load step](plots/loadstep.png)

PSR against frequency at VIN 1.8, 2.5 and 3.3 V:

![PSR](plots/psr.png)

Loop gain and phase at 100 uA and 50 mA:

![loop](plots/loop.png)

The enable sequence at tt (VOUT, the trim code and READY):

![enable](plots/enable.png)

Offset before and after trim over the 20 mismatch samples at tt:

![offset](plots/offset.png)

Dropout at 50 mA, tt and slow_cold:

![dropout](plots/dropout.png)

The drawn error amplifier:

![error amplifier layout](ea_layout.png)

## Chip simulation with the model

`model/thuvel_model.sv` models the whole regulator with real-valued VIN, VDDD, VREF, load current
and VOUT, and instantiates the controller `rtl/thuvel_ctrl.sv` unchanged, so a chip simulation
sees the real enable sequence and trim search. Its parameters are read from a file of name and
value lines; `model/thuvel_tt.params` holds the typical ones, made by `make model-params` from
the model bench at tt, and the model bench writes one at every corner into its run folder.

    thuvel_model #(.PARAMS("model/thuvel_tt.params"), .STEP(0.25)) u_ldo (
      .vin(vin), .vddd(vddd), .vref(vref), .iload(iload), .vout(vout),
      .clk(clk), .en(en), .ready(ready), .trim(trim));

- The model integrates at a fixed step (ns). 0.25 ns or less follows a load step at 50 mA. The
  logic bench uses 5 ns at 1 mA, where every case gives the same verdict as at 2 ns.
- The raw offset of the error amplifier is the variable `offset` (V), set before EN rises.
- `iin` holds the VIN current for the chip's power budget.
- The model follows the load-step undershoot, the overshoot at the release and the dip after it
  within the figures above, and it has no noise of its own except the residual comparator's.
- The tracking mode runs in the model as in the product. `RECAL_PERIOD` is a parameter of the
  model, handed to the controller, 65,536 clocks by default; a chip simulation may pass a shorter one to see steps
  sooner. The comparator's window, offset and noise and the flags' thresholds come from the
  model bench's block runs at each corner.
